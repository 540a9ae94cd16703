"""Reader for ngspice raw files, binary and ascii, one or more plots a file."""
import pathlib
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    data: dict = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no vector {name!r} in plot {self.name!r} (has {', '.join(self.variables)})")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def points(self):
        return len(self.data[self.variables[0]])


# Header keys as ngspice writes them, lower case
INFO_KEYS = ("date", "command", "option", "dimensions")
REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
NONFINITE = re.compile(r"[+-]?(?:nan|inf(?:inity)?)", re.IGNORECASE)


def read_raw(path):
    """Return every plot in the raw file at path, in file order."""
    path = pathlib.Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    reader = _Reader(blob, path)
    plots = []
    while reader.skip_blank_lines():
        plots.append(reader.plot())
    return plots


def find_plot(plots, name_startswith):
    """Return the one plot whose plotname starts with name_startswith (case ignored)."""
    prefix = name_startswith.lower()
    matches = [plot for plot in plots if plot.name.lower().startswith(prefix)]
    if not matches:
        names = ", ".join(plot.name for plot in plots) or "none"
        raise RawFileError(f"no plot named {name_startswith!r}* (plots: {names})")
    if len(matches) > 1:
        raise RawFileError(f"{len(matches)} plots named {name_startswith!r}*, pick one by position")
    return matches[0]


class _Reader:
    def __init__(self, blob, path):
        self.blob = blob
        self.path = path
        self.position = 0

    def fail(self, message):
        line = self.blob.count(b"\n", 0, self.position) + 1
        raise RawFileError(f"{self.path}, line {line}: {message}")

    def line(self):
        """Return the next line without its newline, or None at the end."""
        if self.position >= len(self.blob):
            return None
        end = self.blob.find(b"\n", self.position)
        if end < 0:
            end = len(self.blob)
        raw = self.blob[self.position:end]
        try:
            text = raw.decode("ascii")
        except UnicodeDecodeError:
            self.fail("non-text bytes where a header or value line belongs")
        self.position = end + 1
        return text.rstrip("\r")

    def peek(self):
        start = self.position
        text = self.line()
        self.position = start
        return text

    def skip_blank_lines(self):
        """Step over blank lines and return True if more text follows."""
        while self.position < len(self.blob):
            end = self.blob.find(b"\n", self.position)
            end = len(self.blob) if end < 0 else end
            if self.blob[self.position:end].strip():
                return True
            self.position = end + 1
        return False

    # header

    def plot(self):
        header = {}
        while True:
            text = self.line()
            if text is None:
                self.fail("file ends inside a header")
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not colon or text[:1].isspace():
                self.fail(f"unknown header line {text!r}")
            if key == "variables":
                if value.strip():
                    self.fail("variable list must start on the line after 'Variables:'")
                break
            if key in INFO_KEYS:
                continue
            if key in REQUIRED_KEYS:
                if key in header:
                    self.fail(f"header field {key!r} given twice")
                header[key] = value.strip()
                continue
            self.fail(f"unknown header line {text!r}")

        missing = [key for key in REQUIRED_KEYS if key not in header]
        if missing:
            self.fail(f"header lacks {', '.join(missing)}")

        variable_count = self.count(header, "no. variables")
        point_count = self.count(header, "no. points")
        flags = header["flags"].lower().split()
        kind = [flag for flag in flags if flag in ("real", "complex")]
        if len(kind) != 1 or any(flag not in ("real", "complex", "padded") for flag in flags):
            self.fail(f"flags {header['flags']!r} are not one of real or complex (padded)")
        kind = kind[0]

        names = self.variable_names(variable_count)
        marker = self.line()
        if marker is None:
            self.fail("file ends before the data section")
        marker = marker.strip().lower()
        if marker == "binary:":
            columns = self.binary_values(point_count, variable_count, kind)
        elif marker == "values:":
            columns = self.ascii_values(point_count, variable_count, kind)
        else:
            self.fail(f"expected 'Binary:' or 'Values:' after {variable_count} variables, found {marker!r}")

        for name, column in zip(names, columns):
            if not np.all(np.isfinite(column)):
                self.fail(f"non-finite value in {name!r} of plot {header['plotname']!r}")
        return Plot(title=header["title"], name=header["plotname"], flags=kind, variables=names,
                    data=dict(zip(names, columns)))

    def count(self, header, key):
        text = header[key]
        if not text.isdigit():
            self.fail(f"{key!r} is {text!r}, not a count")
        value = int(text)
        if value == 0:
            self.fail(f"{key!r} is zero")
        return value

    def variable_names(self, count):
        names = []
        while (text := self.peek()) is not None and text[:1].isspace() and text.strip():
            self.line()
            fields = text.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                self.fail(f"bad variable line {text!r}")
            names.append(fields[1].lower())
        if len(names) != count:
            self.fail(f"'No. Variables' says {count} but {len(names)} variables are listed")
        if len(set(names)) != len(names):
            self.fail("a variable name is listed twice")
        return names

    # data

    def binary_values(self, point_count, variable_count, kind):
        width = 2 if kind == "complex" else 1
        size = point_count * variable_count * width * 8
        available = len(self.blob) - self.position
        if available < size:
            self.fail(f"binary data truncated: {available} of {size} bytes "
                      f"({point_count} points of {variable_count} variables)")
        values = np.frombuffer(self.blob, dtype="<f8", count=size // 8, offset=self.position)
        self.position += size
        values = values.reshape(point_count, variable_count, width)
        if kind == "complex":
            values = values[..., 0] + 1j * values[..., 1]
            return [np.ascontiguousarray(values[:, column], dtype=np.complex128)
                    for column in range(variable_count)]
        return [np.ascontiguousarray(values[:, column, 0], dtype=np.float64)
                for column in range(variable_count)]

    def ascii_values(self, point_count, variable_count, kind):
        needed = point_count * (variable_count + 1)
        tokens = []
        while len(tokens) < needed:
            text = self.peek()
            if text is None or (text.strip() and not text[:1].isspace()):
                self.fail(f"ascii data truncated: {len(tokens)} of {needed} entries "
                          f"({point_count} points of {variable_count} variables)")
            self.line()
            tokens.extend(text.split())
        if len(tokens) > needed:
            self.fail(f"more values than {point_count} points of {variable_count} variables")
        # ngspice ends every value line with a newline, so a file cut inside the last number
        # still holds the full count and is caught only here.
        if self.position > len(self.blob):
            self.fail("ascii data truncated inside the last value")

        dtype = np.complex128 if kind == "complex" else np.float64
        table = np.empty((point_count, variable_count), dtype=dtype)
        stride = variable_count + 1
        for point in range(point_count):
            row = tokens[point * stride:(point + 1) * stride]
            if row[0] != str(point):
                self.fail(f"point {point} is numbered {row[0]!r}")
            for column, token in enumerate(row[1:]):
                table[point, column] = self.number(token, kind)
        return [table[:, column].copy() for column in range(variable_count)]

    def number(self, token, kind):
        parts = token.split(",")
        if len(parts) != (2 if kind == "complex" else 1):
            self.fail(f"value {token!r} does not fit a {kind} plot")
        values = []
        for part in parts:
            if NONFINITE.fullmatch(part):
                self.fail(f"non-finite value {token!r}")
            if not NUMBER.fullmatch(part):
                self.fail(f"garbled value {token!r}")
            values.append(float(part))
        if kind == "complex":
            return complex(values[0], values[1])
        return values[0]
