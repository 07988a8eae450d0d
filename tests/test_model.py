"""The offset and settling model on made-up parameters of known answers."""

import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import abat_model
from model.abat_model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "model_known.json"
MADEUP = CASES / "model_madeup_tt.json"
DAC = CASES / "model_dac_tt.json"

# xs1.xm1a +2.0, xs1.xm1b -2.0, xs1.xmpfa +0.8, xs1.xmna -0.4, xdac.xs3a +0.01; 12.3 uV at no shift
SHIFTS = {"xs1.xm1a": 1e-3, "xs1.xm1b": -0.5e-3, "xs1.xmpfa": 2e-3, "xs1.xmna": -3e-3, "xdac.xs3a": 1e-3}
# 2 + 1 + 1.6 + 1.2 + 0.01 mV
SHIFTED_OFFSET = 5.8223e-3


@pytest.fixture
def known():
    return abat_model.load(KNOWN)


def agrees(params, shifts, expected, tolerance=1e-9):
    return abs(abat_model.offset(params, shifts) - expected) <= tolerance


def with_sensitivity(params, name, change):
    devices = [dataclasses.replace(d, sensitivity=change(d.sensitivity)) if d.name == name else d
               for d in params.devices]
    return dataclasses.replace(params, devices=devices)


def with_loop(params, **values):
    return dataclasses.replace(params, loop=dataclasses.replace(params.loop, **values))


def with_dac(params, steps0, steps1, base0=0.0, base1=0.0):
    """A DAC whose bits k step by steps0[k] (sign 0) and steps1[k] (sign 1) over its base."""
    table = {}
    for code in range(128):
        sign = code & abat_model.SIGN
        steps, base = (steps1, base1) if sign else (steps0, base0)
        table[code] = base + sum(steps[k] for k in range(6) if code >> k & 1)
    return dataclasses.replace(params, trim=table)


# offset

def test_offset_of_a_known_shift_vector(known):
    assert agrees(known, SHIFTS, SHIFTED_OFFSET)
    assert abat_model.offset(known, {}) == pytest.approx(12.3e-6, abs=1e-12)


@pytest.mark.parametrize("name", sorted(SHIFTS))
@pytest.mark.parametrize("change", [lambda s: 2 * s, lambda s: -s], ids=["doubled", "sign swapped"])
def test_the_check_catches_a_doubled_or_swapped_sensitivity(known, name, change):
    assert not agrees(with_sensitivity(known, name, change), SHIFTS, SHIFTED_OFFSET)


# the tail: xs1.xmt at +2 mV scales every device behind the pair, and the trim, by 1.02
TAILED = {**SHIFTS, "xs1.xmt": 2e-3}
TAILED_OFFSET = 12.3e-6 + 2e-3 - (-1e-3) + 0.001 * 2e-3 + 1.02 * (1.6e-3 + 1.2e-3 + 0.01e-3)


def test_the_tail_scales_the_devices_behind_the_pair_only(known):
    assert agrees(known, TAILED, TAILED_OFFSET)
    assert abat_model.offset(known, TAILED, code=69) == pytest.approx(TAILED_OFFSET + 1.02 * 1250e-6, abs=1e-12)


@pytest.mark.parametrize("kappa", [0.0, -10.0, 20.0])
def test_the_check_catches_a_missing_swapped_or_doubled_tail_term(known, kappa):
    changed = dataclasses.replace(known, tail=dataclasses.replace(known.tail, kappa=kappa))
    assert not agrees(changed, TAILED, TAILED_OFFSET)


def test_offset_adds_the_codes_bits(known):
    # code 69: sign 1, bits 0 and 2, +250 and +1000 uV on this plant
    assert abat_model.offset(known, SHIFTS, code=69) == pytest.approx(SHIFTED_OFFSET + 1250e-6, abs=1e-12)
    # code 5: sign 0, -250 and -1000 uV
    assert abat_model.offset(known, SHIFTS, code=5) == pytest.approx(SHIFTED_OFFSET - 1250e-6, abs=1e-12)


def test_an_unknown_device_or_code_is_refused(known):
    with pytest.raises(ModelError, match="xs1.xm9"):
        abat_model.offset(known, {"xs1.xm9": 1e-3})
    with pytest.raises(ModelError, match="128"):
        abat_model.offset(known, {}, code=128)


