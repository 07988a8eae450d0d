"""Settling and start-up extraction on synthetic records of known answer, through the
functions and end to end through the post scripts (binary raw files from rawfile.write)."""

import math
import re

import numpy as np
import pytest

from tester import rawfile, settle

BAND = 0.4e-3
EDGE_START = 1e-3 / 0.8 * 1e-9     # the source leaves its level by 1 mV this long after its ramp begins


# ---------------------------------------------------------------- step records

def step_record(tau_rise, tau_fall, ringing_hz=0.0, edges=(100e-9, 1100e-9), end=2100e-9, dt=0.1e-9,
                gain=-0.993, offset=1e-3, pins_ratio=0.99, dead=False):
    """Source -0.4 V -> +0.4 V -> -0.4 V with 1 ns ramps; the output moves from its old
    final value to its new one as an exponential (optionally ringing) from each ramp's start."""
    t = np.arange(0.0, end + dt / 2, dt)
    source = np.full_like(t, -0.4)
    for number, start in enumerate(edges):
        sign = 1 if number % 2 == 0 else -1
        ramp = np.clip((t - start) / 1e-9, 0, 1)
        source = np.where(t >= start, -0.4 * sign + 0.8 * sign * ramp, source)
    pins = pins_ratio * source
    out = np.full_like(t, gain * pins_ratio * -0.4 + offset)
    previous = out[0]
    for number, start in enumerate(edges):
        final = gain * pins_ratio * (0.4 if number % 2 == 0 else -0.4) + offset
        tau = tau_rise if number % 2 == 0 else tau_fall
        x = np.maximum(t - start, 0)
        moving = final + (previous - final) * np.exp(-x / tau) * np.cos(2 * math.pi * ringing_hz * x)
        out = np.where(t >= start, moving, out)
        previous = final
    if dead:
        out = np.full_like(t, offset)
    return t, source, pins, out


def write_step(folder, t, source, pins, out, vocm=0.6012, drop=None):
    names = ["time", "v(sp)", "v(sn)", "v(inp)", "v(inn)", "v(lp)", "v(ln)"]
    columns = [t, 0.9 + source / 2, 0.9 - source / 2, 0.9 + pins / 2, 0.9 - pins / 2, vocm + out / 2, vocm - out / 2]
    keep = [i for i, name in enumerate(names) if name != drop]
    rawfile.write(folder / "step.raw", [rawfile.transient([names[i] for i in keep], [columns[i] for i in keep])])


def expected(tau, step=0.8 * 0.993 * 0.99):
    """tau ln(step / band), from the source edge's start."""
    return tau * math.log(step / BAND) - EDGE_START


@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-9, 20e-9), (20e-9, 30e-9), (25e-9, 25e-9)])
def test_exponentials_of_known_tau(tau_rise, tau_fall):
    t, source, pins, out = step_record(tau_rise, tau_fall)
    rising, falling = settle.step_settling(t, source, out, pins)
    assert rising.edge.rising and not falling.edge.rising
    assert rising.edge.start == pytest.approx(100e-9 + EDGE_START, abs=1e-15)
    assert rising.settled and falling.settled
    assert rising.t_settle == pytest.approx(expected(tau_rise), abs=5e-12)
    assert falling.t_settle == pytest.approx(expected(tau_fall), abs=5e-12)


@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-9, 20e-9), (20e-9, 31e-9)])
def test_step_post_picks_the_worse_direction(tmp_path, run_post, tau_rise, tau_fall):
    t, source, pins, out = step_record(tau_rise, tau_fall)
    write_step(tmp_path, t, source, pins, out)
    code, found, stdout, stderr = run_post("step_post.py", tmp_path)
    assert code == 0, stderr
    assert set(found) == {"t_settle_ns", "gain", "gain_error_pct", "vocm_mv"}
    assert found["t_settle_ns"] == pytest.approx(expected(max(tau_rise, tau_fall)) * 1e9, abs=0.01)
    # gain: mean over the edges of final output / final input at the pins; the offset cancels.
    edge_gains = [(-0.993 * 0.99 * 0.4 + 1e-3) / (0.99 * 0.4), (0.993 * 0.99 * 0.4 + 1e-3) / (-0.99 * 0.4)]
    assert found["gain"] == pytest.approx(sum(edge_gains) / 2, rel=1e-5)
    assert found["gain_error_pct"] == pytest.approx((abs(found["gain"]) - 1) * 100, abs=1e-4)
    assert found["vocm_mv"] == pytest.approx(601.2, abs=1e-3)


