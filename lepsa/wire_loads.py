"""Every row at wire = 1 and wire = 2 from one signoff sim run, written as doc/runs/wire_loads.rst."""

import argparse
import csv
import sys
from pathlib import Path

from lepsa.limits import CONFIG, CORNERS, LimitsError, printed, rows
from lepsa.rst import list_table

WIRES = (1.0, 2.0)

# benches that no wire load reaches, with the reason the table gives
WIRELESS = {"channel": "board channel", "logic": "logic on the model's own figures", "reset": "logic in Icarus",
            "flow": "logic's OpenROAD flow"}

# figures that are no row but show how the slice moves: the CTLE's poles, the lane's eye at every
# corner, the codes that the logic adapts to on the model, the sampling point and the energy of
# each block
FIGURES = {
    "ctle": ("pole1_ghz", "pole2_ghz"),
    "lane": ("eye_height_mv", "eye_width_ui", "model_adapted_boost_long", "model_adapted_boost_short", "model_best_eye_boost_long",
             "model_pi_code_long", "model_lpf_trim", "model_term_trim", "sample_offset_ps",
             "energy_ctle_pj_bit", "energy_pi_pj_bit", "energy_clkbuf_pj_bit", "energy_lpf_pj_bit",
             "energy_deser_pj_bit", "energy_slicer_pj_bit", "energy_term_pj_bit", "energy_bias_pj_bit",
             "energy_pcmp_pj_bit"),
}


class ReportError(Exception):
    """A configuration, values file or log that the report cannot read."""


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f">= {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"<= {row.maximum:g}")
    return ", ".join(parts)


def place(where):
    """(corner or None, wire) from a values.csv 'where' such as 'slow wire=2.0'."""
    corner, wire = None, None
    for word in where.split():
        if word in CORNERS:
            corner = word
        elif word.startswith("wire="):
            try:
                wire = float(word[5:])
            except ValueError:
                raise ReportError(f"unreadable wire value in {where!r}")
    if wire is None:
        raise ReportError(f"no wire value in {where!r}")
    return corner, wire


def values(path):
    """(row, corner, wire) -> value from a signoff sim values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ReportError(f"{path} has no row, where and value columns")
            for record in reader:
                corner, wire = place(record["where"])
                try:
                    found[(record["row"], corner, wire)] = float(record["value"])
                except ValueError:
                    raise ReportError(f"{path}: unreadable value {record['value']!r} of {record['row']}")
    except OSError as problem:
        raise ReportError(str(problem))
    return found


def bench_figures(folder, figures=FIGURES):
    """(bench, figure, corner, wire) -> value from the benches' own logs in a signoff sim folder."""
    found = {}
    for bench, names in figures.items():
        for corner in CORNERS:
            for wire in WIRES:
                log = Path(folder) / "spec" / bench / f"{corner}_wire_{wire:.1f}" / "command.log"
                if log.is_file():
                    try:
                        printed_figures = printed(log)
                    except LimitsError as problem:
                        raise ReportError(str(problem))
                    for name in names:
                        if name in printed_figures:
                            found[(bench, name, corner, wire)] = printed_figures[name]
    return found


def number(value):
    return "run failed" if value is None else f"{value:.4g}"


def table(header, body, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines


def row_lines(spec_rows, measured):
    """Table body and the rows that are missing or unmet at either load."""
    body, missing, unmet = [], [], []
    for row in spec_rows:
        bench = row.bench
        if bench in WIRELESS:
            body.append((row.name, limit_text(row), f"not wire-dependent ({WIRELESS[bench]})", "", "", "", "",
                         row.unit))
            continue
        corners = [None] if (row.name, None, WIRES[0]) in measured or (row.name, None, WIRES[1]) in measured \
            else list(row.corners)
        for corner in corners:
            at = [measured.get((row.name, corner, wire)) for wire in WIRES]
            where = f"{row.name} ({corner})" if corner else row.name
            if None in at:
                missing.append(where)
                body.append((where, limit_text(row), number(at[0]), number(at[1]), "", "", "", row.unit))
                continue
            margins = [row.margin(value) for value in at]
            unmet += [f"{where} at wire = {wire:g}" for wire, margin in zip(WIRES, margins)
                      if margin < 0 and not row.stretch]
            body.append((where + (" (stretch)" if row.stretch else ""), limit_text(row), number(at[0]), number(at[1]),
                         f"{at[1] - at[0]:+.3g}", number(margins[0]), number(margins[1]), row.unit))
    return body, missing, unmet


def report(folder, config=CONFIG, command=""):
    """The page's text and the lists of missing and unmet rows."""
    measured = values(Path(folder) / "spec" / "values.csv")
    try:
        spec_rows = rows(config)
    except LimitsError as problem:
        raise ReportError(str(problem))
    body, missing, unmet = row_lines(spec_rows, measured)
    extra = bench_figures(folder)
    lines = [".. Generated by lepsa/wire_loads.py (make wire-loads); do not edit.", "",
             "Every row at wire = 1 and wire = 2, from one run of "
             f"``{command}``." if command else "Every row at wire = 1 and wire = 2.",
             "The margin is the distance to the limit, negative where the row is missed. "
             "Rows of the logic and the board channel see no wire load.", ""]
    lines += list_table(("row", "limit", "wire = 1", "wire = 2", "move", "margin at 1", "margin at 2", "unit"), body)
    lines += ["", "Other figures", "~~~~~~~~~~~~~", "",
              "The CTLE's output poles, the lane's eye at every corner, the codes that the logic adapts to on "
              "the model, the lane's sampling point and the energy of each block, from the same run. A figure that a run did not print is "
              "marked as failed.", ""]
    other = []
    for bench, names in FIGURES.items():
        for name in names:
            for corner in CORNERS:
                at = [extra.get((bench, name, corner, wire)) for wire in WIRES]
                move = f"{at[1] - at[0]:+.3g}" if None not in at else ""
                if None in at:
                    missing.append(f"{bench}.{name} ({corner})")
                other.append((f"{bench}.{name} ({corner})", number(at[0]), number(at[1]), move))
    lines += list_table(("figure", "wire = 1", "wire = 2", "move"), other)
    lines += ["", "Missing figures: " + (", ".join(missing) if missing else "none") + ".",
              "", "Rows missed: " + (", ".join(unmet) if unmet else "none") + "."]
    return "\n".join(lines) + "\n", missing, unmet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff sim --out folder of a run with --at wire=1,2")
    parser.add_argument("output")
    parser.add_argument("--command", default="")
    arguments = parser.parse_args(argv)
    try:
        text, missing, unmet = report(arguments.folder, command=arguments.command)
    except ReportError as problem:
        print(f"wire loads: {problem}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}: {len(missing)} figures missing, {len(unmet)} rows missed")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
