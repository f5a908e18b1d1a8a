import numpy as np


class RawFileError(ValueError):
    pass


def vector_key(name):
    """Lookup key of a vector: lower case, v(x) read as x, i(x) as x#branch."""
    key = name.strip().lower()
    if key.endswith(")") and "," not in key:
        if key.startswith("v("):
            key = key[2:-1].strip()
        elif key.startswith("i("):
            key = key[2:-1].strip() + "#branch"
    return key


class RawData:
    def __init__(self, path, title, plotname, names, values):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.names = names
        # One contiguous row per vector, because every figure works along time
        columns = np.ascontiguousarray(values.T)
        self.time = columns[0]
        self.vectors = {}
        self._keys = {}
        for column, name in enumerate(names[1:], start=1):
            self.vectors.setdefault(name, columns[column])
            self._keys.setdefault(vector_key(name), name)

    def __len__(self):
        return len(self.time)

    def __contains__(self, name):
        return vector_key(name) in self._keys

    def __getitem__(self, name):
        return self.vector(name)

    def vector(self, name):
        key = vector_key(name)
        if key not in self._keys:
            raise RawFileError(f"{self.path}: no vector {name!r} in the raw file")
        return self.vectors[self._keys[key]]


# HEADER
def _read_header(data, path):
    fields = {}
    variables = []
    position = 0
    in_variables = False
    for _ in range(len(data)):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            return fields, variables, stripped[:-1].lower(), position
        if in_variables and line[:1] in ("\t", " ") and stripped:
            variables.append(stripped.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key = key.strip().lower()
        in_variables = key == "variables"
        if key in fields and key in ("no. variables", "no. points", "variables"):
            raise RawFileError(f"{path}: repeated {key!r} line")
        fields[key] = value.strip()
    raise RawFileError(f"{path}: header ends before Binary: or Values:")


def _header_count(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        count = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value {fields[key]!r}") from None
    if count < 1:
        raise RawFileError(f"{path}: '{key}' is {count}")
    return count


def _check_header(fields, variables, path):
    for key in ("title", "plotname", "flags", "no. variables", "no. points", "variables"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if "transient" not in fields["plotname"].lower():
        raise RawFileError(f"{path}: plot is {fields['plotname']!r}, not a transient")
    flags = fields["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"{path}: flags {fields['flags']!r}, expected real data")
    if "dimensions" in fields:
        raise RawFileError(f"{path}: multi-dimensional plot is not supported")

    count = _header_count(fields, "no. variables", path)
    points = _header_count(fields, "no. points", path)
    if len(variables) != count:
        raise RawFileError(f"{path}: header lists {len(variables)} variables, expected {count}")
    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {' '.join(entry)!r}")
        names.append(entry[1])
    if names[0].lower() != "time" or variables[0][2].lower() != "time":
        raise RawFileError(f"{path}: first variable is {names[0]!r}, not time")
    return names, points


# DATA
def _binary_values(data, start, points, count, path):
    expected = points * count * 8
    available = len(data) - start
    if available < expected:
        raise RawFileError(
            f"{path}: truncated data, {available} bytes for {points} points of {count} variables ({expected} bytes)")
    if available > expected:
        raise RawFileError(f"{path}: {available - expected} bytes after the last point")
    return np.frombuffer(data, dtype="<f8", count=points * count, offset=start).reshape(points, count)


def _ascii_values(data, start, points, count, path):
    tokens = data[start:].split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: truncated data, {len(tokens)} values for {points} points of {count} variables ({expected})")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens) - expected} values after the last point")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        indices = table[:, 0].astype(np.int64)
        values = table[:, 1:].astype(np.float64)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    if not np.array_equal(indices, np.arange(points)):
        raise RawFileError(f"{path}: point numbers are out of sequence")
    return values


def read_raw(path):
    """Read one real transient plot, checking counts, length, finiteness and time order."""
    path = str(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    fields, variables, kind, start = _read_header(data, path)
    names, points = _check_header(fields, variables, path)
    if kind == "binary":
        values = _binary_values(data, start, points, len(names), path)
    else:
        values = _ascii_values(data, start, points, len(names), path)

    if not np.isfinite(values).all():
        row, column = np.argwhere(~np.isfinite(values))[0]
        raise RawFileError(f"{path}: non-finite value in {names[column]!r} at point {row}")
    time = values[:, 0]
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0))
        raise RawFileError(f"{path}: time decreases after point {row} ({time[row]:.9g} s to {time[row + 1]:.9g} s)")
    if time[-1] <= time[0]:
        raise RawFileError(f"{path}: time does not advance")

    return RawData(path, fields["title"], fields["plotname"], names, values)
