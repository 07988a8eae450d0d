"""ABAT's offset, trim, gain, settling and noise model, on parameters that the model bench
measures at one corner (model_parameters.json)."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester.abat_trim import search  # noqa: E402

FORMAT = "abat-model-parameters 2"
SIGN = 64
BITS = 6
TRIM_BASES = (0, SIGN)
TRIM_NEEDED = tuple(sorted({base | (1 << bit) for base in TRIM_BASES for bit in range(BITS)} | set(TRIM_BASES)))

# threshold mismatch, V um: the kit's "ngspice mismatch parameters" for the LV MOS
# (sg13g2_lv_nmos_delvto_mm, sg13g2_lv_pmos_delvto_mm); the kit's factuo, dw and dl
# mismatch are left out
DELVTO_MM = {"nmos": 3.9e-3, "pmos": 2.2e-3}

STEP_V = 0.8
BAND_V = 0.4e-3

# a bit-half of the trim DAC is known by the net between its unit sinks and their cascode
DAC_NET = re.compile(r"(?:^|_)c(\d)([ab]?)$")


class ModelError(ValueError):
    """Parameters the model cannot use, or a figure it cannot compute."""


@dataclass(frozen=True)
class Device:
    name: str
    block: str
    type: str
    gate: str
    ends: tuple
    bulk: str
    fingers: int
    w_um: float
    l_um: float
    sensitivity: float
    readback: tuple


@dataclass(frozen=True)
class Loop:
    a0_db: float
    beta: float
    gbw_hz: float
    p2_hz: float
    slew_v_per_us: float


@dataclass(frozen=True)
class Tail:
    """The input pair's tail: its threshold moves the pair's current and so its gm, and every
    device behind the pair reaches the input through that gm."""
    device: str
    inputs: tuple              # the pair: their shifts are gate voltages, not currents
    kappa: float               # 1/V: relative change of a behind device's S per volt of tail shift
    probe: str                 # the device the bench measured kappa on
    shift: float               # V, the tail shift of the bench's runs


@dataclass(frozen=True)
class DacGroup:
    """A bit-half's unit sinks, or their cascode, as the bench groups them."""
    device: str
    bit: int
    half: str                  # a or b; empty for bit 0's single unit
    kind: str                  # sink or cascode
    steps: dict                # sign base -> d(step of the bit)/dVth (V/V)


@dataclass
class Parameters:
    source: str
    corner: str
    process: str
    vdd: float
    temp: float
    seed: object
    netlist: str
    gain: float
    offset: float              # V, input-referred, code 0, no shift
    devices: list
    trim: dict                 # code -> V_os (V)
    loop: Loop
    tail: Tail
    noise_freq: np.ndarray
    noise_density: np.ndarray  # V/rtHz, input-referred
    dac: list = field(init=False, repr=False)

    def __post_init__(self):
        self.dac = dac_groups(self)


# reading the parameters

def _field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{where}: missing key '{key}'")
    return record[key]


def _number(record, key, where, positive=False):
    value = _field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: '{key}' is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{where}: '{key}' is {value!r}, not positive")
    return float(value)


def _text(record, key, where):
    value = _field(record, key, where)
    if not isinstance(value, str) or not value:
        raise ModelError(f"{where}: '{key}' is {value!r}, not a name")
    return value


def _numbers(record, key, where):
    values = _field(record, key, where)
    if not isinstance(values, list) or not values:
        raise ModelError(f"{where}: '{key}' is not a list of numbers")
    return np.array([_number({key: value}, key, where) for value in values])


def _device(record, where):
    name = _text(record, "name", where)
    where = f"{where} {name}"
    kind = _text(record, "type", where)
    if kind not in DELVTO_MM:
        raise ModelError(f"{where}: type {kind!r} is neither nmos nor pmos")
    ends = _field(record, "ends", where)
    if not isinstance(ends, list) or len(ends) != 2:
        raise ModelError(f"{where}: 'ends' is not a pair of nets")
    fingers = _number(record, "fingers", where, positive=True)
    if fingers != int(fingers):
        raise ModelError(f"{where}: 'fingers' is {fingers}, not a count")
    return Device(name, _text(record, "block", where), kind, _text(record, "gate", where), tuple(ends),
                  _text(record, "bulk", where), int(fingers), _number(record, "w_um", where, positive=True),
                  _number(record, "l_um", where, positive=True), _number(record, "sensitivity", where),
                  tuple(_numbers(record, "readback", where)))


