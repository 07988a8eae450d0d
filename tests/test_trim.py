"""The production tester's search, box and procedure on known plants, and its command
(main) on a stand-in session that fails or succeeds by design."""

import itertools

import pytest

from tester import abat_trim
from tester.abat_trim import BOX, SIGN, TRIM_TEMP, TRIM_VDD, TrimError, search
from tester.ngspice import SpiceError

STEP = 254e-6


def linear_plant(pre, step_sign0=STEP, step_sign1=STEP, sign1_lowers=True, calls=None):
    """offset = pre - s * magnitude * step: sign bit 1 lowers the offset (the architecture's
    polarity) unless sign1_lowers is False (the reversed direction of DR4)."""

    def plant(code, vdd, temp):
        if calls is not None:
            calls.append((code, vdd, temp))
        magnitude, sign1 = code & 63, bool(code & SIGN)
        lowers = sign1 == sign1_lowers
        return pre - (1 if lowers else -1) * magnitude * (step_sign1 if sign1 else step_sign0)

    return plant


def best_code(plant):
    """The code of smallest |offset| over all 128, by brute force."""
    return min(range(128), key=lambda code: abs(plant(code, TRIM_VDD, TRIM_TEMP)))


PRES = [1.234e-3, -2.345e-3, -1.234e-3, 2.345e-3, 3.1e-3, -40e-6, 15.9e-3, -16.1e-3]


@pytest.mark.parametrize("pre", PRES)
@pytest.mark.parametrize("steps", [(STEP, STEP), (254e-6, 231e-6), (231e-6, 254e-6)])
def test_search_on_linear_plants_of_both_signs(pre, steps):
    """Offsets of both signs, and unequal steps for the two sign bits in both orders."""
    plant = linear_plant(pre, *steps)
    trim = search(plant)
    assert trim.pre == pre
    assert trim.code == best_code(plant)
    assert trim.post == abs(plant(trim.code, TRIM_VDD, TRIM_TEMP))
    step = steps[1] if pre > 0 else steps[0]           # the step of the sign that opposes pre
    if abs(pre) < 63 * step:
        assert trim.post <= step / 2 + 1e-12
    if abs(pre) > step / 2:
        assert bool(trim.code & SIGN) == (pre > 0)     # sign bit 1 lowers the offset here
    assert len(trim.tried) <= 9          # code 0, the probe, six bits, the code across the crossing


@pytest.mark.parametrize("pre", PRES)
def test_search_with_the_trim_direction_reversed(pre):
    """DR4: sign bit 1 raises the offset. The measured direction picks sign 0, and the
    search must not return code 0 with post = pre."""
    plant = linear_plant(pre, sign1_lowers=False)
    trim = search(plant)
    assert trim.code == best_code(plant)
    if abs(pre) > STEP / 2:
        assert trim.code != 0 and trim.post < abs(pre)
        assert bool(trim.code & SIGN) == (pre < 0)
    if abs(pre) < 63 * STEP:
        assert trim.post <= STEP / 2 + 1e-12


def test_search_keeps_the_smallest_of_all_codes_tried():
    """A step of uneven size (a DNL error at the 32 -> 31 transition) puts the zero crossing
    where the successive approximation alone would stop one code short."""

    def plant(code, vdd, temp):
        magnitude = code & 63
        volts = magnitude * STEP + (60e-6 if magnitude >= 32 else 0)
        return 8.2e-3 - (volts if code & SIGN else -volts)

    trim = search(plant)
    assert trim.code == best_code(plant)
    assert trim.post <= STEP / 2


def test_zero_offset_keeps_code_0():
    trim = search(linear_plant(0.0))
    assert (trim.code, trim.post) == (0, 0.0)


def test_search_at_the_trim_condition_only():
    calls = []
    search(linear_plant(1e-3, calls=calls))
    assert {(vdd, temp) for _, vdd, temp in calls} == {(TRIM_VDD, TRIM_TEMP)}


def test_known_points_are_not_simulated_again():
    calls = []
    plant = linear_plant(1e-3, calls=calls)
    trim = search(plant, {0: plant(0, TRIM_VDD, TRIM_TEMP)})
    assert [code for code, _, _ in calls].count(0) == 1 and trim.pre == pytest.approx(1e-3)
    calls.clear()
    abat_trim.drift(plant, trim.code, trim.tried[trim.code])
    assert {(vdd, temp) for _, vdd, temp in calls} == set(BOX)


