import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.bench import SCHEMATIC, schematic_devices, subcircuits  # noqa: E402

SEED = 7321
VECTORS = 10
LIMIT = 3.0  # mV

HEADER = f"""\
# Threshold shifts in mV for the model bench's agreement, one column per stage-1 device.
# The fixed rows were drawn once, uniform in [-{LIMIT:g}, +{LIMIT:g}] mV with numpy's default
# generator and seed {SEED} (tests/cases/make_shifts.py). The two aligned rows hold +{LIMIT:g} and
# -{LIMIT:g} mV; the bench multiplies each value by the sign of that device's S, which it
# measures in the same run, because the sign depends on the corner.
"""


def main():
    cells = subcircuits("\n".join((ROOT / name).read_text() for name in SCHEMATIC))
    names = [device.name for device in schematic_devices(cells) if device.block == "stage1"]
    draws = numpy.random.default_rng(SEED).uniform(-LIMIT, LIMIT, size=(VECTORS, len(names)))
    lines = [HEADER.rstrip("\n"), ",".join(["vector", "kind", *names])]
    lines += [",".join([f"v{i + 1:02d}", "fixed", *(f"{round(value, 2) + 0.0:.2f}" for value in row)]) for i, row in enumerate(draws)]
    lines += [",".join(["aligned_pos", "aligned", *([f"{LIMIT:.2f}"] * len(names))]),
              ",".join(["aligned_neg", "aligned", *([f"{-LIMIT:.2f}"] * len(names))])]
    (ROOT / "tests" / "cases" / "shifts.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