def _trim(record, where):
    codes = _field(record, "codes", where)
    offsets = _numbers(record, "offset_uv", where) * 1e-6
    if not isinstance(codes, list) or len(codes) != len(offsets):
        raise ModelError(f"{where}: trim codes and offsets differ in length")
    if any(isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= 127 for c in codes) \
            or len(set(codes)) != len(codes):
        raise ModelError(f"{where}: trim codes {codes} are not distinct codes 0..127")
    missing = sorted(set(TRIM_NEEDED) - set(codes))
    if missing:
        raise ModelError(f"{where}: trim codes {missing} are missing (each bit's step needs its code)")
    return dict(zip(codes, offsets))


def _tail(record, names, where):
    where = f"{where} tail"
    device, probe = _text(record, "device", where), _text(record, "probe", where)
    inputs = _field(record, "inputs", where)
    if not isinstance(inputs, list) or len(inputs) != 2 or not all(isinstance(n, str) for n in inputs):
        raise ModelError(f"{where}: 'inputs' is not the pair's two device names")
    unknown = sorted({device, probe, *inputs} - set(names))
    if unknown:
        raise ModelError(f"{where}: no device named {', '.join(unknown)}")
    if device in inputs or probe in inputs or probe == device:
        raise ModelError(f"{where}: the tail, the pair and the probe must be different devices")
    return Tail(device, tuple(inputs), _number(record, "kappa_per_v", where), probe,
                _number(record, "shift_v", where, positive=True))


def load(path):
    """Read and check a model_parameters.json; raise ModelError on anything unusable."""
    source = str(path)
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise ModelError(f"{source}: {problem}") from None
    if _field(record, "format", source) != FORMAT:
        raise ModelError(f"{source}: format {record['format']!r}, not {FORMAT!r}")
    devices = _field(record, "devices", source)
    if not isinstance(devices, list) or not devices:
        raise ModelError(f"{source}: no devices")
    devices = [_device(device, source) for device in devices]
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ModelError(f"{source}: a device is listed twice")

    loop = _field(record, "loop", source)
    loop = Loop(_number(loop, "a0_db", source), _number(loop, "beta", source, positive=True),
                *(_number(loop, key, source, positive=True) for key in ("gbw_hz", "p2_hz", "slew_v_per_us")))
    noise = _field(record, "noise", source)
    freq, density = _numbers(noise, "freq_hz", source), _numbers(noise, "density_v_per_rthz", source)
    if len(freq) != len(density) or len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0) \
            or np.any(density < 0):
        raise ModelError(f"{source}: the noise spectrum is not rising positive frequencies with densities")

    seed = _field(record, "seed", source)
    return Parameters(source, _text(record, "corner", source), _text(record, "process", source),
                      _number(record, "vdd", source, positive=True), _number(record, "temp", source), seed,
                      _text(record, "netlist", source), _number(record, "gain", source),
                      _number(record, "offset_uv", source) * 1e-6, devices,
                      _trim(_field(record, "trim", source), source), loop,
                      _tail(_field(record, "tail", source), names, source), freq, density)


# offset and trim

