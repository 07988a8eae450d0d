"""Harmonic distortion on synthetic records of known answer, through tester/spectrum.py and
end to end through benches/thd_post.py (binary raw files from rawfile.write)."""

import math

import numpy as np
import pytest

from tester import rawfile, spectrum

FREQUENCY = 100e3
AMPLITUDE = 0.4
END = 22e-6


def times(end=END, step=10e-9, seed=1):
    """Uneven steps of 0.3 to 1 times step, as a simulator takes them, ending at end exactly."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < end]
    return np.append(t, end)


def signal(t, harmonics=(), frequency=FREQUENCY, amplitude=AMPLITUDE, tail=0.0, tau=1e-6):
    """A sine with harmonics {k: dB below the fundamental} at arbitrary phases, plus an
    exponential of height tail decaying from t = 0."""
    y = amplitude * np.sin(2 * math.pi * frequency * t) + 0.6
    for number, (k, level) in enumerate(harmonics.items() if harmonics else ()):
        y += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * k * frequency * t + 0.7 * number + 0.3)
    return y + tail * np.exp(-t / tau)


def expected_thd(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ---------------------------------------------------------------- known harmonics

def test_second_and_third_give_their_thd():
    t = times()
    found = spectrum.distortion(t, signal(t, {2: -60, 3: -70}), FREQUENCY)
    assert found.levels[2] == pytest.approx(-60, abs=0.01)
    assert found.levels[3] == pytest.approx(-70, abs=0.01)
    assert found.levels[4] < -150 and found.levels[5] < -150
    assert found.thd_db == pytest.approx(expected_thd([-60, -70]), abs=0.01)
    assert found.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("k", [2, 3, 4, 5])
def test_each_harmonic_lands_at_its_index(k):
    t = times()
    found = spectrum.distortion(t, signal(t, {k: -80}), FREQUENCY)
    assert found.levels[k] == pytest.approx(-80, abs=0.01)
    assert all(level < -150 for index, level in found.levels.items() if index != k)
    assert found.thd_db == pytest.approx(-80, abs=0.01)


def test_harmonics_above_the_fifth_are_left_out():
    t = times()
    found = spectrum.distortion(t, signal(t, {3: -80, 6: -50, 7: -50}), FREQUENCY)
    assert found.thd_db == pytest.approx(-80, abs=0.01)


def test_a_factor_of_two_shows():
    t = times()
    single = spectrum.distortion(t, signal(t, {2: -70}), FREQUENCY).thd_db
    doubled = spectrum.distortion(t, signal(t, {2: -70 + 20 * math.log10(2)}), FREQUENCY).thd_db
    assert doubled - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_a_pure_sine_reads_finite_and_low():
    t = times()
    found = spectrum.distortion(t, signal(t), FREQUENCY)
    assert math.isfinite(found.thd_db) and found.thd_db < -150
    assert spectrum.FLOOR_DB <= found.spur_db < -150


def test_only_the_last_two_periods_count():
    t = times()
    start = END - 2 / FREQUENCY
    y = signal(t, {2: -70}) + np.where(t < start - 0.5e-6, 0.05 * np.sin(2 * math.pi * 3.3 * FREQUENCY * t), 0)
    assert spectrum.distortion(t, y, FREQUENCY).thd_db == pytest.approx(-70, abs=0.01)


def test_an_even_grid_gives_the_same():
    t = np.linspace(0, END, 4401)
    found = spectrum.distortion(t, signal(t, {2: -60, 3: -70}), FREQUENCY)
    assert found.thd_db == pytest.approx(expected_thd([-60, -70]), abs=0.01)


# ---------------------------------------------------------------- refused records

def test_a_window_that_does_not_fit_is_refused():
    t = times()
    with pytest.raises(spectrum.SpectrumError, match="not periodic"):
        spectrum.distortion(t, signal(t, {3: -80}, frequency=1.002 * FREQUENCY), FREQUENCY)


def test_an_unsettled_transient_is_refused():
    t = times()
    with pytest.raises(spectrum.SpectrumError, match="not periodic"):
        spectrum.distortion(t, signal(t, {3: -80}, tail=0.1, tau=5e-6), FREQUENCY)


def test_a_short_record_is_refused():
    t = times(end=1.5 / FREQUENCY)
    with pytest.raises(spectrum.SpectrumError, match="shorter than 2 periods"):
        spectrum.distortion(t, signal(t), FREQUENCY)


def test_one_period_is_refused():
    t = times()
    with pytest.raises(spectrum.SpectrumError, match="two whole"):
        spectrum.distortion(t, signal(t), FREQUENCY, periods=1)


def test_a_coarse_record_is_refused():
    t = times(step=200e-9)
    with pytest.raises(spectrum.SpectrumError, match="fewer than"):
        spectrum.distortion(t, signal(t), FREQUENCY)


def test_a_quiet_record_is_refused():
    t = times()
    with pytest.raises(spectrum.SpectrumError, match="largest line"):
        spectrum.distortion(t, np.full_like(t, 0.6), FREQUENCY)


@pytest.mark.parametrize("damage", ["nan", "falling", "short"])
def test_a_broken_record_is_refused(damage):
    t = times()
    y = signal(t)
    if damage == "nan":
        y[len(y) // 2] = np.nan
    elif damage == "falling":
        t[100], t[101] = t[101], t[100]
    else:
        y = y[:-1]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.distortion(t, y, FREQUENCY)


def test_points_must_be_a_power_of_two():
    t = times()
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.uniform(t, signal(t), 2e-6, END, points=3000)


# ---------------------------------------------------------------- the post script

def write_thd(folder, t, source, out, names=("time", "vsource", "vout")):
    rawfile.write(folder / "thd.raw", [rawfile.transient(list(names), [t, source, out])])


def test_post_prints_the_output_thd(tmp_path, run_post):
    t = times()
    source = signal(t) - 0.6
    out = -0.993 * (signal(t, {2: -90, 3: -80}) - 0.6)
    write_thd(tmp_path, t, source, out)
    code, found, _, _ = run_post("thd_post.py", tmp_path)
    assert code == 0
    assert found["thd_db"] == pytest.approx(expected_thd([-90, -80]), abs=0.01)
    assert found["gain_fundamental"] == pytest.approx(0.993, rel=1e-5)


def test_post_fails_without_a_file(tmp_path, run_post):
    code, found, _, stderr = run_post("thd_post.py", tmp_path)
    assert code != 0 and "thd_db" not in found
    assert "thd.raw" in stderr


def test_post_fails_on_a_garbled_file(tmp_path, run_post):
    t = times()
    write_thd(tmp_path, t, signal(t), signal(t))
    data = (tmp_path / "thd.raw").read_bytes()
    (tmp_path / "thd.raw").write_bytes(data[:len(data) // 2])
    code, found, _, _ = run_post("thd_post.py", tmp_path)
    assert code != 0 and "thd_db" not in found


def test_post_fails_without_the_output_vector(tmp_path, run_post):
    t = times()
    write_thd(tmp_path, t, signal(t), signal(t), names=("time", "vsource", "v(lp)"))
    code, found, _, _ = run_post("thd_post.py", tmp_path)
    assert code != 0 and "thd_db" not in found


def test_post_fails_on_a_dead_buffer(tmp_path, run_post):
    t = times()
    write_thd(tmp_path, t, signal(t) - 0.6, 0.01 * (signal(t) - 0.6))
    code, found, _, stderr = run_post("thd_post.py", tmp_path)
    assert code != 0 and "thd_db" not in found
    assert "gain" in stderr


def test_post_fails_on_an_unsettled_output(tmp_path, run_post):
    t = times()
    write_thd(tmp_path, t, signal(t) - 0.6, signal(t, tail=0.05, tau=4e-6) - 0.6)
    code, found, _, _ = run_post("thd_post.py", tmp_path)
    assert code != 0 and "thd_db" not in found
