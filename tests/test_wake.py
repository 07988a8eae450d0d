"""Wake-up extraction (benches/wake_post.py, tester/settle.wake_time) on synthetic records
of known answer: binary raw files from rawfile.write, end to end through the post script."""

import math
import re

import numpy as np
import pytest

from tester import rawfile, settle

US = 1e-6
EDGE = 1 * US                      # pd falls from avdd to avss here, 1 ns edge
T = np.linspace(0, 41.1 * US, 8221)
PINS = 0.3975                      # differential input at the pins for +0.4 V at the source
SETTLED = {0: -0.3974, 127: -0.4197}


def wake_run(diff, cm=lambda x: 0.6 + 0 * x, vdd=1.2):
    """A wake record: pd at vdd until EDGE, then 0; diff and cm functions of the time from
    the edge in us (taken as their values at the edge before it)."""
    x = np.maximum(T - EDGE, 0) / US
    pd = np.interp(T, [0, EDGE - 0.5e-9, EDGE + 0.5e-9, T[-1]], [vdd, vdd, 0, 0])
    d, c = diff(x), cm(x)
    return rawfile.transient(["time", "v(pd)", "v(lp)", "v(ln)"], [T, pd, c + d / 2, c - d / 2])


def approach(settled, tau, start=0.8):
    """From 0.8 V of the wrong sign at the edge to its settled value with time constant tau (us)."""
    return lambda x: settled + (start - settled) * np.exp(-x / tau)


def write_wake(folder, runs, settled=SETTLED, pins=PINS, cm=0.6):
    for code, plot in runs.items():
        rawfile.write(folder / f"wake_c{code}.raw", [plot])
    for code, diff in settled.items():
        rawfile.write(folder / f"wake_op_c{code}.raw",
                      [rawfile.operating_point({"v(inp)": 0.9 + pins / 2, "v(inn)": 0.9 - pins / 2,
                                                "v(lp)": cm + diff / 2, "v(ln)": cm - diff / 2})])


def good_runs(tau0=0.2, tau127=1.5):
    return {0: wake_run(approach(SETTLED[0], tau0)), 127: wake_run(approach(SETTLED[127], tau127))}


def band_time(settled, tau, start=0.8):
    """Time from the edge at which approach() enters the 0.4 mV band, in us."""
    return tau * math.log(abs(start - settled) / settle.WAKE_BAND)


def test_good_wake_of_known_time(tmp_path, run_post):
    write_wake(tmp_path, good_runs())
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code == 0, stderr
    assert set(found) == {"t_wake_c0_us", "t_wake_c127_us", "t_wake_us"}
    assert found["t_wake_c0_us"] == pytest.approx(band_time(SETTLED[0], 0.2), abs=0.01)
    assert found["t_wake_c127_us"] == pytest.approx(band_time(SETTLED[127], 1.5), abs=0.01)
    assert found["t_wake_us"] == found["t_wake_c127_us"]


def test_common_mode_decides_when_it_is_last(tmp_path, run_post):
    runs = good_runs()
    # the CM starts 0.3 V low and enters 0.6 V +- 20 mV at 3 ln(15) = 8.124 us
    runs[0] = wake_run(approach(SETTLED[0], 0.2), cm=lambda x: 0.6 - 0.3 * np.exp(-x / 3))
    write_wake(tmp_path, runs)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code == 0, stderr
    assert found["t_wake_c0_us"] == pytest.approx(3 * math.log(15), abs=0.01)


def test_wake_that_never_settles_reads_40(tmp_path, run_post):
    runs = good_runs()
    runs[127] = wake_run(approach(SETTLED[127], 15.0))
    write_wake(tmp_path, runs)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code == 0, stderr
    assert found["t_wake_c127_us"] == 40 and found["t_wake_us"] == 40
    assert found["t_wake_c0_us"] < 5


@pytest.mark.parametrize("settled, cm, reason", [
    ({0: -0.380, 127: -0.402}, 0.6, "not -(input) within 1%"),
    (SETTLED, 0.57, "common mode is not within 20 mV"),
    ({0: -0.3974, 127: -0.4030}, 0.6, "moves the output less than 8 mV"),
])
def test_a_settled_point_that_is_not_the_buffers_job_reads_40(tmp_path, run_post, settled, cm, reason):
    """A latched or dead buffer settles quickly to its own wrong level: every figure reads 40."""
    runs = {code: wake_run(approach(d, 0.2), cm=lambda x, c=cm: c + 0 * x) for code, d in settled.items()}
    write_wake(tmp_path, runs, settled=settled, cm=cm)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code == 0, stderr
    assert found == {"t_wake_c0_us": 40, "t_wake_c127_us": 40, "t_wake_us": 40}
    assert reason in stdout


@pytest.mark.parametrize("case, message", [
    ("short record", "ends .* after the edge"),
    ("no edge", "never falls"),
    ("missing op", "No such file|wake_op_c127"),
    ("nan", "not finite"),
])
def test_wake_post_fails_when_no_figure_can_be_computed(tmp_path, run_post, case, message):
    runs = good_runs()
    if case == "short record":
        keep = T <= 40.5 * US
        plot = runs[127]
        runs[127] = rawfile.transient(plot.names, [plot[name][keep] for name in plot.names])
    if case == "no edge":
        plot = runs[0]
        runs[0] = rawfile.transient(plot.names, [plot["time"], np.full(len(T), 1.2), plot["v(lp)"], plot["v(ln)"]])
    if case == "nan":
        plot = runs[0]
        lp = plot["v(lp)"]
        lp[5000] = np.nan
        runs[0] = rawfile.transient(plot.names, [plot["time"], plot["v(pd)"], lp, plot["v(ln)"]])
    write_wake(tmp_path, runs, settled={0: SETTLED[0]} if case == "missing op" else SETTLED)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code != 0 and not found
    assert re.search(message, stderr), stderr


def test_a_dead_code_0_point_reads_40_without_the_transients(tmp_path, run_post):
    """The deck stops after a grossly wrong code-0 point: that file alone must give 40."""
    write_wake(tmp_path, {}, settled={0: -0.05}, cm=0.14)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code == 0, stderr
    assert found == {"t_wake_c0_us": 40, "t_wake_c127_us": 40, "t_wake_us": 40}


def test_a_good_code_0_point_without_the_transients_fails(tmp_path, run_post):
    write_wake(tmp_path, {}, settled=SETTLED)
    code, found, stdout, stderr = run_post("wake_post.py", tmp_path)
    assert code != 0 and not found
    assert re.search("wake_c0.raw|No such file", stderr), stderr


def test_falling_edge_and_wake_time_directly():
    plot = good_runs()[0]
    t = plot["time"]
    assert settle.falling_edge(t, plot["v(pd)"]) == pytest.approx(EDGE, abs=1e-12)
    seconds, settled = settle.wake_time(t, plot["v(lp)"], plot["v(ln)"], SETTLED[0], EDGE)
    assert settled and seconds / US == pytest.approx(band_time(SETTLED[0], 0.2), abs=0.01)
    with pytest.raises(settle.SettleError):
        settle.falling_edge(t, np.zeros(len(t)))
