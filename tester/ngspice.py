"""One interactive ngspice session through the shared library (libngspice, ctypes).

Every line that ngspice writes is kept (and copied to a log file when one is given).
A command whose output holds an error raises SpiceError; an operating point is
accepted only when it is fresh (a plot of its own), converged, at the temperature asked
for, and its values are finite. "Converged" means: Newton (or its gmin and source
stepping) converged, or ngspice's pseudo-transient method finished successfully as the
*first* method (the project sets `optran 0 0 0 ...` in the start-up file, see
signoff/abat.toml). A pseudo-transient op that follows failed stepping is ngspice's
silent fallback, and is refused, as is one that failed.
"""

import ctypes
import math
import os
import re

LIBRARY = "/usr/local/lib/libngspice.so"

# Lines that void a command's result. ngspice's command call returns 0 even when an
# analysis failed, so its output is the only witness.
_ERROR = re.compile(
    r"error|fatal|aborted|solution failed|timestep too small|singular matrix|"
    r"no convergence|stepping failed|transient op failed|not found|no such|not available|unable to|"
    r"cannot|can't|could not|couldn't|undefined|unknown|skipped",
    re.I)
# The pseudo-transient op is accepted only as the first method and only when it finished.
_TRANSIENT_OP = re.compile(r"transient op", re.I)
_TRANSIENT_OP_DONE = re.compile(r"transient op finished successfully", re.I)
_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
NEWTON = "optran 1 0 0 0 0 0"                 # Newton alone: no stepping, no pseudo-transient
# Newton stops once a step moves every node by less than reltol of its value plus vntol:
# at the project's 1e-4 and ngspice's 1 uV that left the outputs up to 0.6 uV from the
# pseudo-transient's point (model bench, ss_cold, extracted core)
NEWTON_TOLERANCES = "option reltol=1e-7 vntol=1e-10"
NGSPICE_OPTRAN = "optran 1 1 1 100n 10u 0"    # ngspice's own order of methods


class SpiceError(RuntimeError):
    """ngspice failed, or its result cannot be trusted."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpice:
    """The library loaded once per process; one circuit, many operating points."""

    def __init__(self, log_path=None, library=LIBRARY):
        self.lines = []
        self.log = open(log_path, "w") if log_path else None
        self.exited = None
        self.plots_seen = set()
        if not os.path.exists(library):
            raise SpiceError(f"no ngspice shared library at {library}")
        self.lib = ctypes.CDLL(library)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        # Keep the callbacks referenced: the library calls them for its whole life.
        self._callbacks = (_SendChar(self._on_char), _SendStat(lambda text, ident, data: 0),
                           _ControlledExit(self._on_exit), _BGThreadRunning(lambda running, ident, data: 0))
        # The library reads ./.spiceinit (or ~/.spiceinit) at start, never
        # $SPICE_USERINIT_DIR as the program does: start it inside that folder.
        init_dir = os.environ.get("SPICE_USERINIT_DIR")
        if init_dir and not os.path.isfile(os.path.join(init_dir, ".spiceinit")):
            raise SpiceError(f"SPICE_USERINIT_DIR={init_dir} holds no .spiceinit")
        here = os.getcwd()
        try:
            if init_dir:
                os.chdir(init_dir)
            self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, self._callbacks[3], None)
        finally:
            os.chdir(here)
        start = self._errors(self.lines)
        if start:
            raise SpiceError(f"ngspice start-up (its .spiceinit) failed: {start[0]}")
        self.command("set num_threads=1")

    def _on_char(self, text, ident, data):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, data):
        self.exited = status
        return 0

    @staticmethod
    def _errors(lines):
        return [line for line in lines if _ERROR.search(line)]

    def command(self, text):
        """Run one command; return its output lines, or raise SpiceError on any error line."""
        if self.exited is not None:
            raise SpiceError(f"ngspice has exited (status {self.exited})")
        start = len(self.lines)
        self.lines.append(f"> {text}")
        if self.log:
            self.log.write(f"> {text}\n")
        code = self.lib.ngSpice_Command(text.encode())
        said = self.lines[start + 1:]
        bad = self._errors(said)
        if code != 0 or bad or self.exited is not None:
            raise SpiceError(f"ngspice command '{text}' failed: " + "; ".join(bad[:3] or [f"return code {code}"]))
        return said

    def source(self, deck_path):
        """Load a deck (the file is opened by ngspice itself)."""
        said = self.command(f"source {deck_path}")
        if not any(line.startswith("Circuit:") for line in said):
            raise SpiceError(f"ngspice read no circuit from {deck_path}")

    def current_plot(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name):
        """The values of a vector ('plot.name' reaches a given plot), as a list of floats."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        info = info.contents
        if not info.v_realdata or info.v_length < 1:
            raise SpiceError(f"vector {name} holds no real values")
        return [info.v_realdata[i] for i in range(info.v_length)]

    def vector_names(self, plot):
        """The names of every vector in a plot."""
        found = self.lib.ngSpice_AllVecs(plot.encode())
        names = []
        while found and found[len(names)]:
            names.append(found[len(names)].decode())
        if not names:
            raise SpiceError(f"plot {plot} holds no vectors")
        return names

    def finish(self, command, kind, temp):
        """Run an analysis command on the loaded circuit; return the name of its new plot,
        which must begin with kind and be at the temperature asked for."""
        said = self.command(command)
        transient = any(_TRANSIENT_OP.search(line) for line in said)
        if transient and not any(_TRANSIENT_OP_DONE.search(line) for line in said):
            raise SpiceError(f"{command}: ngspice's pseudo-transient op did not report success")
        plot = self.current_plot()
        if not plot.startswith(kind) or plot in self.plots_seen:
            raise SpiceError(f"{command} made no new plot (current plot {plot!r})")
        self.plots_seen.add(plot)
        temps = [float(match[1]) for match in map(_TEMP.search, said) if match]
        if not temps or any(abs(found - temp) > 1e-6 for found in temps):
            raise SpiceError(f"{command} ran at {temps} C, not at {temp} C")
        return plot


