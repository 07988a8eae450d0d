import argparse
import csv
import importlib.util
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tester.abat_trim import bits, circuit, deck  # noqa: E402
from tester.ngspice import NgSpice, SpiceError, spice_number  # noqa: E402

FORMAT = "abat-model-parameters 2"
CORE = "abat_core"
CORE_PATH = "xdut.xota.xcore"
BLOCKS = {"abat_stage1": "stage1", "abat_trimdac": "trimdac"}
# the buffer's drawn leaves, as signoff heads each extracted one in the netlist
LEAVES = ("abat_fb", "abat_core", "abat_stage2", "abat_cmfb", "abat_bias")
SCHEMATIC = ("cells/abat_core.spice", "cells/abat_stage1.spice", "cells/abat_trimdac.spice")
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
INPUT_DEVICES = ("xs1.xm1a", "xs1.xm1b")
TAIL = "xs1.xmt"
# kappa, the tail's hold on every device behind the pair, is read on the stage-1 device of
# largest |S| behind the pair (the NMOS load, in this design)
TAIL_SHIFT = 3e-3            # V, the agreement's largest shift
SHIFTS = ROOT / "tests" / "cases" / "shifts.csv"
MODEL = ROOT / "model" / "abat_model.py"

SHIFT = 1e-3                 # V, the threshold step of the sensitivities
# Central differences where |S| is at least CENTRAL_ABOVE. One side alone reads S with its
# second-order part, 0.15 to 0.4% of S at +1 mV (the +1 and -1 mV runs of every device,
# model bench at the five corners, release run of 246536e): about 25 uV on the agreement's
# sign-aligned vectors if the fold's sources and the loads were read so. Below 0.2 V/V (the
# cascodes, the tail, the DAC's sinks) it stays under 3 uV at 3 mV, and +1 mV alone is taken.
CENTRAL_ABOVE = 0.2          # V/V
WIDTH_TOLERANCE = 0.01
READBACK_TOLERANCE = 1e-12   # V
INPUT_SENSITIVITY = 2.0      # beta = 1/2
INPUT_TOLERANCE = 0.10
GAIN_VID = 0.1
# the DAC's unit sinks and their cascodes, found by their gate lines; every other DAC device
# carries no fold current at code 0, or only common mode, and is mapped but not perturbed
DAC_UNIT_GATES = ("xdac_ng", "xdac_x")
CODES = [0, 1, 2, 4, 8, 16, 32, 63, 64, 65, 66, 68, 72, 80, 96, 127]
SIGN = 64
MAGNITUDE = 63

# balun: sp and sn move antiphase about 0.9 V; vin is the .noise input and steps for the slew run
BALUN = ("vin vd 0 dc {vid} ac 1 pwl(0 {vid} 10n {vid} 11n {vid+vstep})",
         "vcmi cmi 0 0.9",
         "esp sp cmi vd 0 0.5",
         "esn sn cmi vd 0 -0.5",
         ".param vstep=0")
AC = "ac dec 20 1 1g"
NOISE = "noise v(outp,outn) vin dec 20 1 10meg"
SLEW_STEP = (-0.4, 0.8)      # from vid -0.4 V by +0.8 V, at 10 ns with a 1 ns edge
SLEW_TRAN = "tran 0.2n 150n"
# seeded points: a threshold shift of 1 mV, or the slew run's step, counts one step apart
MODEL_SCALES = {"shift": 1e-3, "vstep": 0.8}



class BenchError(RuntimeError):
    """The model bench cannot give a trustworthy figure."""


def number(text):
    found = spice_number(text)
    if found is None:
        raise BenchError(f"'{text}' is not a number")
    return found


# netlist reading

def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, lines)} of every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return found


@dataclass
class Instance:
    path: str          # below abat_core, dot-separated
    type: str          # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: float           # total over fingers and m
    l: float
    fingers: int
    block: str = ""

    @property
    def key(self):
        return (self.type, self.gate, frozenset((self.drain, self.source)), self.bulk)


