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

    def analysis(self, params, temp, command, kind, prepare=None):
        """alterparam each of params, reset, set temp, call prepare() (alters that reset would
        undo), run the analysis command; return the name of its new plot, which must begin with
        kind."""
        for name, value in params.items():
            self.command(f"alterparam {name}={value!r}")
        said = self.command("reset")
        if not any("Circuit:" in line for line in said):
            raise SpiceError("reset re-loaded no circuit")
        self.command(f"option temp={temp!r}")
        if prepare is not None:
            prepare()
        said = self.command(command)
        if any(_TRANSIENT_OP.search(line) for line in said) and not any(_TRANSIENT_OP_DONE.search(line) for line in said):
            raise SpiceError(f"{command}: ngspice's pseudo-transient op did not report success")
        plot = self.current_plot()
        if not plot.startswith(kind) or plot in self.plots_seen:
            raise SpiceError(f"{command} made no new plot (current plot {plot!r})")
        self.plots_seen.add(plot)
        temps = [float(match[1]) for match in map(_TEMP.search, said) if match]
        if not temps or any(abs(found - temp) > 1e-6 for found in temps):
            raise SpiceError(f"{command} ran at {temps} C, not at {temp} C")
        return plot

    def operating_point(self, params, temp, nodes, prepare=None):
        """alterparam each of params, reset, set temp, prepare(), op; return {node: volts} from the new plot."""
        plot = self.analysis(params, temp, "op", "op", prepare)
        values = {}
        for node in nodes:
            found = self.vector(f"{plot}.{node}")
            if len(found) != 1 or not math.isfinite(found[0]):
                raise SpiceError(f"op gave {node} = {found}, not one finite value")
            values[node] = found[0]
        return values