def deck_lines(text, folder, seen=None):
    """The logical lines of a deck and of the files it .includes (not the kit's .lib), in
    order, continuations joined, with the subcircuit depth of each."""
    seen = seen if seen is not None else set()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, depth = [], 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            path = os.path.join(folder, line.split(None, 1)[1].strip().strip('"\''))
            if path not in seen:
                seen.add(path)
                if not os.path.isfile(path):
                    raise SpiceError(f"the deck includes {path}, which is not there")
                with open(path) as included:
                    found += deck_lines(included.read(), os.path.dirname(path), seen)
            continue
        depth += keyword == ".subckt"
        found.append((line, depth))
        depth -= keyword == ".ends"
    return found


_BRACED = re.compile(r"\{([^}]*)\}")
_NAME = re.compile(r"[A-Za-z_]\w*")
_SOURCE = re.compile(r"^(v\S*)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


class DeckParameters:
    """The .param names of a deck with their values, and its voltage sources whose value
    follows them: a plain {expression}, dc {expression}, or a pwl(...) of numbers and
    {expressions}. A point whose parameters differ only where such sources follow them can
    be set by altering those sources, without reading the deck again."""

    def __init__(self, text, folder):
        self.values, self.sources, elsewhere = {}, [], set()
        lines = deck_lines(text, folder)
        for line, depth in lines:
            if line.split()[0].lower() == ".param":
                for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(None, 1)[1]):
                    self.values[name.lower()] = self.evaluate(expression.strip("{}"), self.values)
        names = set(self.values)
        for line, depth in lines:
            used = {word.lower() for expression in _BRACED.findall(line) for word in _NAME.findall(expression)} & names
            if not used or line.split()[0].lower() == ".param":
                continue
            source = _SOURCE.match(line) if depth == 0 else None
            form = self.form(source[4]) if source else None
            if form is None:
                elsewhere |= used
            else:
                self.sources.append((source[1].lower(), (source[2].lower(), source[3].lower()), *form))
        self.followed = {word.lower() for _, _, _, parts in self.sources for part in parts
                         for expression in _BRACED.findall(part) or [part]
                         for word in _NAME.findall(expression)} & names - elsewhere

    @staticmethod
    def evaluate(expression, values):
        try:
            return float(eval(expression, {"__builtins__": {}}, dict(values)))
        except Exception:
            return None

    @staticmethod
    def form(value):
        value = value.strip()
        match = re.fullmatch(r"(?:dc\s+)?\{([^}]*)\}", value, re.I)
        if match:
            return "dc", [match[1]]
        match = re.fullmatch(r"pwl\s*\((.*)\)", value, re.I)
        if match:
            items = match[1].split()
            if all(_BRACED.fullmatch(item) or spice_number(item) is not None for item in items):
                return "pwl", items
        return None

    def alters(self, params):
        """The alter commands that set every following source for params, and {(node+, node-):
        the source's value at t = 0}."""
        values = {**self.values, **{name.lower(): value for name, value in params.items()}}

        def number(item):
            found = self.evaluate(item[1:-1], values) if item.startswith("{") else spice_number(item)
            if found is None:
                raise SpiceError(f"cannot evaluate {item} at {params}")
            return found

        commands, levels = [], {}
        for name, nodes, kind, parts in self.sources:
            if kind == "dc":
                levels[nodes] = number("{" + parts[0] + "}")
                commands.append(f"alter {name} dc = {levels[nodes]!r}")
            else:
                numbers = [number(item) for item in parts]
                levels[nodes] = numbers[1]
                commands.append(f"alter @{name}[pwl] = [ {' '.join(repr(item) for item in numbers)} ]")
        return commands, levels


