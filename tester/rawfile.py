"""ngspice raw files (the `write` command's output): a strict reader and a small binary writer.

A file holds one or more plots. Each plot is a text header (Title, Date, Command,
Plotname, Flags, No. Variables, No. Points, Variables) and then its data, either
"Binary:" (little-endian doubles, point after point) or "Values:" (text, one value a
line, each point led by its index). Only real data is read. Anything the reader does
not understand raises RawError: it never returns a partial result.
"""

import sys

import numpy as np


class RawError(ValueError):
    """The file is not a raw file that this reader can read in full."""


_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")
_REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


class Plot:
    """One plot: its header fields, vector names as written, and data[point, variable]."""

    def __init__(self, title, plotname, names, types, data, date="", command=""):
        self.title, self.plotname, self.date, self.command = title, plotname, date, command
        self.names, self.types = list(names), list(types)
        self.data = np.asarray(data, dtype=float).reshape(-1, len(self.names))

    def __len__(self):
        return self.data.shape[0]

    def has(self, name):
        return sum(n.lower() == name.lower() for n in self.names) == 1

    def __getitem__(self, name):
        """The vector of that name, matched without regard to case."""
        found = [i for i, n in enumerate(self.names) if n.lower() == name.lower()]
        if len(found) != 1:
            what = "no vector" if not found else f"{len(found)} vectors"
            raise RawError(f"plot '{self.plotname}' has {what} named {name} (it has {', '.join(self.names)})")
        return self.data[:, found[0]].copy()


class _Reader:
    def __init__(self, data, where):
        self.data, self.pos, self.where = data, 0, where

    def at_end(self):
        return self.pos >= len(self.data)

    def line(self):
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            raise RawError(f"{self.where}: the file ends inside a header line")
        text = self.data[self.pos:end]
        self.pos = end + 1
        try:
            return text.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{self.where}: a header line is not text (offset {self.pos})") from None


def _header(reader):
    fields = {}
    while True:
        line = reader.line()
        if line in ("Variables:",):
            break
        key, sep, value = line.partition(":")
        if not sep or key not in _KEYS:
            raise RawError(f"{reader.where}: unknown header line {line[:60]!r}")
        if key in fields and key != "Command":
            raise RawError(f"{reader.where}: header field {key} given twice")
        fields[key] = value.strip()
    missing = [key for key in _REQUIRED if key not in fields]
    if missing:
        raise RawError(f"{reader.where}: header lacks {', '.join(missing)}")
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{reader.where}: complex data is not read here")
    if "real" not in flags or any(flag not in ("real", "padded") for flag in flags):
        raise RawError(f"{reader.where}: unknown flags {fields['Flags']!r}")
    try:
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{reader.where}: counts are not integers") from None
    if nvars < 1 or npoints < 1:
        raise RawError(f"{reader.where}: {nvars} variables and {npoints} points hold no data")
    names, types = [], []
    for index in range(nvars):
        words = reader.line().split()
        if len(words) != 3 or words[0] != str(index):
            raise RawError(f"{reader.where}: variable line {index} is {' '.join(words)!r}, "
                           f"not 'index name type' (header says {nvars} variables)")
        names.append(words[1])
        types.append(words[2])
    return fields, names, types, npoints


def _binary(reader, nvars, npoints):
    size = 8 * nvars * npoints
    if len(reader.data) - reader.pos < size:
        raise RawError(f"{reader.where}: binary data holds {len(reader.data) - reader.pos} bytes, "
                       f"the header asks for {size}")
    values = np.frombuffer(reader.data, dtype="<f8", count=nvars * npoints, offset=reader.pos)
    reader.pos += size
    return values.reshape(npoints, nvars)


def _values(reader, nvars, npoints):
    values = np.empty((npoints, nvars))
    for point in range(npoints):
        line = reader.line()
        while not line.strip():
            line = reader.line()
        words = line.split()
        if len(words) != 2 or words[0] != str(point):
            raise RawError(f"{reader.where}: point {point} starts with {line.strip()[:60]!r}")
        column = [words[1]]
        for _ in range(nvars - 1):
            words = reader.line().split()
            if len(words) != 1:
                raise RawError(f"{reader.where}: point {point} has a line {' '.join(words)[:60]!r}")
            column.append(words[0])
        try:
            values[point] = [float(word) for word in column]
        except ValueError:
            raise RawError(f"{reader.where}: point {point} holds a value that is not a number") from None
    return values


def parse(data, where="raw file"):
    """The plots in a raw file's bytes."""
    reader, plots = _Reader(data, where), []
    while True:
        # Between plots (and after the last) ngspice leaves at most blank lines.
        while not reader.at_end() and reader.data[reader.pos:reader.pos + 1] in (b"\n", b"\r"):
            reader.pos += 1
        if reader.at_end():
            break
        if not reader.data.startswith(b"Title:", reader.pos):
            raise RawError(f"{where}: {len(reader.data) - reader.pos} bytes after plot {len(plots)} "
                           "are not a new plot (a header that lies about its counts?)")
        fields, names, types, npoints = _header(reader)
        kind = reader.line()
        if kind == "Binary:":
            data = _binary(reader, len(names), npoints)
        elif kind == "Values:":
            data = _values(reader, len(names), npoints)
        else:
            raise RawError(f"{where}: after the variables comes {kind[:60]!r}, not Binary: or Values: "
                           "(a header that lies about the number of variables?)")
        plots.append(Plot(fields["Title"], fields["Plotname"], names, types, data,
                          fields.get("Date", ""), fields.get("Command", "")))
    if not plots:
        raise RawError(f"{where}: no plot in the file")
    return plots


def read(path):
    """All plots of a raw file."""
    with open(path, "rb") as handle:
        return parse(handle.read(), str(path))


def read_one(path, plotname):
    """The one plot whose Plotname starts with plotname (e.g. 'Transient', 'Operating Point')."""
    plots = [plot for plot in read(path) if plot.plotname.lower().startswith(plotname.lower())]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots named {plotname}..., one expected")
    return plots[0]


def write(path, plots):
    """Write plots (Plot objects) as a binary raw file, as ngspice lays it out."""
    with open(path, "wb") as handle:
        for plot in plots:
            lines = [f"Title: {plot.title}", f"Date: {plot.date or 'none'}", f"Plotname: {plot.plotname}",
                     "Flags: real", f"No. Variables: {len(plot.names)}", f"No. Points: {len(plot)}", "Variables:"]
            lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(plot.names, plot.types))]
            handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
            handle.write(np.ascontiguousarray(plot.data, dtype="<f8").tobytes())


def transient(names, columns, title="synthetic"):
    """A transient plot from a time vector and node voltages (for writing test inputs)."""
    types = ["time" if name == "time" else "voltage" for name in names]
    return Plot(title, "Transient Analysis", names, types, np.column_stack(columns))


def operating_point(values, title="synthetic"):
    """An operating-point plot from {name: volts}."""
    return Plot(title, "Operating Point", list(values), ["voltage"] * len(values), [list(values.values())])


def post(name, figures, problems=()):
    """A bench's post script: figures() -> ({figure: value}, lines). Prints the lines and then
    each figure as 'name = value'; returns 1 with the problem on stderr when figures raises
    KeyError, OSError, RawError or one of problems, else 0."""
    try:
        found, lines = figures()
    except (KeyError, OSError, RawError, *problems) as problem:
        print(f"{name}: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0
