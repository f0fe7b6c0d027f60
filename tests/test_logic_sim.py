# ----------------------------------------------------------------------------
# test_logic_sim.py: figure parsing of the logic bench runner
# ----------------------------------------------------------------------------


import pytest

from conftest import bench_module

logic_sim = bench_module("logic_sim")

SUMMARY = "logic_tb ideal: offset +0.0000 mV, trim code 0, 0 resets, 0 of 11671 checks failed\n"
FINISH = "benches/logic_tb.sv:427: $finish called at 596000000 (1ps)\n"
FAILED = "FAIL ideal at 15750.000 ns, calibration of +0.0000 mV: trim code expected 0, seen -31\n"


def test_figure_found_once():
    assert logic_sim.figure(SUMMARY + "failures = 0\n" + FINISH, "failures") == 0
    assert logic_sim.figure(FAILED + SUMMARY + "failures = 1\n" + FINISH, "failures") == 1
    assert logic_sim.figure("logic_reset: 49 resets\nunknown_outputs = 12\n" + FINISH, "unknown_outputs") == 12


def test_missing_figure_fails():
    with pytest.raises(logic_sim.LogicSimError, match="0 times"):
        logic_sim.figure(SUMMARY + FINISH, "failures")


def test_doubled_figure_fails():
    with pytest.raises(logic_sim.LogicSimError, match="2 times"):
        logic_sim.figure(SUMMARY + "failures = 0\nfailures = 0\n" + FINISH, "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = 2.5", "failures =", "failures: 0",
                                  "failures = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(logic_sim.LogicSimError, match="unreadable"):
        logic_sim.figure(SUMMARY + line + "\n" + FINISH, "failures")


def test_unknown_line_fails():
    with pytest.raises(logic_sim.LogicSimError, match="unexpected"):
        logic_sim.figure(SUMMARY + "checks = 11671\nfailures = 0\n" + FINISH, "failures")


def test_params_are_complete(tmp_path):
    path = tmp_path / "ideal.params"
    logic_sim.write_params(path, logic_sim.ideal_params())
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert len(names) == len(set(names)) == 43
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.write_params(path, {"vos_raw": 0.0})


def test_cases_cover_both_modes_and_start_patterns():
    cases = {name: plusargs for name, _, plusargs in logic_sim.bench_cases()}
    assert len(cases) == len(logic_sim.bench_cases())
    for mode in ("", "tri_"):
        assert ("+tri" in cases[f"{mode}ideal"]) == (mode == "tri_")
        assert "+exact" in cases[f"{mode}ideal_pulsed"] and "+pulsed" in cases[f"{mode}ideal_pulsed"]
        assert {"+wait_reset", "+pulsed"} <= set(cases[f"{mode}wait_reset"])
        assert "+reset_sweep" in cases[f"{mode}sweep+13.50"]
    assert sum("+tri" in plusargs for plusargs in cases.values()) == len(cases) // 2