def spice_number(text):
    """A SPICE number with its scale suffix (10u, 1.5meg, 3k), or None."""
    suffix = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    return float(match[1]) * suffix.get(match[2], 1.0) if match else None


def start_up_optran(folder=None):
    """The optran line of the start-up file (the project's pseudo-transient op), or ngspice's
    own default where the file sets none."""
    folder = folder or os.environ.get("SPICE_USERINIT_DIR")
    path = os.path.join(folder, ".spiceinit") if folder else None
    if path and os.path.isfile(path):
        lines = [line.strip() for line in open(path) if line.strip().startswith("optran ")]
        if lines:
            return lines[-1]
    return NGSPICE_OPTRAN


class Circuit:
    """One deck's operating points and analyses in an NgSpice session.

    The first operating point, and any point that no seeded Newton op gives, is the start-up
    file's op (the project's pseudo-transient), on the deck read afresh with the point's
    .param values appended. Every later op is Newton alone from .nodeset lines: either in
    the circuit already read with seeds, its sources altered to the point's parameters
    (where only parameters that sources follow have changed), or on the deck read again
    with seeds from the nearest point already solved. A seeded point is kept only when
    check(voltages) finds nothing wrong. The seeds leave out the nodes that voltage sources
    drive and the nodes that keep_out matches. A mismatch sample is drawn from the deck's
    seed at each reading, so every reading holds the same sample."""

    def __init__(self, spice, text, path, check=None, keep_out=None, scales=None, report=None):
        body = text.rstrip()
        if not body.lower().endswith("\n.end"):
            raise SpiceError(f"the deck for {path} does not end with .end")
        self.spice, self.body, self.path = spice, body[:-len(".end")].rstrip(), path
        self.deck = DeckParameters(self.body, os.path.dirname(os.path.abspath(path)))
        self.check = check or (lambda voltages: None)
        self.keep_out = re.compile(keep_out) if keep_out else None
        self.scales = {"temp": 40.0, **(scales or {})}
        self.report = report or (lambda line: None)
        self.optran = start_up_optran()
        self.loaded = None          # the .param values of the circuit read, when read with seeds
        self.driven = None
        self.solved = []
        self.points = self.fallbacks = self.readings = 0

    def known(self, params):
        unknown = sorted(name for name in params if name.lower() not in self.deck.values)
        if unknown:
            raise SpiceError(f"no .param {', '.join(unknown)} in the deck {self.path}")

    def load(self, params, temp, optran, seeds=None, prepare=None):
        lines = [self.body, *(f".param {name}={value!r}" for name, value in params.items()),
                 *(f".nodeset v({node})={value!r}" for node, value in (seeds or {}).items()), ".end"]
        with open(self.path, "w") as deck:
            deck.write("\n".join(lines) + "\n")
        if self.readings:
            self.spice.command("remcirc")
        self.spice.source(self.path)
        self.readings += 1
        self.loaded = dict(params) if seeds else None
        # an optran given before the circuit was read does not reach it
        self.spice.command(optran)
        if optran == NEWTON:
            self.spice.command(NEWTON_TOLERANCES)
        self.spice.command(f"option temp={temp!r}")
        if self.driven is None:
            self.driven = self.driven_nodes()
        if prepare is not None:
            prepare()

    def driven_nodes(self):
        """The nodes of every voltage source and VCVS of the expanded deck."""
        start = len(self.spice.lines)
        self.spice.lib.ngSpice_Command(b"listing e")
        listed = [line for line in self.spice.lines[start:] if re.match(r"\s*\d+\s*:", line)]
        if not listed:
            raise SpiceError("ngspice listed no line of the expanded deck")
        nodes = set()
        for line in listed:
            match = re.match(r"\s*\d+\s*:\s*[ve]\S*\s+(\S+)\s+(\S+)", line, re.I)
            if match:
                nodes.update(node.lower() for node in match.groups())
        return nodes

    def analysis(self, params, temp, command, kind, prepare=None):
        """An analysis (ac, noise, tran) from the start-up file's op; returns its plot."""
        self.known(params)
        self.load(params, temp, self.optran, prepare=prepare)
        return self.spice.finish(command, kind, temp)

    def distance(self, one, other):
        total = 0.0
        for name in set(one) | set(other):
            total += abs(one.get(name, 0.0) - other.get(name, 0.0)) / self.scales.get(name.split(":")[0], 1.0)
        return total

    def in_place(self, params):
        """Whether the circuit read with seeds can take params by altering its sources."""
        if self.loaded is None:
            return False
        changed = {name.lower() for name in set(params) | set(self.loaded)
                   if params.get(name, self.deck.values.get(name.lower())) !=
                   self.loaded.get(name, self.deck.values.get(name.lower()))}
        return changed <= self.deck.followed

    def operating_point(self, params, temp, nodes, prepare=None, shifts=None):
        """{node: volts} of the point; every node of the plot is kept as a seed for later points."""
        self.known(params)
        settings = {**params, "temp": temp, **{f"shift:{path}": value for path, value in (shifts or {}).items()}}
        self.points += 1
        voltages = None
        # ngspice's own words stay in its log: a command bench's output is read for them
        if self.in_place(params):
            voltages, problem = self.seeded(lambda: self.solve_in_place(params, temp, prepare))
            if problem:
                self.report(f"point {self.points}: Newton in the circuit read with seeds not kept ({problem})")
        if voltages is None and self.solved:
            nearest = min(reversed(self.solved), key=lambda point: self.distance(point[0], settings))[1]
            seeds = {node: value for node, value in nearest.items()
                     if node not in self.driven and not (self.keep_out and self.keep_out.search(node))}
            voltages, problem = self.seeded(lambda: self.solve(params, temp, NEWTON, seeds, prepare))
            if problem:
                self.fallbacks += 1
                self.report(f"point {self.points}: seeded Newton op not kept ({problem}), "
                            "taken again by the pseudo-transient")
        if voltages is None:
            voltages = self.solve(params, temp, self.optran, None, prepare)
        self.solved.append((settings, voltages))
        missing = [node for node in nodes if node.lower() not in voltages]
        if missing:
            raise SpiceError(f"op gave no node {', '.join(missing)}")
        return {node: voltages[node.lower()] for node in nodes}

    def seeded(self, solve):
        """(voltages, None) of a seeded op that converged and passed the check, or (None, why)."""
        try:
            voltages = solve()
        except SpiceError:
            return None, "Newton gave no solution"
        problem = self.check(voltages)
        return (None, problem) if problem else (voltages, None)

    def solve(self, params, temp, optran, seeds, prepare):
        self.load(params, temp, optran, seeds, prepare)
        return self.voltages(self.spice.finish("op", "op", temp))

    def solve_in_place(self, params, temp, prepare):
        commands, levels = self.deck.alters(params)
        for command in commands:
            self.spice.command(command)
        self.spice.command(f"option temp={temp!r}")
        if prepare is not None:
            prepare()
        voltages = self.voltages(self.spice.finish("op", "op", temp))
        for (plus, minus), level in levels.items():
            found = voltages.get(plus, 0.0) - voltages.get(minus, 0.0)
            if abs(found - level) > 1e-9:
                raise SpiceError(f"v({plus}, {minus}) is {found!r} after its alter, not {level!r}")
        self.loaded = dict(params)
        return voltages

    def voltages(self, plot):
        found = {}
        for name in self.spice.vector_names(plot):
            if "#" in name:
                continue
            values = self.spice.vector(f"{plot}.{name}")
            if len(values) != 1 or not math.isfinite(values[0]):
                raise SpiceError(f"op gave {name} = {values}, not one finite value")
            found[name.lower()] = values[0]
        return found
