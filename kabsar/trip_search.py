# ----------------------------------------------------------------------------
# trip_search.py: comparator trip-point searches in d_cosim
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kabsar import deckrun
from kabsar.conversion import ConversionError, decisions
from kabsar.offset import OffsetError, bisection_inputs, clock_rises, record_from_waveforms, trip_point
from kabsar.rawfile import RawFileError, read
from kabsar.simcost import CostError, cpu_seconds, mos_count, statistics

ROOT = Path(__file__).resolve().parents[1]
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

# Trim code of each search in the order that offset_search.sv runs them: the
# controller's (or the held) code, then 0, +8 and -8
ORDER = ["cal", "zero", "plus8", "minus8"]

LSB_MV = 1 / 64
ANCHOR_MV = 2047 * LSB_MV
FIRST_STEP_MV = 1024 * LSB_MV
RESOLUTION_MV = 0.05

# ---- Unresolved decisions
# The same test as the whole-circuit benches: latch nodes still within
# 0.3 vdd of each other 60 ns after the comparator clock rises.
RESOLVE_WAIT = 60e-9
RESOLVE_MARGIN = 0.3

TRIMS = [f"tp{k}" for k in range(4, -1, -1)] + [f"tn{k}" for k in range(4, -1, -1)]
CODE_BITS = [f"c{k}" for k in range(11, -1, -1)]


class SearchError(RuntimeError):
    pass


@dataclass
class SearchRun:
    trips: dict
    codes: dict
    calibration: list
    decisions: int
    unresolved: int
    cpu_s: float
    iterations: float
    simulated_us: float
    mos: int


# ============================================================================
# Deck
# ============================================================================
# A search that still stops on a time step too small (a latch regenerating
# from a nearly balanced input, about one deck in a hundred since the
# preamplifier's tail is cut at the decision) is run again with a smaller xmu
# and 1e14 Ohm from every node to ground, which adds under 10 fA anywhere.
FALLBACK = ".options method=trap chgtol=1e-16 xmu=0.3 rshunt=1e14"


def check_build():
    """The search's vvp file must exist and be newer than its sources."""
    if not SEARCH_VVP.exists():
        raise SearchError(f"{SEARCH_VVP.relative_to(ROOT)} is missing; build it with make")
    for source in SOURCES:
        if SEARCH_VVP.stat().st_mtime < source.stat().st_mtime:
            raise SearchError(f"{SEARCH_VVP.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; "
                              "rebuild it with make")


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


def latch_nodes(netlist):
    """The comparator's latch nodes under xdut: flat names in the extracted netlist, a hierarchy in the schematic."""
    text = Path(netlist).read_text()
    if re.search(r"^\s*\.subckt\s+kabsar_comp\b", text, re.IGNORECASE | re.MULTILINE) is None:
        raise SearchError(f"{netlist} holds no kabsar_comp")
    if re.search(r"\bxlat_ln\b", text) and re.search(r"\bxlat_lp\b", text):
        return "xdut.xlat_ln", "xdut.xlat_lp"
    return "xdut.xlat.ln", "xdut.xlat.lp"


