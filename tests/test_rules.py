"""The project's layout rules check (layout/rules.py: the kit's LU.b and M1.f to M5.f in the
form that signoff's run of the kit's deck does not check): small layouts written here, and
the planted layout faults that it must find in a copy of the project."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL, METAL5, METAL2 = (1, 0), (14, 0), (31, 0), (67, 0), (10, 0)


def gds(path, shapes):
    """A one-cell GDS of (layer, (x0, y0, x1, y1) in um) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    done = subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True,
                          text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


# wide-space cases: shapes, the exit code, and a line the output must hold
WIDE_SPACE_CASES = {
    "two wide plates 0.5 um apart break it":
        ([(METAL5, (0, 0, 14, 14)), (METAL5, (14.5, 0, 28.5, 14))], 1,
         "case/M5.f: 1 at (14.250, 7.000)"),
    "two wide plates 0.6 um apart pass":
        ([(METAL5, (0, 0, 14, 14)), (METAL5, (14.6, 0, 28.6, 14))], 0, "rules: 0 violations in 0 cells"),
    "a narrow line beside a wide plate is found on metal2":
        ([(METAL2, (0, 0, 12, 12)), (METAL2, (12.5, 0, 12.8, 12))], 1, "case/M2.f: 1"),
    "a run of 10 um or less passes":
        ([(METAL5, (0, 0, 14, 14)), (METAL5, (14.5, 4, 28.5, 14))], 0, "rules: 0 violations in 0 cells"),
    "two narrow lines close together are not this rule":
        ([(METAL5, (0, 0, 5, 14)), (METAL5, (5.5, 0, 10.5, 14))], 0, "rules: 0 violations in 0 cells"),
}


@pytest.mark.parametrize("case", WIDE_SPACE_CASES)
def test_wide_space(tmp_path, case):
    shapes, want, line = WIDE_SPACE_CASES[case]
    code, out = run(gds(tmp_path / "a.gds", shapes))
    assert code == want, out
    assert line in out


def test_the_far_end_of_a_long_nplus_finger_is_out_of_reach(tmp_path):
    # a 25 um long N+ finger with a tie at its left end: its last 5.4 um are out of reach
    code, out = run(gds(tmp_path / "a.gds", tie(0, 0, 0.6, 5) + [(ACTIV, (1.0, 2, 26.0, 2.5))]))
    assert code == 1
    assert "case/LU.b: 1" in out


def test_a_tie_at_each_end_covers_the_finger(tmp_path):
    code, out = run(gds(tmp_path / "a.gds", tie(0, 0, 0.6, 5) + tie(26.4, 0, 27.0, 5)
                        + [(ACTIV, (1.0, 2, 26.0, 2.5))]))
    assert code == 0, out


def test_pplus_in_an_nwell_is_no_substrate_tie(tmp_path):
    shapes = tie(0, 0, 0.6, 5) + tie(26.4, 0, 27.0, 5) + [(NWELL, (25.5, -1, 28, 6)),
                                                         (ACTIV, (1.0, 2, 26.0, 2.5))]
    code, out = run(gds(tmp_path / "a.gds", shapes))
    assert code == 1
    assert "case/LU.b: 1" in out


def test_nplus_in_an_nwell_is_not_checked(tmp_path):
    code, out = run(gds(tmp_path / "a.gds", [(NWELL, (-1, -1, 40, 6)), (ACTIV, (1.0, 2, 36.0, 2.5))]))
    assert code == 0, out


def test_a_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "none.gds")
    assert code == 2
    assert "missing" in out


def test_no_file_named_fails():
    code, _ = run()
    assert code == 2


def test_a_file_that_is_no_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_text("not a layout\n")
    code, out = run(path)
    assert code == 2
    assert "could not be read" in out


# Planted layout faults: each patch applied to a copy of the project's layout scripts, the
# block's GDS built there by the Makefile's recipe, and the rules check run on it.
FAULTS = [
    ("layout_cmfb_plates_close.patch", "abat_cmfb", "abat_cmfb/M5.f: 1 at (15.350, 13.250)"),
    ("layout_core_tie_gone.patch", "abat_core", "abat_core/LU.b: 28 at (27.220, 20.725)"),
]


@pytest.mark.parametrize("patch, block, finding", FAULTS, ids=[f[0] for f in FAULTS])
def test_a_planted_layout_fault_is_found(tmp_path, patch, block, finding):
    copy = tmp_path / "abat"
    shutil.copytree(ROOT / "layout", copy / "layout")
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(ROOT / "tests" / "faults" / patch)],
                   cwd=copy, check=True, capture_output=True)
    subprocess.run(["make", f"build/layout/{block}.gds"], cwd=copy, check=True, capture_output=True)
    code, out = run(copy / "build" / "layout" / f"{block}.gds")
    assert code == 1, out
    assert finding in out