# trim transfer

def test_a_linear_dac_has_no_dnl_or_inl(known):
    line = abat_model.transfer(with_dac(known, [-250e-6 * 2 ** k for k in range(6)],
                                        [240e-6 * 2 ** k for k in range(6)], 10e-6, 13e-6))
    assert line.mean_step[0] == pytest.approx(-250e-6) and line.mean_step[64] == pytest.approx(240e-6)
    assert np.nanmax(np.abs(line.dnl)) < 1e-9 and np.nanmax(np.abs(line.inl)) < 1e-9
    assert np.isnan(line.step[0]) and np.isnan(line.step[64])
    assert line.offset[127] == pytest.approx(13e-6 + 63 * 240e-6)


@pytest.mark.parametrize("bit", [3, 5])
def test_a_bit_error_shows_as_dnl_at_its_code(known, bit):
    lsb, error = 250e-6, 60e-6
    steps1 = [lsb * 2 ** k + (error if k == bit else 0) for k in range(6)]
    line = abat_model.transfer(with_dac(known, [-lsb * 2 ** k for k in range(6)], steps1))
    mean = (63 * lsb + error) / 63
    dnl = line.dnl[64:]
    # the bit's error enters where the bit turns on and leaves where it turns off
    turns_on = {m for m in range(1, 64) if m % 2 ** (bit + 1) == 2 ** bit}
    turns_off = {m for m in range(1, 64) if m % 2 ** (bit + 1) == 0}
    assert set(np.nonzero(dnl > 0.1)[0]) == turns_on
    assert set(np.nonzero(dnl < -0.1)[0]) == turns_off
    assert dnl[2 ** bit] == pytest.approx((lsb + error) / mean - 1, rel=1e-9)
    assert dnl[1] == pytest.approx(lsb / mean - 1, rel=1e-9)
    assert line.inl[64 + 2 ** bit] == pytest.approx((2 ** bit * lsb + error) / mean - 2 ** bit, rel=1e-9)
    assert np.nanmax(np.abs(line.dnl[:64])) < 1e-9


def test_measured_codes_beyond_the_bits_give_the_superposition_gap():
    gaps = abat_model.superposition_gaps(abat_model.load(MADEUP))
    assert set(gaps) == {63, 127}
    assert gaps[63] == pytest.approx(1.7e-6, abs=1e-9) and gaps[127] == pytest.approx(1.7e-6, abs=1e-9)


# trim DAC mismatch: on model_dac_tt.json every unit runs at gm/I = 12 /V and the steps are
# -+300 uV x 2^k, so half a of bit k has S = -1.8 mV x 2^k / V and its cascode 1/80 of that

@pytest.fixture
def dac():
    return abat_model.load(DAC)


def all_steps(params, shifts=None):
    return {base: abat_model.bit_steps(params, base, shifts) for base in (0, abat_model.SIGN)}


# device, the sign and bit whose step it moves, the step's change (uV) at +2 mV: -2 S x 2 mV
HALVES = [("xdac.xs1_00", 0, 1, +14.4), ("xdac.xs1_01", 64, 1, -14.4), ("xdac.xs4a", 0, 4, +115.2),
          ("xdac.xs4b", 64, 4, -115.2), ("xdac.xs5a", 0, 5, +230.4), ("xdac.xc3b", 64, 3, -0.72)]


@pytest.mark.parametrize("device, base, bit, change_uv", HALVES)
def test_a_dac_halfs_shift_moves_its_own_bits_step_only(dac, device, base, bit, change_uv):
    nominal, shifted = all_steps(dac), all_steps(dac, {device: 2e-3})
    for sign in nominal:
        for k in range(6):
            expected = nominal[sign][k] + (change_uv * 1e-6 if (sign, k) == (base, bit) else 0.0)
            assert shifted[sign][k] == pytest.approx(expected, abs=1e-12), (sign, k)


def test_bit_zeros_unit_moves_both_signs_by_the_units_gm_over_i(dac):
    # S = 0 at code 0 (it dumps to avdd); 12 /V x 2 mV of the 300 uV step, against its sign
    nominal, shifted = all_steps(dac), all_steps(dac, {"xdac.xs0_00": 2e-3})
    assert shifted[0][0] == pytest.approx(nominal[0][0] + 7.2e-6, abs=1e-12)
    assert shifted[64][0] == pytest.approx(nominal[64][0] - 7.2e-6, abs=1e-12)
    assert shifted[0][1:] == nominal[0][1:] and shifted[64][1:] == nominal[64][1:]