def deck(name, header, netlist, count, held=None):
    code_value = "-2048*v(c11)" + "".join(f" + {2 ** k}*v(c{k})" for k in range(10, -1, -1))
    held_inputs = ["hold"] + [f"hp{k}" for k in range(4, -1, -1)] + [f"hn{k}" for k in range(4, -1, -1)]
    inputs = ["cclk", "rst_n", "q", "sclk"] + held_inputs
    digital = [f"{node}_d" for node in inputs]
    outputs = ["clk_d"] + [f"{t}_d" for t in TRIMS] + [f"{b}_d" for b in CODE_BITS]
    latch = latch_nodes(netlist)
    waves = " ".join(["v(clk)", "v(q)", "v(inp)", "v(inn)"] + [f"v({t})" for t in TRIMS] + [f"v({n})" for n in latch])
    drivers = "".join(f"xr{t} {t}drv {t} 0 rsil w=0.5u l=71u\n" for t in TRIMS)
    return f"""{name}: comparator calibrated by the controller, then trip-point searches
.include {header}
.include {netlist}

* ---- Comparator
vdd vdd 0 {{vdd}}
xdut inp inn clk {" ".join(TRIMS)} q vdd 0 kabsar_comp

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
{drivers}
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

abridge_in [{" ".join(inputs)}]
+ [{" ".join(digital)}] bench_in
asearch [{" ".join(digital)}]
+ [{" ".join(outputs)}
+  search1_d search0_d cal_done_d] search_vvp
abridge_out [clk_d {" ".join(f"{t}_d" for t in TRIMS)}] [clkdrv {" ".join(f"{t}drv" for t in TRIMS)}] bench_out
abridge_code [{" ".join(f"{b}_d" for b in CODE_BITS)} search1_d search0_d cal_done_d]
+ [{" ".join(CODE_BITS)} search1 search0 cal_done] bench_code

* ---- Integration
* Trapezoidal integration with no step guard, as in the whole-circuit decks.
* Gear under long steps damps the latch's regeneration while its nodes are
* balanced, so every decision's latch nodes are saved and counted. Pure
* trapezoidal (xmu 0.5), and xmu 0.49 as well, stopped on a time step too
* small in a regeneration from a nearly balanced input, so xmu is 0.4.
.options method=trap chgtol=1e-16 xmu=0.4
.ic v(q)=0

.control
set num_threads=1
set filetype=binary
save {waves}
set xtrtol=3
tran 0.1n {stop_time(count) * 1e9:g}n 0 5n

* ---- Cost
set dollar = "$"
shell sh -c "cat /proc/$dollar{{PPID}}/stat > {name}.procstat"
rusage all > {name}.stats
listing e > {name}.listing
write {name}.raw {waves}
.endc

.end
"""


# ============================================================================
# Records
# ============================================================================
def trim_code(plot, times, vdd):
    """Signed trim code at the comparator pins, which must hold over the given times."""
    codes = set()
    for time in times:
        bits = [np.interp(time, plot["time"], plot[f"v({pin})"]) > vdd / 2 for pin in TRIMS]
        positive = sum(bit << (4 - k) for k, bit in enumerate(bits[:5]))
        negative = sum(bit << (4 - k) for k, bit in enumerate(bits[5:]))
        if positive and negative:
            raise SearchError(f"both trim banks are on at {time * 1e6:.3f} us")
        codes.add(positive - negative)
    if len(codes) != 1:
        raise SearchError(f"the trim code moves within a search: {sorted(codes)}")
    return codes.pop()


def header_at(header, folder, temp_c):
    """Copy of the corner's header with its temperature set to temp_c; the mismatch seed stays."""
    lines = Path(header).read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*\.temp\s+\S+\s*", line, re.IGNORECASE)]
    if len(hits) != 1:
        raise SearchError(f"the header holds {len(hits)} .temp lines, not one")
    lines[hits[0]] = f".temp {temp_c:g}"
    path = Path(folder) / "header_held.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_temp(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SearchError(f"the header holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SearchError(f"the header's temperature {found[0]!r} is not a number") from None


def trim_step(first, second):
    """Trip-point change a trim code, from two (code, trip point) searches at different codes."""
    (code_a, trip_a), (code_b, trip_b) = first, second
    if code_a == code_b:
        raise SearchError(f"both searches ran at code {code_a}, so they set no trim step")
    return (trip_b - trip_a) / (code_b - code_a)


def unresolved(plot, vdd, latch, expected):
    """Decisions whose latch nodes are still balanced RESOLVE_WAIT after the clock rises."""
    try:
        found = decisions(plot, vdd, clock="v(clk)", latch=tuple(f"v({node})" for node in latch),
                          wait=RESOLVE_WAIT, margin=RESOLVE_MARGIN)
    except (ConversionError, RawFileError) as error:
        raise SearchError(f"latch nodes: {error}") from None
    if len(found) != expected:
        raise SearchError(f"the latch nodes show {len(found)} decisions, not {expected}")
    return sum(1 for _, _, resolved in found if not resolved)