def test_ringing_response_is_judged_by_its_last_exit():
    tau, ringing = 40e-9, 20e6
    t, source, pins, out = step_record(tau, tau, ringing_hz=ringing)
    rising = settle.step_settling(t, source, out, pins)[0]
    # Reference on a 1 ps grid, independent of the extraction.
    x = np.arange(0, 1000e-9, 1e-12)
    step = 0.8 * 0.993 * 0.99
    error = np.abs(step * np.exp(-x / tau) * np.cos(2 * math.pi * ringing * x))
    outside = np.nonzero(error > BAND)[0]
    last_exit, first_entry = x[outside[-1]], x[np.nonzero(error <= BAND)[0][0]]
    assert rising.settled
    assert rising.t_settle == pytest.approx(last_exit - EDGE_START, abs=0.2e-9)
    assert rising.t_settle > first_entry + 100e-9          # not the first pass through the band


def test_record_that_never_enters_the_band(tmp_path, run_post):
    t, source, pins, out = step_record(400e-9, 20e-9)    # the rising edge is still moving at its window's end
    write_step(tmp_path, t, source, pins, out)
    code, found, stdout, stderr = run_post("step_post.py", tmp_path)
    assert code == 0, stderr
    assert found["t_settle_ns"] == pytest.approx(1000.0, abs=1e-6)   # the whole window, edge to edge
    assert "did not settle" in stderr and "NOT settled" in stdout


@pytest.mark.parametrize("case, message", [
    ("dead output", "never leaves the band"),
    ("one edge", "both directions"),
    ("missing vector", "no vector named v\\(inn\\)"),
    ("truncated file", "bytes"),
    ("missing file", "No such file"),
    ("short window", "shorter than"),
])
def test_step_post_fails_when_no_figure_can_be_computed(tmp_path, run_post, case, message):
    if case == "one edge":
        write_step(tmp_path, *step_record(30e-9, 30e-9, edges=(100e-9,), end=1100e-9))
    elif case == "short window":
        write_step(tmp_path, *step_record(30e-9, 30e-9, edges=(100e-9, 1100e-9), end=1110e-9))
    elif case != "missing file":
        write_step(tmp_path, *step_record(30e-9, 30e-9, dead=case == "dead output"),
                   drop="v(inn)" if case == "missing vector" else None)
    if case == "truncated file":
        data = (tmp_path / "step.raw").read_bytes()
        (tmp_path / "step.raw").write_bytes(data[:-100])
    code, found, stdout, stderr = run_post("step_post.py", tmp_path)
    assert code != 0 and not found
    assert re.search(message, stderr), stderr


# ---------------------------------------------------------------- start-up records

US = 1e-6
T = np.linspace(0, 40 * US, 4001)


def startup_run(cm, diff, sp=None, avdd=None):
    """A start-up plot from functions of time (in us) for the common mode and the differential."""
    x = T / US
    cm, diff = cm(x), diff(x)
    sp = np.full_like(T, 0.9) if sp is None else sp(x)
    avdd = np.clip(x / 10, 0, 1) * 1.2 if avdd is None else avdd(x)
    return rawfile.transient(["time", "v(avdd)", "v(sp)", "v(lp)", "v(ln)"], [T, avdd, sp, cm + diff / 2, cm - diff / 2])


def good_cm(x):
    """Rises with the supply through 0.6 V (a pass-through at 6.7 us), overshoots to 0.9 V
    at 10 us, then decays: within 20 mV from 10 + 0.5 ln 15 = 11.354 us."""
    return np.where(x < 10, 0.09 * x, 0.6 + 0.3 * np.exp(-(x - 10) / 0.5))


def good_diff(settled):
    """Reaches its settled value as 1 - exp(-(x - 10)/2): within 10% from 10 + 2 ln 10 = 14.605 us."""
    return lambda x: np.where(x < 10, 0.0, settled * (1 - np.exp(-(x - 10) / 2)))


def write_startup(folder, runs, settled, stem="startup_c", gain=-0.9995):
    """The runs, the settled ops of each code, and (with settled ops) the DC gain ops at
    +-0.1 V from the source, 0.0994 V at the pins."""
    for code, plot in runs.items():
        rawfile.write(folder / f"{stem}{code}.raw", [plot])
    for code, diff in settled.items():
        rawfile.write(folder / f"startup_op_c{code}.raw",
                      [rawfile.operating_point({"v(lp)": 0.6 + diff / 2, "v(ln)": 0.6 - diff / 2})])
    for name, pins in (("pos", 0.0994), ("neg", -0.0994)) if settled else ():
        out = gain * pins + 0.2e-3
        rawfile.write(folder / f"startup_op_gain_{name}.raw",
                      [rawfile.operating_point({"v(inp)": 0.9 + pins / 2, "v(inn)": 0.9 - pins / 2,
                                                "v(lp)": 0.6 + out / 2, "v(ln)": 0.6 - out / 2})])


