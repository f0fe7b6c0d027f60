# ----------------------------------------------------------------------------
# test_conversion.py: code decoding, ideal codes and power
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar.conversion import (ConversionError, average_power, clock_stop, code_centre, conversions, crossings,
                               decisions, ideal_code, plate_extremes, residue_gaps, trim_code, worst_error)
from kabsar.rawfile import Plot

VDD, VREF = 1.2, 1.0


def test_ideal_code_transitions():
    lsb = 2 * VREF / 1024
    assert ideal_code(0.0, VREF) == 512
    assert ideal_code(-1e-9, VREF) == 511
    assert ideal_code(-VREF + 0.5 * lsb, VREF) == 0
    assert ideal_code(VREF - 0.5 * lsb, VREF) == 1023
    assert ideal_code(-2.0, VREF) == 0 and ideal_code(2.0, VREF) == 1023
    assert ideal_code(code_centre(10, VREF), VREF) == 10
    assert code_centre(10, VREF) == pytest.approx(-0.97949, abs=1e-5)


def test_crossings_direction_and_place():
    time = np.linspace(0, 4, 401)
    wave = np.where((time % 2) < 1, 0.0, 1.0)
    rising, falling = crossings(time, wave, 0.5), crossings(time, wave, 0.5, rising=False)
    assert np.allclose(rising, [0.995, 2.995], atol=1e-9)
    assert np.allclose(falling, [1.995, 3.995], atol=1e-9)


def synthetic_run(codes, inputs, cal_done_at=14e-6, period=1e-6):
    """Waveforms of a controller that samples at k = 8 and shows data at k = 0 of the next conversion."""
    time = np.arange(0, cal_done_at + 20 * period * (len(codes) + 1), 10e-9)
    cal_done = np.where(time > cal_done_at, VDD, 0.0)
    samp_top, samp_in, valid = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    samp_top[(time > cal_done_at - 14 * period) & (time < cal_done_at)] = VDD
    bits = {bit: np.zeros_like(time) for bit in range(10)}
    source = np.zeros_like(time)
    for index, (code, vd) in enumerate(zip(codes, inputs)):
        start = cal_done_at + 20 * period * index
        samp_top[(time > start + period) & (time < start + 8 * period)] = VDD
        samp_in[(time > start + period) & (time < start + 9 * period)] = VDD
        source[(time >= start) & (time < start + 20 * period)] = vd
        shown = (time > start + 20 * period) & (time < start + 21 * period)
        valid[shown] = VDD
        for bit in range(10):
            bits[bit][(time > start + 20 * period) & (time < start + 40 * period)] = VDD * ((code >> bit) & 1)
    plot = Plot("synthetic", "Transient Analysis", "time")
    plot.vectors = {"time": time, "v(cal_done)": cal_done, "v(samp_top)": samp_top, "v(samp_in)": samp_in,
                    "v(valid)": valid,
                    "v(vinp_src)": 0.5 + source / 2, "v(vinn_src)": 0.5 - source / 2}
    plot.vectors |= {f"v(data{bit})": wave for bit, wave in bits.items()}
    return plot


def test_conversions_read_each_code():
    codes = [10, 153, 296, 440, 583, 727, 870, 1013]
    inputs = [code_centre(code, VREF) for code in codes]
    found = conversions(synthetic_run(codes, inputs), VDD, VREF)
    assert [code for _, _, code in found] == codes
    assert np.allclose([vd for _, vd, _ in found], inputs, atol=1e-9)
    assert worst_error(found, VREF) == 0


def test_error_counts_both_signs():
    codes = [12, 150]
    inputs = [code_centre(10, VREF), code_centre(153, VREF)]
    found = conversions(synthetic_run(codes, inputs), VDD, VREF)
    assert worst_error(found, VREF) == 3
    assert worst_error(list(reversed(found)), VREF) == 3


def test_missing_calibration_fails():
    plot = synthetic_run([512], [0.001])
    plot.vectors["v(cal_done)"] = np.zeros_like(plot.vectors["time"])
    with pytest.raises(ConversionError, match="cal_done"):
        conversions(plot, VDD, VREF)


def test_missing_vector_fails():
    plot = synthetic_run([512], [0.001])
    del plot.vectors["v(data3)"]
    with pytest.raises(Exception):
        conversions(plot, VDD, VREF)


def test_power_of_known_load():
    time = np.linspace(0, 10e-6, 1001)
    plot = Plot("load", "Transient Analysis", "time")
    current = np.where(time < 5e-6, -1e-6, -3e-6)
    plot.vectors = {"time": time, "v(vdd)": np.full_like(time, 1.2), "i(vsup)": current}
    assert average_power(plot, [("v(vdd)", "i(vsup)")], 0, 10e-6) == pytest.approx(2.4e-6, rel=1e-3)
    assert average_power(plot, [("v(vdd)", "i(vsup)")], 6e-6, 9e-6) == pytest.approx(3.6e-6, rel=1e-3)
    with pytest.raises(ConversionError):
        average_power(plot, [("v(vdd)", "i(vsup)")], 0, 20e-6)


def test_trim_code_sign_and_weight():
    plot = synthetic_run([512], [0.001])
    time = plot.vectors["time"]
    for side in "pn":
        for bit in range(5):
            plot.vectors[f"v(trim_{side}{bit})"] = np.zeros_like(time)
    plot.vectors["v(trim_p4)"] = np.full_like(time, VDD)
    plot.vectors["v(trim_p1)"] = np.full_like(time, VDD)
    assert trim_code(plot, 20e-6, VDD) == 18
    plot.vectors["v(trim_p4)"][:] = 0
    plot.vectors["v(trim_p1)"][:] = 0
    plot.vectors["v(trim_n0)"][:] = VDD
    plot.vectors["v(trim_n3)"][:] = VDD
    assert trim_code(plot, 20e-6, VDD) == -9
    plot.vectors["v(trim_p2)"][:] = VDD
    with pytest.raises(ConversionError, match="both"):
        trim_code(plot, 20e-6, VDD)


