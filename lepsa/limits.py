"""Rows of signoff/lepsa.toml and its includes, and the figures that a bench prints."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lepsa.toml"
CORNERS = ("tt", "slow", "fast")


class LimitsError(Exception):
    """A configuration or bench log that cannot be read."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: tuple = CORNERS
    stretch: bool = False
    about: str = ""
    specification: bool = True

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Distance to the nearer limit, negative where the row is missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise LimitsError(f"row {self.name} has no limit")
        return min(margins)


def read_toml(path, label):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise LimitsError(f"{label}: {problem}")


def rows(config=CONFIG):
    """The [[spec]] rows of a configuration and its includes, in order."""
    config = Path(config)
    root = config.resolve().parents[1]
    top = read_toml(config, config)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    sources = [(config.name, top.get("spec", []))]
    sources += [(path, read_toml(root / path, path).get("spec", [])) for path in includes]

    found = []
    for path, entries in sources:
        for entry in entries:
            try:
                row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                          tuple(entry.get("corners", CORNERS)), bool(entry.get("stretch", False)),
                          entry.get("about", ""), path.endswith(".limits.toml"))
            except KeyError as problem:
                raise LimitsError(f"{path}: a [[spec]] entry has no {problem}")
            if "." not in row.figure:
                raise LimitsError(f"{path}: row {row.name} has no bench in its figure {row.figure!r}")
            if row.minimum is None and row.maximum is None:
                raise LimitsError(f"{path}: row {row.name} has no limit")
            found.append(row)
    if not found:
        raise LimitsError(f"{config} holds no [[spec]] row")
    return found


def printed(path):
    """Every 'name = number' line of a bench's command.log; any other such line is an error."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as problem:
        raise LimitsError(str(problem))
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (.*?)\s*", line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise LimitsError(f"{path}, line {number}: unreadable value {text_value!r} of {name}")
        if name in figures and figures[name] != value:
            raise LimitsError(f"{path}, line {number}: {name} printed twice with different values")
        figures[name] = value
    return figures
