"""The ngspice session (shared library) on tiny real decks: the deck read afresh with each
point's parameters, temperature, seeded Newton points and their fallback, op and read-back;
failing decks caught; the start-up file read from SPICE_USERINIT_DIR."""

import os
import pytest

DIVIDER = """* divider whose lower resistor is a parameter
.param rb=1k
.temp 50
v1 a 0 1
r1 a b 1k
r2 b 0 {rb}
.end
"""


def circuit_lines(check="None", keep_out="None"):
    return [
        "from tester.ngspice import Circuit",
        f"circuit = Circuit(spice, open('divider.sp').read(), 'point.sp', check={check}, keep_out={keep_out})",
    ]


def test_each_point_reads_its_parameters_and_is_read_back(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("\n".join(circuit_lines() + ["""
result = [circuit.operating_point({'rb': rb}, temp, ['b'])['b'] for rb, temp in ((3000, 27), (1000, 70), (3000, -10))]
result += [sorted(spice.plots_seen), circuit.points, circuit.fallbacks]
"""]))
    assert result[:3] == pytest.approx([0.75, 0.5, 0.75], abs=1e-12)
    assert result[3:] == [["op1", "op2", "op3"], 3, 0]


def test_the_temperature_of_a_fresh_reading_is_the_one_asked_for(tmp_path, spice_session):
    """The deck's .temp (50 C here) comes back with every reading: the circuit sets it again
    and checks it."""
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("\n".join(circuit_lines() + ["""
circuit.operating_point({'rb': 1000}, 27, ['b'])
circuit.operating_point({'rb': 1000}, 27, ['b'])
result = [line for line in spice.lines if 'Doing analysis at TEMP' in line]
"""]))
    assert result == ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * 2


def test_later_points_are_seeded_from_the_nearest_leaving_out_driven_nodes(tmp_path, spice_session):
    """The second point's deck carries .nodeset lines from the first: b (a divider node), not a
    (driven by v1) nor the nodes that keep_out names."""
    (tmp_path / "divider.sp").write_text(DIVIDER.replace("r2 b 0 {rb}", "r2 b c {rb}\nr3 c 0 1"))
    result = spice_session("\n".join(circuit_lines(keep_out="'^c$'") + ["""
circuit.operating_point({'rb': 3000}, 27, ['b'])
circuit.operating_point({'rb': 1000}, 27, ['b'])
result = [line for line in open('point.sp').read().splitlines() if line.startswith('.nodeset')]
result.append(circuit.fallbacks)
"""]))
    assert len(result) == 2 and result[0].startswith(".nodeset v(b)=0.75006") and result[1] == 0


def test_a_seeded_point_that_its_check_refuses_is_taken_again(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("\n".join(circuit_lines(check="lambda voltages: 'refused'") + ["""
result = [circuit.operating_point({'rb': rb}, 27, ['b'])['b'] for rb in (3000, 1000, 3000)]
result += [circuit.points, circuit.fallbacks]
"""]))
    assert result[:3] == pytest.approx([0.75, 0.5, 0.75], abs=1e-12)
    assert result[3:] == [3, 2]


FAILING = {
    "no DC solution": "* no solution\nr1 a 0 1k\nb1 0 a i = v(a) < 0.5 ? 1m : 0\n.end\n",
    # Newton and its stepping fail, and ngspice falls back to its pseudo-transient op,
    # which "finishes": a fallback after failed stepping is refused.
    "transient op fallback": "* floating node\nv1 a 0 1\nc1 a b 1p\nc2 b c 1p\nr1 c d 1k\n.end\n",
}


@pytest.mark.parametrize("case", FAILING)
def test_a_failing_operating_point_is_caught(tmp_path, spice_session, case):
    (tmp_path / "bad.sp").write_text(FAILING[case])
    result = spice_session("""
from tester.ngspice import Circuit
result = Circuit(spice, open('bad.sp').read(), 'point.sp').operating_point({}, 27, ['a'])
""")
    assert result["error"] == "SpiceError"
    assert "'op' failed" in result["message"]


def test_the_pseudo_transient_op_as_first_method_is_accepted(tmp_path, spice_session, spiceinit):
    """The project's start-up file makes the pseudo-transient op the first method
    (optran 0 0 0 ...); the circuit gives that line to each reading of the deck, since an
    optran given before a circuit is read does not reach it. Its result is the DC solution
    and is accepted."""
    (tmp_path / "divider.sp").write_text(DIVIDER)
    folder = spiceinit(tmp_path / "init", "optran 0 0 0 50n 20u 0")
    result = spice_session("\n".join(circuit_lines() + ["""
result = [circuit.operating_point({'rb': 3000}, 27, ['b'])['b'],
          sum('Transient op finished successfully' in line for line in spice.lines)]
"""]), env={"SPICE_USERINIT_DIR": str(folder)})
    assert result[0] == pytest.approx(0.75, abs=1e-9)
    assert result[1] == 1


def test_an_unknown_parameter_is_caught(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
from tester.ngspice import Circuit
result = Circuit(spice, open('divider.sp').read(), 'point.sp').operating_point({'nosuch': 1}, 27, ['b'])
""")
    assert result["error"] == "SpiceError" and "nosuch" in result["message"]


def test_a_missing_node_is_caught(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
from tester.ngspice import Circuit
result = Circuit(spice, open('divider.sp').read(), 'point.sp').operating_point({'rb': 1000}, 27, ['lp'])
""")
    assert result["error"] == "SpiceError" and "op gave no node lp" in result["message"]


def test_a_deck_that_does_not_load_is_caught(tmp_path, spice_session):
    (tmp_path / "broken.sp").write_text("* broken\n.include nowhere.spice\nr1 a 0 1k\n.end\n")
    result = spice_session("spice.source('broken.sp')")
    assert result["error"] == "SpiceError"


def test_the_library_reads_the_start_up_file_in_spice_userinit_dir(tmp_path, spice_session, spiceinit):
    folder = spiceinit(tmp_path / "init", "echo start-up file read")
    result = spice_session("result = [line for line in spice.lines if 'start-up file read' in line]",
                           env={"SPICE_USERINIT_DIR": str(folder)})
    assert result == ["start-up file read"]


def test_a_missing_start_up_file_is_caught(tmp_path, spice_session):
    (tmp_path / "empty").mkdir()
    result = spice_session("result = 'started'", env={"SPICE_USERINIT_DIR": str(tmp_path / "empty")})
    assert result["error"] == "SpiceError" and "holds no .spiceinit" in result["message"]


def test_kit_devices_load_through_the_start_up_file(tmp_path, spice_session, spiceinit):
    """rppd is an OSDI model (r3_cmc): it loads only when the start-up file was read."""
    folder = spiceinit(tmp_path / "init")
    (tmp_path / "kit.sp").write_text(
        "* rppd divider\n"
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n"
        ".param vdd=1.2\n"
        "v1 a 0 {vdd}\n"
        "xr1 a b 0 rppd w=1u l=10u\n"
        "xr2 b 0 0 rppd w=1u l=10u\n"
        ".end\n")
    body = """
from tester.ngspice import Circuit
circuit = Circuit(spice, open('kit.sp').read(), 'point.sp')
result = [circuit.operating_point({'vdd': vdd}, 27, ['b'])['b'] for vdd in (1.2, 1.08)]
"""
    assert spice_session(body, env={"SPICE_USERINIT_DIR": str(folder)}) == pytest.approx([0.6, 0.54], rel=1e-6)
    # With no start-up file (none here, none in HOME) there are no OSDI models.
    assert spice_session(body, env={"HOME": str(tmp_path)})["error"] == "SpiceError"


def test_an_analysis_that_makes_no_new_plot_fails(tmp_path, spice_session):
    """A command that makes no plot leaves the previous one current: never read as its figure."""
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("\n".join(circuit_lines() + ["""
circuit.operating_point({'rb': 3000}, 27, ['b'])
result = spice.finish('echo no analysis', 'op', 27)
"""]))
    assert result["error"] == "SpiceError" and "made no new plot" in result["message"]


def test_a_seeded_point_takes_its_sources_in_place(tmp_path, spice_session):
    """A parameter that only a source follows is altered in the circuit read with seeds:
    one reading for the first point, one with seeds, none after."""
    (tmp_path / "divider.sp").write_text("* divider on a parameter source\n.param va=1\n"
                                         "v1 a 0 {va*2}\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    result = spice_session("\n".join(circuit_lines() + ["""
result = [circuit.operating_point({'va': va}, 27, ['b'])['b'] for va in (1, 0.5, 0.25, 0.75)]
result += [circuit.readings, circuit.fallbacks, sorted(circuit.deck.followed)]
"""]))
    assert result[:4] == pytest.approx([1.0, 0.5, 0.25, 0.75], abs=1e-12)
    assert result[4:] == [2, 0, ["va"]]


def test_a_parameter_that_a_device_uses_reads_the_deck_again(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("\n".join(circuit_lines() + ["""
result = [circuit.operating_point({'rb': rb}, 27, ['b'])['b'] for rb in (3000, 1000, 3000)]
result += [circuit.readings, sorted(circuit.deck.followed)]
"""]))
    assert result[:3] == pytest.approx([0.75, 0.5, 0.75], abs=1e-12)
    assert result[3:] == [3, []]