def test_a_halfs_shift_reaches_the_codes_with_its_bit(dac):
    # xs4b at +2 mV: 57.6 uV at every code (its S), and -115.2 uV more where sign 1 holds bit 4
    shifts = {"xdac.xs4b": 2e-3}
    for code in (0, 16, 31, 64, 79, 80, 95, 127):
        moved = abat_model.offset(dac, shifts, code) - abat_model.offset(dac, {}, code)
        expected = 57.6e-6 - (115.2e-6 if code & 64 and code & 16 else 0.0)
        assert moved == pytest.approx(expected, abs=1e-12), code


def test_step_sigma_from_the_halves_sizes(dac):
    # bit 5, sign 0: half a 0.1152 x 3.9 mV um / sqrt(16 x 0.5 x 20 um2), cascode 0.00144 x
    # 3.9 / sqrt(16 x 0.5 x 6); bit 1: one unit, 0.0072 x 3.9 / sqrt(10), and 0.00009 x 3.9 / sqrt(3)
    sigma = abat_model.step_sigma(dac, 0)
    assert sigma[5] == pytest.approx(math.hypot(0.1152 * 3.9e-3 / math.sqrt(160), 0.00144 * 3.9e-3 / math.sqrt(48)),
                                     rel=1e-9)
    assert sigma[1] == pytest.approx(math.hypot(0.0072 * 3.9e-3 / math.sqrt(10), 0.00009 * 3.9e-3 / math.sqrt(3)),
                                     rel=1e-9)


def test_the_drawn_steps_spread_as_their_sigma(dac):
    names, shifts = abat_model.dac_shifts(dac, 4000, seed=3)
    sigmas = np.array([abat_model.sigma_vth(abat_model.device_named(dac, name)) for name in names])
    assert np.allclose(np.std(shifts, axis=0), sigmas, rtol=0.05)
    steps = np.array([abat_model.bit_steps(dac, 0, dict(zip(names, row))) for row in shifts])
    assert np.allclose(np.std(steps, axis=0), abat_model.step_sigma(dac, 0), rtol=0.05)
    again = abat_model.linearity(dac, 200, seed=3)
    assert np.array_equal(abat_model.linearity(dac, 200, seed=3).dnl[0], again.dnl[0])
    assert not np.array_equal(abat_model.linearity(dac, 200, seed=4).dnl[0], again.dnl[0])


def test_a_dac_without_sensitivities_draws_its_nominal_linearity(dac):
    devices = [dataclasses.replace(d, sensitivity=0.0) if d.block == "trimdac" else d for d in dac.devices]
    flat = dataclasses.replace(dac, devices=devices)
    found = abat_model.linearity(flat, 50, seed=3)
    line = abat_model.transfer(flat)
    assert np.allclose(found.dnl[0], np.nanmax(np.abs(line.dnl[:64])), atol=1e-12)


def test_the_halves_with_no_group_are_named():
    assert abat_model.missing_halves(abat_model.load(DAC)) == []
    assert abat_model.missing_halves(abat_model.load(MADEUP)) == ["2a", "2b", "3a", "3b", "4a", "4b"]


# gain, settling, noise

def test_gain_error_from_a0_and_beta(known):
    assert abat_model.gain_error(known) == pytest.approx(-1 / 501, rel=1e-12)
    assert abat_model.gain_error(with_loop(known, a0_db=80.0)) == pytest.approx(-1 / 5001, rel=1e-12)


def single_pole(known):
    """GBW 25 MHz at beta 1/2, p2 ten thousand times the loop's crossover: tau = 12.73 ns."""
    unity = 2 * math.pi * 25e6 * 0.5
    return with_loop(known, p2_hz=1e4 * 25e6 * 0.5), 1 / unity


def test_a_small_step_settles_as_one_exponential(known):
    params, tau = single_pole(known)
    # 0.1 V against a linear range of 14 V/us x 12.73 ns = 0.178 V: no slewing
    assert abat_model.settling(params, 0.1, 0.4e-3) == pytest.approx(-tau * math.log(0.4e-3 / 0.1), rel=1e-3)
    assert abat_model.settling(params, 0.02, 1e-3) == pytest.approx(-tau * math.log(1e-3 / 0.02), rel=1e-3)