def latch_run(splits, period=1e-6, step=0.2e-9):
    """Comparator clock rising at 0.5 us + n us; the latch nodes split after the given delays (None stays balanced)."""
    time = np.arange(0, period * (len(splits) - 0.4), step)
    clock = np.where((time % period) >= 0.5 * period, VDD, 0.0)
    ln, lp = np.full_like(time, VDD), np.full_like(time, VDD)
    for index, delay in enumerate(splits):
        rise = (index + 0.5) * period
        if delay is None:
            window = (time > rise) & (time < rise + 0.5 * period)
            ln[window] = lp[window] = 0.6
            continue
        fall = np.clip((time - rise - delay) / 1e-9 + 0.5, 0, 1)
        window = (time > rise) & (time < rise + 0.5 * period)
        (ln if index % 2 else lp)[window] = VDD * (1 - fall[window])
    plot = Plot("synthetic", "Transient Analysis", "time")
    plot.vectors = {"time": time, "v(xcore.cc)": clock, "v(xcore.xcomp.xlat_ln)": ln, "v(xcore.xcomp.xlat_lp)": lp}
    return plot


def test_decisions_find_firing_times_and_balanced_latches():
    found = decisions(latch_run([9e-9, 23e-9, None, 70e-9]), VDD)
    assert len(found) == 4
    fired = [None if fire is None else fire - rise for rise, fire, _ in found]
    assert fired[0] == pytest.approx(9e-9, abs=0.3e-9) and fired[1] == pytest.approx(23e-9, abs=0.3e-9)
    assert fired[2] is None and fired[3] == pytest.approx(70e-9, abs=0.3e-9)
    assert [resolved for _, _, resolved in found] == [True, True, False, False]


def test_decisions_refuse_a_run_without_clock_or_cut_short():
    plot = latch_run([9e-9])
    plot.vectors["v(xcore.cc)"] = np.zeros_like(plot["time"])
    with pytest.raises(ConversionError):
        decisions(plot, VDD)
    plot = latch_run([9e-9])
    keep = plot["time"] < 0.53e-6
    plot.vectors = {name: vector[keep] for name, vector in plot.vectors.items()}
    with pytest.raises(ConversionError):
        decisions(plot, VDD)


# ---- Top plates
def plate_run():
    """Calibration to 14 us, tracking from 15 us; P dips before tracking and after it, N peaks after it."""
    time = np.linspace(0, 40e-6, 4001)
    plot = Plot("synthetic", "Transient Analysis", "time")
    topp = np.full_like(time, 0.5)
    topn = np.full_like(time, 0.5)
    topp[(time > 5e-6) & (time < 6e-6)] = -0.6
    topp[(time > 20e-6) & (time < 21e-6)] = -0.05
    topn[(time > 30e-6) & (time < 31e-6)] = 1.07
    plot.vectors = {"time": time, "v(cal_done)": np.where(time > 14e-6, VDD, 0.0),
                    "v(samp_in)": np.where((time > 15e-6) & (time < 22e-6), VDD, 0.0),
                    "v(xcore.topp)": topp, "v(xcore.topn)": topn}
    return plot


def test_plate_extremes_start_at_tracking():
    lowest, highest = plate_extremes(plate_run(), VDD)
    assert lowest == pytest.approx(-0.05)
    assert highest == pytest.approx(1.07)


def test_plate_extremes_need_a_tracking_phase():
    plot = plate_run()
    plot.vectors["v(samp_in)"] = np.zeros_like(plot["time"])
    with pytest.raises(ConversionError):
        plate_extremes(plot, VDD)


def test_residue_gaps_take_n_less_p():
    plot = plate_run()
    plot.vectors["v(xcore.topn)"] = 0.5 + 1e-3 * np.sin(plot["time"] * 1e5)
    instant = 12e-6
    truth = 1e-3 * np.sin(instant * 1e5)
    gaps = residue_gaps(plot, [(instant, truth + 0.4e-3), (instant, -truth)])
    assert gaps[0] == pytest.approx(0.4e-3, abs=1e-6)
    assert gaps[1] == pytest.approx(2 * abs(truth), abs=1e-6)


def test_residue_gaps_refuse_a_trial_outside_the_run():
    with pytest.raises(ConversionError):
        residue_gaps(plate_run(), [(50e-6, 0.0)])
    with pytest.raises(ConversionError):
        residue_gaps(plate_run(), [])


def clock_plot(rising_edges_us):
    """A 1.2 V clock of 100 ns high pulses whose rising edges lie at the given instants."""
    time = np.arange(0, 200e-6, 10e-9)
    clock = np.zeros_like(time)
    for edge in rising_edges_us:
        clock[(time >= edge * 1e-6) & (time < edge * 1e-6 + 100e-9)] = VDD
    plot = Plot("clock", "Transient Analysis", "time")
    plot.vectors = {"time": time, "v(clk)": clock}
    return plot


def test_clock_stop_finds_the_longest_gap():
    edges = [0.5 + n for n in range(47)] + [147.5 + n for n in range(10)]
    stopped, restarted = clock_stop(clock_plot(edges), VDD)
    assert stopped == pytest.approx(46.5e-6, abs=20e-9)
    assert restarted == pytest.approx(147.5e-6, abs=20e-9)


def test_clock_stop_needs_two_edges():
    with pytest.raises(ConversionError):
        clock_stop(clock_plot([3.5]), VDD)
