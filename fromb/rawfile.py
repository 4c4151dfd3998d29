"""Reader for ngspice raw files (binary and ascii, real and complex, one or more plots)."""

from dataclasses import dataclass, field
import re

import numpy as np


class RawFileError(ValueError):
    pass


_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
_HEADER_LINE = re.compile(rb"^([A-Za-z][A-Za-z .]*):[ \t]*(.*)$")


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    points: int
    header: dict = field(default_factory=dict)
    variables: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.variables:
            raise RawFileError(f"plot '{self.name}' has no variable '{name}' (it has {', '.join(self.variables)})")
        return self.variables[key]

    def __contains__(self, name):
        return name.lower() in self.variables

    def get(self, *names):
        """The named variables as a dict, raising if any is missing."""
        return {name.lower(): self[name] for name in names}


def read(path):
    """Every plot of a raw file, in file order."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

        # only blank padding may sit between or after plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position < len(data) and not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: {len(data) - position} bytes after plot '{plot.name}' do not start a "
                               f"new plot, so its point count is wrong or the file is garbled")
    return plots


def read_plot(path, name=None):
    """One plot: the only one, or the last whose plot name contains name (case-insensitive)."""
    plots = read(path)
    if name is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots, name the one wanted")
        return plots[0]
    found = [plot for plot in plots if name.lower() in plot.name.lower()]
    if not found:
        raise RawFileError(f"{path}: no plot named '{name}' (plots: {', '.join(p.name for p in plots)})")
    return found[-1]


def _read_plot(data, position, path):
    header = {}
    names, kinds = [], []

    # header lines up to Variables:
    while True:
        line, position = _next_line(data, position, path)
        match = _HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = match[1].decode().strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{path}: data section before the variable list")
        header[key] = match[2].decode(errors="replace").strip()

    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: unreadable variable or point count") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points")

    flags = header["flags"].lower().split()
    if "complex" in flags and "real" not in flags:
        is_complex = True
    elif "real" in flags and "complex" not in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: flags '{header['flags']}' are neither real nor complex")
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plots are not read, because their vectors can differ in length")

    # variable list
    for index in range(count):
        line, position = _next_line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index).encode():
            raise RawFileError(f"{path}: variable {index} garbled: {line[:60]!r}")
        name = words[1].decode(errors="replace").lower()
        if name in names:
            raise RawFileError(f"{path}: variable '{name}' appears twice")
        names.append(name)
        kinds.append(words[2].decode(errors="replace").lower())

    line, position = _next_line(data, position, path)
    section = line.strip().lower()
    width = 2 if is_complex else 1

    if section == b"binary:":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} data bytes in plot "
                               f"'{header['plotname']}'")
        table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position).copy()
        position += size
        table = table.reshape(points, count, width)
    elif section == b"values:":
        table, position = _read_values(data, position, points, count, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected Binary: or Values:, found {line[:40]!r}")

    variables = {}
    for index, name in enumerate(names):
        if is_complex:
            variables[name] = table[:, index, 0] + 1j * table[:, index, 1]
        else:
            variables[name] = table[:, index, 0]
    plot = Plot(header["title"], header["plotname"], is_complex, points, header, variables)
    plot.header["kinds"] = dict(zip(names, kinds))
    return plot, position


def _read_values(data, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    table = np.empty((points, count, width))
    for point in range(points):
        for index in range(count):
            line, position = _next_line(data, position, path)
            while index == 0 and not line.strip():
                line, position = _next_line(data, position, path)
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point).encode():
                    raise RawFileError(f"{path}: point {point} garbled: {line[:60]!r}")
                text = words[1]
            else:
                if len(words) != 1:
                    raise RawFileError(f"{path}: point {point}, variable {index} garbled: {line[:60]!r}")
                text = words[0]
            parts = text.split(b",")
            if len(parts) != width:
                raise RawFileError(f"{path}: point {point}, variable {index}: {text[:40]!r} is not "
                                   f"{'complex' if is_complex else 'real'}")
            try:
                table[point, index] = [float(part) for part in parts]
            except ValueError:
                raise RawFileError(f"{path}: point {point}, variable {index}: {text[:40]!r} is no number") from None

    # a further point here means the header's count is short
    rest = data[position:].lstrip(b" \t\r\n")
    if rest[:1].isdigit():
        raise RawFileError(f"{path}: more points than the header's {points}")
    return table, position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated in the header or ascii data")
    return data[position:end].rstrip(b"\r"), end + 1
