#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comp_cal.py: comparator offset before and after calibration
# ----------------------------------------------------------------------------
# python3 benches/comp_cal.py [cal|drift], run by signoff as a command bench.
#
# cal:   the controller calibrates the comparator at the corner's temperature,
#        then four trip-point searches run at the controller's code and at the
#        fixed codes 0, +8 and -8. Prints vos_raw_mv, vos_cal_mv, trim_code and
#        trim_step_mv.
# drift: the controller calibrates at the corner's temperature; a second run
#        of the same mismatch sample, at the other temperature extreme of the
#        specification, searches the trip point with that code held, as the
#        part holds it until its next reset. Prints vos_cal_mv, trim_code,
#        vos_held_mv and vos_raw_held_mv.
# Both print unresolved_decisions and the cost of their ngspice runs.

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from kabsar import deckrun  # noqa: E402
from kabsar.trip_search import (ORDER, RESOLUTION_MV, SearchError, check_build, corner_temp,  # noqa: E402
                                header_at, simulate, trim_step)

# Temperature extremes of the specification (the slow and fast corners)
COLD_C = -20.0
HOT_C = 85.0


def fail(message):
    print(f"comp_cal error: {message}")
    sys.exit(1)


def report_cost(runs):
    iterations = sum(run.iterations for run in runs)
    simulated = sum(run.simulated_us for run in runs)
    print(f"decisions = {sum(run.decisions for run in runs)}")
    print(f"unresolved_decisions = {sum(run.unresolved for run in runs)}")
    print(f"mos_count = {runs[0].mos}")
    print(f"newton_per_us = {iterations / simulated:.1f}")
    print(f"cpu_s = {sum(run.cpu_s for run in runs):.1f}")
    print(f"retried_decks = {deckrun.retried(os.environ['SIGNOFF_DIR'])}")


def calibrate_and_search(folder, header, netlist, vdd):
    run = simulate(folder, "comp_cal", header, netlist, ORDER, vdd)
    trips, codes = run.trips, run.codes
    if (codes["zero"], codes["plus8"], codes["minus8"]) != (0, 8, -8):
        fail(f"the fixed-code searches ran at codes {codes['zero']}, {codes['plus8']}, {codes['minus8']}")

    # ---- Cross-check
    # The controller's first decision, at code 0 with the inputs at vcm, must
    # have the sign of the offset that the code 0 search found. Within the
    # search resolution of zero the sign is not known, so it is not compared.
    first = run.calibration[0][1]
    raw_mv = trips["zero"]
    if abs(raw_mv) > RESOLUTION_MV and first != int(raw_mv < 0):
        fail(f"the first calibration decision is {first}, but the offset at code 0 is {raw_mv:.3f} mV")

    step = trim_step((-8, trips["minus8"]), (8, trips["plus8"]))
    print(f"vos_raw_mv = {raw_mv:.4f}")
    print(f"vos_cal_mv = {trips['cal']:.4f}")
    print(f"trim_code = {codes['cal']}")
    print(f"trim_step_mv = {step:.4f}")
    report_cost([run])


def drift(folder, header, netlist, vdd):
    # ---- Calibration at the corner's temperature
    temp_c = corner_temp(header)
    calibrated = simulate(folder, "comp_drift_cal", header, netlist, ["cal"], vdd)
    code = calibrated.codes["cal"]

    # ---- Held code at the other extreme
    # Both runs read the same header apart from .temp, and their decks list the
    # same elements in the same order, so they draw the same mismatch.
    other_c = HOT_C if abs(HOT_C - temp_c) >= abs(COLD_C - temp_c) else COLD_C
    held = simulate(folder, "comp_drift_held", header_at(header, folder, other_c), netlist, ["held", "zero"], vdd,
                    held=code)
    if (held.codes["held"], held.codes["zero"]) != (code, 0):
        fail(f"the held-code searches ran at codes {held.codes['held']} and {held.codes['zero']}, not {code} and 0")
    print(f"calibrated at {temp_c:g} C, held at {other_c:g} C")
    print(f"vos_cal_mv = {calibrated.trips['cal']:.4f}")
    print(f"trim_code = {code}")
    print(f"vos_held_mv = {held.trips['held']:.4f}")
    print(f"vos_raw_held_mv = {held.trips['zero']:.4f}")
    report_cost([calibrated, held])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "cal"
    if len(sys.argv) > 2 or mode not in ("cal", "drift"):
        fail("usage: comp_cal.py [cal|drift]")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set")

    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        check_build()
        if mode == "cal":
            calibrate_and_search(folder, header, netlist, vdd)
        else:
            drift(folder, header, netlist, vdd)
    except SearchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