def dac_groups(params):
    """The trim DAC's bit-halves among the devices, each with its bit's step sensitivity.

    Unselected, half a of bits 1 to 5 sinks from fold a and half b from fold b; a selected
    bit sends both halves to the sign's fold, so sign 0 moves half a to fold b and sign 1
    moves half b to fold a. The folds reach the input with equal and opposite weight, so a
    half's current error counts twice in its step: d(step)/dVth = -2 S, with S the bench's
    code-0 sensitivity. Bit 0's unit dumps to avdd at code 0 and has no S there; it moves
    from avdd into the sign's fold, so its step changes as its current, by the relative
    sensitivity that the other groups of its kind show (every unit is the same device at
    the same current)."""
    groups = []
    for device in params.devices:
        nets = [match for net in device.ends if (match := DAC_NET.search(net))]
        if device.block != "trimdac" or len(nets) != 1:
            continue
        bit, half = int(nets[0][1]), nets[0][2]
        if not 0 <= bit < BITS or (bit == 0) != (half == ""):
            raise ModelError(f"{params.source}: {device.name} on net {nets[0][0]} is no bit-half of the DAC")
        kind = "sink" if device.bulk in device.ends else "cascode"
        steps = {} if bit == 0 else {0 if half == "a" else SIGN: -2 * device.sensitivity}
        groups.append(DacGroup(device.name, bit, half, kind, steps))

    nominal = {base: bit_steps(params, base) for base in TRIM_BASES}
    for number, group in enumerate(groups):
        if group.bit:
            continue
        relative = [step / nominal[base][other.bit] for other in groups
                    if other.bit and other.kind == group.kind for base, step in other.steps.items()]
        if not relative:
            raise ModelError(f"{params.source}: no other DAC {group.kind} to take {group.device}'s gm/I from")
        groups[number] = DacGroup(group.device, 0, "", group.kind,
                                  {base: float(nominal[base][0] * np.mean(relative)) for base in TRIM_BASES})
    return sorted(groups, key=lambda group: group.device)


def bit_steps(params, base, shifts=None):
    """Each magnitude bit's step for one sign, trim(base | 2^k) - trim(base), moved by the
    DAC halves' threshold shifts where given."""
    steps = [params.trim[base | (1 << bit)] - params.trim[base] for bit in range(BITS)]
    for group in (params.dac if shifts else ()):
        steps[group.bit] += group.steps.get(base, 0.0) * shifts.get(group.device, 0.0)
    return steps


def trim(params, code, shifts=None):
    """V_os of a code as its sign's base plus the steps of its magnitude bits."""
    if not 0 <= code <= 127:
        raise ModelError(f"code {code} is not 0..127")
    base = code & SIGN
    steps = bit_steps(params, base, shifts)
    return params.trim[base] + sum(step for bit, step in enumerate(steps) if code >> bit & 1)


def offset(params, shifts, code=0):
    """V_os = V_os(0) + sum_front S_i dVth_i
             + (1 + kappa dVth_tail) (sum_behind S_i dVth_i + trim(code) - trim(0)).

    The front is the input pair (a gate voltage) and the tail itself. Every other device,
    and the trim DAC, moves a current that the pair turns back into an input voltage
    through its gm; the tail's shift changes that gm by -kappa dVth_tail relative. The
    trim's bit steps carry the DAC halves' shifts (dac_groups)."""
    sensitivity = {device.name: device.sensitivity for device in params.devices}
    unknown = sorted(set(shifts) - set(sensitivity))
    if unknown:
        raise ModelError(f"{params.source}: no device named {', '.join(unknown)}")
    front = {params.tail.device, *params.tail.inputs}
    direct = sum(sensitivity[name] * dvth for name, dvth in shifts.items() if name in front)
    behind = sum(sensitivity[name] * dvth for name, dvth in shifts.items() if name not in front)
    scale = 1 + params.tail.kappa * shifts.get(params.tail.device, 0.0)
    return params.offset + direct + scale * (behind + trim(params, code, shifts) - trim(params, 0, shifts))


def superposition_gaps(params):
    """Measured minus superposed V_os at each measured code that the bits do not define."""
    return {code: value - trim(params, code) for code, value in sorted(params.trim.items())
            if code not in TRIM_NEEDED}


@dataclass
class Transfer:
    codes: np.ndarray
    offset: np.ndarray         # V_os of each code (V)
    step: np.ndarray           # V_os(code) - V_os(code - 1) within a sign; nan at magnitude 0
    dnl: np.ndarray            # LSB of the sign's mean step
    inl: np.ndarray            # LSB, against the line through magnitudes 0 and 63
    mean_step: dict            # sign base -> mean step (V, signed)


MAGNITUDE_BITS = (np.arange(64)[:, None] >> np.arange(BITS)) & 1