def test_drift_on_a_plant_of_known_supply_and_temperature_dependence():
    calls = []
    base = linear_plant(2e-3, calls=calls)
    k_temp, k_vdd, curve = 5e-6, -1e-3, 0.2e-6       # V/K, V/V, V/K^2 about 30 C

    def plant(code, vdd, temp):
        return base(code, vdd, temp) + k_temp * (temp - 27) + k_vdd * (vdd - 1.2) + curve * (temp - 30) ** 2

    largest, found = abat_trim.drift(plant, 72)
    reference = plant(72, 1.2, 27)
    expected = max(abs(plant(72, vdd, temp) - reference) for vdd, temp in
                   itertools.product((1.08, 1.2, 1.32), (-10, 30, 70)) if (vdd, temp) != (1.2, 30))
    assert largest == pytest.approx(expected, rel=1e-12)
    # (1.08 V, 70 C): 5 uV/K x 43 K + 1 mV/V x 0.12 V + 0.2 uV/K^2 x (1600 - 9) K^2 = 653.2 uV
    assert largest == pytest.approx(653.2e-6, rel=1e-9)
    assert set(found) == set(BOX) and len(BOX) == 8
    assert {(vdd, temp) for code, vdd, temp in calls} == set(BOX) | {(1.2, 27.0)}
    assert {code for code, _, _ in calls} == {72}


def test_a_failing_operating_point_stops_the_search():
    def plant(code, vdd, temp):
        if code == SIGN | 16:
            raise SpiceError(f"at code {code}: op failed")
        return linear_plant(2e-3)(code, vdd, temp)

    with pytest.raises(SpiceError, match="code 80"):
        search(plant)


# ---------------------------------------------------------------- the procedure, run()

def make_output(pre_out=2.0e-3, gain=-0.99, fail_at=None, redraw=False, deaf=False):
    """output(code, vdd, temp, vid) of a linear buffer: gain x vid + offset - trim. redraw:
    the offset moves at each call (a sample drawn anew); deaf: nothing reaches the circuit."""
    seen = []

    def output(code, vdd, temp, vid):
        if fail_at is not None and code == fail_at:
            raise SpiceError(f"at code {code}, vdd {vdd:g} V, temp {temp:g} C, vid {vid:g} V: op failed")
        seen.append((code, vdd, temp, vid))
        drawn = 1e-4 * len(seen) if redraw else 0.0
        magnitude = code & 63
        trim = (magnitude if code & SIGN else -magnitude) * STEP * 0.99
        if deaf:
            return pre_out
        return gain * vid + pre_out + drawn - trim + 2e-6 * (temp - 27)

    return output


def test_run_gives_the_four_figures_referred_to_the_input():
    lines = []
    found = abat_trim.run(make_output(), lines.append)
    assert list(found) == ["pre_uv", "post_uv", "code", "drift_uv"]
    assert found["pre_uv"] == pytest.approx(2.0e-3 / 0.99 * 1e6)
    assert found["code"] == SIGN | 8 and found["post_uv"] == pytest.approx(abs(2.0e-3 / 0.99 - 8 * STEP) * 1e6)
    assert found["drift_uv"] == pytest.approx(2e-6 * 43 / 0.99 * 1e6)
    # Codes tried: 0 (the check's repeat), the probe 96, then 80, 72, 68, 70, 71 (72 again
    # across the crossing); then the box's eight points, against the search's point at 72.
    points = [line for line in lines if line.startswith("point code")]
    assert len(points) == 7 + 8 and len(set(points)) == 7 + 8
    for line in lines:
        assert "=" not in line


@pytest.mark.parametrize("case, message", [
    ("redraw", "same point gave"),
    ("deaf", "alterparam did not reach"),
    ("no gain", "DC gain is 0"),
])
def test_run_checks_that_the_session_keeps_its_sample_and_reaches_the_circuit(case, message):
    with pytest.raises(TrimError, match=message):
        output = make_output(redraw=case == "redraw", deaf=case == "deaf", gain=0.0 if case == "no gain" else -0.99)
        abat_trim.run(output, lambda line: None)


# ---------------------------------------------------------------- the command, main()

