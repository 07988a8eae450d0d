"""The span bench (command): DC operating points of the whole buffer with the inputs at
0.9 V at trim codes 0, 63 (sign 0) and 127 (sign 1), and the DC gain at code 0 from
+-0.1 V differential at the source, taken at the pins inp, inn, all in one ngspice session
(tester/ngspice.py, Circuit: the first point by the pseudo-transient, the rest seeded).

Each code's shift from code 0 is referred to the buffer input by the gain's magnitude.
span_mv is the smaller of the two shifts, step_pos_uv and step_neg_uv each sign's shift
over its 63 steps. The span reads 0 when an operating point is not the buffer's: output
common mode more than 20 mV off the vocm pin, or a gain not -1 within 10%.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tester.abat_trim import SIGN, bits, circuit, deck  # noqa: E402
from tester.ngspice import NgSpice, SpiceError  # noqa: E402

GAIN_VID = 0.1
MAGNITUDE = 63
CM_WINDOW = 20e-3
GAIN_WINDOW = 0.1
NODES = ["inp", "inn", "lp", "ln", "vocm"]
TITLE = "ABAT span bench: trim codes 0, 63 and 127, gain at code 0 (benches/span.py)"


class SpanError(RuntimeError):
    """The span cannot be measured."""


def span(point, report=print):
    """The figures from point(code, vid) -> {inp, inn, lp, ln, vocm: volts}."""
    points = {"c0": point(0, 0.0), "gain_pos": point(0, GAIN_VID), "gain_neg": point(0, -GAIN_VID),
              "c63": point(MAGNITUDE, 0.0), "c127": point(SIGN | MAGNITUDE, 0.0)}

    def output(name):
        return points[name]["lp"] - points[name]["ln"]

    def pins(name):
        return points[name]["inp"] - points[name]["inn"]

    swing = pins("gain_pos") - pins("gain_neg")
    if swing == 0:
        raise SpanError("the pins did not move between vid = +0.1 and -0.1 V")
    gain = (output("gain_pos") - output("gain_neg")) / swing
    if gain == 0:
        raise SpanError("the buffer's DC gain is 0: no shift can be referred to its input")
    shift_c63 = (output("c63") - output("c0")) / abs(gain)
    shift_c127 = (output("c127") - output("c0")) / abs(gain)
    span_mv = min(abs(shift_c63), abs(shift_c127)) * 1e3
    cm_miss = max(abs((values["lp"] + values["ln"]) / 2 - values["vocm"]) for values in points.values())
    if cm_miss > CM_WINDOW:
        report("span: an output common mode is more than 20 mV off vocm, so the span reads 0")
        span_mv = 0.0
    if abs(gain + 1) > GAIN_WINDOW:
        report("span: the DC gain is not -1 within 10%, so the span reads 0")
        span_mv = 0.0
    return {"gain": gain, "cm_miss_mv": cm_miss * 1e3, "shift_c63_mv": shift_c63 * 1e3,
            "shift_c127_mv": shift_c127 * 1e3, "step_pos_uv": abs(shift_c63) / MAGNITUDE * 1e6,
            "step_neg_uv": abs(shift_c127) / MAGNITUDE * 1e6, "span_mv": span_mv}


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SpanError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, title=TITLE)
        (folder / "span.sp").write_text(text)
        report = lambda line: print(line, flush=True)  # noqa: E731
        points = circuit(NgSpice(folder / "span_ngspice.log"), text, folder / "span_point.sp", report)

        def point(code, vid):
            try:
                return points.operating_point({**bits(code), "vid": vid, "vdd": vdd}, temp, NODES)
            except SpiceError as problem:
                raise SpiceError(f"at code {code}, vid {vid:g} V: {problem}") from None

        found = span(point, report)
    except (SpiceError, SpanError, OSError, ValueError) as problem:
        print(f"span: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"op_points = {points.points}")
    print(f"op_fallbacks = {points.fallbacks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