SETTLED = {0: 0.1e-3, 127: -16e-3}


def good_runs():
    return {code: startup_run(good_cm, good_diff(d)) for code, d in SETTLED.items()}


def test_good_startup_of_known_time(tmp_path, run_post):
    write_startup(tmp_path, good_runs(), SETTLED)
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert set(found) == {"t_start_us"}
    # Code 127: the differential is last outside 10% of -16 mV at 14.605 us. Code 0: its
    # differential stays inside the 0.4 mV floor, and the common mode decides, 11.354 us.
    assert found["t_start_us"] == pytest.approx(10 + 2 * math.log(10), abs=0.005)
    seconds, settled = settle.start_time(T, *(rawfile.read_one(tmp_path / "startup_c0.raw", "Transient")[v]
                                             for v in ("v(lp)", "v(ln)")), SETTLED[0])
    # Code 0's outputs sit 0.05 mV either side of 0.6 V.
    assert settled and seconds / US == pytest.approx(10 + 0.5 * math.log(0.3 / (0.02 - 0.05e-3)), abs=0.002)


def test_startup_that_never_settles_reads_40(tmp_path, run_post):
    runs = good_runs()
    runs[0] = startup_run(lambda x: np.minimum(0.03 * x, 0.3), lambda x: 0 * x)
    write_startup(tmp_path, runs, SETTLED)
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert found["t_start_us"] == 40


def test_startup_that_passes_through_and_parks_outside_reads_40(tmp_path, run_post):
    runs = good_runs()
    runs[127] = startup_run(lambda x: good_cm(x) + np.where(x > 12, 0.05 * (1 - np.exp(-(x - 12))), 0),
                            good_diff(SETTLED[127]))
    write_startup(tmp_path, runs, SETTLED)
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert found["t_start_us"] == 40


@pytest.mark.parametrize("ends_at, reads_40", [(0.6 * -16e-3, True), (0.95 * -16e-3, False)])
def test_differential_must_reach_10_percent_of_its_settled_value(tmp_path, run_post, ends_at, reads_40):
    """DR6: a trim path that comes up short (its output parked at 60% of the settled
    differential) is caught at code 127, though both outputs are within 20 mV of 0.6 V."""
    runs = good_runs()
    runs[127] = startup_run(good_cm, good_diff(ends_at))
    write_startup(tmp_path, runs, SETTLED)
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert (found["t_start_us"] == 40) == reads_40


@pytest.mark.parametrize("ends_at, reads_40", [(0.3e-3, False), (0.6e-3, True)])
def test_code_0_window_has_a_0p4_mv_floor(tmp_path, run_post, ends_at, reads_40):
    runs = good_runs()
    runs[0] = startup_run(good_cm, good_diff(ends_at))
    write_startup(tmp_path, runs, {0: 0.1e-3, 127: SETTLED[127]})
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert (found["t_start_us"] == 40) == reads_40


@pytest.mark.parametrize("reach, gain, reads_40", [
    (8.2e-3, -0.95, False), (-8.2e-3, -0.95, False),   # 7.79 mV at the output: the gain must divide
    (7.8e-3, -1.05, True), (-7.8e-3, -1.05, True),     # 8.19 mV at the output
])
def test_code_127_must_move_the_input_8_mv(tmp_path, run_post, reach, gain, reads_40):
    """L2: a trim DAC that is dead (or too weak) settles code 127 near code 0, and the
    start-up, judged against that same settled value, would otherwise pass."""
    settled = {0: 0.1e-3, 127: 0.1e-3 + reach * abs(gain)}
    runs = {code: startup_run(good_cm, good_diff(d)) for code, d in settled.items()}
    write_startup(tmp_path, runs, settled, gain=gain)
    write_startup(tmp_path, {code: late_run(d) for code, d in settled.items()}, {}, stem="startup_late_c")
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert f"{reach * 1e3:.4f} mV at the buffer input" in stdout
    if reads_40:
        assert found == {"t_start_us": 40, "t_start_late_us": 40}
        assert "less than 8 mV" in stdout
    else:
        assert found["t_start_us"] == pytest.approx(10 + 2 * math.log(10), abs=0.005)
        assert found["t_start_late_us"] < 40


