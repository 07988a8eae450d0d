import math
from types import SimpleNamespace

import pytest

from model import bench
from model.bench import BenchError

CASES = bench.ROOT / "tests" / "cases"


def schematic():
    return bench.schematic_devices(bench.subcircuits((CASES / "finder_schematic.spice").read_text()))


def extracted(text=None):
    return bench.subcircuits(text if text is not None else (CASES / "finder_extracted.spice").read_text())


def found():
    return {device.name: device for device in bench.find_devices(schematic(), extracted())}


# device finder

def test_a_device_split_in_fingers_with_drain_and_source_swapped_is_found_whole():
    devices = found()
    pair = devices["xs1.xm1a"]
    assert sorted(instance.path for instance in pair.instances) == ["x1", "x2", "x5", "x6"]
    assert pair.fingers == 4 and pair.ends == ["outa", "tail"] and pair.gate == "inp"
    assert sum(instance.w for instance in pair.instances) == pytest.approx(8e-6)
    assert sorted(instance.path for instance in devices["xs1.xm1b"].instances) == ["x3", "x4", "x7", "x8"]


def test_every_schematic_device_is_mapped_and_named():
    devices = found()
    assert sorted(devices) == ["xdac.xc1", "xdac.xs1", "xs1.xm1a", "xs1.xm1b", "xs1.xmpa", "xs1.xmt"]
    assert devices["xs1.xmt"].fingers == 2 and devices["xs1.xmt"].ends == ["avss", "tail"]
    assert devices["xdac.xs1"].block == "trimdac" and devices["xdac.xs1"].ends == ["avss", "xdac_c1"]
    assert devices["xs1.xmpa"].type == "pmos" and devices["xs1.xmpa"].bulk == "avdd"
    assert all(instance.path != "x0" for device in devices.values() for instance in device.instances)


def test_a_missing_device_fails():
    text = "\n".join(line for line in (CASES / "finder_extracted.spice").read_text().splitlines()
                     if not line.startswith(("X11 ", "X12 ")))
    with pytest.raises(BenchError, match=r"xs1\.xmpa .* has no match"):
        bench.find_devices(schematic(), extracted(text))


def test_a_device_on_a_wrong_net_fails():
    text = (CASES / "finder_extracted.spice").read_text().replace("X15 xdac_c1 bias outa", "X15 xdac_c1 bias outb")
    with pytest.raises(BenchError, match=r"xdac\.xc1 .* has no match"):
        bench.find_devices(schematic(), extracted(text))


