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

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from kabsar.offset import OffsetError, bisection_inputs, clock_rises, record_from_waveforms, trip_point  # noqa: E402
from kabsar.rawfile import RawFileError, read  # noqa: E402

SEARCH_VVP = ROOT / "build/bench/offset_search.vvp"
SOURCES = [ROOT / "benches/offset_search.sv", ROOT / "rtl/kabsar_ctrl_cosim.sv", ROOT / "rtl/kabsar_ctrl.sv"]

# ---- Schedule
# Controller clock rises at 0.5 us + n us and reset ends at 2.2 us, so
# calibration cycle c starts at 2.5 us + c us and fires in its low half in
# c = 8 to 13. The searches are clocked by sclk from 17 us, 200 ns a decision.
CAL_FIRINGS = [11.0e-6 + n * 1e-6 for n in range(6)]
SEARCH_START = 17.0e-6
SEARCH_PERIOD = 200e-9
DECISIONS = 14
SEARCHES = ["cal", "zero", "plus8", "minus8"]

# Temperature extremes of the specification (the slow and fast corners)
COLD_C = -20.0
HOT_C = 85.0

LSB_MV = 1 / 64
ANCHOR_MV = 2047 * LSB_MV
FIRST_STEP_MV = 1024 * LSB_MV
RESOLUTION_MV = 0.05

# Breakpoints every 0.2 ns through the first 35 ns of every evaluation hold
# the steps to 0.1 ns or less, because Gear damps the latch's regeneration
# under longer steps.
GUARD_STEP = 0.2e-9
GUARD_SPAN = 35e-9


def fail(message):
    print(f"comp_cal error: {message}")
    sys.exit(1)


def guard_source(starts):
    times = [start + k * GUARD_STEP for start in starts for k in range(round(GUARD_SPAN / GUARD_STEP) + 1)]
    points = ["0 0"] + [f"{time * 1e9:.1f}n 0" for time in times]
    lines = [" ".join(points[i:i + 12]) for i in range(0, len(points), 12)]
    body = "\n".join(f"+ {line}" for line in lines)
    return f"vguard guard 0 pwl(\n{body})\n"


def stop_time(count):
    """Half a period after the last evaluation of the count-th search has ended, before any other starts."""
    return SEARCH_START + (count * DECISIONS + 0.75) * SEARCH_PERIOD


def search_rises(count):
    return [SEARCH_START + (k + 1) * SEARCH_PERIOD for k in range(count * DECISIONS)]


def held_sources(held):
    """DC levels of the hold input and the held code (hold low and code 0 when held is None)."""
    positive, negative = (max(held, 0), max(-held, 0)) if held is not None else (0, 0)
    levels = [("hold", held is not None)]
    levels += [(f"hp{k}", (positive >> k) & 1) for k in range(4, -1, -1)]
    levels += [(f"hn{k}", (negative >> k) & 1) for k in range(4, -1, -1)]
    return "".join(f"v{name} {name} 0 {{{'vdd' if level else '0'}}}\n" for name, level in levels)