def transfer(params, shifts=None):
    """All 128 codes with each sign's step, DNL and INL in LSB of its mean step."""
    codes = np.arange(128)
    values = np.concatenate([params.trim[base] + MAGNITUDE_BITS @ np.array(bit_steps(params, base, shifts))
                             for base in TRIM_BASES])
    step, dnl, inl = (np.full(128, np.nan) for _ in range(3))
    mean_step = {}
    for base in TRIM_BASES:
        sign = values[base:base + 64]
        lsb = (sign[63] - sign[0]) / 63
        if lsb == 0:
            raise ModelError(f"{params.source}: sign {base >> 6} has no trim span")
        mean_step[base] = lsb
        step[base + 1:base + 64] = np.diff(sign)
        dnl[base + 1:base + 64] = np.diff(sign) / lsb - 1
        inl[base:base + 64] = (sign - sign[0]) / lsb - np.arange(64)
    return Transfer(codes, values, step, dnl, inl, mean_step)


def step_sigma(params, base):
    """Sigma of each bit's step for one sign from the DAC halves' threshold mismatch."""
    variance = np.zeros(BITS)
    for group in params.dac:
        variance[group.bit] += (group.steps.get(base, 0.0) * sigma_vth(device_named(params, group.device))) ** 2
    return np.sqrt(variance)


@dataclass
class Linearity:
    draws: int
    seed: int
    dnl: dict                  # sign base -> largest |DNL| of each draw (LSB)
    inl: dict                  # sign base -> largest |INL| of each draw (LSB)


def dac_shifts(params, draws, seed):
    """(names, draws x groups) of Monte-Carlo threshold shifts of the DAC's groups, each with
    sigma A_VT / sqrt(fingers w l): a half of n units is n independent draws."""
    names = [group.device for group in params.dac]
    sigmas = np.array([sigma_vth(device_named(params, name)) for name in names])
    return names, np.random.default_rng(seed).normal(size=(draws, len(names))) * sigmas


def linearity(params, draws, seed):
    """Largest |DNL| and |INL| of each sign over Monte-Carlo draws of the DAC halves'
    threshold shifts; the same seed draws the same dies at every corner."""
    names, shifts = dac_shifts(params, draws, seed)
    dnl = {base: np.empty(draws) for base in TRIM_BASES}
    inl = {base: np.empty(draws) for base in TRIM_BASES}
    for k, row in enumerate(shifts):
        line = transfer(params, dict(zip(names, row)))
        for base in TRIM_BASES:
            dnl[base][k] = np.nanmax(np.abs(line.dnl[base:base + 64]))
            inl[base][k] = np.nanmax(np.abs(line.inl[base:base + 64]))
    return Linearity(draws, seed, dnl, inl)


def missing_halves(params):
    """Bit-halves of the DAC (bit 0's unit as 0) that have no sink group in the parameters."""
    halves = [f"{bit}{half}" for bit in range(1, BITS) for half in "ab"]
    found = {f"{group.bit}{group.half}" for group in params.dac if group.kind == "sink"}
    return [name for name in ["0", *halves] if name not in found]


def device_named(params, name):
    return next(device for device in params.devices if device.name == name)


# gain, settling, noise

def gain_error(params):
    """Static gain error -1/(1 + A0 beta): |gain| / ideal - 1, negative when short."""
    a0 = 10 ** (params.loop.a0_db / 20)
    return -1 / (1 + a0 * params.loop.beta)


def settling(params, step_v, band_v):
    """Time for a step_v differential step to stay within band_v of its final value.

    The Miller integrator moves at w_u (final - output) with w_u = 2 pi GBW beta, clipped
    at the slew rate; the output follows it through p2."""
    if step_v <= band_v:
        return 0.0
    unity = 2 * math.pi * params.loop.gbw_hz * params.loop.beta
    second = 2 * math.pi * params.loop.p2_hz
    slew = params.loop.slew_v_per_us * 1e6

    def rates(t, error):
        integrator, output = error
        return [np.clip(-unity * output, -slew, slew), second * (integrator - output)]

    # run until the slowest closed-loop pole has decayed far below the band
    poles = np.roots([1.0, second, unity * second])
    decay = min(-poles.real)
    end = step_v / slew + (math.log(step_v / band_v) + 10) / decay
    run = solve_ivp(rates, (0.0, end), [-step_v, -step_v], method="LSODA", dense_output=True,
                    rtol=1e-10, atol=band_v * 1e-6)
    if not run.success:
        raise ModelError(f"settling: the step response did not integrate ({run.message})")

    def outside(t):
        return abs(run.sol(t)[1]) - band_v

    ringing = max(abs(poles.imag)) / (2 * math.pi)
    t = np.linspace(0.0, end, max(20001, int(50 * end * ringing) + 1))
    last = np.nonzero(np.abs(run.sol(t)[1]) > band_v)[0][-1]
    if last == len(t) - 1:
        raise ModelError(f"settling: still outside {band_v} V after {end:.3g} s")
    return brentq(outside, t[last], t[last + 1], xtol=1e-15)


