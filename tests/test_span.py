"""The span bench's figures on a known linear buffer, its voiding rules, and its command."""

import pytest

from benches import span as bench
from tester.abat_trim import SIGN


def buffer(gain=-0.9996, step_pos=320e-6, step_neg=-318e-6, cm=0.6005, offset=150e-6, at_pins=0.994):
    """point(code, vid): the pins at the source's vid scaled by at_pins, the output
    gain x (pins + offset + the trim's shift), each sign's shift linear in the magnitude."""
    def point(code, vid):
        magnitude = code & 63
        trim = magnitude * (step_neg if code & SIGN else step_pos)
        pins = at_pins * vid
        out = gain * (pins + offset + trim)
        return {"inp": 0.9 + pins / 2, "inn": 0.9 - pins / 2, "lp": cm + out / 2, "ln": cm - out / 2, "vocm": 0.6}
    return point


def test_a_linear_buffer_gives_its_own_figures():
    found = bench.span(buffer(), report=lambda line: None)
    assert found["gain"] == pytest.approx(-0.9996, rel=1e-9)
    assert found["shift_c63_mv"] == pytest.approx(-63 * 0.320, rel=1e-9)
    assert found["shift_c127_mv"] == pytest.approx(63 * 318e-3, rel=1e-9)
    assert found["step_pos_uv"] == pytest.approx(320, rel=1e-9)
    assert found["step_neg_uv"] == pytest.approx(318, rel=1e-9)
    assert found["span_mv"] == pytest.approx(63 * 0.318, rel=1e-9)
    assert found["cm_miss_mv"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("step_pos, step_neg, smaller", [(250e-6, -300e-6, 250), (300e-6, -250e-6, 250)])
def test_the_span_is_the_smaller_sign_in_either_order(step_pos, step_neg, smaller):
    found = bench.span(buffer(step_pos=step_pos, step_neg=step_neg), report=lambda line: None)
    assert found["span_mv"] == pytest.approx(63 * smaller * 1e-3, rel=1e-9)


def test_the_shift_is_referred_by_the_gain_measured_at_the_pins():
    """A gain of -0.95 lowers the output: the span at the input must not move."""
    assert bench.span(buffer(gain=-0.95), report=lambda line: None)["span_mv"] == pytest.approx(63 * 0.318)


@pytest.mark.parametrize("cm, reads_zero", [(0.6195, False), (0.6205, True), (0.5795, True)])
def test_an_output_cm_off_vocm_makes_the_span_read_zero(cm, reads_zero):
    found = bench.span(buffer(cm=cm), report=lambda line: None)
    assert (found["span_mv"] == 0) is reads_zero


@pytest.mark.parametrize("gain, reads_zero", [(-0.91, False), (-0.89, True), (0.9996, True)])
def test_a_gain_not_minus_one_within_ten_percent_makes_the_span_read_zero(gain, reads_zero):
    found = bench.span(buffer(gain=gain), report=lambda line: None)
    assert (found["span_mv"] == 0) is reads_zero


def test_pins_that_do_not_move_fail():
    with pytest.raises(bench.SpanError, match="pins did not move"):
        bench.span(buffer(at_pins=0.0), report=lambda line: None)


def test_the_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err
