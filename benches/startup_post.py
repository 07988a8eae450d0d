"""Post script of the startup bench: start-up time at trim codes 0 and 127.

For each code c, reads $SIGNOFF_DIR/startup_c{c}.raw (transient: time, v(avdd), v(sp),
v(lp), v(ln); avdd ramps from 0 at t = 0, 40 us) and $SIGNOFF_DIR/startup_op_c{c}.raw
(the settled operating point: v(lp), v(ln)). t_start is measured from t = 0
(architecture, "Measurement definitions", startup; DR6). Every figure reads 40 when the
settled code-127 output differs from code 0's by less than 8 mV at the buffer input,
referred by the DC gain from startup_op_gain_pos.raw and startup_op_gain_neg.raw
(v(inp), v(inn), v(lp), v(ln) at +-0.1 V): a dead trim DAC is dead in its own settled
reference too (review of the first circuit, L2). When startup_late_c{c}.raw
exist (avdd up from the start, the inputs rising later) it also measures from the
first time v(sp) exceeds 5 mV. Prints t_start_us (and t_start_late_us) as
'name = number', the larger over the codes; exits non-zero when a figure cannot be
computed.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester import rawfile, settle  # noqa: E402

CODES = (0, 127)
LATE_THRESHOLD = 5e-3   # the inputs have started to rise
TRIM_REACH = 8e-3       # code 127 against code 0 at the buffer input: half the specified span
GAIN_WINDOW = 0.1       # the DC gain must be -1 within this, or no shift can be referred by it


def op_value(path, first, second):
    """v(first) - v(second) of the one operating point in the file."""
    plot = rawfile.read_one(path, "Operating Point")
    a, b = plot[f"v({first})"], plot[f"v({second})"]
    if len(a) != 1:
        raise settle.SettleError(f"{path}: {len(a)} points, one expected")
    value = float(a[0] - b[0])
    if not math.isfinite(value):
        raise settle.SettleError(f"{path}: v({first}) - v({second}) is not finite")
    return value


def settled_diff(path):
    """v(lp) - v(ln) of the one operating point in the file."""
    return op_value(path, "lp", "ln")


def dc_gain(folder):
    """Differential output over differential input at the pins, from the ops at +-0.1 V."""
    pos, neg = folder / "startup_op_gain_pos.raw", folder / "startup_op_gain_neg.raw"
    pins = op_value(pos, "inp", "inn") - op_value(neg, "inp", "inn")
    if pins == 0:
        raise settle.SettleError(f"{pos}, {neg}: the input at the pins did not move, so no gain")
    return (op_value(pos, "lp", "ln") - op_value(neg, "lp", "ln")) / pins


def trim_check(folder):
    """(report line, None or the reason why every figure reads 40): code 127's settled
    shift from code 0, referred to the buffer input."""
    shift = settled_diff(folder / "startup_op_c127.raw") - settled_diff(folder / "startup_op_c0.raw")
    gain = dc_gain(folder)
    if abs(gain + 1) > GAIN_WINDOW:
        return (f"code 127 against code 0: {shift * 1e3:.4f} mV at the output (DC gain {gain:.6f})",
                f"the DC gain is not -1 within {GAIN_WINDOW:g}, so it refers no shift to the input")
    reach = shift / abs(gain)
    line = f"code 127 against code 0: {reach * 1e3:.4f} mV at the buffer input (DC gain {gain:.6f})"
    return line, None if abs(reach) >= TRIM_REACH else f"the trim DAC moves the input less than {TRIM_REACH * 1e3:g} mV"


def start_of(path, diff, late):
    """(seconds, settled) of one run; late runs are measured from the inputs' rise."""
    plot = rawfile.read_one(path, "Transient")
    t = plot["time"]
    settle.check_waveform(t, plot["v(avdd)"], plot["v(sp)"], plot["v(lp)"], plot["v(ln)"])
    if t[0] != 0 or t[-1] < settle.START_RECORD * (1 - 1e-6):
        raise settle.SettleError(f"{path}: the record spans {t[0] * 1e6:g} to {t[-1] * 1e6:g} us, "
                                 f"not 0 to {settle.START_RECORD * 1e6:g} us")
    t0 = settle.first_rise(t, plot["v(sp)"], LATE_THRESHOLD) if late else 0.0
    seconds, settled = settle.start_time(t, plot["v(lp)"], plot["v(ln)"], diff, t0)
    return seconds, settled, t0


def figures(folder):
    """{figure: us} and report lines, from the run folder."""
    late_files = [folder / f"startup_late_c{code}.raw" for code in CODES]
    if any(path.exists() for path in late_files) and not all(path.exists() for path in late_files):
        raise settle.SettleError("a late start-up file exists for one code and not for the other: "
                                 + ", ".join(str(path) for path in late_files if not path.exists()) + " missing")
    kinds = [("t_start_us", "startup_c", False)] + [("t_start_late_us", "startup_late_c", True)] * late_files[0].exists()
    found, lines = {}, []
    line, dead = trim_check(folder)
    lines.append(line)
    if dead:
        lines.append(f"{dead}: every figure reads {settle.START_RECORD * 1e6:g}")
    for name, stem, late in kinds:
        worst = 0.0
        for code in CODES:
            diff = settled_diff(folder / f"startup_op_c{code}.raw")
            seconds, settled, t0 = start_of(folder / f"{stem}{code}.raw", diff, late)
            state = "settled" if settled else "NOT settled by the record's end, reads"
            lines.append(f"{stem}{code}: {state} {seconds * 1e6:.3f} us from {t0 * 1e6:.3f} us "
                         f"(settled differential {diff * 1e3:.4f} mV)")
            worst = max(worst, seconds)
        found[name] = (settle.START_RECORD if dead else worst) * 1e6
    return found, lines


def main():
    return rawfile.post("startup_post", lambda: figures(Path(os.environ["SIGNOFF_DIR"])),
                        (settle.SettleError,))


if __name__ == "__main__":
    sys.exit(main())
