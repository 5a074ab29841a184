import pytest

from sieve import corner_check


def write(tmp_path, text):
    path = tmp_path / "printout.txt"
    path.write_text(text)
    return str(path)


def test_corner_inside_and_outside(tmp_path):
    assert corner_check.main([write(tmp_path, "response_2k tt: gain_2000_db=-3.0, f3db_hz=1995.2\n"), "2000", "0.03"]) == 0
    assert corner_check.main([write(tmp_path, "response_2k tt: f3db_hz=2070\n"), "2000", "0.03"]) == 1
    assert corner_check.main([write(tmp_path, "response_2k tt: f3db_hz=1930\n"), "2000", "0.03"]) == 1


def test_missing_or_doubled_corner_fails(tmp_path):
    assert corner_check.main([write(tmp_path, "error: no data\n"), "2000", "0.03"]) == 2
    assert corner_check.main([write(tmp_path, "f3db_hz=1990 f3db_hz=2001\n"), "2000", "0.03"]) == 2
    with pytest.raises(ValueError):
        corner_check.corner("f3db_hz=garbled")