class StandInCircuit:
    """Stands in for the deck's Circuit in main(): a linear buffer, failing at one code if asked."""

    fail_at = None
    texts = []

    def __init__(self, spice, text, path, report=print):
        self.output = make_output(fail_at=StandInCircuit.fail_at)
        self.spice = self
        self.points = self.fallbacks = 0
        StandInCircuit.texts.append(text)

    def current_plot(self):
        return f"op{self.points}"

    def operating_point(self, params, temp, nodes):
        self.points += 1
        code = sum(params[f"b{i}"] << i for i in range(7))
        value = self.output(code, params["vdd"], temp, params["vid"])
        return {"lp": 0.6 + value / 2, "ln": 0.6 - value / 2}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A run folder and a project root holding the files that the deck includes."""
    for name in ("cells/abat_core.spice", "cells/abat_ota.spice", "cells/abat.spice", "benches/fixture.sp"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(f"* {name}\n")
    (tmp_path / "header.spice").write_text(".option seed=1\n.temp 70\n.param vdd=1.08\n")
    (tmp_path / "cells.spice").write_text(".subckt abat_stage1 a b\n.ends\n")
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                       "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_SEED": "3"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(abat_trim, "NgSpice", lambda log_path: None)
    monkeypatch.setattr(abat_trim, "circuit", StandInCircuit)
    StandInCircuit.fail_at, StandInCircuit.texts = None, []
    return tmp_path


def test_main_prints_four_figures_and_writes_its_deck(project, capsys, read_figures):
    assert abat_trim.main(["--root", str(project)]) == 0
    out = capsys.readouterr().out
    assert list(read_figures(out)) == ["pre_uv", "post_uv", "code", "drift_uv", "op_points", "op_fallbacks"]
    deck = StandInCircuit.texts[0]
    includes = [line.split('"')[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == [str(project / name) for name in ("header.spice", "cells.spice", "cells/abat_core.spice",
                                                        "cells/abat_ota.spice", "cells/abat.spice", "benches/fixture.sp")]
    assert "vsp sp 0 {0.9+vid/2}" in deck and "vsn sn 0 {0.9-vid/2}" in deck and ".param vid=0" in deck


def test_main_leaves_out_a_parent_that_the_netlist_defines(project, capsys):
    (project / "cells.spice").write_text(".SUBCKT abat_core a b\n.ends\n")
    assert abat_trim.main(["--root", str(project)]) == 0
    assert "abat_core.spice" not in StandInCircuit.texts[0]


def test_main_fails_when_an_operating_point_fails(project, capsys):
    StandInCircuit.fail_at = SIGN | 16
    assert abat_trim.main(["--root", str(project)]) != 0
    captured = capsys.readouterr()
    assert "code 80" in captured.err and "op failed" in captured.err
    assert "post_uv =" not in captured.out


def test_main_fails_without_its_environment(project, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert abat_trim.main(["--root", str(project)]) != 0
    assert "SIGNOFF_NETLIST not set" in capsys.readouterr().err


def test_main_fails_without_a_parent_cell(project, capsys):
    (project / "cells" / "abat_ota.spice").unlink()
    assert abat_trim.main(["--root", str(project)]) != 0
    assert "abat_ota.spice" in capsys.readouterr().err


# ---------------------------------------------------------------- the seeded points' check

def buffer_point(**nodes):
    return {"avdd": 1.2, "avss": 0.0, "outp": 0.6, "outn": 0.6, "vocm": 0.6, "fold": 0.88, **nodes}


def test_a_buffer_point_within_the_rails_and_the_window_passes():
    assert abat_trim.buffer_check(buffer_point(fold=1.299, outp=0.619, outn=0.619)) is None
    assert abat_trim.buffer_check(buffer_point(fold=-0.099, outp=0.581, outn=0.581)) is None


@pytest.mark.parametrize("node, value", [("fold", 1.301), ("fold", -0.101), ("outp", 1.35)])
def test_a_node_beyond_a_rail_refuses_the_point(node, value):
    assert "outside the rails" in abat_trim.buffer_check(buffer_point(**{node: value}))


@pytest.mark.parametrize("outp, outn", [(0.641, 0.601), (0.601, 0.641), (0.559, 0.599), (0.599, 0.559)])
def test_an_output_cm_off_vocm_refuses_the_point(outp, outn):
    assert "off vocm" in abat_trim.buffer_check(buffer_point(outp=outp, outn=outn))
