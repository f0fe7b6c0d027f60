#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_post.py: figures of the whole-circuit runs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from kabsar import deckrun  # noqa: E402
from kabsar.conversion import (ConversionError, average_power, clock_stop, conversions, crossings, decisions,  # noqa: E402
                               ideal_code, plate_extremes, residue_gaps, trim_code, worst_error)
from kabsar.rawfile import read  # noqa: E402
from kabsar.simcost import cpu_seconds, evaluations_per_us, mos_count, newton_per_us, statistics  # noqa: E402
from model_char import (BITS, LEAK_DV, CharacterisationError, array_capacitance, characterise,  # noqa: E402
                        convert, run_header)

PERIOD = 1e-6
TRIALS = 10

# (pin voltage, source current) of each supply of the macro
SUPPLIES = [("v(vdd)", "i(vsup)"), ("v(vref)", "i(vvref)"), ("v(vcm)", "i(vvcm)")]


def run(name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    plot = read(folder / f"{name}.raw")[-1]
    report_cost(folder, name, plot)
    report_decisions(plot, vdd)
    return plot, vdd, vref


def report_cost(folder, name, plot):
    """Simulation cost in counts: MOS count times Newton iterations a simulated microsecond."""
    stats = statistics(folder / f"{name}.stats")
    mos = mos_count(folder / f"{name}.listing")
    simulated = plot[plot.scale][-1]
    print(f"mos_count = {mos}")
    print(f"newton_per_us = {newton_per_us(stats, simulated):.1f}")
    print(f"mos_mevals_per_us = {evaluations_per_us(stats, mos, simulated) / 1e6:.4f}")
    print(f"cpu_s = {cpu_seconds(folder / f'{name}.procstat'):.1f}")


def report_decisions(plot, vdd):
    """Comparator decisions still balanced 60 ns after their clock, and the slowest firing."""
    found = decisions(plot, vdd)
    fired = [fire - rise for rise, fire, _ in found if fire is not None]
    print(f"decisions = {len(found)}")
    print(f"unresolved_decisions = {sum(1 for _, _, resolved in found if not resolved)}")
    if fired:
        print(f"slowest_fire_ns = {max(fired) * 1e9:.3f}")


def expect(found, count, bench):
    if len(found) != count:
        sys.exit(f"{bench}: {len(found)} conversions finished, {count} expected")


def calibrations(plot, vdd):
    """Instants at which a calibration finished, with the code it left."""
    done = crossings(plot[plot.scale], plot["v(cal_done)"], vdd / 2)
    return [(instant, trim_code(plot, instant + 0.5 * PERIOD, vdd)) for instant in done]


# ---- adc_dc and adc_tri: eight DC inputs, error and power
def dc(bench="adc_dc", tri=False):
    plot, vdd, vref = run(bench)
    found = conversions(plot, vdd, vref)
    expect(found, 8, bench)
    for index, (_, _, code) in enumerate(found):
        print(f"code_{index} = {code}")
    print(f"max_err_lsb = {worst_error(found, vref)}")
    start, code = calibrations(plot, vdd)[0]
    stop = start + 8 * 20 * PERIOD
    print(f"p_uw = {average_power(plot, SUPPLIES, start, stop) * 1e6:.4f}")
    for name, supply in zip(("vdd", "vref", "vcm"), SUPPLIES):
        print(f"p_{name}_uw = {average_power(plot, [supply], start, stop) * 1e6:.4f}")
    print(f"trim_code = {code}")
    lowest, highest = plate_extremes(plot, vdd)
    print(f"top_min_v = {lowest:.4f}")
    print(f"top_max_v = {highest:.4f}")
    agreement(plot, found, code, vdd, vref, bench, tri)


def agreement(plot, found, trim, vdd, vref, bench, tri):
    """The model, characterised at this corner and sample, converts the same eight inputs.

    The transient has no device noise, so the model runs without comparator
    noise and kT/C as well. It then converts them again with the transistors'
    decisions, so that both sets of top plates take the same path, and the
    differential top-plate voltage before every trial is compared."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vcm, temp_c = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_TEMP"])
    inputs, circuit = [vd for _, vd, _ in found], [code for _, _, code in found]
    try:
        header = run_header(folder)
        params = characterise(folder, header, os.environ["SIGNOFF_NETLIST"], vdd, vcm, temp_c, with_noise=False)
        codes, model_trim = convert(folder, params, 1, inputs, vref, vcm, tri=tri)
        _, _, residues = convert(folder, params, 1, inputs, vref, vcm, name="model_follow", follow=circuit,
                                 tri=tri)
    except CharacterisationError as error:
        sys.exit(f"{bench}: {error}")
    for index, code in enumerate(codes):
        print(f"model_code_{index} = {code}")
    print(f"model_trim_code = {model_trim}")
    print(f"model_trim_change = {abs(model_trim - trim)}")
    print(f"model_diff_lsb = {max(abs(code - entry) for code, entry in zip(codes, circuit))}")
    print(f"retried_decks = {deckrun.retried(folder)}")

    lsb = 2 * vref / 2 ** BITS
    trials = [(ns * 1e-9, volts) for ns, volts in residues if ns * 1e-9 > found[0][0]]
    if len(trials) != TRIALS * len(found):
        sys.exit(f"{bench}: the model made {len(trials)} trials after the first sample, {TRIALS * len(found)} expected")
    try:
        gaps = residue_gaps(plot, trials)
    except ConversionError as error:
        sys.exit(f"{bench}: {error}")
    worst = int(np.argmax(gaps))
    print(f"residue_diff_mv = {gaps[worst] * 1e3:.4f}")
    print(f"residue_diff_lsb = {gaps[worst] / lsb:.4f}")
    print(f"residue_worst_conversion = {worst // TRIALS}")
    print(f"residue_worst_trial = {worst % TRIALS}")

    # Droop of one top plate over the ten trials, from the leakage that the
    # characterisation measured at the plate voltages of a +-0.98 V input.
    total = np.mean([params[f"parasitic_{side}"] + array_capacitance(params, side) for side in "pn"])
    outer = max(abs(params["leak_i0"]), abs(params[f"leak_i{len(LEAK_DV) - 1}"]))
    print(f"leak_outer_na = {outer * 1e9:.4f}")
    print(f"droop_lsb = {outer * TRIALS * PERIOD / total / lsb:.4f}")


# ---- adc_rate: two conversions around a wait with the clock stopped
def rate():
    plot, vdd, vref = run("adc_rate")
    found = conversions(plot, vdd, vref)
    expect(found, 2, "adc_rate")
    for index, (_, _, code) in enumerate(found):
        print(f"code_{index} = {code}")
    print(f"max_err_lsb = {worst_error(found, vref)}")

    # Energy of conversion 0, from its park to the park of the next, and the
    # power of the core in the wait, from 10 us after the clock stops to 1 us
    # before it restarts.
    start, _ = calibrations(plot, vdd)[0]
    energy = average_power(plot, SUPPLIES, start, start + 20 * PERIOD) * 20 * PERIOD
    try:
        stopped, restarted = clock_stop(plot, vdd)
    except ConversionError as error:
        sys.exit(f"adc_rate: {error}")
    if restarted - stopped < 50 * PERIOD:
        sys.exit(f"adc_rate: the clock never stopped (longest gap {(restarted - stopped) * 1e6:.2f} us)")
    waited = (stopped + 10 * PERIOD, restarted - PERIOD)
    static = average_power(plot, SUPPLIES, *waited)
    print(f"clock_gap_us = {(restarted - stopped) * 1e6:.3f}")
    print(f"e_conv_pj = {energy * 1e12:.3f}")
    print(f"p_wait_nw = {static * 1e9:.3f}")
    # A source that draws a few pW back reads -0.000 at this resolution, so each
    # part is rounded before it is printed.
    for name, supply in zip(("vdd", "vref", "vcm"), SUPPLIES):
        print(f"p_wait_{name}_nw = {round(average_power(plot, [supply], *waited) * 1e9, 3) + 0.0:.3f}")
    print(f"p_1ks_nw = {(energy * 1e3 + static) * 1e9:.3f}")


# ---- adc_reset: code after a reset in mid-conversion, and a conversion after it
def reset():
    plot, vdd, vref = run("adc_reset")
    held = calibrations(plot, vdd)
    if len(held) != 2:
        sys.exit(f"adc_reset: {len(held)} calibrations finished, 2 expected")
    found = conversions(plot, vdd, vref)
    after = [entry for entry in found if entry[0] > held[1][0]]
    expect(after, 1, "adc_reset")
    _, vd, code = after[0]
    # The first decision of a calibration comes 5.5 cycles before cal_done rises (c = 8, low half).
    time, decision = plot[plot.scale], held[1][0] - 5.5 * PERIOD - 10e-9
    residue = np.interp(decision, time, plot["v(xcore.topn)"]) - np.interp(decision, time, plot["v(xcore.topp)"])
    print(f"top_residue_mv = {residue * 1e3:.4f}")
    print(f"trim_code_first = {held[0][1]}")
    print(f"trim_code_second = {held[1][1]}")
    print(f"trim_code_change = {abs(held[1][1] - held[0][1])}")
    # A search that ends on the end of its range (31) has not trimmed the offset out:
    # the offset lies outside the range, or a trim bus does not reach its bank.
    print(f"trim_code_abs = {max(abs(held[0][1]), abs(held[1][1]))}")
    print(f"code_after_reset = {code}")
    print(f"conv_err_lsb = {abs(code - int(ideal_code(vd, vref)))}")


# ---- adc_psrr: code movement under the supply wave
def psrr():
    plot, vdd, vref = run("adc_psrr")
    found = conversions(plot, vdd, vref)
    expect(found, 8, "adc_psrr")
    codes = [code for _, _, code in found]
    quiet = codes[0]
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"trim_code_quiet = {calibrations(plot, vdd)[0][1]}")
    print(f"trim_code_wave = {calibrations(plot, vdd)[-1][1]}")
    print(f"code_shift_lsb = {max(abs(code - quiet) for code in codes[1:])}")

    # Where the wave's edges landed on the two trials that lie closest to their
    # thresholds, the most and the least significant. The wave swings about vdd.
    time, supply = plot[plot.scale], plot["v(vdd)"]
    rising, falling = crossings(time, supply, vdd), crossings(time, supply, vdd, rising=False)
    edges = sorted([(instant, 1) for instant in rising] + [(instant, 0) for instant in falling])
    if not edges:
        sys.exit("adc_psrr: the supply wave has no edge")
    moves = decisions(plot, vdd)
    for index, (instant, _, _) in enumerate(found[1:], 1):
        trials = [move for move in moves if instant + 1.5 * PERIOD < move[0] < instant + 12 * PERIOD]
        if len(trials) != 10:
            sys.exit(f"adc_psrr: conversion {index} has {len(trials)} trials, 10 expected")
        for label, (rise, fire, _) in (("msb", trials[0]), ("lsb", trials[-1])):
            edge, up = min(edges, key=lambda entry: abs(entry[0] - rise))
            print(f"edge_{index}_{label}_rising = {up}")
            print(f"edge_{index}_{label}_clock_ns = {(edge - rise) * 1e9:.2f}")
            if fire is not None:
                print(f"edge_{index}_{label}_fire_ns = {(edge - fire) * 1e9:.2f}")


if __name__ == "__main__":
    {"dc": dc, "tri": lambda: dc("adc_tri", tri=True), "rate": rate, "reset": reset,
     "psrr": psrr}[sys.argv[1]]()
