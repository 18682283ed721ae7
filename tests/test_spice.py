from pathlib import Path

import pytest

from hoysel.spice import SpiceError, error_lines, parse_values, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_values_of_a_clean_log():
    text = (CASES / "ngspice_clean.log").read_text()
    values = parse_values(text)
    assert values["rise_time"] == pytest.approx(1.444012e-09)
    assert values["b_peak"] == pytest.approx(0.995749)
    assert error_lines(text) == []


def test_measure_line_keeps_its_first_number():
    values = parse_values("period_3            =  1.25e-09 targ=  3.0e-09 trig=  1.75e-09\n")
    assert values == {"period_3": pytest.approx(1.25e-09)}


def test_text_after_the_equals_sign_is_no_value():
    assert parse_values("note = vctrl held\nmode = 3x\nlevel = -.5\n") == {"level": -0.5}


def test_failed_measure_is_an_error():
    text = (CASES / "ngspice_failed_measure.log").read_text()
    errors = error_lines(text)
    assert any("measure  bad" in line for line in errors)
    assert any("failed!" in line for line in errors)
    assert any("1/0" in line for line in errors)
    assert parse_values(text)["good"] == pytest.approx(5.997526e-09)


def test_allowed_error_is_skipped():
    text = (CASES / "ngspice_failed_measure.log").read_text()
    allowed = (r"\bbad2?\b", r"1/0", r"divide")
    assert error_lines(text, allowed) == []


def test_wrdata_drops_the_repeated_scale():
    table = read_wrdata(CASES / "ngspice_wrdata.txt")
    assert table.shape == (4, 3)
    assert table[1, 0] == pytest.approx(1e-13)


def test_missing_wrdata_file_raises(tmp_path):
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "absent.txt")
