"""The model's long records on made-up parameter files of a known drift."""

import json
import re
from pathlib import Path

import pytest

from model import records
from tester.abat_trim import BOX

MADEUP = Path(__file__).resolve().parent / "cases" / "model_madeup_tt.json"
DAC = Path(__file__).resolve().parent / "cases" / "model_dac_tt.json"
# code-0 offset at each box point against tt's, sensitivities and steps unchanged: every
# sample's trimmed offset moves by exactly this, so the drift is the largest, 610 uV
MOVES_UV = dict(zip(BOX, [-420.0, 150.0, 610.0, -35.0, 240.0, -380.0, 90.0, 500.0]))


def write_point(folder, vdd, temp, moved_uv, process="tt", corner=None):
    record = json.loads(MADEUP.read_text())
    record.update(corner=corner or f"box_{vdd:g}_{temp:g}", process=process, vdd=vdd, temp=temp)
    record["offset_uv"] += moved_uv
    record["trim"]["offset_uv"] = [value + moved_uv for value in record["trim"]["offset_uv"]]
    path = folder / f"{record['corner']}.json"
    path.write_text(json.dumps(record))
    return path


def write_samples(folder, count=12, drop=None):
    """Trim-bench logs of made-up samples, as `make spread100` leaves them; sample drop
    lacks its post_uv."""
    for k in range(1, count + 1):
        log = folder / f"tt_sample_{k}" / "command.log"
        log.parent.mkdir(parents=True)
        figures = {"pre_uv": (k - 6.5) * 300.0, "post_uv": 10.0 * k, "code": k, "drift_uv": 50.0 + k}
        if k == drop:
            del figures["post_uv"]
        log.write_text("point code 4, vdd 1.32 V, temp 70 C: offset 91.62 uV\n"
                       + "".join(f"{name} = {value:.3f}\n" for name, value in figures.items()))
    return folder


def run(tmp_path, paths, transistors=None):
    out = tmp_path / "records"
    if transistors is None:
        transistors = write_samples(tmp_path / "samples")
    code = records.main([*map(str, paths), "--out", str(out), "--samples", "100",
                         "--transistors", str(transistors)])
    return code, {name: (out / name).read_text() for name in ("trim_transfer.md", "offset_spread.md",
                                                              "offset_drift.md") if (out / name).exists()}


def test_drift_over_a_full_box(tmp_path):
    paths = [MADEUP] + [write_point(tmp_path, v, t, moved) for (v, t), moved in MOVES_UV.items()]
    paths.append(write_point(tmp_path, 1.08, -10.0, 2000.0, process="ss", corner="ss_cold"))
    code, found = run(tmp_path, paths)
    assert code == 0
    drift = found["offset_drift.md"]
    assert "Not made" not in drift
    assert re.search(r"\| largest change \(uV\) \| 610\.0 \(sample \d+\) \|", drift)
    assert "| mean of each sample's largest change (uV) | 610.0 |" in drift
    assert "| ss_cold | ss, 1.08 V, -10 C | +2000.0 | 0.0 | 2000.0 |" in drift
    assert found["trim_transfer.md"].count("## All codes") == 10


def test_drift_with_box_points_missing_says_so(tmp_path):
    paths = [MADEUP] + [write_point(tmp_path, v, t, moved) for (v, t), moved in list(MOVES_UV.items())[:5]]
    code, found = run(tmp_path, paths)
    assert code == 0
    drift = found["offset_drift.md"]
    assert "Not made: the model bench's parameters at 3 of the box's 8 points are missing" in drift
    assert "Over the 5 points that are there" in drift
    assert re.search(r"\| largest change \(uV\) \| 610\.0 ", drift)


def test_a_file_that_cannot_be_read_is_recorded_and_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(MADEUP.read_text()[:400])
    code, found = run(tmp_path, [MADEUP, broken, tmp_path / "absent.json"])
    assert code != 0
    for text in found.values():
        assert text.count("| not read |") in (0, 2)
    assert found["trim_transfer.md"].count("| not read |") == 2
    assert "2 file(s) could not be read" in found["trim_transfer.md"]


