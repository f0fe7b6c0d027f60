# ----------------------------------------------------------------------------
# rawfile.py: ngspice raw-file reader
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    scale: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector {name}") from None


# ---- Header
def _header(data, start):
    fields, variables = {}, []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("raw file ends inside a header")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key, position
        if key == "variables":
            count = _count(fields, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError("raw file ends inside its list of variables")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"garbled variable line: {' '.join(words)!r}")
                variables.append(words[1].lower())
            continue
        if not key and not value:
            continue
        if not value and key not in ("variables",):
            raise RawFileError(f"garbled header line: {line!r}")
        fields[key] = value.strip()


def _count(fields, key):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"raw file header has no valid '{key}'") from None
    if value < 0:
        raise RawFileError(f"raw file header gives a negative '{key}'")
    return value


# ---- Values
def _binary(data, position, points, width):
    size = points * width * 8
    if position + size > len(data):
        raise RawFileError(f"raw file is truncated: {len(data) - position} of {size} data bytes")
    values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
    return values.reshape(points, width), position + size


def _ascii(data, position, points, width, complex_values=False):
    values = np.empty((points, width), dtype=complex if complex_values else float)
    for point in range(points):
        for column in range(width):
            words = []
            while not words:
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"raw file is truncated at point {point} of {points}")
                words = data[position:end].split()
                position = end + 1
            if column == 0 and (len(words) != 2 or words[0] != str(point).encode()):
                raise RawFileError(f"garbled line {b' '.join(words)!r} where point {point} starts")
            try:
                parts = [float(part) for part in words[-1].split(b",")]
                values[point, column] = complex(*parts) if complex_values else parts[0]
            except ValueError:
                raise RawFileError(f"garbled value {words[-1]!r} at point {point}") from None
    return values, position


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, real or complex (complex as numpy complex)."""
    data = Path(path).read_bytes()
    if not data.strip():
        raise RawFileError(f"{path} is empty")
    plots, position = [], 0
    while position < len(data) and data[position:].strip():
        fields, variables, kind, position = _header(data, position)
        points, count = _count(fields, "no. points"), _count(fields, "no. variables")
        if len(variables) != count or count == 0:
            raise RawFileError(f"raw file lists {len(variables)} variables, its header {count}")
        complex_values = "complex" in fields.get("flags", "").lower()
        if kind == "binary":
            values, position = _binary(data, position, points, count * (2 if complex_values else 1))
            if complex_values:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            values, position = _ascii(data, position, points, count, complex_values)
        plot = Plot(fields.get("title", ""), fields.get("plotname", ""), variables[0])
        for index, name in enumerate(variables):
            plot.vectors[name] = np.array(values[:, index])
        if not np.all(np.isfinite(np.real(plot.vectors[plot.scale]))):
            raise RawFileError(f"plot '{plot.name}' has a scale that is not finite")
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots
