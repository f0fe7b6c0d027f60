# ----------------------------------------------------------------------------
# test_logic_flow.py: report parsing of the OpenROAD flow bench
# ----------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, bench_module

logic_flow = bench_module("logic_flow")

REPORTS = CASES / "logic_flow"


@pytest.fixture
def reports(tmp_path):
    """A copy of the report excerpts that a test may garble."""
    folder = tmp_path / "reports"
    shutil.copytree(REPORTS, folder)
    return folder


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---- Known answers
def test_setup_worst_over_groups():
    assert logic_flow.worst_slack(REPORTS / "setup.rpt", "setup") == pytest.approx(87.245)


def test_hold_violation_is_negative():
    assert logic_flow.worst_slack(REPORTS / "hold.rpt", "hold") == pytest.approx(-0.052)


def test_power_total():
    assert logic_flow.total_power(REPORTS / "power.rpt") == pytest.approx(3.54e-6)


def test_power_parts():
    dynamic, leakage, total = logic_flow.power_parts(REPORTS / "power.rpt")
    assert dynamic == pytest.approx(3.29e-6)
    assert leakage == pytest.approx(2.50e-7)
    assert total == pytest.approx(3.54e-6)


def test_activity_window():
    assert logic_flow.activity_window(REPORTS / "activity_sim.log") == (100000.0, 5)


def test_conversion_energy():
    # 3.29 uW of dynamic power over 100 us holding five conversions
    energy, leakage = logic_flow.conversion_energy(REPORTS / "power.rpt", REPORTS / "activity_sim.log")
    assert energy == pytest.approx(65.8)
    assert leakage == pytest.approx(250.0)


def test_route_violations():
    assert logic_flow.route_violations(REPORTS / "route.json", REPORTS / "route_drc.rpt") == 2


def test_clean_route(reports):
    garble(reports / "route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    (reports / "route_drc.rpt").write_text("")
    assert logic_flow.route_violations(reports / "route.json", reports / "route_drc.rpt") == 0


def test_annotation():
    assert logic_flow.annotation(REPORTS / "activity.rpt") == (812, 0)


def test_floorplan():
    die, core = logic_flow.floorplan(REPORTS / "floorplan.rpt")
    assert die == (0.0, 0.0, 120.5, 118.3)
    assert core[2] - core[0] == pytest.approx(84.96)


# ---- Missing reports
@pytest.mark.parametrize("read", [
    lambda folder: logic_flow.worst_slack(folder / "setup_slow.rpt", "setup"),
    lambda folder: logic_flow.total_power(folder / "power_fast.rpt"),
    lambda folder: logic_flow.power_parts(folder / "power_typ.rpt"),
    lambda folder: logic_flow.activity_window(folder / "activity_missing.log"),
    lambda folder: logic_flow.annotation(folder / "activity_missing.rpt"),
    lambda folder: logic_flow.floorplan(folder / "floorplan_missing.rpt"),
    lambda folder: logic_flow.route_violations(folder / "route.json", folder / "5_route_drc.rpt"),
])
def test_missing_report_raises(read):
    with pytest.raises(logic_flow.ReportError):
        read(REPORTS)


# ---- Garbled reports
def test_unreadable_slack_raises(reports):
    garble(reports / "setup.rpt", "87.245 (MET)", "INF (MET)")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.worst_slack(reports / "setup.rpt", "setup")


def test_empty_timing_report_raises(reports):
    (reports / "setup.rpt").write_text("No paths found.\n")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.worst_slack(reports / "setup.rpt", "setup")


def test_hold_report_for_setup_raises():
    with pytest.raises(logic_flow.ReportError):
        logic_flow.worst_slack(REPORTS / "hold.rpt", "setup")


def test_power_parts_disagree_raises(reports):
    garble(reports / "power.rpt", "3.54e-06 100.0%", "9.54e-06 100.0%")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.total_power(reports / "power.rpt")


def test_power_without_total_raises(reports):
    garble(reports / "power.rpt", "Total ", "Sum   ")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.total_power(reports / "power.rpt")


def test_violations_not_listed_raise(reports):
    garble(reports / "route_drc.rpt", "violation type: Short", "Short")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(reports / "route.json", reports / "route_drc.rpt")


def test_metrics_not_json_raise(reports):
    (reports / "route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(reports / "route.json", reports / "route_drc.rpt")


def test_metric_missing_raises(reports):
    garble(reports / "route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc": 2')
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(reports / "route.json", reports / "route_drc.rpt")


def test_annotation_garbled_raises(reports):
    garble(reports / "activity.rpt", "unannotated     0", "unannotated     ?")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.annotation(reports / "activity.rpt")


def test_floorplan_without_core_raises(reports):
    garble(reports / "floorplan.rpt", "core 17.76 18.9 102.72 99.54\n", "")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.floorplan(reports / "floorplan.rpt")


def test_floorplan_garbled_box_raises(reports):
    garble(reports / "floorplan.rpt", "102.72 99.54", "102.72")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.floorplan(reports / "floorplan.rpt")


# ---- Timer warnings
def test_comparator_clock_warning_passes():
    assert logic_flow.timer_warnings(REPORTS / "corner_report.log") == []


def test_constraint_warning_found(reports):
    log = reports / "corner_report.log"
    log.write_text(log.read_text() + "[WARNING STA-0138] clock arg 'clock' clock not found.\n")
    assert logic_flow.timer_warnings(log) == ["STA-0138 clock arg 'clock' clock not found."]


def test_negative_power_part_raises(reports):
    garble(reports / "power.rpt", "Total                  2.65e-06   6.40e-07   2.50e-07",
           "Total                  2.65e-06   6.40e-07  -2.50e-07")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.power_parts(reports / "power.rpt")


@pytest.mark.parametrize("old, new", [
    ("start high throughout", "start fell"),
    ("5 conversions", "4 conversions"),
    ("5 conversions", "0 conversions"),
    ("100000 ns", "100500 ns"),
    ("100000 ns", "1e5x ns"),
    ("window closed after", "window shut after"),
])
def test_activity_window_garbled_raises(reports, old, new):
    garble(reports / "activity_sim.log", old, new)
    with pytest.raises(logic_flow.ReportError):
        logic_flow.activity_window(reports / "activity_sim.log")


def test_activity_window_twice_raises(reports):
    log = reports / "activity_sim.log"
    log.write_text(log.read_text() * 2)
    with pytest.raises(logic_flow.ReportError):
        logic_flow.activity_window(log)


def test_testbench_failures_counted(reports):
    log = reports / "activity_sim.log"
    assert logic_flow.testbench_failures(log) == 0
    log.write_text("FAIL at 1500 ns: cycle 0 high half: calibration switch state\n" * 2 + log.read_text())
    assert logic_flow.testbench_failures(log) == 2
