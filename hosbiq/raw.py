"""ngspice raw files, binary or ASCII, with every plot that a file holds."""
import dataclasses
import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or garbled."""


@dataclasses.dataclass
class Plot:
    name: str
    flags: str
    variables: list
    data: np.ndarray  # one column a variable, one row a point

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.variables):
            if variable.lower() == key:
                return self.data[:, index]
        raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.variables)}")

    def __contains__(self, name):
        return name.lower() in (variable.lower() for variable in self.variables)

    @property
    def scale(self):
        return self.data[:, 0]


HEADER = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def read(path):
    """Every plot of the raw file at path, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")

    plots, position = [], 0
    while blob[position:].strip():
        position += len(blob[position:]) - len(blob[position:].lstrip())
        plot, position = _plot(blob, position, path)
        plots.append(plot)
    return plots


def find(plots, plotname):
    """The last plot whose name starts with plotname (case ignored)."""
    found = [plot for plot in plots if plot.name.lower().startswith(plotname.lower())]
    if not found:
        raise RawError(f"no '{plotname}' plot; the file has {', '.join(plot.name for plot in plots) or 'none'}")
    return found[-1]


def _plot(blob, position, path):
    fields = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut off")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut off")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                variables.append(words[1])
            continue
        if key in ("binary", "values"):
            break
        if key in HEADER or key in ("command", "option", "dimensions", "offset"):
            fields[key] = value.strip()
            continue
        if line.strip():
            raise RawError(f"{path}: garbled header line {line[:60]!r}")

    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in fields:
            raise RawError(f"{path}: header has no '{needed}'")
    count = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if len(variables) != count or count < 1:
        raise RawError(f"{path}: {len(variables)} variables listed, header says {count}")
    complex_data = "complex" in fields["flags"].lower()
    width = 2 if complex_data else 1

    if key == "binary":
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        numbers = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
    else:
        numbers, position = _ascii_values(blob, position, points, count, complex_data, path)

    if not np.all(np.isfinite(numbers)):
        raise RawError(f"{path}: data holds nan or inf")
    if complex_data:
        numbers = numbers.reshape(points, count, 2)
        data = numbers[..., 0] + 1j * numbers[..., 1]
    else:
        data = numbers.reshape(points, count)
    if points == 0:
        raise RawError(f"{path}: plot '{fields['plotname']}' has no points")
    return Plot(fields["plotname"], fields["flags"], variables, data), position


def _count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header field '{key}' is missing or not a number") from None


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def _ascii_values(blob, position, points, count, complex_data, path):
    values = []
    text = blob[position:].decode("latin-1")
    lines = text.split("\n")
    used = 0
    for point in range(points):
        for variable in range(count):
            while used < len(lines) and not lines[used].strip():
                used += 1
            if used >= len(lines):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            words = lines[used].split()
            used += 1
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: garbled data line {' '.join(words)!r}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise RawError(f"{path}: garbled data line {' '.join(words)!r}")
                word = words[0]
            parts = word.split(",") if complex_data else [word]
            if len(parts) != (2 if complex_data else 1) or not all(NUMBER.match(part) for part in parts):
                raise RawError(f"{path}: garbled number {word!r}")
            values.extend(float(part) for part in parts)
    offset = position + sum(len(line) + 1 for line in lines[:used])
    while offset < len(blob) and blob[offset:offset + 1].isspace():
        offset += 1
    return np.array(values), min(offset, len(blob))
