"""Post script of the wake bench: wake-up time from power-down at trim codes 0 and 127.

For each code c, reads $SIGNOFF_DIR/wake_op_c{c}.raw (the active operating point with pd
at avss: v(inp), v(inn), v(lp), v(ln)) and $SIGNOFF_DIR/wake_c{c}.raw (transient from
the powered-down point: time, v(pd), v(lp), v(ln); pd falls at about 1 us, 40 us
recorded after its edge). t_wake runs from pd's falling edge until the differential output
at the load capacitors stays within 0.4 mV of its settled value and the output common
mode within 20 mV of vocm (architecture, "Power-down mode"); unsettled by 40 us reads 40.
The settled values must be the buffer's job, or every figure reads 40 (as the function
bench's L1 and the startup bench's L2 guards): at code 0 the settled differential output
within 1% of minus the input at the pins and its common mode within 20 mV of vocm, and
code 127 at least 8 mV away from code 0 (half the specified span; the gain is -1 within
1%, so the output's shift is the input's). A code-0 point that fails reads 40 from that
file alone (the deck runs nothing after a grossly wrong one); otherwise every file must
be there. Prints t_wake_c0_us, t_wake_c127_us and
t_wake_us, the larger; exits non-zero when a figure cannot be computed.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester import rawfile, settle  # noqa: E402

CODES = (0, 127)
LEVEL_WINDOW = 0.01     # settled code-0 level within 1% of -(input at the pins)
TRIM_REACH = 8e-3       # code 127 against code 0: half the specified span


def operating_point(path):
    """(differential input at the pins, differential output, output CM) of the one point."""
    plot = rawfile.read_one(path, "Operating Point")
    values = {}
    for node in ("inp", "inn", "lp", "ln"):
        vector = plot[f"v({node})"]
        if len(vector) != 1 or not math.isfinite(vector[0]):
            raise settle.SettleError(f"{path}: v({node}) is not one finite point")
        values[node] = float(vector[0])
    return values["inp"] - values["inn"], values["lp"] - values["ln"], (values["lp"] + values["ln"]) / 2


def code0_check(point):
    """(report line, None or the reason why every figure reads 40) from code 0's point."""
    pins, out0, cm0 = point
    line = (f"settled at code 0: {out0 * 1e3:.4f} mV for {pins * 1e3:.4f} mV at the pins, "
            f"common mode {cm0 * 1e3:.3f} mV")
    if abs(out0 + pins) > LEVEL_WINDOW * abs(pins):
        return line, f"the settled code-0 level is not -(input) within {LEVEL_WINDOW:.0%}"
    if abs(cm0 - settle.START_VOCM) > settle.START_CM_WINDOW:
        return line, f"the settled common mode is not within {settle.START_CM_WINDOW * 1e3:g} mV of vocm"
    return line, None


def figures(folder):
    """{figure: us} and report lines, from the run folder. Code 0's point decides first: a
    buffer that fails it reads 40 whether or not the deck went on to the transients (it
    stops after that point when the level is grossly off)."""
    points = {0: operating_point(folder / "wake_op_c0.raw")}
    line, dead = code0_check(points[0])
    lines = [line]
    if not dead:
        points[127] = operating_point(folder / "wake_op_c127.raw")
        shift = points[127][1] - points[0][1]
        lines.append(f"code 127 against code 0: {shift * 1e3:.4f} mV at the output")
        if abs(shift) < TRIM_REACH:
            dead = f"the trim DAC moves the output less than {TRIM_REACH * 1e3:g} mV"
    if dead:
        lines.append(f"{dead}: every figure reads {settle.WAKE_RECORD * 1e6:g}")
        found = {f"t_wake_c{code}_us": settle.WAKE_RECORD * 1e6 for code in CODES}
        found["t_wake_us"] = settle.WAKE_RECORD * 1e6
        return found, lines
    found = {}
    for code in CODES:
        path = folder / f"wake_c{code}.raw"
        plot = rawfile.read_one(path, "Transient")
        t = plot["time"]
        edge = settle.falling_edge(t, plot["v(pd)"])
        seconds, settled = settle.wake_time(t, plot["v(lp)"], plot["v(ln)"], points[code][1], edge)
        state = "settled" if settled else "NOT settled by the record's end, reads"
        lines.append(f"wake_c{code}: {state} {seconds * 1e6:.3f} us from pd's edge at {edge * 1e6:.3f} us")
        found[f"t_wake_c{code}_us"] = seconds * 1e6
    found["t_wake_us"] = max(found.values())
    return found, lines


def main():
    return rawfile.post("wake_post", lambda: figures(Path(os.environ["SIGNOFF_DIR"])), (settle.SettleError,))


if __name__ == "__main__":
    sys.exit(main())