@pytest.mark.parametrize("width, fails", [("2.16u", True), ("1.84u", True), ("2.02u", False), ("1.98u", False)])
def test_a_total_width_off_by_2_percent_fails(width, fails):
    """One finger of four made 8% wider or narrower puts xm1a's total 2% off; 1% passes."""
    text = (CASES / "finder_extracted.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("X5 "))
    text = text.replace(line, line.replace("w=2u", f"w={width}"))
    if fails:
        with pytest.raises(BenchError, match=r"xs1\.xm1a: width"):
            bench.find_devices(schematic(), extracted(text))
    else:
        assert bench.find_devices(schematic(), extracted(text))


def test_the_schematic_of_the_core_gives_every_stage1_device_and_the_dac_halves():
    cells = bench.subcircuits("\n".join((bench.ROOT / name).read_text() for name in bench.SCHEMATIC))
    devices = {device.name: device for device in bench.schematic_devices(cells)}
    stage1 = sorted(name for name, device in devices.items() if device.block == "stage1")
    assert len(stage1) == 13 and {"xs1.xm1a", "xs1.xm1b", "xs1.xmt"} <= set(stage1)
    assert devices["xdac.xs3a"].w == pytest.approx(4 * 0.5e-6) and devices["xdac.xs3a"].ends == ["avss", "xdac_c3a"]
    assert devices["xs1.xm1a"].w == pytest.approx(96e-6) and devices["xs1.xm1a"].ends == ["fa", "tail"]


def test_the_perturbed_dac_devices_are_its_unit_sinks_and_cascodes():
    cells = bench.subcircuits("\n".join((bench.ROOT / name).read_text() for name in bench.SCHEMATIC))
    devices = bench.perturbed(bench.schematic_devices(cells))
    dac = sorted(device.name for device in devices if device.block == "trimdac")
    assert len(devices) == 13 + 22
    assert dac[:4] == ["xdac.xc0", "xdac.xc1a", "xdac.xc1b", "xdac.xc2a"]
    assert "xdac.xs5b" in dac and "xdac.xs1_00" in dac and "xdac.xnrc" not in dac and "xdac.xsa" not in dac


def test_numbers_with_spice_suffixes():
    assert bench.number("0.5u") == pytest.approx(0.5e-6)
    assert bench.number("3.05098m") == pytest.approx(3.05098e-3)
    assert bench.number("2meg") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        bench.number("{w}")


# shift vectors

def test_sign_aligned_vectors_follow_each_sign_of_s():
    sensitivity = {"xs1.xm1a": 2.01, "xs1.xm1b": -1.98, "xs1.xmpfa": -0.9, "xs1.xmt": 1e-7}
    three = {name: 3.0 for name in sensitivity}
    assert bench.aligned(three, sensitivity) == {"xs1.xm1a": 3.0, "xs1.xm1b": -3.0, "xs1.xmpfa": -3.0, "xs1.xmt": 3.0}
    minus = bench.aligned({name: -3.0 for name in sensitivity}, sensitivity)
    assert minus == {"xs1.xm1a": -3.0, "xs1.xm1b": 3.0, "xs1.xmpfa": 3.0, "xs1.xmt": -3.0}
    assert sum(sensitivity[name] * value for name, value in bench.aligned(three, sensitivity).items()) > 0


def test_a_device_of_zero_s_cannot_be_aligned():
    with pytest.raises(BenchError, match="S = 0"):
        bench.aligned({"xs1.xm1a": 3.0}, {"xs1.xm1a": 0.0})


def stage1_names():
    cells = bench.subcircuits("\n".join((bench.ROOT / name).read_text() for name in bench.SCHEMATIC))
    return [device.name for device in bench.schematic_devices(cells) if device.block == "stage1"]


def test_the_committed_shift_file_has_ten_fixed_and_two_aligned_vectors():
    vectors = bench.read_shifts(bench.SHIFTS, stage1_names())
    kinds = [kind for _, kind, _ in vectors]
    assert kinds.count("fixed") >= 10 and kinds.count("aligned") == 2
    assert all(abs(value) <= 3.0 for _, _, values in vectors for value in values.values())
    aligned = [values for _, kind, values in vectors if kind == "aligned"]
    assert {value for value in aligned[0].values()} == {3.0} and {value for value in aligned[1].values()} == {-3.0}


def test_a_shift_file_short_of_a_device_or_out_of_range_fails(tmp_path):
    names = stage1_names()
    text = bench.SHIFTS.read_text()
    with pytest.raises(BenchError, match="columns"):
        bench.read_shifts(bench.SHIFTS, names + ["xs1.xextra"])
    wide = tmp_path / "wide.csv"
    wide.write_text(text.replace("aligned_pos,aligned,3.00", "aligned_pos,aligned,3.50"))
    with pytest.raises(BenchError, match=r"outside \[-3, \+3\]"):
        bench.read_shifts(wide, names)
    with pytest.raises(BenchError, match="missing"):
        bench.read_shifts(tmp_path / "none.csv", names)


# read-back

class PrintingSpice:
    """Answers print with delvto values it keeps; alter sets them, unless told to lose one;
    setplot makes a plot current, and each print notes the plot current at it."""

    def __init__(self, lose=None, plot="op3"):
        self.values, self.lose = {}, lose
        self.plot, self.printed_in = plot, set()

    def current_plot(self):
        return self.plot

    def command(self, text):
        if text.startswith("alter "):
            name, value = text[len("alter "):].split(" = ")
            if name != self.lose:
                self.values[name] = float(value)
            return []
        if text.startswith("print "):
            self.printed_in.add(self.plot)
            return [f"{name} = {self.values.get(name, 0.0):.10e}" for name in text.split()[1:]]
        if text.startswith("setplot "):
            self.plot = text.split()[1]
            return []
        raise AssertionError(text)


def instances():
    return [instance for device in found().values() for instance in device.instances]


def test_every_alter_is_read_back():
    spice = PrintingSpice()
    session = bench.Session(SimpleNamespace(spice=spice), 1.2, 27.0, instances(), report=lambda line: None)
    session.shifted({"x1": 1e-3, "x2": 1e-3})()
    assert session.readback["x1"] == pytest.approx(1e-3) and session.readback["x3"] == 0.0


def test_the_read_back_prints_in_the_constants_plot_and_sets_the_current_one_back():
    """ngspice took about 12 times as long over a print with an operating point's plot
    current: the read-back prints with the constants' plot current, then the plot that was
    current is current again."""
    spice = PrintingSpice(plot="op7")
    session = bench.Session(SimpleNamespace(spice=spice), 1.2, 27.0, instances(), report=lambda line: None)
    session.shifted({"x1": 1e-3})()
    assert spice.printed_in == {"const"} and spice.plot == "op7"


def test_an_alter_that_does_not_read_back_fails():
    spice = PrintingSpice(lose="@n.xdut.xota.xcore.x2.nsg13_lv_nmos[delvto]")
    session = bench.Session(SimpleNamespace(spice=spice), 1.2, 27.0, instances(), report=lambda line: None)
    with pytest.raises(BenchError, match="read back wrong"):
        session.shifted({"x1": 1e-3, "x2": 1e-3})()


def test_an_earlier_points_alter_is_undone_in_the_same_reading():
    spice = PrintingSpice()
    circuit = SimpleNamespace(spice=spice, readings=1)
    session = bench.Session(circuit, 1.2, 27.0, instances(), report=lambda line: None)
    session.shifted({"x1": 1e-3})()
    session.shifted({"x2": 1e-3})()
    assert session.readback["x1"] == 0.0 and session.readback["x2"] == pytest.approx(1e-3)


def test_a_stale_alter_that_a_new_reading_did_not_undo_fails():
    """After a fresh reading nothing is undone by the session: an alter still there fails."""
    spice = PrintingSpice()
    circuit = SimpleNamespace(spice=spice, readings=1)
    session = bench.Session(circuit, 1.2, 27.0, instances(), report=lambda line: None)
    session.shifted({"x1": 1e-3})()
    circuit.readings = 2
    with pytest.raises(BenchError, match="x1"):
        session.shifted({})()


def test_a_pmos_is_read_by_its_own_model_name():
    pmos = next(instance for instance in instances() if instance.type == "pmos")
    assert bench.Session.parameter(pmos) == f"@n.xdut.xota.xcore.{pmos.path}.nsg13_lv_pmos[delvto]"


# loop, noise and slew on known signals

class VectorSpice:
    def __init__(self, vectors):
        self.vectors = vectors

    def command(self, text):
        return []

    def vector(self, name):
        return self.vectors[name.split(".", 1)[1]]


def two_poles(a0, p1, p2):
    frequency = [10 ** (k / 20) for k in range(181)]
    response = [a0 / complex(1, f / p1) / complex(1, f / p2) for f in frequency]
    return VectorSpice({"aolf": frequency, "aolm": [abs(h) for h in response],
                        "aolp": [math.degrees(math.atan2(h.imag, h.real)) for h in response]})


@pytest.mark.parametrize("p2", [50e6, 150e6])
def test_loop_figures_of_a_two_pole_gain(p2):
    a0, p1 = 3000.0, 8e3
    figures = bench.loop(two_poles(a0, p1, p2), "ac1")
    assert figures["a0_db"] == pytest.approx(20 * math.log10(a0), abs=1e-3)
    low, high = 1e6, 1e9
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if a0 / abs(complex(1, middle / p1) * complex(1, middle / p2)) > 1 else (low, middle)
    assert figures["gbw_hz"] == pytest.approx(low, rel=0.01)
    assert figures["p2_hz"] == pytest.approx(p2, rel=0.02)


def test_a_gain_that_never_falls_to_one_fails():
    with pytest.raises(BenchError, match="does not fall"):
        bench.loop(two_poles(3000.0, 8e3, 1e12), "ac1")


def test_the_noise_spectrum_comes_from_the_plot_before_the_totals():
    spice = VectorSpice({"frequency": [float(f) for f in range(1, 142)], "inoise_spectrum": [1e-8] * 141})
    spectrum = bench.noise(spice, "noise4")
    assert len(spectrum["freq_hz"]) == 141 and spectrum["density_v_per_rthz"][0] == 1e-8
    with pytest.raises(BenchError):
        bench.noise(spice, "ac2")


def ramp(rate, rising=True):
    times = [k * 0.2e-9 for k in range(751)]
    start = -0.8 if rising else 0.8
    sign = 1 if rising else -1
    output = [start + sign * min(1.6, max(0.0, (t - 10e-9) * rate * 1e6)) for t in times]
    return VectorSpice({"time": times, "outp": [0.6 + v / 2 for v in output], "outn": [0.6 - v / 2 for v in output]})


@pytest.mark.parametrize("rate", [7.0, 14.0, 28.0])
@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_ramp_in_either_direction(rate, rising):
    assert bench.slew(ramp(rate, rising), "tran1") == pytest.approx(rate, rel=0.01)


def test_a_step_that_does_not_move_the_output_fails():
    with pytest.raises(BenchError, match="moved the output"):
        bench.slew(ramp(0.5), "tran1")


# the command

def test_the_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


class PlantSession(bench.Session):
    """A buffer in place of ngspice: V_os = 120 uV + S dVth of the pair and the tail
    + (1 + KAPPA dVth_tail) (sum S dVth of the rest + trim); gain -0.9995."""

    def __init__(self, devices, sensitivity, fail_at=None):
        self.spice = VectorSpice({**two_poles(3000.0, 8e3, 90e6).vectors, **ramp(13.0).vectors,
                                  "frequency": [float(f) for f in range(1, 142)], "inoise_spectrum": [1e-8] * 141})
        self.vdd, self.temp, self.report = 1.2, 27.0, lambda line: None
        self.points, self.seconds, self.readback = 0, 0.0, {}
        self.fail_at = fail_at
        self.unit = {instance.path: sensitivity[device.name] / len(device.instances)
                     for device in devices for instance in device.instances}
        self.front = {instance.path for device in devices for instance in device.instances
                      if device.name in (*bench.INPUT_DEVICES, bench.TAIL)}
        self.tail = [instance.path for device in devices for instance in device.instances
                     if device.name == bench.TAIL]

    def output(self, code, vid=0.0, shifts=None, what=""):
        self.points += 1
        if self.points == self.fail_at:
            raise bench.SpiceError("op: ngspice's pseudo-transient op did not report success")
        shifts = shifts or {}
        self.readback = dict(shifts)
        self.pins = 0.994 * vid
        magnitude = code & 63
        trim = magnitude * (-250e-6 if code & 64 else 240e-6)
        tail = sum(shifts.get(path, 0.0) for path in self.tail) / len(self.tail)
        front = sum(self.unit[path] * value for path, value in shifts.items() if path in self.front)
        behind = sum(self.unit[path] * value for path, value in shifts.items() if path not in self.front)
        offset = 120e-6 + front + (1 + KAPPA * tail) * (trim + behind)
        return -0.9995 * (offset + self.pins)

    def analysis(self, command, kind, vid=0.0, vstep=0.0, saved=()):
        self.points += 1
        return {"ac": "ac1", "noise": "noise2", "tran": "tran1"}[kind]


KAPPA = 9.0    # 1/V
SENSITIVITY = {"xs1.xm1a": 2.02, "xs1.xm1b": -1.99, "xs1.xmt": 1e-6, "xs1.xmpa": -0.9,
               "xdac.xs1": 0.05, "xdac.xc1": -0.001}


def plant_run(tmp_path, sensitivity=SENSITIVITY, fail_at=None):
    devices = bench.find_devices(schematic(), extracted())
    names = [device.name for device in devices if device.block == "stage1"]
    shifts = tmp_path / "shifts.csv"
    rows = ["vector,kind," + ",".join(names)]
    rows += [f"v{k:02d},fixed," + ",".join(f"{((k * 7 + i * 3) % 13 - 6) / 2:.2f}" for i in range(len(names)))
             for k in range(10)]
    rows += ["aligned_pos,aligned," + ",".join(["3"] * len(names)), "aligned_neg,aligned," + ",".join(["-3"] * len(names))]
    shifts.write_text("\n".join(rows) + "\n")
    session = PlantSession(devices, sensitivity, fail_at)
    environment = {"corner": "tt", "process": "tt", "seed": None, "netlist": "extracted core"}
    return bench.measure(session, devices, shifts, tmp_path / "model_parameters.json", environment,
                         report=lambda line: None), session


def test_a_linear_plant_gives_its_own_figures_and_parameter_file(tmp_path):
    import json
    figures, session = plant_run(tmp_path)
    assert figures["s_xm1a"] == pytest.approx(2.02) and figures["s_xm1b"] == pytest.approx(-1.99)
    assert figures["agree_uv"] < 1e-3
    assert figures["step_pos_uv"] == pytest.approx(240, rel=1e-6)
    assert figures["step_neg_uv"] == pytest.approx(250, rel=1e-6)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(3000), abs=1e-3)
    parameters = json.loads((tmp_path / "model_parameters.json").read_text())
    assert parameters["format"] == "abat-model-parameters 2"
    assert parameters["tail"]["device"] == "xs1.xmt" and parameters["tail"]["probe"] == "xs1.xmpa"
    assert parameters["tail"]["kappa_per_v"] == pytest.approx(KAPPA, rel=1e-6)
    assert parameters["gain"] == pytest.approx(-0.9995) and parameters["offset_uv"] == pytest.approx(120)
    device = {entry["name"]: entry for entry in parameters["devices"]}["xs1.xm1a"]
    assert device["fingers"] == 4 and device["w_um"] == pytest.approx(2.0) and device["readback"] == [1e-3, -1e-3]
    assert device["sensitivity"] == pytest.approx(2.02)
    assert parameters["trim"]["codes"] == bench.CODES
    assert parameters["trim"]["offset_uv"][bench.CODES.index(63)] == pytest.approx(120 + 63 * 240)
    assert parameters["loop"]["slew_v_per_us"] == pytest.approx(13.0, rel=0.01)
    # two runs for each device of |S| >= 0.2 (the pair, xmpa), one for the rest (the tail)
    central = [entry["name"] for entry in parameters["devices"] if abs(entry["sensitivity"]) >= bench.CENTRAL_ABOVE]
    assert sorted(central) == ["xs1.xm1a", "xs1.xm1b", "xs1.xmpa"]
    assert {entry["name"]: entry for entry in parameters["devices"]}["xs1.xmt"]["readback"] == [1e-3]
    operating_points = 3 + len(parameters["devices"]) + len(central) + 4 + len(bench.CODES) - 1 + 12
    assert session.points == operating_points + 3