def deck(header, netlist, count, held=None):
    code_bits = " ".join(f"c{k}" for k in range(11, -1, -1))
    code_value = "-2048*v(c11)" + "".join(f" + {2 ** k}*v(c{k})" for k in range(10, -1, -1))
    trims = [f"tp{k}" for k in range(4, -1, -1)] + [f"tn{k}" for k in range(4, -1, -1)]
    return f"""comp_cal: comparator calibrated by the controller, then trip-point searches
.include {header}
.include {netlist}

* ---- Comparator
vdd vdd 0 {{vdd}}
xdut inp inn clk {" ".join(trims)} q vdd 0 kabsar_comp

* ---- Top plates
* vcm plus and minus half the search code, through 100 Ohm into 10 pF
bsrcp srcp 0 v = {{vcm}} + 0.5e-3*{LSB_MV}*({code_value})
bsrcn srcn 0 v = {{vcm}} - 0.5e-3*{LSB_MV}*({code_value})
xrsp srcp inp 0 rsil w=1u l=13u
xrsn srcn inn 0 rsil w=1u l=13u
xctp inp 0 cap_cmim w=81.6u l=81.6u
xctn inn 0 cap_cmim w=81.6u l=81.6u

* ---- Clock, trim and code drivers, 1 ns edges through 1 kOhm
xrck clkdrv clk 0 rsil w=0.5u l=71u
{"".join(f"xr{t} {t}drv {t} 0 rsil w=0.5u l=71u{chr(10)}" for t in trims)}
* ---- Held trim code for the search at the controller's place (logic levels)
{held_sources(held)}
* ---- Bench clocks
vcclk cclk 0 pulse(0 {{vdd}} 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u {{vdd}})
vsclk sclk 0 pulse(0 {{vdd}} {SEARCH_START * 1e9:g}n 1n 1n 99n {SEARCH_PERIOD * 1e9:g}n)

* ---- Controller and search in d_cosim
.model bench_in   adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
.model bench_out  dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n
.model bench_code dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
.model search_vvp d_cosim simulation="ivlng" sim_args=["{SEARCH_VVP}"] delay=1n

abridge_in [cclk rst_n q sclk hold {" ".join(f"hp{k}" for k in range(4, -1, -1))} {" ".join(f"hn{k}" for k in range(4, -1, -1))}]
+ [cclk_d rst_n_d q_d sclk_d hold_d {" ".join(f"hp{k}_d" for k in range(4, -1, -1))} {" ".join(f"hn{k}_d" for k in range(4, -1, -1))}] bench_in
asearch [cclk_d rst_n_d q_d sclk_d hold_d {" ".join(f"hp{k}_d" for k in range(4, -1, -1))} {" ".join(f"hn{k}_d" for k in range(4, -1, -1))}]
+ [clk_d {" ".join(f"{t}_d" for t in trims)} {" ".join(f"{b}_d" for b in code_bits.split())}
+  search1_d search0_d cal_done_d] search_vvp
abridge_out [clk_d {" ".join(f"{t}_d" for t in trims)}] [clkdrv {" ".join(f"{t}drv" for t in trims)}] bench_out
abridge_code [{" ".join(f"{b}_d" for b in code_bits.split())} search1_d search0_d cal_done_d]
+ [{code_bits} search1 search0 cal_done] bench_code

* ---- Time-step guard
{guard_source(CAL_FIRINGS + search_rises(count))}
.ic v(q)=0

.control
set num_threads=1
set filetype=binary
save v(clk) v(q) v(inp) v(inn) {" ".join(f"v({t})" for t in trims)}
tran 0.1n {stop_time(count) * 1e9:g}n 0 5n
write comp_cal.raw v(clk) v(q) v(inp) v(inn) {" ".join(f"v({t})" for t in trims)}
.endc

.end
"""


def trim_code(plot, times, vdd):
    """Signed trim code at the comparator pins, which must hold over the given times."""
    codes = set()
    for time in times:
        bits = [np.interp(time, plot["time"], plot[f"v({pin})"]) > vdd / 2 for pin in
                [f"tp{k}" for k in range(4, -1, -1)] + [f"tn{k}" for k in range(4, -1, -1)]]
        positive = sum(bit << (4 - k) for k, bit in enumerate(bits[:5]))
        negative = sum(bit << (4 - k) for k, bit in enumerate(bits[5:]))
        if positive and negative:
            fail(f"both trim banks are on at {time * 1e6:.3f} us")
        codes.add(positive - negative)
    if len(codes) != 1:
        fail(f"the trim code moves within a search: {sorted(codes)}")
    return codes.pop()


def header_at(header, folder, temp_c):
    """Copy of the corner's header with its temperature set to temp_c; the mismatch seed stays."""
    text = Path(header).read_text()
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*\.temp\s+\S+\s*", line, re.IGNORECASE)]
    if len(hits) != 1:
        fail(f"the header holds {len(hits)} .temp lines, not one")
    lines[hits[0]] = f".temp {temp_c:g}"
    path = folder / "header_held.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_temp(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        fail(f"the header holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        fail(f"the header's temperature {found[0]!r} is not a number")


