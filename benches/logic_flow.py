#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_flow.py: controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
FLOW = ROOT / "flow"
DESIGN_CONFIG = FLOW / "config.mk"
CONTROLLER_SDC = FLOW / "kabsar_ctrl.sdc"
CORNER_REPORT = FLOW / "corner_report.tcl"
ACTIVITY_DUMP = FLOW / "activity_dump.sv"
TESTBENCH = ROOT / "tests/rtl/kabsar_ctrl_tb.sv"

# CI runs other benches beside this one, so the flow gets two cores at most.
NUM_CORES = 2
FLOW_MINUTES = 20
TOOL_MINUTES = 5

FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "PLATFORM_DIR", "OPENROAD_EXE",
                  "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"]

# A conversion is 20 cycles of the 1 MHz clock.
CONVERSION_NS = 20_000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


def fail(message):
    print(f"logic_flow error: {message}")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path} has no number for {name}")
    return value


def route_violations(metrics_path, drc_report):
    """Violations left by the detailed router: its metric, which its own report must list as many of."""
    found = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if not isinstance(found, int) or found < 0:
        raise ReportError(f"{metrics_path} gives {found} routing violations")
    listed = len(re.findall(r"(?m)^\s*violation type:", read_text(drc_report)))
    if listed != found:
        raise ReportError(f"{drc_report} lists {listed} violations, the router's metric {found}")
    return found


def worst_slack(report, check):
    """Worst slack in ns over every path group of a report_checks -format end with one path a group."""
    text = read_text(report)
    kind = {"setup": "max_delay/setup", "hold": "min_delay/hold"}[check]
    groups = re.findall(r"(?m)^(\S+) group \S", text)
    if not groups:
        raise ReportError(f"{report} has no path group")
    if any(group != kind for group in groups):
        raise ReportError(f"{report} is not a {check} report")
    slacks = re.findall(rf"(?m)\s({NUMBER})\s+\((?:MET|VIOLATED)\)\s*$", text)
    if len(slacks) != len(groups):
        raise ReportError(f"{report} has {len(groups)} path groups and {len(slacks)} readable slacks")
    return min(map(float, slacks))


def power_parts(report):
    """Dynamic, leakage and total power in W of a report_power, whose parts must add up to its total."""
    text = read_text(report)
    match = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*$", text)
    if not match:
        raise ReportError(f"{report} has no readable total")
    internal, switching, leakage, total = map(float, match.groups())
    # The report prints three digits, so the parts may miss the total by rounding.
    if total <= 0 or min(internal, switching, leakage) < 0 \
            or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{report}: parts {internal + switching + leakage:.3e} W against a total of {total:.3e} W")
    return internal + switching, leakage, total


def total_power(report):
    """Total power in W of a report_power."""
    return power_parts(report)[2]


def activity_window(log):
    """Length in ns and conversions of the gate-level run's activity window.

    The window must hold whole conversions with start high throughout, so that
    its dynamic energy divided by its conversions is the energy a conversion."""
    found = re.findall(rf"(?m)^activity_dump: window closed after ({NUMBER}) ns, (\d+) conversions, start (.*?)\s*$",
                       read_text(log))
    if len(found) != 1:
        raise ReportError(f"{log} gives the activity window {len(found)} times, not once")
    window_ns, conversions, start = float(found[0][0]), int(found[0][1]), found[0][2]
    if start != "high throughout":
        raise ReportError(f"{log}: start {start} during the activity window")
    if conversions == 0 or abs(window_ns - conversions * CONVERSION_NS) > 1e-6 * window_ns:
        raise ReportError(f"{log}: {conversions} conversions in {window_ns:g} ns are not whole conversions")
    return window_ns, conversions


def annotation(report):
    """Pins that the VCD annotated, and pins it left to defaults."""
    text = read_text(report)
    counts = dict(re.findall(r"(?m)^(vcd|unannotated)\s+(\d+)\s*$", text))
    if set(counts) != {"vcd", "unannotated"}:
        raise ReportError(f"{report} has no annotation counts")
    return int(counts["vcd"]), int(counts["unannotated"])


