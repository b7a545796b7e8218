from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def _fail(path, what):
    raise RawFileError(f"{path}: {what}")


def _header(path, blob, start):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            _fail(path, "header ends before the data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            _fail(path, f"unreadable header line {line!r}")
        if key in ("binary", "values"):
            return fields, names, key, position
        if key == "variables":
            count = _count(path, fields, "no. variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    _fail(path, "variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    _fail(path, f"bad variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        fields[key] = value.strip()


def _count(path, fields, key):
    if key not in fields:
        _fail(path, f"header has no '{key}' line")
    try:
        count = int(fields[key])
    except ValueError:
        _fail(path, f"'{key}' is not a number: {fields[key]!r}")
    if count < 1:
        _fail(path, f"'{key}' is {count}")
    return count


def _binary(path, blob, position, count, points, complex_data):
    width = 2 if complex_data else 1
    size = count * points * width * 8
    if len(blob) - position < size:
        _fail(path, f"binary data is cut short ({len(blob) - position} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=count * points * width, offset=position)
    data = data.reshape(points, count, width)
    if complex_data:
        return data[:, :, 0] + 1j * data[:, :, 1], position + size
    return data[:, :, 0].copy(), position + size


def _ascii(path, blob, position, count, points, complex_data):
    rows = np.empty((points, count), dtype=complex if complex_data else float)
    lines = blob[position:].decode("latin-1").split("\n")
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                _fail(path, f"ASCII data is cut short at point {point}, variable {variable}")
            words = lines[index].split()
            index += 1
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    _fail(path, f"expected point {point} but read {' '.join(words)!r}")
                text = words[1]
            else:
                if len(words) != 1:
                    _fail(path, f"bad value line {' '.join(words)!r} at point {point}")
                text = words[0]
            try:
                if complex_data:
                    real, imaginary = text.split(",")
                    rows[point, variable] = complex(float(real), float(imaginary))
                else:
                    rows[point, variable] = float(text)
            except ValueError:
                _fail(path, f"unreadable value {text!r} at point {point}")
    consumed = len("\n".join(lines[:index]).encode("latin-1")) + 1
    return rows, position + consumed


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        _fail(path, "no such raw file")
    blob = path.read_bytes()
    if not blob:
        _fail(path, "raw file is empty")

    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        fields, names, kind, position = _header(path, blob, position)
        for key in ("title", "plotname", "flags"):
            if key not in fields:
                _fail(path, f"header has no '{key}' line")
        count = _count(path, fields, "no. variables")
        points = _count(path, fields, "no. points")
        if len(names) != count:
            _fail(path, f"{len(names)} variables listed, header says {count}")
        flags = fields["flags"].lower().split()
        if "complex" not in flags and "real" not in flags:
            _fail(path, f"unknown flags {fields['flags']!r}")
        complex_data = "complex" in flags
        reader = _binary if kind == "binary" else _ascii
        rows, position = reader(path, blob, position, count, points, complex_data)
        vectors = {name: rows[:, column] for column, name in enumerate(names)}
        plots.append((fields["plotname"], vectors))
    if not plots:
        _fail(path, "no plot found")
    return plots


def read(path, plot=None):
    plots = read_plots(path)
    if plot is None:
        return plots[-1][1]
    for name, vectors in reversed(plots):
        if plot.lower() in name.lower():
            return vectors
    _fail(path, f"no plot named {plot!r} (found {', '.join(name for name, _ in plots)})")


def vector(data, name, path="raw data"):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in data:
            return data[candidate]
    _fail(path, f"no vector {name!r} (found {', '.join(sorted(data))})")