def test_a_large_step_adds_its_slewing_time(known):
    params, tau = single_pole(known)
    slew = 14e6
    linear = slew * tau
    expected = (0.8 - linear) / slew + tau * math.log(linear / 0.4e-3)
    found = abat_model.settling(params, 0.8, 0.4e-3)
    assert found == pytest.approx(expected, rel=1e-3)
    assert found > -tau * math.log(0.4e-3 / 0.8) + 20e-9


def test_two_poles_critically_damped(known):
    """p2 = 4 x the loop's crossover: zeta 1, w_n = 2 w_u, error (1 + w_n t) exp(-w_n t)."""
    params = with_loop(known, p2_hz=4 * 12.5e6, slew_v_per_us=1e6)
    natural = 2 * 2 * math.pi * 12.5e6
    expected = brentq(lambda t: (1 + natural * t) * math.exp(-natural * t) - 0.4e-3 / 0.8, 1e-12, 1e-6)
    assert abat_model.settling(params, 0.8, 0.4e-3) == pytest.approx(expected, rel=1e-4)


def test_two_poles_ringing_settles_at_the_last_exit(known):
    """p2 = the loop's crossover: zeta 1/2, the error rings inside its envelope."""
    params = with_loop(known, p2_hz=12.5e6, slew_v_per_us=1e6)
    natural, zeta = 2 * math.pi * 12.5e6, 0.5
    damped = natural * math.sqrt(1 - zeta ** 2)

    def error(t):
        return math.exp(-zeta * natural * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2)
                                                * math.sin(damped * t)) * 0.8

    t = np.linspace(0, 400e-9, 400001)
    values = np.array([abs(error(x)) for x in t]) - 0.4e-3
    last = np.nonzero(values > 0)[0][-1]
    expected = brentq(lambda x: abs(error(x)) - 0.4e-3, t[last], t[last + 1])
    assert abat_model.settling(params, 0.8, 0.4e-3) == pytest.approx(expected, rel=1e-4)


def test_noise_of_a_white_spectrum(known):
    assert abat_model.noise_uvrms(known) == pytest.approx(40e-3 * math.sqrt(1e7 - 1), rel=1e-9)
    assert abat_model.noise_uvrms(known, 10, 1e4) == pytest.approx(40e-3 * math.sqrt(1e4 - 10), rel=1e-9)


def test_noise_of_a_flicker_spectrum(known):
    freq = 10.0 ** np.arange(8)
    params = dataclasses.replace(known, noise_freq=freq, noise_density=10e-6 / np.sqrt(freq))
    assert abat_model.noise_uvrms(params) == pytest.approx(10 * math.sqrt(math.log(1e7)), rel=1e-9)
    assert abat_model.noise_uvrms(params, 30, 3e4) == pytest.approx(10 * math.sqrt(math.log(1e3)), rel=1e-9)


def test_noise_outside_the_spectrum_is_refused(known):
    with pytest.raises(ModelError, match="outside the spectrum"):
        abat_model.noise_uvrms(known, 0.1, 1e6)
    with pytest.raises(ModelError, match="outside the spectrum"):
        abat_model.noise_uvrms(known, 1, 1e8)


# mismatch

def test_sigma_vth_from_the_kits_constants(known):
    # 3.9 mV um / sqrt(16 x 6 x 0.6 um2), 2.2 mV um / sqrt(12 x 5 x 4 um2)
    assert abat_model.sigma_vth(known.devices[0]) == pytest.approx(0.513870e-3, rel=1e-5)
    assert abat_model.sigma_vth(known.devices[3]) == pytest.approx(0.142009e-3, rel=1e-5)


def test_spread_matches_the_sensitivities_and_trims_every_sample(known):
    found = abat_model.spread(known, 2000, seed=7)
    assert np.std(found.pre) == pytest.approx(abat_model.sigma_offset(known), rel=0.05)
    again = abat_model.spread(known, 2000, seed=7)
    assert np.array_equal(found.pre, again.pre) and np.array_equal(found.codes, again.codes)
    assert not np.array_equal(found.pre, abat_model.spread(known, 2000, seed=8).pre)
    for k in range(0, 2000, 10):
        shifts = dict(zip(found.names, found.shifts[k]))
        best = min(range(128), key=lambda code: abs(abat_model.offset(known, shifts, code)))
        assert found.codes[k] == best
        if abs(found.pre[k]) < 63 * 250e-6:
            # half a step, the step scaled by the sample's tail
            assert found.post[k] <= 125e-6 * (1 + known.tail.kappa * shifts[known.tail.device]) + 1e-12