def simulate(folder, name, header, netlist, names, vdd, held=None):
    """Run one deck; return the trip point and trim code of each named search, and the calibration record."""
    count = len(names)
    stop = stop_time(count)
    (folder / f"{name}.sp").write_text(deck(header, netlist, count, held).replace("comp_cal.raw", f"{name}.raw"))
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()

    # ---- Simulation
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran out of time on {name}.sp")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / f'{name}.log'}")
    for line in (done.stdout + done.stderr).splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            fail(f"ngspice reported: {line.strip()}")
    try:
        plot = read(raw)[-1]
    except (RawFileError, OSError) as error:
        fail(f"no usable raw file: {error}")
    time = plot["time"]
    if time[-1] < stop * 0.999:
        fail(f"the transient stopped at {time[-1] * 1e6:.3f} us")

    # ---- Records
    vdiff_mv = 1e3 * (plot["v(inp)"] - plot["v(inn)"])
    try:
        calibration = record_from_waveforms(time, plot["v(clk)"], plot["v(q)"], vdiff_mv, vdd, 0.0, SEARCH_START)
        searches = record_from_waveforms(time, plot["v(clk)"], plot["v(q)"], vdiff_mv, vdd, SEARCH_START, stop)
    except OffsetError as error:
        fail(str(error))
    if len(calibration) != 6:
        fail(f"the controller fired the comparator {len(calibration)} times in calibration, not 6")
    if len(searches) != count * DECISIONS:
        fail(f"{len(searches)} search decisions, not {count * DECISIONS}")

    # Each evaluation must start inside its time-step guard.
    rises = clock_rises(time, plot["v(clk)"], vdd)
    for rise, start in zip(rises, CAL_FIRINGS + search_rises(count)):
        if not start < rise < start + 5e-9:
            fail(f"an evaluation starts at {rise * 1e6:.4f} us, outside its step guard from {start * 1e6:.4f} us")

    rises = search_rises(count)
    results, codes = {}, {}
    for index, search in enumerate(names):
        record = searches[index * DECISIONS:(index + 1) * DECISIONS]
        expected = bisection_inputs([d for _, d in record], ANCHOR_MV, FIRST_STEP_MV)
        applied = np.array([v for v, _ in record])
        if np.max(np.abs(applied - expected)) > 1e-3:
            fail(f"the {search} search did not apply its bisection inputs (worst error "
                 f"{np.max(np.abs(applied - expected)):.4g} mV)")
        try:
            results[search] = trip_point(record, RESOLUTION_MV)
        except OffsetError as error:
            fail(f"{search} search: {error}")
        window = rises[index * DECISIONS:(index + 1) * DECISIONS]
        codes[search] = trim_code(plot, [t + 50e-9 for t in window], vdd)
    if any(abs(v) > RESOLUTION_MV for v, _ in calibration):
        fail("the inputs left vcm during calibration")
    return results, codes, calibration


def calibrate_and_search(folder, header, netlist, vdd):
    results, codes, calibration = simulate(folder, "comp_cal", header, netlist, SEARCHES, vdd)
    if (codes["zero"], codes["plus8"], codes["minus8"]) != (0, 8, -8):
        fail(f"the fixed-code searches ran at codes {codes['zero']}, {codes['plus8']}, {codes['minus8']}")

    # ---- Cross-check
    # The controller's first decision, at code 0 with the inputs at vcm, must
    # have the sign of the offset that the code 0 search found. Within the
    # search resolution of zero the sign is not known, so it is not compared.
    first = calibration[0][1]
    raw_mv = results["zero"]
    if abs(raw_mv) > RESOLUTION_MV and first != int(raw_mv < 0):
        fail(f"the first calibration decision is {first}, but the offset at code 0 is {raw_mv:.3f} mV")

    step = (results["plus8"] - results["minus8"]) / 16
    print(f"vos_raw_mv = {raw_mv:.4f}")
    print(f"vos_cal_mv = {results['cal']:.4f}")
    print(f"trim_code = {codes['cal']}")
    print(f"trim_step_mv = {step:.4f}")


def drift(folder, header, netlist, vdd):
    # ---- Calibration at the corner's temperature
    temp_c = corner_temp(header)
    results, codes, _ = simulate(folder, "comp_drift_cal", header, netlist, ["cal"], vdd)
    code = codes["cal"]

    # ---- Held code at the other extreme
    # Both runs read the same header apart from .temp, and their decks list the
    # same elements in the same order, so they draw the same mismatch.
    other_c = HOT_C if abs(HOT_C - temp_c) >= abs(COLD_C - temp_c) else COLD_C
    held, held_codes, _ = simulate(folder, "comp_drift_held", header_at(header, folder, other_c), netlist,
                                   ["held", "zero"], vdd, held=code)
    if (held_codes["held"], held_codes["zero"]) != (code, 0):
        fail(f"the held-code searches ran at codes {held_codes['held']} and {held_codes['zero']}, "
             f"not {code} and 0")
    print(f"calibrated at {temp_c:g} C, held at {other_c:g} C")
    print(f"vos_cal_mv = {results['cal']:.4f}")
    print(f"trim_code = {code}")
    print(f"vos_held_mv = {held['held']:.4f}")
    print(f"vos_raw_held_mv = {held['zero']:.4f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "cal"
    if len(sys.argv) > 2 or mode not in ("cal", "drift"):
        fail("usage: comp_cal.py [cal|drift]")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    if not SEARCH_VVP.exists():
        fail(f"{SEARCH_VVP.relative_to(ROOT)} is missing; build it with make")
    for source in SOURCES:
        if SEARCH_VVP.stat().st_mtime < source.stat().st_mtime:
            fail(f"{SEARCH_VVP.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; rebuild it with make")

    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if mode == "cal":
        calibrate_and_search(folder, header, netlist, vdd)
    else:
        drift(folder, header, netlist, vdd)


if __name__ == "__main__":
    main()
