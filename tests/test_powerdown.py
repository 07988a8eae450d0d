"""Power-down current (benches/powerdown_post.py) on synthetic records of known currents:
binary raw files from rawfile.write, end to end through the post script."""

import re

import numpy as np
import pytest

from tester import rawfile

US = 1e-6
NA = 1e-9
T = np.linspace(0, 25.1 * US, 5021)
VDD = 1.32
NAMES = ["time", "v(avdd)", "v(pd)", "v(sp)", "v(sn)", "v(iref)", "i(vavdd)", "i(vsp)", "i(vsn)", "i(vvocm)"]


def level(times, values):
    """A piecewise-constant waveform that steps at the given times."""
    out = np.full(len(T), float(values[0]))
    for when, value in zip(times, values[1:]):
        out = np.where(T >= when, value, out)
    return out


def record(pins, active=441e-6, iref_pin=9.99e-6, pd_high=True, inputs=(0.0, 0.4, -0.4)):
    """pins: {level: {pin: amperes into the macro}} for the levels cm, +0.4, -0.4.
    Sources report minus the current into the pin (ngspice's sign)."""
    edges = [21.1005 * US, 23.1005 * US]    # within the source's 1 ns edges
    pd = level([100e-9], [0, VDD if pd_high else 0])
    diff = level(edges, inputs)
    columns = [T, np.full(len(T), VDD), pd, 0.9 + diff / 2, 0.9 - diff / 2, np.full(len(T), (10e-6 - iref_pin) * 10e6)]
    for pin in ("avdd", "inp", "inn", "vocm"):
        into = level(edges, [pins[name][pin] for name in ("cm", "+0.4", "-0.4")])
        if pin == "avdd":
            into = np.where(T <= 100.5e-9, active, into)
        columns.append(-into)
    return rawfile.transient(NAMES, columns)


def pins_of(avdd, inp, inn, vocm=0.0):
    return {"avdd": avdd * NA, "inp": inp * NA, "inn": inn * NA, "vocm": vocm * NA}


QUIET = {"cm": pins_of(300, 5, 5), "+0.4": pins_of(300, 8, -2), "-0.4": pins_of(300, -2, 8)}


def write(folder, runs):
    for code, plot in runs.items():
        rawfile.write(folder / f"powerdown_c{code}.raw", [plot])


def test_every_pin_counted(tmp_path, run_post):
    """The review's case: 318 nA from avdd and 417 nA from each input at the common mode."""
    leaky = {"cm": pins_of(318, 417, 417, -0.1), "+0.4": pins_of(316, 1325, -479), "-0.4": pins_of(317, -477, 1325)}
    write(tmp_path, {0: record(leaky), 127: record(QUIET)})
    code, found, stdout, stderr = run_post("powerdown_post.py", tmp_path)
    assert code == 0, stderr
    assert found["idd_pd_c0_ua"] == pytest.approx((316 + 1325 + 479) * 1e-3, rel=1e-3)
    assert found["idd_pd_c127_ua"] == pytest.approx((300 + 8 + 2) * 1e-3, rel=1e-3)
    assert found["idd_pd_ua"] == found["idd_pd_c0_ua"]
    assert found["idd_pd_avdd_ua"] == pytest.approx(0.318, rel=1e-3)
    assert found["iref_pd_ua"] == pytest.approx(9.99, rel=1e-4)
    assert found["idd_on_ua"] == pytest.approx(441, rel=1e-3)


def test_an_input_current_alone_is_counted(tmp_path, run_post):
    """No avdd current at all: 600 nA into one input with the common mode held must show."""
    only_input = {"cm": pins_of(0, 600, 0), "+0.4": pins_of(0, 0, 0), "-0.4": pins_of(0, 0, 0)}
    write(tmp_path, {0: record(QUIET), 127: record(only_input)})
    code, found, stdout, stderr = run_post("powerdown_post.py", tmp_path)
    assert code == 0, stderr
    assert found["idd_pd_c127_ua"] == pytest.approx(0.6, rel=1e-3)
    assert found["idd_pd_ua"] == pytest.approx(0.6, rel=1e-3)
    assert found["idd_pd_avdd_ua"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("larger", [0, 127])
def test_the_larger_code_and_level_in_either_order(tmp_path, run_post, larger):
    big = {"cm": pins_of(300, 5, 5), "+0.4": pins_of(300, 8, -2), "-0.4": pins_of(300, 250, -250, 3)}
    runs = {0: record(QUIET), 127: record(QUIET)}
    runs[larger] = record(big)
    write(tmp_path, runs)
    code, found, stdout, stderr = run_post("powerdown_post.py", tmp_path)
    assert code == 0, stderr
    assert found["idd_pd_ua"] == pytest.approx(0.803, rel=1e-3)
    assert found[f"idd_pd_c{127 - larger}_ua"] == pytest.approx(0.310, rel=1e-3)


def test_a_current_out_of_a_pin_counts_as_taken(tmp_path, run_post):
    """Current that leaves by vocm or an input is the driving stage's to sink: a magnitude."""
    outward = {"cm": pins_of(100, -200, -200, -50), "+0.4": pins_of(0, 0, 0), "-0.4": pins_of(0, 0, 0)}
    write(tmp_path, {0: record(outward), 127: record(QUIET)})
    code, found, stdout, stderr = run_post("powerdown_post.py", tmp_path)
    assert code == 0, stderr
    assert found["idd_pd_c0_ua"] == pytest.approx(0.55, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("missing", "No such file|powerdown_c127"),
    ("garbled", "RawError"),
    ("pd low", "pd is not at avdd"),
    ("wrong inputs", "not at the \\+0.4 level"),
    ("short", "outside the record"),
    ("nan", "not finite"),
])
def test_powerdown_post_fails_when_no_figure_can_be_computed(tmp_path, run_post, case, message):
    runs = {0: record(QUIET), 127: record(QUIET)}
    if case == "pd low":
        runs[127] = record(QUIET, pd_high=False)
    if case == "wrong inputs":
        runs[0] = record(QUIET, inputs=(0.0, 0.2, -0.4))
    if case == "short":
        plot = runs[0]
        keep = T <= 24.5 * US
        runs[0] = rawfile.transient(NAMES, [plot[name][keep] for name in NAMES])
    if case == "nan":
        plot = runs[0]
        columns = [plot[name] for name in NAMES]
        columns[6][3000] = np.nan
        runs[0] = rawfile.transient(NAMES, columns)
    if case == "missing":
        del runs[127]
    write(tmp_path, runs)
    if case == "garbled":
        path = tmp_path / "powerdown_c0.raw"
        path.write_bytes(path.read_bytes()[:2000])
    code, found, stdout, stderr = run_post("powerdown_post.py", tmp_path)
    assert code != 0 and not found
    assert re.search(message, stderr), stderr