def test_the_plant_holds_only_its_own_point(known):
    plant = abat_model.plant(known, {})
    assert plant(0, 1.2, 27.0) == pytest.approx(12.3e-6)
    with pytest.raises(ModelError, match="1.08 V"):
        plant(0, 1.08, 27.0)


# reading the parameters

def garble(tmp_path, case):
    text = KNOWN.read_text()
    record = json.loads(text)
    if case == "missing file":
        return tmp_path / "none.json"
    if case == "not json":
        text = text.replace('"format":', '"format"')
    elif case == "truncated":
        text = text[: len(text) // 2]
    elif case == "format line":
        record["format"] = "abat-model-parameters 1"
    elif case == "missing tail":
        del record["tail"]
    elif case == "tail not a device":
        record["tail"]["device"] = "xs1.xm9"
    elif case == "tail in the pair":
        record["tail"]["inputs"] = ["xs1.xm1a", "xs1.xmt"]
    elif case == "missing loop":
        del record["loop"]
    elif case == "missing sensitivity":
        del record["devices"][1]["sensitivity"]
    elif case == "nan sensitivity":
        record["devices"][2]["sensitivity"] = float("nan")
    elif case == "infinite offset":
        record["offset_uv"] = float("inf")
    elif case == "text for a number":
        record["loop"]["gbw_hz"] = "25 MHz"
    elif case == "no devices":
        record["devices"] = []
    elif case == "missing bit code":
        index = record["trim"]["codes"].index(8)
        del record["trim"]["codes"][index], record["trim"]["offset_uv"][index]
    elif case == "a device twice":
        record["devices"].append(record["devices"][0])
    elif case == "dac net of no bit":
        record["devices"][5]["ends"] = ["c7a", "avss"]
    if case not in ("not json", "truncated"):
        text = json.dumps(record)
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, message", [
    ("missing file", "No such file"),
    ("not json", "Expecting"),
    ("truncated", "Expecting|Unterminated|delimiter"),
    ("format line", "format 'abat-model-parameters 1'"),
    ("missing tail", "missing key 'tail'"),
    ("tail not a device", "tail: no device named xs1.xm9"),
    ("tail in the pair", "must be different devices"),
    ("missing loop", "missing key 'loop'"),
    ("missing sensitivity", "xs1.xm1b: missing key 'sensitivity'"),
    ("nan sensitivity", "not a finite number"),
    ("infinite offset", "'offset_uv' is inf"),
    ("text for a number", "'gbw_hz' is '25 MHz'"),
    ("no devices", "no devices"),
    ("missing bit code", r"trim codes \[8\] are missing"),
    ("a device twice", "listed twice"),
    ("dac net of no bit", "xdac.xs3a on net c7a is no bit-half"),
])
def test_unusable_parameters_raise(tmp_path, case, message):
    with pytest.raises(ModelError, match=message):
        abat_model.load(garble(tmp_path, case))


# command line

def run_model(*args):
    return subprocess.run([sys.executable, "model/abat_model.py", *map(str, args)], capture_output=True,
                          text=True, timeout=60, cwd=Path(__file__).resolve().parent.parent)


def test_command_line_prints_every_sensitivity_largest_first():
    done = run_model(MADEUP)
    assert done.returncode == 0, done.stderr
    params = abat_model.load(MADEUP)
    names = {device.name for device in params.devices}
    rows = [line.split() for line in done.stdout.splitlines() if line.split()[:1] and line.split()[0] in names]
    assert [row[0] for row in rows] == sorted(names, key=lambda n: (-abs(sensitivity_of(params, n)), n))
    assert "103.5 ns" in done.stdout and "132.93 uVrms" in done.stdout


def sensitivity_of(params, name):
    return next(device.sensitivity for device in params.devices if device.name == name)


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = run_model(tmp_path / "none.json")
    assert done.returncode != 0 and "No such file" in done.stderr
