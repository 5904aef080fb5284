"""ngspice raw files, binary or ASCII, one or more plots."""

import dataclasses
import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict  # name in lower case: numpy array

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}") from None

    @property
    def scale(self):
        return next(iter(self.vectors.values()))


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def read(path):
    """Every plot in the file, in order. A truncated or garbled file raises RawFileError."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: the raw file is empty")
    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def plot(path, name):
    """The last plot whose name starts with name (AC Analysis, Transient Analysis, Noise Spectral Density Curves, ...)."""
    found = [one for one in read(path) if one.name.lower().startswith(name.lower())]
    if not found:
        raise RawFileError(f"{path}: no plot named {name!r}")
    return found[-1]


def _header_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated in the header at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, position):
    header = {}
    while True:
        line, position = _header_line(path, data, position)
        if not line.strip() and not header:
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        header[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawFileError(f"{path}: the header has no '{needed}'")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: unreadable counts in the header") from None
    is_complex = "complex" in header["flags"].lower()
    names = []
    for index in range(count):
        line, position = _header_line(path, data, position)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: variable {index} is garbled: {line[:60]!r}")
        names.append(words[1].lower())
    line, position = _header_line(path, data, position)
    kind = line.strip().lower()
    if kind == "binary:":
        width = 16 if is_complex else 8
        size = count * points * width
        if position + size > len(data):
            raise RawFileError(f"{path}: truncated: {len(data) - position} of {size} data bytes present")
        values = np.frombuffer(data, dtype="<f8", count=count * points * (2 if is_complex else 1), offset=position)
        position += size
        values = values.reshape(points, count, 2).copy() if is_complex else values.reshape(points, count).copy()
        if is_complex:
            values = values[..., 0] + 1j * values[..., 1]
    elif kind == "values:":
        values, position = _ascii_values(path, data, position, count, points, is_complex)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line[:60]!r}")
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: the data holds values that are not finite")
    return Plot(header.get("title", ""), header["plotname"], is_complex, {name: values[:, i] for i, name in enumerate(names)}), position


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _ascii_values(path, data, position, count, points, is_complex):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(count):
            line, position = _header_line(path, data, position)
            while not line.strip():
                line, position = _header_line(path, data, position)
            words = line.split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{path}: point {point} is garbled: {line[:60]!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{path}: point {point}, variable {variable} is garbled: {line[:60]!r}")
            parts = words[0].split(",")
            if not all(NUMBER.match(part) for part in parts) or len(parts) != (2 if is_complex else 1):
                raise RawFileError(f"{path}: point {point}, variable {variable} is not a number: {words[0][:40]!r}")
            values[point, variable] = complex(float(parts[0]), float(parts[1])) if is_complex else float(parts[0])
    return values, position