@pytest.mark.parametrize("gain", [-0.5, 1.0, -1.5])
def test_a_gain_far_from_minus_1_refers_no_shift_and_reads_40(tmp_path, run_post, gain):
    settled = {0: 0.1e-3, 127: -16e-3 * abs(gain)}
    runs = {code: startup_run(good_cm, good_diff(d)) for code, d in settled.items()}
    write_startup(tmp_path, runs, settled, gain=gain)
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    assert found == {"t_start_us": 40}
    assert "not -1 within" in stdout


def late_run(settled, bump_at=20.5):
    """avdd up from the start; v(sp) rises from 0 at 20 us to 0.9 V in 1 us (5 mV at
    20.005556 us); the outputs jump 50 mV at 20.5 us and decay in 1 us: back within 20 mV
    of 0.6 V at 20.5 + ln 2.5 us. The differential holds its settled value."""
    return startup_run(lambda x: 0.6 + np.where(x >= bump_at, 0.05 * np.exp(-(x - bump_at)), 0.0),
                       lambda x: 0 * x + settled,
                       sp=lambda x: np.clip(x - 20, 0, 1) * 0.9, avdd=lambda x: 1.2 + 0 * x)


def test_late_inputs_measured_from_their_rise(tmp_path, run_post):
    write_startup(tmp_path, good_runs(), SETTLED)
    write_startup(tmp_path, {code: late_run(d) for code, d in SETTLED.items()}, {}, stem="startup_late_c")
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code == 0, stderr
    # Code 127's outputs sit 8 mV either side of 0.6 V, so the one above it returns within
    # 20 mV once the bump has fallen to 12 mV: at 20.5 + ln(50/12) us; t0 is v(sp)'s 5 mV.
    t0 = 20 + 5e-3 / 0.9
    assert found["t_start_late_us"] == pytest.approx(20.5 + math.log(0.05 / 0.012) - t0, abs=0.005)
    assert found["t_start_us"] == pytest.approx(10 + 2 * math.log(10), abs=0.005)


@pytest.mark.parametrize("case, message", [
    ("one late file", "late start-up file exists for one code"),
    ("missing op", "No such file"),
    ("short record", "record spans"),
    ("no op vector", "no vector named v\\(ln\\)"),
    ("missing gain op", "No such file"),
    ("gain op without pins", "no vector named v\\(inn\\)"),
])
def test_startup_post_fails_when_no_figure_can_be_computed(tmp_path, run_post, case, message):
    write_startup(tmp_path, good_runs(), SETTLED)
    if case == "one late file":
        write_startup(tmp_path, {0: late_run(SETTLED[0])}, {}, stem="startup_late_c")
    elif case == "missing op":
        (tmp_path / "startup_op_c127.raw").unlink()
    elif case == "short record":
        plot = good_runs()[0]
        plot.data = plot.data[plot.data[:, 0] <= 30 * US]
        rawfile.write(tmp_path / "startup_c0.raw", [plot])
    elif case == "no op vector":
        rawfile.write(tmp_path / "startup_op_c0.raw", [rawfile.operating_point({"v(lp)": 0.6})])
    elif case == "missing gain op":
        (tmp_path / "startup_op_gain_neg.raw").unlink()
    elif case == "gain op without pins":
        rawfile.write(tmp_path / "startup_op_gain_pos.raw",
                      [rawfile.operating_point({"v(inp)": 0.95, "v(lp)": 0.55, "v(ln)": 0.65})])
    code, found, stdout, stderr = run_post("startup_post.py", tmp_path)
    assert code != 0 and not found
    assert re.search(message, stderr), stderr


def test_last_exit_and_time_mean():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert settle.last_exit(t, np.array([1.0, 0.5, 0.0, 0.0]), 0.0, 0.25) == (1.5, True)
    assert settle.last_exit(t, np.array([0.0, 0.0, 0.0, 1.0]), 0.0, 0.25) == (3.0, False)
    assert settle.last_exit(t, np.zeros(4), 0.0, 0.25) == (None, True)
    assert settle.time_mean(t, np.array([0.0, 2.0, 2.0, 0.0]), 0.5, 2.5) == pytest.approx(1.75)
    with pytest.raises(settle.SettleError):
        settle.time_mean(t, t, -1.0, 2.0)
