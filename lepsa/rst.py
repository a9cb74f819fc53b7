"""reStructuredText pieces of the generated run pages."""


def list_table(header, rows, indent="   "):
    """Lines of a list-table with a header row."""
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [list(header)] + [list(row) for row in rows]:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines
