import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    """One plot of an ngspice raw file, with its vectors under the names ngspice wrote.

    Every vector of a complex plot is complex, the frequency scale included.
    """

    title: str
    plotname: str
    names: list
    vectors: dict = field(repr=False)

    # The values as read, a column per vector, where the reader has them; None for a plot built by hand.
    table: object = field(default=None, repr=False)

    def vector(self, name):
        """The vector called name, ignoring case, as in v(Y1) or I(VPWR1)."""
        wanted = name.lower()
        found = [written for written in self.names if written.lower() == wanted]
        if not found:
            raise KeyError(f"no vector {name} in plot {self.plotname!r} of {self.title!r}")
        if len(found) > 1:
            raise KeyError(f"vector {name} is ambiguous in plot {self.plotname!r}: {found}")
        return self.vectors[found[0]]

    def voltage(self, node):
        """The voltage of node, written as v(node) or, for some inner nodes, as the bare name."""
        written = {name.lower() for name in self.names}
        for name in (f"v({node})", node):
            if name.lower() in written:
                return self.vector(name)
        raise KeyError(f"no voltage of node {node} in plot {self.plotname!r} of {self.title!r}")

    @property
    def scale(self):
        return self.vectors[self.names[0]]


HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "variables")
TITLE_AT_LINE_START = re.compile(rb"^Title:", re.MULTILINE | re.IGNORECASE)


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii, real or complex.

    A file that is missing, truncated or malformed in any part raises RawError.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as failure:
        raise RawError(f"cannot read raw file {path}: {failure.strerror}") from failure
    if not data:
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        try:
            plot, position = read_plot(data, position)
        except RawError as failure:
            raise RawError(f"{path}, plot {len(plots) + 1}: {failure}") from None
        plots.append(plot)
    return plots


def read_plot(data, position):
    header, position, section = read_header(data, position)

    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawError("unpadded plots are not supported")
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawError(f"flags {header['flags']!r} name neither real nor complex")

    count = parse_count(header, "no. variables")
    points = parse_count(header, "no. points")
    names = header["names"]
    if count == 0 or len(names) != count:
        raise RawError(f"header announces {count} variables and lists {len(names)}")
    if len({name.lower() for name in names}) != count:
        raise RawError("two variables share a name")

    if section == "binary":
        table, position = read_binary(data, position, count, points, complex_data)
    else:
        table, position = read_ascii(data, position, count, points, complex_data)

    if not np.all(np.isfinite(table)):
        bad = [names[k] for k in range(count) if not np.all(np.isfinite(table[:, k]))]
        raise RawError(f"non-finite values in {', '.join(bad)}")
    vectors = {name: table[:, k] for k, name in enumerate(names)}
    return Plot(header["title"], header["plotname"], list(names), vectors, table), position


def read_header(data, position):
    header = {"names": []}
    first = True
    while True:
        line, position = next_line(data, position)
        text = decode(line).rstrip("\r")
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        value = value.strip()

        if first and key != "title":
            raise RawError(f"plot does not begin with a Title line: {text[:60]!r}")
        first = False

        if key in ("binary", "values") and colon and not value:
            missing = [name for name in ("plotname", "flags", "no. variables", "no. points")
                       if name not in header]
            if missing or "variables" not in header:
                raise RawError(f"header lacks {', '.join(missing) or 'variables'}")
            return header, position, key

        if not colon or key not in HEADER_KEYS:
            raise RawError(f"unexpected header line {text[:60]!r}")
        if key in ("command", "option"):
            continue
        if key in header:
            raise RawError(f"header repeats {key}")
        header[key] = value

        # one line per variable
        if key == "variables":
            count = parse_count(header, "no. variables")
            header["names"], position = read_variables(data, position, count)


# The plots of a long session repeat one list of variables, which is parsed once.
LAST_VARIABLES = {"block": None, "names": None}


def read_variables(data, position, count):
    start = position
    names = []
    for k in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("file ends inside the header")
        if k == 0 and LAST_VARIABLES["block"] is not None:
            block = LAST_VARIABLES["block"]
            if len(LAST_VARIABLES["names"]) == count and data.startswith(block, start):
                return list(LAST_VARIABLES["names"]), start + len(block)
        line = data[position:end]
        position = end + 1
        fields = decode(line).split()
        if len(fields) < 3 or fields[0] != str(k):
            raise RawError(f"bad variable line {decode(line)[:60]!r}")
        names.append(fields[1])
    LAST_VARIABLES["block"] = data[start:position]
    LAST_VARIABLES["names"] = tuple(names)
    return names, position


def next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("file ends inside the header")
    return data[position:end], end + 1


def decode(line):
    try:
        return line.decode("ascii")
    except UnicodeDecodeError:
        raise RawError("header holds non-text bytes") from None


def parse_count(header, key):
    if key not in header:
        raise RawError(f"header lacks {key}")
    text = header[key]
    if not text.isdigit():
        raise RawError(f"{key} is {text!r}, not a count")
    return int(text)


def read_binary(data, position, count, points, complex_data):
    width = 2 if complex_data else 1
    size = points * count * width * 8
    end = position + size
    if end > len(data):
        raise RawError(f"binary data holds {len(data) - position} bytes of {size}")
    if end < len(data) and data[end:end + 6].lower() != b"title:":
        raise RawError("binary data is followed by bytes that begin no plot")

    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if complex_data:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0].copy()
    return table, end


def read_ascii(data, position, count, points, complex_data):
    following = TITLE_AT_LINE_START.search(data, position)
    end = following.start() if following else len(data)
    # Every point ends in a newline, so a file cut inside its last number is caught here.
    if points and not data[position:end].endswith(b"\n"):
        raise RawError("values section does not end with a complete line")
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError("values hold non-text bytes") from None

    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawError(f"values section holds {len(tokens)} fields of {expected}")

    fields = np.array(tokens, dtype=object).reshape(points, count + 1)
    numbers = [str(number) for number in range(points)]
    if list(fields[:, 0]) != numbers:
        raise RawError("points are not numbered 0, 1, 2 and so on")

    try:
        if complex_data:
            pairs = [text.split(",") for text in fields[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            parts = np.array(pairs, dtype=float).reshape(points, count, 2)
            table = parts[:, :, 0] + 1j * parts[:, :, 1]
        else:
            table = fields[:, 1:].astype(float)
    except ValueError:
        raise RawError("values section holds a field that is not a number") from None
    return table, end


def transient_plot(plots, stop, file_name, where, error=RawError):
    """The one plot of a transient's raw file and its time, which must run from 0 to stop."""
    if len(plots) != 1:
        raise error(f"{where}: {file_name} holds {len(plots)} plots, not 1")
    plot = plots[0]
    time = np.real(plot.scale)
    if time.size < 2 or time[0] != 0.0 or time[-1] < stop * (1 - 1e-9):
        raise error(f"{where}: the transient covers {time[0] if time.size else 0:g} to "
                    f"{time[-1] if time.size else 0:g} s, not 0 to {stop:g} s")
    return plot, time