def flatten(cells, top=CORE):
    """Every MOS instance below the subcircuit top, with nets named as Magic names them
    (x1/n is x1_n) and the block (abat_stage1, abat_trimdac) each comes from."""
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the netlist")
    found = []

    def walk(name, path, prefix, nets, block):
        ports, lines = cells[name]
        if len(nets) != len(ports):
            raise BenchError(f"{path or name}: {len(nets)} nets for {len(ports)} ports of {name}")
        mapping = dict(zip(ports, nets))

        def net(local):
            return mapping.get(local, prefix + local)

        for line in lines:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = plain[-1]
            here = f"{path}.{words[0]}" if path else words[0]
            if model in MOS:
                if len(plain) != 5:
                    raise BenchError(f"{here}: {len(plain) - 1} nets on a MOS device")
                drain, gate, source, bulk = (net(word) for word in plain[:4])
                count = int(round(number(params.get("m", "1"))))
                fingers = int(round(number(params.get("ng", "1"))))
                found.append(Instance(here, MOS[model], drain, gate, source, bulk,
                                      number(params["w"]) * count, number(params["l"]),
                                      fingers * count, block))
            elif model in cells:
                walk(model, here, f"{prefix}{words[0]}_", [net(word) for word in plain[:-1]],
                     BLOCKS.get(model, block))

    walk(top, "", "", cells[top][0], "")
    return found


@dataclass
class Device:
    name: str
    block: str
    type: str
    gate: str
    ends: list
    bulk: str
    w: float           # schematic total
    l: float
    instances: list = field(default_factory=list)   # the netlist's instances

    @property
    def fingers(self):
        return sum(instance.fingers for instance in self.instances)


def group_name(paths, ends):
    """A lone instance keeps its path. Instances that share every net (the DAC's unit sinks of
    one bit-half) are named by their common stem and the half's letter: xdac.xs3a."""
    if len(paths) == 1:
        return paths[0]
    stem = re.sub(r"_\d*$", "", os.path.commonprefix(paths))
    letter = next((net[-1] for net in sorted(ends) if net[-1] in "ab" and net not in ("avdd", "avss")), "")
    return stem + letter


def schematic_devices(cells):
    """The stage-1 and trim-DAC devices of the schematic, one per set of shared nets and type."""
    groups = {}
    for instance in flatten(cells):
        if instance.block:
            groups.setdefault(instance.key, []).append(instance)
    devices = []
    for key, members in groups.items():
        ends = sorted(key[2])
        lengths = {member.l for member in members}
        if len(lengths) != 1:
            raise BenchError(f"{[m.path for m in members]} share their nets but not their length")
        devices.append(Device(group_name([m.path for m in members], ends), members[0].block, key[0], key[1],
                              ends, key[3], sum(m.w for m in members), members[0].l))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise BenchError(f"two schematic devices named alike among {names}")
    return devices


def find_devices(schematic, netlist):
    """Give each schematic device its instances in the netlist (same type, gate, unordered
    drain and source, bulk), or fail: no match, or a total width or length off by over 1%."""
    groups = {}
    for instance in flatten(netlist):
        groups.setdefault(instance.key, []).append(instance)
    devices, problems = [], []
    for device in schematic:
        key = (device.type, device.gate, frozenset(device.ends), device.bulk)
        match = groups.get(key)
        if not match:
            problems.append(f"{device.name} ({device.type}, gate {device.gate}, ends {'/'.join(device.ends)}, "
                            f"bulk {device.bulk}) has no match")
            continue
        width = sum(instance.w for instance in match)
        if abs(width - device.w) > WIDTH_TOLERANCE * device.w:
            problems.append(f"{device.name}: width {width * 1e6:.3f} um in the netlist, "
                            f"{device.w * 1e6:.3f} um in the schematic")
        if any(abs(instance.l - device.l) > WIDTH_TOLERANCE * device.l for instance in match):
            problems.append(f"{device.name}: length {sorted({i.l * 1e6 for i in match})} um in the netlist, "
                            f"{device.l * 1e6:.3f} um in the schematic")
        devices.append(Device(device.name, device.block, device.type, device.gate, device.ends, device.bulk,
                              device.w, device.l, sorted(match, key=lambda instance: instance.path)))
    if problems:
        raise BenchError("device map: " + "; ".join(problems))
    return devices


