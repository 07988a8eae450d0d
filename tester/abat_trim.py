"""ABAT production tester, the command bench `trim` (architecture, "Measurement definitions",
trim; design review DR4 and DR7).

    python3 -m tester.abat_trim            (from the project's root, as signoff runs it)
    python3 tester/abat_trim.py [--root DIR]

Environment (set by signoff): SIGNOFF_DIR (run folder, everything is written there),
SIGNOFF_HEADER (models, seed, temperature, vdd), SIGNOFF_NETLIST (the leaf cells),
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_SEED; SPICE_USERINIT_DIR and PDK for
ngspice's start-up file.

One ngspice session reads the deck afresh for every point with the point's b0..b6, vid
and vdd (tester/ngspice.py, Circuit); the run's mismatch sample is drawn from the deck's
seed at each reading, and the check below shows that a repeated point reads the same.
The first point is the pseudo-transient op, every later one Newton from the seeds of a
solved point, kept only when it passes buffer_check. The offset is
referred to the input by the buffer's DC gain magnitude, measured once at code 0 from
vid = +-0.1 V at the trim condition. The search and the box take a plant(code, vdd,
temp) -> offset callable, so that they can be tested on known plants.

Prints pre_uv, post_uv, code and drift_uv as 'name = number'; every point goes on a
log line without '='. Exits non-zero when any simulation fails or cannot be trusted.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):  # run as a file: make the package importable
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester.ngspice import Circuit, NgSpice, SpiceError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_VDD, TRIM_TEMP = 1.2, 27.0          # the specification's trim condition
SIGN = 64                                 # trim6: the sign bit; trim5..trim0 the magnitude
PROBE = SIGN | 32                         # direction probe: magnitude 32 with sign bit 1
# corners and edge midpoints of 1.08..1.32 V x -10..70 C, in a walk round the box so that
# each point's nearest solved neighbour is one step of supply or temperature away
BOX = [(1.2, -10.0), (1.08, -10.0), (1.08, 30.0), (1.08, 70.0),
       (1.2, 70.0), (1.32, 70.0), (1.32, 30.0), (1.32, -10.0)]
GAIN_VID = 0.1                            # gain from vid = +-0.1 V
SAME_POINT = 1e-9                         # V: one point simulated twice must agree this well
ALTER_MOVES = 10e-3                       # V: vid = 0.1 V must move the output at least this
PARENTS = ("abat_core", "abat_ota", "abat")  # parent cells under cells/, included by the deck

# seeded operating points
RAILS = 0.1                               # V: every node within avss - 0.1 and avdd + 0.1
CM_WINDOW = 20e-3                         # V: the outputs' CM within 20 mV of vocm
INVERTER_OUTPUTS = r"xdac[._]t\db$"       # the trim pins' inverters: left out of the seeds
# how far apart two points are: a step of these counts one (a trim bit by its weight)
SCALES = {"vid": 0.02, "vdd": 0.03, "temp": 10.0, "b6": 1.0, **{f"b{k}": 2.0 ** (5 - k) for k in range(6)}}


class TrimError(RuntimeError):
    """The procedure cannot give a trustworthy figure."""


@dataclass
class Trim:
    code: int
    pre: float          # signed offset at code 0 (V, input-referred)
    post: float         # |offset| at the chosen code
    tried: dict         # code -> offset, every code simulated at the trim condition


def search(plant, known=None):
    """Find the code: direction probe, sign against pre, 6-bit successive approximation on
    the magnitude, then c+1 at the crossing; keep the code of smallest |offset| tried.
    known: {code: offset} already simulated at the trim condition, not simulated again."""
    tried = dict(known or {})

    def offset(code):
        if code not in tried:
            tried[code] = plant(code, TRIM_VDD, TRIM_TEMP)
        return tried[code]

    pre = offset(0)
    direction = offset(PROBE) - pre       # what sign bit 1 does, measured, not assumed (DR4)
    sign = SIGN if direction * pre < 0 else 0
    magnitude = 0
    if pre != 0:
        for bit in range(5, -1, -1):
            trial = magnitude | (1 << bit)
            if offset(sign | trial) * pre > 0:   # not yet across zero: keep the bit
                magnitude = trial
        if magnitude < 63:
            offset(sign | (magnitude + 1))       # the code across the crossing
    code = min(tried, key=lambda c: (abs(tried[c]), c))
    return Trim(code, pre, abs(tried[code]), tried)


def drift(plant, code, reference=None):
    """(largest |offset(point) - offset(1.2 V, 27 C)| over the box, {point: offset}); the
    reference is simulated unless the search has given it."""
    if reference is None:
        reference = plant(code, TRIM_VDD, TRIM_TEMP)
    found = {point: plant(code, *point) for point in BOX}
    return max(abs(value - reference) for value in found.values()), found


def bits(code):
    """{b0..b6: 0 or 1} of a code 0..127 (b6 = trim6, the sign)."""
    if not 0 <= code <= 127:
        raise TrimError(f"code {code} is not 0..127")
    return {f"b{i}": (code >> i) & 1 for i in range(7)}


def run(output, report=print):
    """The whole procedure on output(code, vdd, temp, vid) -> v(lp) - v(ln). Returns the figures."""
    first = output(0, TRIM_VDD, TRIM_TEMP, 0.0)
    moved = output(127, 1.32, 70.0, GAIN_VID)
    again = output(0, TRIM_VDD, TRIM_TEMP, 0.0)
    if abs(moved - first) < ALTER_MOVES:
        raise TrimError(f"alterparam did not reach the circuit: vid {GAIN_VID} V at code 127 gave "
                        f"{moved * 1e3:.6f} mV against {first * 1e3:.6f} mV")
    if abs(again - first) > SAME_POINT:
        raise TrimError(f"the same point gave {first * 1e3:.9f} mV and then {again * 1e3:.9f} mV on the deck "
                        "read again: the mismatch sample (or the circuit) did not stay the same")
    gain = (output(0, TRIM_VDD, TRIM_TEMP, GAIN_VID) - output(0, TRIM_VDD, TRIM_TEMP, -GAIN_VID)) / (2 * GAIN_VID)
    if not math.isfinite(gain) or gain == 0:
        raise TrimError(f"the buffer's DC gain is {gain}: no offset can be referred to its input")
    report(f"DC gain at code 0, {TRIM_VDD:g} V, {TRIM_TEMP:g} C: {gain:.6f} (offsets are divided by its magnitude)")

    def plant(code, vdd, temp):
        offset = output(code, vdd, temp, 0.0) / abs(gain)
        report(f"point code {code}, vdd {vdd:g} V, temp {temp:g} C: offset {offset * 1e6:.2f} uV")
        return offset

    # The check's repeat at code 0 is the search's first point, and the search's own point
    # at the code it keeps is the drift's reference: each is a fresh op at that very point,
    # and the check above has shown that a repeated point reads the same.
    pre = again / abs(gain)
    report(f"point code 0, vdd {TRIM_VDD:g} V, temp {TRIM_TEMP:g} C: offset {pre * 1e6:.2f} uV")
    trim = search(plant, {0: pre})
    largest, _ = drift(plant, trim.code, trim.tried[trim.code])
    return {"pre_uv": trim.pre * 1e6, "post_uv": trim.post * 1e6, "code": trim.code, "drift_uv": largest * 1e6}


def buffer_check(voltages):
    """What is wrong with a seeded operating point of the buffer's decks, or None."""
    low, high = voltages["avss"] - RAILS, voltages["avdd"] + RAILS
    outside = sorted(node for node, value in voltages.items() if not low <= value <= high)
    if outside:
        return f"{len(outside)} nodes outside the rails, {outside[0]} at {voltages[outside[0]]:.4f} V"
    common = (voltages["outp"] + voltages["outn"]) / 2 - voltages["vocm"]
    if abs(common) > CM_WINDOW:
        return f"output CM {common * 1e3:+.2f} mV off vocm"
    return None


