# ---------------------------------------------------------------------------
# raw.py    Strict reader of ngspice raw files
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
OPTIONAL = ("date", "command", "option", "dimensions")


class RawError(Exception):
    """The file can't be read as an ngspice raw file."""


class Plot:
    def __init__(self, path, header, variables, data):
        self.path = path
        self.title = header["title"]
        self.name = header["plotname"]
        self.date = header.get("date", "")
        self.complex = header["complex"]
        self.variables = variables
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0].real

    def __getitem__(self, name):
        lowered = [variable.lower() for variable in self.variables]
        if name.lower() not in lowered:
            raise RawError(f"{self.path}: plot '{self.name}' has no vector {name} "
                           f"(it has {', '.join(self.variables)})")
        return self.data[:, lowered.index(name.lower())]

    def __len__(self):
        return len(self.data)

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self)} points, {', '.join(self.variables)})"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read(path):
    """Every plot of the file, in order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not data.strip():
        raise RawError(f"{path}: the file is empty")

    plots, offset = [], 0
    while offset < len(data):
        where = f"{path}: plot {len(plots) + 1}"
        header, variables, offset, binary = _header(where, data, offset)
        if binary:
            values, offset = _binary(where, data, offset, header, len(variables))
        else:
            values, offset = _ascii(where, data, offset, header, len(variables))
        bad = ~np.isfinite(values)
        if bad.any():
            point, column = np.argwhere(bad)[0]
            raise RawError(f"{where}: {variables[column]} is not finite at point {point}")
        plots.append(Plot(path, header, variables, values))
    return plots


def read_plot(path, kind=None):
    """The only plot of the file, or the first whose name starts with kind."""
    plots = read(path)
    if kind is None:
        if len(plots) > 1:
            raise RawError(f"{path}: {len(plots)} plots and no kind asked for "
                           f"({', '.join(plot.name for plot in plots)})")
        return plots[0]
    for plot in plots:
        if plot.name.lower().startswith(kind.lower()):
            return plot
    raise RawError(f"{path}: no {kind} plot (it has {', '.join(plot.name for plot in plots)})")


def _line(where, data, offset, part):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{where}: the file ends inside the {part}")
    try:
        return data[offset:end].decode(), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{where}: unreadable bytes in the {part} at byte {offset}") from None


def _header(where, data, offset):
    """Header fields, variable names, the offset of the data and whether it is binary."""
    header, variables = {}, None
    while True:
        text, offset = _line(where, data, offset, "header")
        if not text.strip() and not header:
            continue
        key, colon, value = text.partition(":")
        key, value = key.strip().lower(), value.strip()
        if not colon:
            raise RawError(f"{where}: header line '{text}' has no field name")

        if key in ("binary", "values"):
            break
        if key == "variables":
            if value:
                raise RawError(f"{where}: text after 'Variables:'")
            count = _count(where, header, "no. variables")
            variables, offset = _variables(where, data, offset, count)
        elif key in REQUIRED or key in OPTIONAL:
            if key in header and key not in ("command", "option"):
                raise RawError(f"{where}: header field '{key}' given twice")
            header[key] = value
        else:
            raise RawError(f"{where}: unknown header line '{text}'")

    missing = [key for key in REQUIRED if key not in header]
    if variables is None:
        missing.append("variables")
    if missing:
        raise RawError(f"{where}: header has no {', '.join(missing)}")
    if value:
        raise RawError(f"{where}: text after '{key}:'")

    flags = header["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown or len({"real", "complex"} & set(flags)) != 1:
        raise RawError(f"{where}: flags '{header['flags']}' are not real or complex")
    header["complex"] = "complex" in flags
    header["points"] = _count(where, header, "no. points")
    return header, variables, offset, key == "binary"


def _count(where, header, key):
    if key not in header:
        raise RawError(f"{where}: '{key}' must come before the variables")
    text = header[key]
    if not text.isdigit():
        raise RawError(f"{where}: {key} '{text}' is not a count")
    if int(text) == 0:
        raise RawError(f"{where}: {key} is zero")
    return int(text)


def _variables(where, data, offset, count):
    names = []
    for index in range(count):
        text, offset = _line(where, data, offset, "variable list")
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{where}: expected variable {index} of {count}, found '{text.strip()}'")
        names.append(words[1])
    return names, offset


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def _binary(where, data, offset, header, count):
    points, width = header["points"], 16 if header["complex"] else 8
    size = points * count * width
    if offset + size > len(data):
        raise RawError(f"{where}: the file ends early, with {len(data) - offset} of "
                       f"{size} bytes of binary data ({points} points of {count} variables)")

    end = offset + size
    if end < len(data) and not data[end:].startswith(b"Title:"):
        raise RawError(f"{where}: after {points} points of {count} variables (byte {end}) "
                       f"comes neither the end of the file nor a new plot")
    values = np.frombuffer(data, "<f8", size // 8, offset)
    if header["complex"]:
        values = values.view("<c16")
    return values.reshape(points, count).copy(), end


def _ascii(where, data, offset, header, count):
    points = header["points"]
    values = np.empty((points, count), complex if header["complex"] else float)
    for point in range(points):
        for column in range(count):
            text, offset = _line(where, data, offset, f"values of point {point}")
            while column == 0 and not text.strip():
                text, offset = _line(where, data, offset, f"values of point {point}")
            words = text.split()
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{where}: expected point {point}, found '{text.strip()}'")
            elif len(words) != 1:
                raise RawError(f"{where}: point {point} variable {column}: bad line '{text.strip()}'")
            values[point, column] = _number(where, words[-1], header["complex"], point, column)

    while offset < len(data) and data[offset:offset + 1] == b"\n":
        offset += 1
    if offset < len(data) and not data[offset:].startswith(b"Title:"):
        text, _ = _line(where, data, offset, "trailing text")
        raise RawError(f"{where}: text after the last of {points} points: '{text.strip()}'")
    return values, offset


def _number(where, text, is_complex, point, column):
    parts = text.split(",")
    try:
        if is_complex and len(parts) == 2:
            return complex(float(parts[0]), float(parts[1]))
        if not is_complex and len(parts) == 1:
            return float(parts[0])
    except ValueError:
        pass
    raise RawError(f"{where}: point {point} variable {column}: '{text}' is no "
                   f"{'complex' if is_complex else 'real'} number")