@pytest.mark.parametrize("s_xm1a", [1.78, 2.22, -1.7])
def test_an_input_device_s_outside_2_within_10_percent_fails(tmp_path, s_xm1a):
    with pytest.raises(BenchError, match="input device S"):
        plant_run(tmp_path, {**SENSITIVITY, "xs1.xm1a": s_xm1a})


def test_a_model_without_the_tail_term_misses_the_aligned_vectors(tmp_path, monkeypatch):
    """The plant's tail term: a linear sum misses by KAPPA x tail shift x the behind sum."""
    stand_in = tmp_path / "abat_model.py"
    stand_in.write_text(
        "import json\n"
        "def load(path):\n"
        "    return json.loads(open(path).read())\n"
        "def offset(params, shifts, code=0):\n"
        "    s = {d['name']: d['sensitivity'] for d in params['devices']}\n"
        "    return params['offset_uv'] * 1e-6 + sum(s[n] * v for n, v in shifts.items())\n")
    monkeypatch.setattr(bench, "MODEL", stand_in)
    figures, _ = plant_run(tmp_path)
    # aligned: tail 3 mV, behind |S| 0.9 x 3 mV
    assert figures["agree_uv"] == pytest.approx(KAPPA * 3e-3 * 0.9 * 3e-3 * 1e6, rel=1e-3)


