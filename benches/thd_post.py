"""Post script of the thd bench: harmonics 2 to 5 of the differential output at the load
capacitors, over the record's last two periods, from $SIGNOFF_DIR/thd.raw (time, vsource
= v(sp) - v(sn), vout = v(lp) - v(ln)).

The source's own record goes through the same analysis first: it shows that the window
fits the sine and what the method's floor is. Prints thd_db and each harmonic; exits
non-zero when a figure cannot be computed, or when the output's fundamental is not the
source's within 10% (a dead buffer is quiet, not linear).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester import rawfile, spectrum  # noqa: E402

FREQUENCY = 100e3   # the deck's sine
PERIODS = 2
GAIN_WINDOW = 0.1


def figures(path):
    plot = rawfile.read_one(path, "Transient")
    t = plot["time"]
    source = spectrum.distortion(t, plot["vsource"], FREQUENCY, PERIODS)
    out = spectrum.distortion(t, plot["vout"], FREQUENCY, PERIODS)
    gain = out.amplitude / source.amplitude
    if abs(gain - 1) > GAIN_WINDOW:
        raise spectrum.SpectrumError(f"output fundamental {out.amplitude:.4g} V against the source's "
                                     f"{source.amplitude:.4g} V: gain {gain:.4f}, not 1 within {GAIN_WINDOW:g}")
    lines = [f"source: {source.amplitude:.6f} V peak, thd {source.thd_db:.1f} dB, spurs {source.spur_db:.1f} dB",
             f"output: {out.amplitude:.6f} V peak, spurs {out.spur_db:.1f} dB",
             *(f"output: harmonic {k} at {level:.2f} dB" for k, level in out.levels.items())]
    found = {"thd_db": out.thd_db, "gain_fundamental": gain}
    return found, lines


def main():
    return rawfile.post("thd_post", lambda: figures(Path(os.environ["SIGNOFF_DIR"]) / "thd.raw"),
                        (spectrum.SpectrumError,))


if __name__ == "__main__":
    sys.exit(main())