def timer_warnings(log):
    """OpenSTA's warnings in a log, less the one that the comparator clock always gives.

    A constraint that names a missing clock or port is only a warning, so any
    warning of the timer's own counts against the figures. The VCD sees
    comp_clk pulse in firing cycles only and so warns of a 2 us period."""
    found = re.findall(r"(?m)^\[WARNING (STA-\d+)\] (.*)$", read_text(log))
    return [f"{code} {text.strip()}" for code, text in found if code != "STA-1452"]


def floorplan(report):
    """Die and core boxes in um, each (x0, y0, x1, y1)."""
    boxes = {}
    for line in filter(str.strip, read_text(report).splitlines()):
        name, *corners = line.split()
        try:
            box = tuple(map(float, corners))
        except ValueError:
            raise ReportError(f"{report}: unreadable box '{line}'") from None
        if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
            raise ReportError(f"{report}: unreadable box '{line}'")
        boxes[name] = box
    if set(boxes) != {"die", "core"}:
        raise ReportError(f"{report} does not give the die and the core")
    return boxes["die"], boxes["core"]


def testbench_failures(log):
    """Failed checks that the controller's testbench printed in the gate-level run."""
    return len(re.findall(r"(?m)^FAIL ", read_text(log)))


def conversion_energy(power_report, activity_log):
    """Dynamic energy a conversion in pJ over the activity window, and leakage in nW."""
    window_ns, conversions = activity_window(activity_log)
    dynamic, leakage, _ = power_parts(power_report)
    return dynamic * window_ns * 1e-9 / conversions * 1e12, leakage * 1e9


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log, minutes, cwd=None, env=None):
    """Run a tool with its output in the log; a non-zero exit or a time-out stops the bench."""
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(part) for part in command], cwd=cwd, env=env, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            fail(f"{Path(command[0]).name} ran over {minutes} minutes; see {log}")
        except OSError as error:
            fail(f"{command[0]} could not start: {error}")
    if done.returncode != 0:
        steps = re.findall(r"\*\*\* \[[^\]]*: do-([\w.]+)\] Error", Path(log).read_text(errors="replace"))
        where = f" in the flow step {steps[0]}" if steps else ""
        fail(f"{Path(command[0]).name} exited with {done.returncode}{where}; see {log}")


