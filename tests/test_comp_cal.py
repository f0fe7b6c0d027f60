# ----------------------------------------------------------------------------
# test_comp_cal.py: deck helpers of the comparator calibration bench
# ----------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("comp_cal", ROOT / "benches/comp_cal.py")
comp_cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comp_cal)


def levels(text):
    """Node -> 1 or 0 from the DC sources that held_sources writes."""
    found = {}
    for line in text.splitlines():
        name, node, ground, value = line.split()
        assert (name, ground) == (f"v{node}", "0")
        found[node] = {"{vdd}": 1, "{0}": 0}[value]
    return found


def test_held_code_negative():
    found = levels(comp_cal.held_sources(-5))
    assert found["hold"] == 1
    assert [found[f"hn{k}"] for k in range(4, -1, -1)] == [0, 0, 1, 0, 1]
    assert all(found[f"hp{k}"] == 0 for k in range(5))


def test_held_code_positive():
    found = levels(comp_cal.held_sources(18))
    assert [found[f"hp{k}"] for k in range(4, -1, -1)] == [1, 0, 0, 1, 0]
    assert all(found[f"hn{k}"] == 0 for k in range(5))


def test_no_held_code():
    found = levels(comp_cal.held_sources(None))
    assert set(found.values()) == {0}
    assert len(found) == 11


def test_header_temperature_is_replaced(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7 method=gear\n.temp 27\n.param vdd=1.2\n")
    assert comp_cal.corner_temp(header) == 27
    held = comp_cal.header_at(header, tmp_path, 85.0)
    assert held.read_text() == ".option seed=7 method=gear\n.temp 85\n.param vdd=1.2\n"


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SystemExit):
        comp_cal.header_at(header, tmp_path, 85.0)
    with pytest.raises(SystemExit):
        comp_cal.corner_temp(header)


def test_stop_falls_between_searches():
    for count in (1, 2, 4):
        stop = comp_cal.stop_time(count)
        last = comp_cal.search_rises(count)[-1]
        assert last + 100e-9 < stop < last + comp_cal.SEARCH_PERIOD