def circuit(spice, text, path, report=print):
    """The buffer's deck as a Circuit with the seeded points' checks."""
    return Circuit(spice, text, path, check=buffer_check, keep_out=INVERTER_OUTPUTS, scales=SCALES, report=report)


class Bench:
    """The deck's Circuit: output(code, vdd, temp, vid) -> v(lp) - v(ln)."""

    def __init__(self, circuit, report=print):
        self.circuit, self.report = circuit, report

    def output(self, code, vdd, temp, vid):
        where = f"code {code}, vdd {vdd:g} V, temp {temp:g} C, vid {vid:g} V"
        params = {**bits(code), "vid": vid, "vdd": vdd}
        try:
            found = self.circuit.operating_point(params, temp, ["lp", "ln"])
        except SpiceError as problem:
            raise SpiceError(f"at {where}: {problem}") from None
        value = found["lp"] - found["ln"]
        self.report(f"op {self.circuit.spice.current_plot()} at {where}: v(lp)-v(ln) {value * 1e3:.6f} mV")
        return value


def parents(netlist_text, root):
    """The parent cells' files, leaving out a cell that the netlist already defines (a drawn core)."""
    defined = {line.split()[1].lower() for line in netlist_text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return [root / "cells" / f"{name}.spice" for name in PARENTS if name not in defined]


SHORTED = ("vsp sp 0 {0.9+vid/2}", "vsn sn 0 {0.9-vid/2}")
TITLE = "ABAT production tester: trim search and drift box (tester/abat_trim.py)"


def deck(header, netlist, root, source=SHORTED, title=TITLE):
    """The tester's deck: models, cells, the bench fixture, and the source lines (by default the
    balun's outputs at 0.9 V +- vid/2)."""
    files = [Path(header), Path(netlist), *parents(Path(netlist).read_text(), root), root / "benches" / "fixture.sp"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TrimError(f"missing: {', '.join(missing)}")
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in files]
    lines += [".param vid=0", *source, ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="ABAT trim search and drift box (command bench trim)")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root (default: this file's)")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise TrimError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.root.resolve())
        (folder / "trim.sp").write_text(text)
        print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}: "
              f"trim at {TRIM_VDD:g} V, {TRIM_TEMP:g} C; ngspice log in {folder / 'trim_ngspice.log'}", flush=True)
        report = lambda line: print(line, flush=True)  # noqa: E731
        points = circuit(NgSpice(folder / "trim_ngspice.log"), text, folder / "trim_point.sp", report)
        found = run(Bench(points, report).output, report)
    except (SpiceError, TrimError, OSError) as problem:
        print(f"abat_trim: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.3f}")
    print(f"op_points = {points.points}")
    print(f"op_fallbacks = {points.fallbacks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
