"""The ngspice session (shared library) on tiny real decks: alterparam, reset, temperature,
op and read-back; failing decks caught; the start-up file read from SPICE_USERINIT_DIR."""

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


def test_alterparam_reset_op_and_readback(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
spice.source('divider.sp')
result = [spice.operating_point({'rb': rb}, temp, ['b'])['b'] for rb, temp in ((3000, 27), (1000, 70), (3000, -10))]
result.append(sorted(spice.plots_seen))
""")
    assert result[:3] == pytest.approx([0.75, 0.5, 0.75], abs=1e-12)
    assert result[3] == ["op1", "op2", "op3"]


def test_the_temperature_after_reset_is_the_one_asked_for(tmp_path, spice_session):
    """reset restores the deck's .temp (50 C here): the session sets it again and checks it."""
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
spice.source('divider.sp')
spice.operating_point({'rb': 1000}, 27, ['b'])
result = [line for line in spice.lines if 'Doing analysis at TEMP' in line]
""")
    assert result == ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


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
spice.source('bad.sp')
result = spice.operating_point({}, 27, ['a'])
""")
    assert result["error"] == "SpiceError"
    assert "'op' failed" in result["message"]


def test_the_pseudo_transient_op_as_first_method_is_accepted(tmp_path, spice_session):
    """The project's start-up file makes the pseudo-transient op the first method
    (optran 0 0 0 ...), set before the circuit is read so that it outlives reset (an
    optran given after the circuit is lost at reset); its result is the DC solution and
    is accepted."""
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
spice.command('optran 0 0 0 50n 20u 0')
spice.source('divider.sp')
result = [spice.operating_point({'rb': 3000}, 27, ['b'])['b'],
          any('Transient op finished successfully' in line for line in spice.lines)]
""")
    assert result[0] == pytest.approx(0.75, abs=1e-9)
    assert result[1] is True


def test_an_unknown_parameter_is_caught(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
spice.source('divider.sp')
result = spice.operating_point({'nosuch': 1}, 27, ['b'])
""")
    assert result["error"] == "SpiceError" and "nosuch" in result["message"]


def test_a_missing_node_is_caught(tmp_path, spice_session):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = spice_session("""
spice.source('divider.sp')
result = spice.operating_point({'rb': 1000}, 27, ['lp'])
""")
    assert result["error"] == "SpiceError" and "no vector op1.lp" in result["message"]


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
spice.source('kit.sp')
result = [spice.operating_point({'vdd': vdd}, 27, ['b'])['b'] for vdd in (1.2, 1.08)]
"""
    assert spice_session(body, env={"SPICE_USERINIT_DIR": str(folder)}) == pytest.approx([0.6, 0.54], rel=1e-6)
    # With no start-up file (none here, none in HOME) there are no OSDI models.
    assert spice_session(body, env={"HOME": str(tmp_path)})["error"] == "SpiceError"