# ============================================================================
# Run
# ============================================================================
def simulate(folder, name, header, netlist, names, vdd, held=None, timeout=1800):
    """Run one deck of len(names) searches; names label them in the order of ORDER."""
    folder = Path(folder)
    count = len(names)
    if not 1 <= count <= len(ORDER):
        raise SearchError(f"{count} searches asked for, the search runs 1 to {len(ORDER)}")
    stop = stop_time(count)
    latch = latch_nodes(netlist)
    for suffix in ("raw", "stats", "listing", "procstat"):
        stale = folder / f"{name}.{suffix}"
        if stale.exists():
            stale.unlink()

    # ---- Simulation
    try:
        output = deckrun.run(folder, name, deck(name, header, netlist, count, held), FALLBACK, timeout)
    except deckrun.DeckError as error:
        raise SearchError(str(error)) from None
    for line in output.splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise SearchError(f"ngspice reported: {line.strip()}")
    try:
        plot = read(folder / f"{name}.raw")[-1]
        time = plot["time"]
    except (RawFileError, OSError) as error:
        raise SearchError(f"no usable raw file: {error}") from None
    if time[-1] < stop * 0.999:
        raise SearchError(f"the transient stopped at {time[-1] * 1e6:.3f} us")

    # ---- Cost
    try:
        stats = statistics(folder / f"{name}.stats")
        mos = mos_count(folder / f"{name}.listing")
        cpu = cpu_seconds(folder / f"{name}.procstat")
    except (CostError, OSError) as error:
        raise SearchError(f"cost: {error}") from None

    # ---- Records
    vdiff_mv = 1e3 * (plot["v(inp)"] - plot["v(inn)"])
    try:
        calibration = record_from_waveforms(time, plot["v(clk)"], plot["v(q)"], vdiff_mv, vdd, 0.0, SEARCH_START)
        searches = record_from_waveforms(time, plot["v(clk)"], plot["v(q)"], vdiff_mv, vdd, SEARCH_START, stop)
    except OffsetError as error:
        raise SearchError(str(error)) from None
    if len(calibration) != len(CAL_FIRINGS):
        raise SearchError(f"the controller fired the comparator {len(calibration)} times in calibration, "
                          f"not {len(CAL_FIRINGS)}")
    if len(searches) != count * DECISIONS:
        raise SearchError(f"{len(searches)} search decisions, not {count * DECISIONS}")
    if any(abs(v) > RESOLUTION_MV for v, _ in calibration):
        raise SearchError("the inputs left vcm during calibration")

    # Every evaluation must start on the schedule above.
    schedule = CAL_FIRINGS + search_rises(count)
    rises = clock_rises(time, plot["v(clk)"], vdd)
    if len(rises) != len(schedule):
        raise SearchError(f"the comparator clock rose {len(rises)} times, not {len(schedule)}")
    for rise, start in zip(rises, schedule):
        if not start < rise < start + 5e-9:
            raise SearchError(f"an evaluation starts at {rise * 1e6:.4f} us, off its slot at {start * 1e6:.4f} us")

    trips, codes = {}, {}
    window = search_rises(count)
    for index, search in enumerate(names):
        record = searches[index * DECISIONS:(index + 1) * DECISIONS]
        expected = bisection_inputs([d for _, d in record], ANCHOR_MV, FIRST_STEP_MV)
        applied = np.array([v for v, _ in record])
        if np.max(np.abs(applied - expected)) > 1e-3:
            raise SearchError(f"the {search} search did not apply its bisection inputs (worst error "
                              f"{np.max(np.abs(applied - expected)):.4g} mV)")
        try:
            trips[search] = trip_point(record, RESOLUTION_MV)
        except OffsetError as error:
            raise SearchError(f"{search} search: {error}") from None
        codes[search] = trim_code(plot, [t + 50e-9 for t in window[index * DECISIONS:(index + 1) * DECISIONS]], vdd)

    return SearchRun(trips=trips, codes=codes, calibration=calibration, decisions=len(schedule),
                     unresolved=unresolved(plot, vdd, latch, len(schedule)), cpu_s=cpu,
                     iterations=stats["iterations"], simulated_us=stop * 1e6, mos=mos)