def make_command(flow_home, work, *targets):
    return ["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(flow_home, work, folder):
    """The flow's own values of FLOW_VARIABLES, as its Makefile resolves them."""
    log = folder / "flow_variables.log"
    run(make_command(flow_home, work, *(f"print-{name}" for name in FLOW_VARIABLES)), log, TOOL_MINUTES, cwd=work)
    found = dict(re.findall(r"(?m)^([A-Z_]+): (.*?)\s*$", log.read_text()))
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        fail(f"the flow does not set {', '.join(missing)}; see {log}")
    outside = [name for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR") if not Path(found[name]).is_relative_to(work)]
    if outside:
        fail(f"the flow would write {', '.join(outside)} outside {work}")
    return found


def run_flow(flow_home, work, folder):
    """The whole stock flow, synthesis to the final report. Returns its wall and CPU seconds."""
    wall, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make_command(flow_home, work), folder / "flow.log", FLOW_MINUTES, cwd=work)
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = done.ru_utime + done.ru_stime - used.ru_utime - used.ru_stime
    return time.monotonic() - wall, cpu


# Power is taken at the switching of a zero-delay run of the routed netlist in
# the controller's own testbench, over five free-running conversions, so every
# pin toggles as it does at 50 kS/s and no input activity is assumed. Glitches
# are not counted. The testbench checks the routed netlist, clock gates
# included, up to the end of the window, and any failed check stops the bench.
def gate_activity(results, platform, folder):
    """A VCD of the routed netlist converting in the controller's own testbench."""
    program = folder / "activity.vvp"
    run(["iverilog", "-g2012", "-s", "kabsar_ctrl_tb", "-s", "activity_dump", "-o", program, TESTBENCH,
         results / "6_final.v", platform / "verilog/sg13g2_stdcell.v", ACTIVITY_DUMP],
        folder / "activity_build.log", TOOL_MINUTES)
    log = folder / "activity_sim.log"
    run(["vvp", "-n", program], log, TOOL_MINUTES, cwd=folder)
    if "activity_dump: window closed" not in log.read_text():
        fail(f"the gate-level run ended before its activity window closed; see {log}")
    if failed := testbench_failures(log):
        fail(f"the routed netlist failed {failed} checks of the controller's testbench; see {log}")
    return folder / "activity.vcd", log


def corner_reports(variables, vcd, reports, folder):
    shutil.rmtree(reports, ignore_errors=True)
    reports.mkdir()
    env = os.environ | {name: variables[name]
                        for name in ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES", "RESULTS_DIR")}
    env |= {"CORNER_REPORT_DIR": str(reports), "CONTROLLER_SDC": str(CONTROLLER_SDC), "ACTIVITY_VCD": str(vcd)}
    log = folder / "corner_report.log"
    run([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", NUM_CORES, "-exit", CORNER_REPORT],
        log, TOOL_MINUTES, cwd=folder, env=env)
    return log


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(variables, reports, activity_log):
    """Every figure of the bench, or ReportError if any report is missing or unreadable."""
    logs, flow_reports, results = (Path(variables[name]) for name in ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"))
    corners = variables["CORNERS"].split()
    if corners != ["slow", "fast"]:
        raise ReportError(f"the flow's corners are {corners}, not slow and fast")

    found = {"route_violations": route_violations(logs / "5_2_route.json", flow_reports / "5_route_drc.rpt")}

    # ---- Slack, 5% derates from the SDC
    for corner in corners:
        found[f"setup_slack_{corner}_ns"] = worst_slack(reports / f"setup_{corner}.rpt", "setup")
        found[f"hold_slack_{corner}_ns"] = worst_slack(reports / f"hold_{corner}.rpt", "hold")

    # ---- Area, fill cells aside
    final = logs / "6_report.json"
    final_metrics = read_metrics(final)
    found["area_um2"] = metric(final_metrics, "finish__design__instance__area", final)
    found["core_area_um2"] = metric(final_metrics, "finish__design__core__area", final)
    die, core = floorplan(reports / "floorplan.rpt")
    found["core_width_um"], found["core_height_um"] = core[2] - core[0], core[3] - core[1]
    found["die_width_um"], found["die_height_um"] = die[2] - die[0], die[3] - die[1]

    # ---- Power, the larger corner's standing as power_uw
    annotated, unannotated = annotation(reports / "activity.rpt")
    if annotated == 0 or unannotated != 0:
        raise ReportError(f"the VCD annotated {annotated} pins and left {unannotated}")
    for corner in corners:
        found[f"power_{corner}_uw"] = total_power(reports / f"power_{corner}.rpt") * 1e6
    found["power_uw"] = max(found[f"power_{corner}_uw"] for corner in corners)

    # ---- Energy a conversion and leakage, typical Liberty
    found["power_typ_uw"] = total_power(reports / "power_typ.rpt") * 1e6
    found["energy_typ_pj"], found["leakage_typ_nw"] = conversion_energy(reports / "power_typ.rpt", activity_log)
    return found


def main():
    folder, flow_home = os.environ.get("SIGNOFF_DIR", ""), os.environ.get("FLOW_HOME", "")
    if not folder or not Path(folder).is_dir():
        fail("SIGNOFF_DIR is not a folder")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")

    # Stale results would let make skip steps, so the flow starts from nothing.
    folder = Path(folder).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()

    variables = flow_variables(flow_home, work, folder)
    wall, cpu = run_flow(flow_home, work, folder)
    vcd, activity_log = gate_activity(Path(variables["RESULTS_DIR"]), Path(variables["PLATFORM_DIR"]), folder)
    reports = folder / "corners"
    log = corner_reports(variables, vcd, reports, folder)

    try:
        if warnings := timer_warnings(log):
            raise ReportError(f"the timer warned while reading the constraints: {warnings[0]}; see {log}")
        found = figures(variables, reports, activity_log)
    except ReportError as error:
        fail(str(error))

    print(f"route_violations = {found['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.3f}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"core_area_um2 = {found['core_area_um2']:.1f}")
    for part in ("core_width", "core_height", "die_width", "die_height"):
        print(f"{part}_um = {found[f'{part}_um']:.2f}")
    for name in ("power_slow_uw", "power_fast_uw", "power_uw", "power_typ_uw"):
        print(f"{name} = {found[name]:.3f}")
    print(f"energy_typ_pj = {found['energy_typ_pj']:.2f}")
    print(f"leakage_typ_nw = {found['leakage_typ_nw']:.2f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