def test_a_failed_operating_point_fails_the_bench(tmp_path):
    with pytest.raises(bench.SpiceError):
        plant_run(tmp_path, fail_at=9)
    assert not (tmp_path / "model_parameters.json").exists()


def test_the_agreement_uses_the_model_once_it_is_there(tmp_path, monkeypatch):
    """A stand-in model that adds 50 uV to the plant's own law must show up as a 50 uV gap."""
    stand_in = tmp_path / "abat_model.py"
    stand_in.write_text(
        "import json\n"
        "def load(path):\n"
        "    return json.loads(open(path).read())\n"
        "def offset(params, shifts, code=0):\n"
        "    s = {d['name']: d['sensitivity'] for d in params['devices']}\n"
        "    t = params['tail']\n"
        "    front = (t['device'], *t['inputs'])\n"
        "    behind = sum(s[n] * v for n, v in shifts.items() if n not in front)\n"
        "    direct = sum(s[n] * v for n, v in shifts.items() if n in front)\n"
        "    scale = 1 + t['kappa_per_v'] * shifts.get(t['device'], 0.0)\n"
        "    return params['offset_uv'] * 1e-6 + direct + scale * behind + 50e-6\n")
    monkeypatch.setattr(bench, "MODEL", stand_in)
    figures, _ = plant_run(tmp_path)
    assert figures["agree_uv"] == pytest.approx(50, abs=1e-3)


def test_a_schematic_netlist_maps_onto_itself_by_instance_paths():
    cells = bench.subcircuits((CASES / "finder_schematic.spice").read_text())
    devices = {device.name: device for device in bench.find_devices(schematic(), cells)}
    assert [instance.path for instance in devices["xs1.xm1a"].instances] == ["xs1.xm1a"]
    assert devices["xs1.xm1a"].fingers == 4
    assert sorted(instance.path for instance in devices["xdac.xs1"].instances) == ["xdac.xs1_00", "xdac.xs1_01"]


def test_the_netlist_label_says_which_blocks_are_extracted():
    heads = "".join(f"* {leaf}, extracted by Magic\n" for leaf in bench.LEAVES)
    assert bench.netlist_label(heads, {"abat_core": ""}) == "extracted blocks"
    core_only = "* abat_core, extracted by Magic\n.subckt abat_fb inp inn\n"
    assert bench.netlist_label(core_only, {"abat_core": "", "abat_fb": ""}) == "extracted core"
    assert bench.netlist_label("", {"abat_stage1": "", "abat_trimdac": ""}) == "schematic"
