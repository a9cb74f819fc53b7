"""Reader of ngspice raw files (binary and ASCII, real and complex)."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


@dataclass
class Raw:
    title: str
    plotname: str
    flags: str
    names: list
    vectors: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def scale(self):
        """The first vector (time, frequency or the swept source), always real."""
        values = self.vectors[self.names[0]]
        return values.real if np.iscomplexobj(values) else values

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(
                f"no vector {name!r} in plot {self.plotname!r}; it has {', '.join(self.names)}"
            ) from None


def read(path, plot=None):
    """One plot of a raw file.

    With several plots in the file (an operating point ahead of a transient, for
    example), plot must name the wanted one by the start of its plotname.
    """
    plots = read_all(path)
    chosen = plots
    if plot is not None:
        chosen = [p for p in plots if p.plotname.lower().startswith(plot.lower())]
    if len(chosen) != 1:
        names = ", ".join(repr(p.plotname) for p in plots)
        wanted = "one plot" if plot is None else f"exactly one plot named {plot!r}"
        raise RawError(f"{path}: expected {wanted}, found {names}")
    return chosen[0]


def read_all(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if plots and not data.startswith(b"Title:", position):
            raise RawError(f"{path}: unexpected bytes after plot {plots[-1].plotname!r} at byte {position}")
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        # ngspice leaves newlines between ASCII plots
        while position < len(data) and data[position : position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header cut short at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    line, position = _line(data, position, path)
    if not line.startswith("Title:"):
        raise RawError(f"{path}: expected 'Title:' at byte {position - len(line) - 1}, got {line[:40]!r}")

    # header lines up to the variable list
    while True:
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            break
        line, position = _line(data, position, path)

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a readable 'No. Variables' or 'No. Points'") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: plot {header.get('plotname')!r} has {count} variables and {points} points")
    flags = header.get("flags", "").lower()
    if "unpadded" in flags.split():
        raise RawError(f"{path}: unpadded plots are not supported")
    is_complex = "complex" in flags.split()
    if not is_complex and "real" not in flags.split():
        raise RawError(f"{path}: unknown flags {flags!r}")

    names = []
    for index in range(count):
        line, position = _line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        raise RawError(f"{path}: repeated variable names in {names}")

    line, position = _line(data, position, path)
    kind = line.strip().lower()
    if kind == "binary:":
        values, position = _binary(data, position, count, points, is_complex, path)
    elif kind == "values:":
        values, position = _ascii(data, position, count, points, is_complex, path)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', got {line[:40]!r}")

    vectors = {name: values[:, index] for index, name in enumerate(names)}
    plot = Raw(header.get("title", ""), header.get("plotname", ""), flags, names, vectors)
    return plot, position


def _binary(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if position + size > len(data):
        have = (len(data) - position) / (count * width)
        raise RawError(f"{path}: binary block cut short, {have:.2f} of {points} points")
    block = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        block = block[0::2] + 1j * block[1::2]
    return block.reshape(points, count).copy(), position + size


def _ascii(data, position, count, points, is_complex, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    if len(tokens) < points * (count + 1):
        have = len(tokens) // (count + 1)
        raise RawError(f"{path}: ASCII values cut short, {have} of {points} points")
    if len(tokens) > points * (count + 1):
        raise RawError(f"{path}: more values than the header's {points} points")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    expected = [str(index) for index in range(points)]
    if list(table[:, 0]) != expected:
        raise RawError(f"{path}: point numbers out of sequence")
    try:
        if is_complex:
            pairs = [cell.split(",") for cell in table[:, 1:].ravel()]
            values = np.array([complex(float(re), float(im)) for re, im in pairs])
        else:
            values = np.array(table[:, 1:].ravel(), dtype=float)
    except ValueError:
        raise RawError(f"{path}: unreadable value in the ASCII block") from None
    return values.reshape(points, count), end