def test_no_tt_parameters_make_no_spread(tmp_path):
    path = write_point(tmp_path, 1.08, 70.0, 0.0, process="ss", corner="ss_hot")
    code, found = run(tmp_path, [path])
    assert code != 0
    assert set(found) == {"trim_transfer.md"}


def test_made_up_parameters_are_flagged(tmp_path):
    code, found = run(tmp_path, [MADEUP])
    assert code == 0
    for text in found.values():
        assert "come from no simulation" in text
        assert "model_madeup_tt.json" in text


@pytest.mark.parametrize("name", ["offset_spread.md", "offset_drift.md"])
def test_the_spread_sample_count_and_seed_are_recorded(tmp_path, name):
    code, found = run(tmp_path, [MADEUP])
    assert f"seed {records.SPREAD_SEED}" in found["offset_spread.md"]
    assert "100" in found[name]


def test_the_transistors_samples_are_compared(tmp_path):
    code, found = run(tmp_path, [MADEUP])
    assert code == 0
    spread = found["offset_spread.md"]
    assert "## Against the transistors" in spread
    # pre (k - 6.5) x 300 uV for k = 1..12: sigma 300 sqrt(13) = 1081.7 uV; post 10..120 uV
    assert "| pre-trim sigma (uV) | 1081.7 (95% interval " in spread
    assert "| post-trim largest (uV) | 120.0 |" in spread
    assert "| drift of the trimmed offset, largest (uV) | 62.0 |" in spread


def test_a_sample_without_a_figure_is_listed_and_fails(tmp_path):
    code, found = run(tmp_path, [MADEUP], write_samples(tmp_path / "samples", drop=5))
    assert code != 0
    assert "tt_sample_5/command.log: no post_uv" in found["offset_spread.md"]
    assert "on 11 mismatch samples" in found["offset_spread.md"]


def test_no_transistor_samples_fail_the_records(tmp_path):
    code, found = run(tmp_path, [MADEUP], tmp_path / "none")
    assert code != 0
    assert "Not made: no trim-bench samples" in found["offset_spread.md"]


def test_the_transfer_record_draws_the_units_mismatch(tmp_path):
    code, found = run(tmp_path, [DAC])
    assert code == 0
    transfer = found["trim_transfer.md"]
    assert "100 Monte-Carlo draws" in transfer and f"seed {records.SPREAD_SEED}" in transfer
    assert "## Summary (nominal steps)" in transfer and "no sink group" not in transfer
    # the made-up DAC is linear at its nominal steps; its units' mismatch is not
    assert "| tt | -300.00 | -18.900 | 0.000 | 0.000 | 150.0 |" in transfer
    row = next(line for line in transfer.split("## With the units' mismatch")[1].splitlines()
               if line.startswith("| tt |"))
    figures = [float(value) for value in row.strip("|").split("|")[1:]]
    assert len(figures) == 8 and all(0.05 < value < 2 for value in figures)
    assert figures[0] >= figures[1] and figures[2] >= figures[3]


def test_the_code_63_gap_is_stated(tmp_path):
    code, found = run(tmp_path, [DAC])
    transfer = found["trim_transfer.md"]
    # 95 uV beyond the sum of the bits, on 300 uV steps
    assert "| tt | -95.0 | +0.317 | +95.0 | +0.317 |" in transfer
    assert "lies 95.0 to 95.0 uV (0.32 to 0.32 LSB) beyond the sum of its bits" in transfer


def test_halves_without_a_group_are_listed(tmp_path):
    code, found = run(tmp_path, [MADEUP])
    assert "no sink group for DAC halves 2a, 2b, 3a, 3b, 4a, 4b" in found["trim_transfer.md"]