def _power_law_area(f1, f2, p1, p2):
    """Integral of a density^2 that runs as a power of f between two points."""
    if p1 <= 0 or p2 <= 0:
        return (p1 + p2) / 2 * (f2 - f1)
    exponent = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)


def noise_uvrms(params, f_lo=1.0, f_hi=10e6):
    """Input-referred noise sqrt(integral of density^2 from f_lo to f_hi), in uVrms.

    Each interval is integrated as a power law of f, as ngspice integrates .noise."""
    freq, power = params.noise_freq, params.noise_density ** 2
    slack = 1e-6
    if f_lo < freq[0] * (1 - slack) or f_hi > freq[-1] * (1 + slack) or f_lo >= f_hi:
        raise ModelError(f"{params.source}: {f_lo:g} to {f_hi:g} Hz is outside the spectrum's "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    f_lo, f_hi = max(f_lo, freq[0]), min(f_hi, freq[-1])
    inside = (freq > f_lo) & (freq < f_hi)
    ends = np.exp(np.interp(np.log([f_lo, f_hi]), np.log(freq), np.log(np.maximum(power, 1e-300))))
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    powers = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    total = sum(_power_law_area(*points[k:k + 2], *powers[k:k + 2]) for k in range(len(points) - 1))
    return math.sqrt(total) * 1e6


# mismatch

def sigma_vth(device):
    """sigma(dVth) = A_VT / sqrt(fingers w l) of a device, every finger drawn on its own."""
    return DELVTO_MM[device.type] / math.sqrt(device.fingers * device.w_um * device.l_um)


def sigma_offset(params):
    """Pre-trim sigma of V_os from the sensitivities: sqrt(sum_i (S_i sigma_i)^2)."""
    return math.sqrt(sum((device.sensitivity * sigma_vth(device)) ** 2 for device in params.devices))


@dataclass
class Spread:
    names: list
    shifts: np.ndarray         # samples x devices, dVth (V)
    pre: np.ndarray            # V_os at code 0 (V)
    codes: np.ndarray          # the tester's code
    post: np.ndarray           # |V_os| at that code (V)


def spread(params, samples, seed):
    """Monte-Carlo threshold draws; each sample's offset before trim and after the
    tester's search, with the model as the plant."""
    names = [device.name for device in params.devices]
    sigmas = np.array([sigma_vth(device) for device in params.devices])
    shifts = np.random.default_rng(seed).normal(size=(samples, len(names))) * sigmas
    pre, codes, post = np.empty(samples), np.empty(samples, dtype=int), np.empty(samples)
    for k, row in enumerate(shifts):
        found = search(plant(params, dict(zip(names, row))))
        pre[k], codes[k], post[k] = found.pre, found.code, found.post
    return Spread(names, shifts, pre, codes, post)


def plant(params, shifts):
    """The tester's plant(code, vdd, temp) on the model at the parameters' own point."""

    def offset_at(code, vdd, temp):
        if (vdd, temp) != (params.vdd, params.temp):
            raise ModelError(f"{params.source} holds {params.vdd:g} V, {params.temp:g} C, "
                             f"not {vdd:g} V, {temp:g} C")
        return offset(params, shifts, code)

    return offset_at


# command line

def report(params, out=print):
    out(f"ABAT model, corner {params.corner} ({params.process}, {params.vdd:g} V, {params.temp:g} C), "
        f"{params.netlist}, seed {params.seed if params.seed is not None else 'none'}; {params.source}")
    out(f"offset at code 0 {params.offset * 1e6:.2f} uV, DC gain {params.gain:.6f}")

    out("")
    out("sensitivities S_i = dV_os/dVth_i, largest first")
    out(f"  {'device':<16} {'block':<8} {'type':<5} {'fingers':>7} {'w/l (um)':>11} "
        f"{'S_i (V/V)':>10} {'sigma (mV)':>10} {'S_i sigma (uV)':>14}")
    for device in sorted(params.devices, key=lambda d: (-abs(d.sensitivity), d.name)):
        size = f"{device.w_um:g}/{device.l_um:g}"
        out(f"  {device.name:<16} {device.block:<8} {device.type:<5} {device.fingers:>7} {size:>11} "
            f"{device.sensitivity:>+10.4f} {sigma_vth(device) * 1e3:>10.4f} "
            f"{abs(device.sensitivity) * sigma_vth(device) * 1e6:>14.1f}")
    out(f"pre-trim sigma from these devices {sigma_offset(params) * 1e3:.3f} mV")
    out(f"tail {params.tail.device}: kappa {params.tail.kappa:+.3f} /V (S of {params.tail.probe} with the tail "
        f"at +-{params.tail.shift * 1e3:g} mV); a behind device's S changes by "
        f"{params.tail.kappa * sigma_vth(next(d for d in params.devices if d.name == params.tail.device)) * 100:+.3f} % "
        f"for one sigma of the tail")

    out("")
    out("trim steps at the input (uV), with each step's sigma from the DAC units' mismatch")
    out(f"  {'bit':<10} {'sign 0':>9} {'sigma':>7} {'sign 1':>9} {'sigma':>7}")
    steps = {base: bit_steps(params, base) for base in TRIM_BASES}
    sigmas = {base: step_sigma(params, base) for base in TRIM_BASES}
    for bit in range(BITS):
        out(f"  {bit:<10} {steps[0][bit] * 1e6:>+9.2f} {sigmas[0][bit] * 1e6:>7.2f} "
            f"{steps[SIGN][bit] * 1e6:>+9.2f} {sigmas[SIGN][bit] * 1e6:>7.2f}")
    line = transfer(params)
    out(f"  {'mean step':<10} {line.mean_step[0] * 1e6:>+9.2f} {'':>7} {line.mean_step[SIGN] * 1e6:>+9.2f}")
    out(f"  {'span (mV)':<10} {63 * line.mean_step[0] * 1e3:>+9.3f} {'':>7} {63 * line.mean_step[SIGN] * 1e3:>+9.3f}")
    out(f"  sign bit alone (code 64 - code 0) {(params.trim[SIGN] - params.trim[0]) * 1e6:+.2f} uV; "
        f"nominal largest |DNL| {np.nanmax(np.abs(line.dnl)):.3f} LSB, |INL| {np.nanmax(np.abs(line.inl)):.3f} LSB")
    missing = missing_halves(params)
    if missing:
        out(f"  no sink group for DAC halves {', '.join(missing)}: they draw no mismatch")
    for code, gap in superposition_gaps(params).items():
        out(f"  code {code}: measured minus the sum of its bits {gap * 1e6:+.2f} uV")

    out("")
    out(f"gain error {gain_error(params) * 100:+.4f} % (A0 {params.loop.a0_db:g} dB, beta {params.loop.beta:g}); "
        f"measured gain's {(abs(params.gain) - 1) * 100:+.4f} %")
    out(f"settling of a {STEP_V:g} V differential step to {BAND_V * 1e3:g} mV "
        f"{settling(params, STEP_V, BAND_V) * 1e9:.1f} ns (GBW {params.loop.gbw_hz / 1e6:g} MHz, "
        f"p2 {params.loop.p2_hz / 1e6:g} MHz, slew {params.loop.slew_v_per_us:g} V/us)")
    out(f"noise, 1 Hz to 10 MHz, input-referred {noise_uvrms(params):.2f} uVrms")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ABAT offset and settling model")
    parser.add_argument("parameters", type=Path, help="model_parameters.json from the model bench")
    args = parser.parse_args(argv)
    try:
        report(load(args.parameters))
    except ModelError as problem:
        print(f"abat_model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
