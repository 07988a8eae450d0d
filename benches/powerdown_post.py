"""Post script of the powerdown bench: the current that the powered-down macro takes from
its pins, at trim codes 0 and 127.

Reads $SIGNOFF_DIR/powerdown_c0.raw and powerdown_c127.raw (transient: time, v(avdd), v(pd),
v(sp), v(sn), v(iref), i(vavdd), i(vsp), i(vsn), i(vvocm); pd rises at 100 ns). Each pin's
current into the macro is minus its source's current (ngspice's sign), averaged over the
last microsecond of each input level: the common mode (20.1 to 21.1 us), +0.4 V
differential (22.1 to 23.1 us) and -0.4 V (24.1 to 25.1 us). A level's total is the sum of
the magnitudes of the four pins' means (avdd, inp, inn, vocm): a current that leaves by
one input is paid by the stage that drives it as much as one that enters. The iref pin's
current is printed apart (the chip's reference keeps flowing through the pin's sink).
Prints idd_pd_c0_ua and idd_pd_c127_ua (each code's largest total), idd_pd_ua (the
larger), idd_pd_avdd_ua (the largest avdd share), iref_pd_ua and idd_on_ua (avdd's current
just before pd's edge, active); exits non-zero when a figure cannot be computed.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester import rawfile, settle  # noqa: E402

CODES = (0, 127)
US = 1e-6
PINS = {"avdd": "i(vavdd)", "inp": "i(vsp)", "inn": "i(vsn)", "vocm": "i(vvocm)"}
# input level: (differential volts at the source, window)
LEVELS = {"cm": (0.0, (20.1 * US, 21.1 * US)),
          "+0.4": (0.4, (22.1 * US, 23.1 * US)),
          "-0.4": (-0.4, (24.1 * US, 25.1 * US))}
ACTIVE = (50e-9, 100e-9)       # before pd's edge
SOURCE_CM = 0.9
SOURCE_TOLERANCE = 1e-3        # the balun's levels, as the deck sets them
PD_HIGH = 0.9                  # pd at avdd: at least this share of avdd
IREF = 10e-6                   # the fixture's reference source, 10 uA ...
IREF_SHUNT = 10e6              # ... with 10 Mohm beside it


class PowerdownError(ValueError):
    """A record from which the figures cannot be computed."""


def check_levels(plot, t, name, window):
    """Raise unless pd is high and the inputs are at the level named, over the window."""
    span = (t >= window[0]) & (t <= window[1])
    if (plot["v(pd)"][span] < PD_HIGH * plot["v(avdd)"][span]).any():
        raise PowerdownError(f"pd is not at avdd over the {name} window")
    diff, _ = LEVELS[name]
    sp, sn = plot["v(sp)"][span], plot["v(sn)"][span]
    if (abs(sp - sn - diff).max() > SOURCE_TOLERANCE
            or abs((sp + sn) / 2 - SOURCE_CM).max() > SOURCE_TOLERANCE):
        raise PowerdownError(f"the inputs are not at the {name} level over its window")


def code_figures(path):
    """({level: {pin: amperes into the macro}}, iref pin amperes, avdd's active amperes)."""
    plot = rawfile.read_one(path, "Transient")
    t = plot["time"]
    vectors = [plot[name] for name in (*PINS.values(), "v(avdd)", "v(pd)", "v(sp)", "v(sn)", "v(iref)")]
    try:
        settle.check_waveform(t, *vectors)
    except settle.SettleError as problem:
        raise PowerdownError(f"{path}: {problem}") from None
    currents = {}
    for name, (_, window) in LEVELS.items():
        check_levels(plot, t, name, window)
        currents[name] = {pin: -settle.time_mean(t, plot[vector], *window) for pin, vector in PINS.items()}
    window = LEVELS["cm"][1]
    iref = IREF - settle.time_mean(t, plot["v(iref)"], *window) / IREF_SHUNT
    active = -settle.time_mean(t, plot["i(vavdd)"], *ACTIVE)
    return currents, iref, active


def figures(folder):
    found, lines = {}, []
    largest_avdd, iref_pin, active = 0.0, [], None
    for code in CODES:
        currents, iref, on = code_figures(folder / f"powerdown_c{code}.raw")
        totals = {}
        for name, pins in currents.items():
            totals[name] = sum(abs(value) for value in pins.values())
            largest_avdd = max(largest_avdd, abs(pins["avdd"]))
            each = ", ".join(f"{pin} {value * 1e9:.2f}" for pin, value in pins.items())
            lines.append(f"code {code}, inputs at {name}: {each} nA into the pins, total {totals[name] * 1e9:.2f} nA")
        found[f"idd_pd_c{code}_ua"] = max(totals.values()) * 1e6
        iref_pin.append(iref)
        if active is None:
            active = on
    found["idd_pd_ua"] = max(found[f"idd_pd_c{code}_ua"] for code in CODES)
    found["idd_pd_avdd_ua"] = largest_avdd * 1e6
    found["iref_pd_ua"] = max(iref_pin) * 1e6
    found["idd_on_ua"] = active * 1e6
    return found, lines


def main():
    return rawfile.post("powerdown_post", lambda: figures(Path(os.environ["SIGNOFF_DIR"])),
                        (settle.SettleError, PowerdownError))


if __name__ == "__main__":
    sys.exit(main())