# shift vectors

def read_shifts(path, names):
    """[(vector name, kind, {device: mV})] from the agreement file; kind is fixed or aligned."""
    if not path.is_file():
        raise BenchError(f"missing: {path}")
    rows = [row for row in csv.reader(line for line in path.read_text().splitlines()
                                      if line.strip() and not line.startswith("#"))]
    if not rows or rows[0][:2] != ["vector", "kind"]:
        raise BenchError(f"{path}: the header must begin with vector,kind")
    columns = rows[0][2:]
    if sorted(columns) != sorted(names):
        raise BenchError(f"{path}: columns {sorted(columns)} are not the stage-1 devices {sorted(names)}")
    vectors = []
    for row in rows[1:]:
        if len(row) != len(rows[0]) or row[1] not in ("fixed", "aligned"):
            raise BenchError(f"{path}: bad row {row}")
        values = {name: float(value) for name, value in zip(columns, row[2:])}
        if any(not math.isfinite(value) or abs(value) > 3.0 for value in values.values()):
            raise BenchError(f"{path}: {row[0]} has a shift outside [-3, +3] mV")
        vectors.append((row[0], row[1], values))
    if sum(kind == "fixed" for _, kind, _ in vectors) < 10 or sum(kind == "aligned" for _, kind, _ in vectors) < 2:
        raise BenchError(f"{path}: needs ten fixed vectors and two sign-aligned ones")
    return vectors


def aligned(values, sensitivity):
    """A sign-aligned vector: each device's value (mV) times the sign of its S."""
    shifts = {}
    for name, value in values.items():
        if sensitivity[name] == 0:
            raise BenchError(f"{name} has S = 0: no sign to align with")
        shifts[name] = value if sensitivity[name] > 0 else -value
    return shifts


# the model's side of the agreement

