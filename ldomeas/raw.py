import re
from dataclasses import dataclass, field

import numpy as np

from ldomeas.errors import RawFileError

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$")
WRAPPED_NAME = re.compile(r"^[vi]\((.*)\)$")


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def has(self, name):
        return self._key(name) is not None

    def vector(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}' (it has {', '.join(self.names)})")
        return self.vectors[key]

    def _key(self, name):
        wanted = name.lower()
        for key in self.names:
            if key.lower() == wanted:
                return key
        for key in self.names:
            match = WRAPPED_NAME.match(key.lower())
            if match and match.group(1) == wanted:
                return key
        return None


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text at byte {position}") from error
    return text.rstrip("\r"), end + 1


def _read_plot(data, position, path):
    # HEADER
    header = {}
    line, position = _next_line(data, position, path)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: a plot must begin with 'Title:', found {line[:40]!r}")
    header["title"] = line[len("Title:"):].strip()
    while True:
        line, position = _next_line(data, position, path)
        if line.strip() == "Variables:":
            break
        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        header[match.group(1).strip().lower()] = match.group(2).strip()
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: flags '{header['flags']}' are neither real nor complex")
    if any(flag not in ("real", "complex", "padded") for flag in flags):
        raise RawFileError(f"{path}: unsupported flags '{header['flags']}'")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: variable or point count is not an integer") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points")

    # VARIABLES
    names = []
    for index in range(count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: variable {index} is listed as {line.strip()!r}")
        names.append(fields[1])
    if len(set(name.lower() for name in names)) != count:
        raise RawFileError(f"{path}: variable names repeat")

    line, position = _next_line(data, position, path)
    kind = line.strip()
    if kind == "Binary:":
        values, position = _binary_values(data, position, count, points, is_complex, path)
    elif kind == "Values:":
        values, position = _ascii_values(data, position, count, points, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {kind[:40]!r}")

    plot = Plot(header["title"], header["plotname"], is_complex, names)
    for column, name in enumerate(names):
        plot.vectors[name] = values[:, column]
    return plot, position


def _binary_values(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = count * points * width
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: binary data holds {len(data) - position} bytes, the header needs {size} "
            f"({points} points of {count} variables)"
        )
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = (raw[0::2] + 1j * raw[1::2]).reshape(points, count)
    else:
        values = raw.reshape(points, count).copy()
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: binary data holds values that are not finite")
    _check_next_plot(data, position + size, path)
    return values, position + size


def _ascii_values(data, position, count, points, is_complex, path):
    # The values run up to the next plot's title line or to the end of the file.
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: ascii values are not text") from error
    if len(tokens) != points * (count + 1):
        raise RawFileError(
            f"{path}: found {len(tokens)} ascii fields, the header needs {points * (count + 1)} "
            f"({points} points of {count} variables)"
        )

    # ngspice closes every point with an empty line. A file cut inside its last value can still
    # hold the right count of fields, and a cut exponent still reads as a number, so a missing
    # close is taken as a cut.
    if points and not data[position:end].replace(b"\r", b"").endswith(b"\n\n"):
        raise RawFileError(f"{path}: the last point is not closed by an empty line, so the file is cut short")

    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            values[point, column] = _parse_value(token, is_complex, path)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: ascii data holds values that are not finite")
    return values, end


def _parse_value(token, is_complex, path):
    parts = token.split(",")
    try:
        if is_complex:
            if len(parts) != 2:
                raise ValueError(token)
            return complex(float(parts[0]), float(parts[1]))
        if len(parts) != 1:
            raise ValueError(token)
        return float(parts[0])
    except ValueError as error:
        raise RawFileError(f"{path}: cannot read value {token!r}") from error


def _check_next_plot(data, position, path):
    rest = data[position:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} bytes after the data are not another plot")