def model_offset(parameters_path, fallback):
    """offset(shifts) -> V from model/abat_model.py when it is there, else offset_uv + sum S dV."""
    if not MODEL.is_file():
        def offset(shifts):
            return fallback["offset_uv"] * 1e-6 + sum(fallback["sensitivity"][name] * shift
                                                      for name, shift in shifts.items())
        return offset, "the bench's own sum (no model/abat_model.py)"
    spec = importlib.util.spec_from_file_location("abat_model", MODEL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    parameters = module.load(parameters_path)
    return (lambda shifts: module.offset(parameters, shifts, code=0)), "model/abat_model.py"


# simulation

class Session:
    """The buffer's Circuit at the corner's vdd and temperature; every op counted."""

    def __init__(self, circuit, vdd, temp, instances, report=print):
        self.circuit, self.spice = circuit, circuit.spice
        self.vdd, self.temp, self.report = vdd, temp, report
        self.points = 0
        self.seconds = 0.0
        self.paths = {instance.path: self.parameter(instance) for instance in instances}
        self.base = {}
        self.reading, self.altered = None, set()

    @staticmethod
    def parameter(instance):
        return f"@n.{CORE_PATH}.{instance.path}.nsg13_lv_{instance.type}[delvto]"

    def read(self, paths):
        """{path: delvto} as ngspice prints it. The prints run with the constants' plot
        current, and the plot that was current is set back after: with an operating point's
        plot current, ngspice took about 12 times as long over each print (it holds a vector
        of every node of the extracted netlist), and device parameters read the same from
        either plot."""
        values = {}
        paths = list(paths)
        current = self.spice.current_plot()
        self.spice.command("setplot const")
        try:
            for start in range(0, len(paths), 6):
                chunk = paths[start:start + 6]
                said = self.spice.command("print " + " ".join(self.paths[path] for path in chunk))
                found = {}
                for line in said:
                    name, _, value = line.partition("=")
                    if value:
                        found[name.strip()] = float(value)
                for path in chunk:
                    if self.paths[path] not in found:
                        raise BenchError(f"no read-back of {self.paths[path]}")
                    values[path] = found[self.paths[path]]
        finally:
            if current and current != "const":
                self.spice.command(f"setplot {current}")
        return values

    def shifted(self, shifts):
        """prepare(): alter delvto of each instance by its shift, and back to its base where an
        earlier point of the same reading of the deck shifted it; then read every instance
        back (the shifted at base + shift, the rest at base)."""
        def prepare():
            if not self.base:
                self.base = self.read(self.paths)
            reading = getattr(self.circuit, "readings", None)
            if reading != self.reading:
                self.reading, self.altered = reading, set()
            for path in sorted(self.altered - set(shifts)):
                self.spice.command(f"alter {self.paths[path]} = {self.base[path]!r}")
            for path, shift in shifts.items():
                self.spice.command(f"alter {self.paths[path]} = {self.base[path] + shift!r}")
            self.altered = set(shifts)
            readback = self.read(self.paths)
            wrong = [path for path, value in readback.items()
                     if abs(value - self.base[path] - shifts.get(path, 0.0)) > READBACK_TOLERANCE]
            if wrong:
                raise BenchError(f"delvto read back wrong on {len(wrong)} instances, first {wrong[0]}: "
                                 f"{readback[wrong[0]]!r} against {self.base[wrong[0]] + shifts.get(wrong[0], 0.0)!r}")
            self.readback = readback
        return prepare

    def params(self, code, vid=0.0, vstep=0.0):
        return {**bits(code), "vid": vid, "vstep": vstep, "vdd": self.vdd}

    def output(self, code, vid=0.0, shifts=None, what=""):
        """v(lp) - v(ln) from a fresh, converged operating point."""
        start = time.monotonic()
        try:
            found = self.circuit.operating_point(self.params(code, vid), self.temp, ["lp", "ln", "inp", "inn"],
                                                 self.shifted(shifts or {}), shifts)
        except SpiceError as problem:
            raise SpiceError(f"at code {code}, vid {vid:g} V{', ' + what if what else ''}: {problem}") from None
        self.count(start)
        value = found["lp"] - found["ln"]
        self.pins = found["inp"] - found["inn"]
        self.report(f"op {self.spice.current_plot()} code {code} vid {vid:g} V {what}: v(lp)-v(ln) "
                    f"{value * 1e3:.6f} mV")
        return value

    def analysis(self, command, kind, vid=0.0, vstep=0.0, saved=()):
        start = time.monotonic()
        unshifted = self.shifted({})

        def prepare():
            unshifted()
            if saved:
                self.spice.command("save " + " ".join(saved))

        plot = self.circuit.analysis(self.params(0, vid, vstep), self.temp, command, kind, prepare)
        self.count(start)
        self.report(f"{kind} {plot} done in {time.monotonic() - start:.1f} s")
        return plot

    def count(self, start):
        self.points += 1
        self.seconds += time.monotonic() - start


def finite(values, what):
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{what} is empty or not finite")
    return values


def crossing(x, y, level):
    """The first x where y falls through level (log-linear between points)."""
    for i in range(1, len(y)):
        if y[i - 1] >= level > y[i]:
            share = (y[i - 1] - level) / (y[i - 1] - y[i])
            return math.exp(math.log(x[i - 1]) + share * (math.log(x[i]) - math.log(x[i - 1])))
    return None


def loop(spice, plot):
    """A0 (dB), GBW and the second pole of the loaded open-loop gain v(outp,outn)/v(xp,xn):
    p2 where its phase has fallen 135 degrees from its value at 1 Hz."""
    spice.command("let aol = (v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn))")
    spice.command("let aolm = mag(aol)")
    spice.command("let aolp = 180 / pi * cph(aol)")
    spice.command("let aolf = real(frequency)")
    frequency = finite(spice.vector(f"{plot}.aolf"), "ac frequency")
    magnitude = finite(spice.vector(f"{plot}.aolm"), "open-loop gain")
    phase = finite(spice.vector(f"{plot}.aolp"), "open-loop phase")
    gbw = crossing(frequency, magnitude, 1.0)
    drop = [phase[0] - value for value in phase]
    p2 = crossing(frequency, [-value for value in drop], -135.0)
    if gbw is None or p2 is None:
        raise BenchError("the open-loop gain does not fall through 1, or its phase through -135 degrees, below 1 GHz")
    return {"a0_db": 20 * math.log10(magnitude[0]), "gbw_hz": gbw, "p2_hz": p2}


def noise(spice, plot):
    """Input-referred density of the spectrum plot that .noise made before its totals plot."""
    match = re.fullmatch(r"noise(\d+)", plot)
    if not match:
        raise BenchError(f"noise ended in plot {plot}")
    spectrum = f"noise{int(match[1]) - 1}"
    frequency = finite(spice.vector(f"{spectrum}.frequency"), "noise frequency")
    density = finite(spice.vector(f"{spectrum}.inoise_spectrum"), "input noise density")
    if len(frequency) != len(density) or len(frequency) < 100:
        raise BenchError(f"noise spectrum of {len(density)} points")
    return {"freq_hz": frequency, "density_v_per_rthz": density}


def slew(spice, plot):
    """Mean slope of the differential output between 20% and 80% of its swing (V/us)."""
    times = finite(spice.vector(f"{plot}.time"), "time")
    outp = finite(spice.vector(f"{plot}.outp"), "v(outp)")
    outn = finite(spice.vector(f"{plot}.outn"), "v(outn)")
    output = [p - n for p, n in zip(outp, outn)]
    first, last = output[0], output[-1]
    swing = last - first
    if abs(swing) < 0.5 * SLEW_STEP[1]:
        raise BenchError(f"the step moved the output by {swing * 1e3:.1f} mV only")

    def when(share):
        level = first + share * swing
        for i in range(1, len(output)):
            if (output[i - 1] - level) * (output[i] - level) <= 0 and output[i] != output[i - 1]:
                return times[i - 1] + (level - output[i - 1]) / (output[i] - output[i - 1]) * (times[i] - times[i - 1])
        raise BenchError(f"the output never crosses {share:.0%} of its swing")

    return 0.6 * abs(swing) / (when(0.8) - when(0.2)) / 1e6


def perturbed(devices):
    """Every stage-1 device, and the DAC's unit sinks and cascodes (not diode-connected)."""
    return [device for device in devices if device.block == "stage1"
            or (device.gate in DAC_UNIT_GATES and device.gate not in device.ends)]


def measure(session, devices, shifts_path, parameters_path, environment, report=print):
    """Every figure and the parameter file. Returns the figures."""
    left = [device.name for device in devices if device not in perturbed(devices)]
    devices = perturbed(devices)
    report(f"perturbed: {len(devices)} devices; mapped and not perturbed: {len(left)} DAC devices")
    instances = {device.name: [instance.path for instance in device.instances] for device in devices}
    absent = [name for name in (*INPUT_DEVICES, TAIL) if name not in instances]
    if absent:
        raise BenchError(f"not among the perturbed devices: {', '.join(absent)}")

    # gain and offset at code 0
    base = session.output(0, what="no shift")
    # gain at the pins, not from the source: the offset is referred to inp - inn
    high = session.output(0, GAIN_VID)
    high_pins = session.pins
    gain = (high - session.output(0, -GAIN_VID)) / (high_pins - session.pins)
    if not math.isfinite(gain) or abs(gain) < 0.5:
        raise BenchError(f"the buffer's DC gain is {gain}")
    offset = base / gain
    report(f"gain {gain:.6f}, offset at code 0 {offset * 1e6:.3f} uV")

    # sensitivities: +1 mV, and -1 mV too where |S| calls for a central difference
    sensitivity, readback = {}, {}
    for device in devices:
        outputs, read = [], []
        for sign in (+1, -1):
            shifts = {path: sign * SHIFT for path in instances[device.name]}
            outputs.append(session.output(0, shifts=shifts, what=f"{device.name} {sign * SHIFT * 1e3:+g} mV"))
            read.append(session.readback[instances[device.name][0]])
            if abs(outputs[0] - base) / abs(gain) / SHIFT < CENTRAL_ABOVE:
                break
        # delvto > 0 lowers the current of the kit's PMOS as of its NMOS (checked on one
        # device of each): the same sign raises |Vth| on both types
        if len(outputs) == 2:
            sensitivity[device.name] = (outputs[0] - outputs[1]) / gain / (2 * SHIFT)
        else:
            sensitivity[device.name] = (outputs[0] - base) / gain / SHIFT
        readback[device.name] = read
        report(f"S {device.name} ({device.block}, {device.type}, {device.fingers} fingers): "
               f"{sensitivity[device.name]:+.5f} V/V")
    bad = [name for name in INPUT_DEVICES
           if abs(abs(sensitivity[name]) - INPUT_SENSITIVITY) > INPUT_TOLERANCE * INPUT_SENSITIVITY]
    if bad:
        raise BenchError(f"input device S not 2 +- 10%: " + ", ".join(f"{n} {sensitivity[n]:+.4f}" for n in bad))

    # the tail's hold on the devices behind the pair: S of the probe with the tail at -+3 mV
    probe_name = max((device.name for device in devices if device.block == "stage1"
                      and device.name not in (*INPUT_DEVICES, TAIL)), key=lambda name: abs(sensitivity[name]))
    probe = []
    for tail in (-TAIL_SHIFT, TAIL_SHIFT):
        outputs = [session.output(0, shifts={**{path: tail for path in instances[TAIL]},
                                             **{path: sign * SHIFT for path in instances[probe_name]}},
                                  what=f"{probe_name} {sign * SHIFT * 1e3:+g} mV, {TAIL} {tail * 1e3:+g} mV")
                   for sign in (+1, -1)]
        probe.append((outputs[0] - outputs[1]) / gain / (2 * SHIFT))
    kappa = (probe[1] - probe[0]) / (2 * TAIL_SHIFT) / sensitivity[probe_name]
    if not math.isfinite(kappa):
        raise BenchError(f"kappa is {kappa}")
    report(f"S {probe_name} with {TAIL} at -+{TAIL_SHIFT * 1e3:g} mV: {probe[0]:+.5f}, {probe[1]:+.5f} V/V; "
           f"kappa {kappa:+.4f} /V")

    # trim steps
    trim = {0: offset}
    for code in CODES[1:]:
        trim[code] = session.output(code, what="trim") / gain
    steps = [(trim[MAGNITUDE] - trim[0]) / MAGNITUDE, (trim[SIGN | MAGNITUDE] - trim[SIGN]) / MAGNITUDE]
    report(f"trim step, sign 0: {steps[0] * 1e6:+.3f} uV a code; sign 1: {steps[1] * 1e6:+.3f} uV a code")
    if steps[0] * steps[1] >= 0:
        raise BenchError("the two signs of the trim code move the offset the same way")

    # loop, noise and slew
    figures = loop(session.spice, session.analysis(AC, "ac"))
    spectrum = noise(session.spice, session.analysis(NOISE, "noise"))
    figures["slew_v_per_us"] = slew(session.spice, session.analysis(SLEW_TRAN, "tran", *SLEW_STEP, ("outp", "outn")))
    report(f"loop: A0 {figures['a0_db']:.2f} dB, GBW {figures['gbw_hz'] / 1e6:.3f} MHz, "
           f"p2 {figures['p2_hz'] / 1e6:.3f} MHz, slew {figures['slew_v_per_us']:.2f} V/us")

    parameters = {
        "format": FORMAT,
        "corner": environment["corner"], "process": environment["process"],
        "vdd": session.vdd, "temp": session.temp, "seed": environment["seed"],
        "netlist": environment["netlist"],
        "gain": gain,
        "offset_uv": offset * 1e6,
        "devices": [{"name": device.name, "block": device.block, "type": device.type,
                     "gate": device.gate, "ends": device.ends, "bulk": device.bulk,
                     "fingers": device.fingers, "w_um": device.w / device.fingers * 1e6, "l_um": device.l * 1e6,
                     "sensitivity": sensitivity[device.name], "readback": readback[device.name]}
                    for device in devices],
        "trim": {"codes": CODES, "offset_uv": [trim[code] * 1e6 for code in CODES]},
        "tail": {"device": TAIL, "inputs": list(INPUT_DEVICES), "kappa_per_v": kappa, "probe": probe_name,
                 "shift_v": TAIL_SHIFT, "probe_sensitivity": probe},
        "loop": {"a0_db": figures["a0_db"], "beta": 0.5, "gbw_hz": figures["gbw_hz"],
                 "p2_hz": figures["p2_hz"], "slew_v_per_us": figures["slew_v_per_us"]},
        "noise": spectrum,
    }
    parameters_path.write_text(json.dumps(parameters, indent=1) + "\n")

    # agreement on the stage-1 devices
    stage1 = [device.name for device in devices if device.block == "stage1"]
    predict, source = model_offset(parameters_path, parameters | {"sensitivity": sensitivity})
    report(f"model side of the agreement: {source}")
    largest = 0.0
    for name, kind, values in read_shifts(shifts_path, stage1):
        millivolts = aligned(values, sensitivity) if kind == "aligned" else values
        shifts = {device: value * 1e-3 for device, value in millivolts.items()}
        transistors = session.output(0, shifts={path: shifts[device] for device in stage1
                                                for path in instances[device]}, what=f"vector {name}") / gain
        model = predict(shifts)
        if not math.isfinite(model):
            raise BenchError(f"the model gave {model} for vector {name}")
        largest = max(largest, abs(transistors - model))
        report(f"vector {name} ({kind}): transistors {transistors * 1e6:+.2f} uV, model {model * 1e6:+.2f} uV, "
               f"gap {(transistors - model) * 1e6:+.2f} uV")

    return {"agree_uv": largest * 1e6, "s_xm1a": sensitivity["xs1.xm1a"], "s_xm1b": sensitivity["xs1.xm1b"],
            "step_pos_uv": max(steps) * 1e6, "step_neg_uv": -min(steps) * 1e6, "a0_db": figures["a0_db"],
            "kappa_per_v": kappa}


def netlist_label(text, netlist):
    """What the bench simulates: 'extracted blocks' when every drawn leaf comes headed as
    signoff's extraction, 'extracted core' when at least stage 1 and the DAC do, else
    'schematic'."""
    if all(f"* {leaf}, extracted by Magic" in text for leaf in LEAVES):
        return "extracted blocks"
    return "schematic" if any(model in netlist for model in BLOCKS) else "extracted core"


def main(argv=None):
    parser = argparse.ArgumentParser(description="ABAT model bench: sensitivities, trim steps, loop, noise, agreement")
    parser.add_argument("--shifts", type=Path, default=SHIFTS)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        netlist = subcircuits(netlist_path.read_text())
        schematic = subcircuits("\n".join((ROOT / name).read_text() for name in SCHEMATIC))
        devices = find_devices(schematic_devices(schematic), netlist)
        environment = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
                       "seed": int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None,
                       "netlist": netlist_label(netlist_path.read_text(), netlist)}
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        print(f"corner {environment['corner']}, {vdd:g} V, {temp:g} C, {environment['netlist']}: "
              f"{len(devices)} devices, {sum(len(d.instances) for d in devices)} instances; "
              f"ngspice log in {folder / 'model_ngspice.log'}", flush=True)
        text = deck(os.environ["SIGNOFF_HEADER"], netlist_path, ROOT, BALUN,
                    "ABAT model bench: sensitivities, trim steps, loop, noise, agreement (model/bench.py)")
        (folder / "model.sp").write_text(text)
        report = lambda line: print(line, flush=True)  # noqa: E731
        points = circuit(NgSpice(folder / "model_ngspice.log"), text, folder / "model_point.sp", report)
        points.scales.update(MODEL_SCALES)
        session = Session(points, vdd, temp, [i for device in devices for i in device.instances], report)
        found = measure(session, devices, args.shifts, folder / "model_parameters.json", environment, report)
        print(f"{session.points} fresh converged analyses in {session.seconds:.0f} s; {points.points} operating "
              f"points, {points.fallbacks} taken again by the pseudo-transient after a refused seeded op", flush=True)
        found["op_points"], found["op_fallbacks"] = points.points, points.fallbacks
    except (SpiceError, BenchError, OSError, ValueError, KeyError) as problem:
        print(f"model bench: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if name.startswith("op_"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}" if name.startswith("s_") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
