# ----------------------------------------------------------------------------
# conversion.py: codes, errors and power from whole-circuit waveforms
# ----------------------------------------------------------------------------

import numpy as np

BITS = 10
DATA = tuple(f"v(data{bit})" for bit in range(BITS - 1, -1, -1))


class ConversionError(ValueError):
    pass


# ---- Waveform primitives
def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold in one direction, interpolated linearly."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise ConversionError("a waveform needs matching time and value vectors of two points or more")
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ideal_code(differential, vref):
    """Ideal code of a differential input: mid-scale transition (511 to 512) at 0 V."""
    code = np.floor((np.asarray(differential, float) + vref) * 2 ** (BITS - 1) / vref)
    return np.clip(code, 0, 2 ** BITS - 1).astype(int)


def code_centre(code, vref):
    """Differential input at the centre of a code."""
    return (np.asarray(code, float) + 0.5) * vref / 2 ** (BITS - 1) - vref


# ---- Conversions
def conversions(plot, vdd, vref, input_pair=("v(vinp_src)", "v(vinn_src)")):
    """(sampling time, differential input, code) of every conversion after calibration.

    The sampling instant is a fall of samp_top while samp_in is still high (k = 8), the input is
    read at the bench's sources at that instant, and the code is read in the middle of the next
    valid pulse. A reset in mid-calibration makes samp_top fall with samp_in low, which is why
    samp_in is looked at."""
    time, half = plot[plot.scale], vdd / 2
    done = crossings(time, plot["v(cal_done)"], half)
    if done.size == 0:
        raise ConversionError("cal_done never rose, so the calibration did not finish")
    samples = crossings(time, plot["v(samp_top)"], half, rising=False)
    samples = samples[(samples > done[0]) & (np.interp(samples, time, plot["v(samp_in)"]) > half)]
    valid_rise = crossings(time, plot["v(valid)"], half)
    valid_fall = crossings(time, plot["v(valid)"], half, rising=False)
    differential = np.interp(samples, time, plot[input_pair[0]]) - np.interp(samples, time, plot[input_pair[1]])
    found = []
    for instant, vd in zip(samples, differential):
        rise = valid_rise[valid_rise > instant]
        if rise.size == 0:
            break
        fall = valid_fall[valid_fall > rise[0]]
        if fall.size == 0:
            break
        middle = 0.5 * (rise[0] + fall[0])
        levels = [np.interp(middle, time, plot[name]) for name in DATA]
        if any(abs(level - half) < 0.25 * vdd for level in levels):
            raise ConversionError(f"a data bit is between levels at {middle * 1e6:.3f} us")
        code = int("".join("1" if level > half else "0" for level in levels), 2)
        found.append((instant, vd, code))
    if not found:
        raise ConversionError("no conversion finished after the calibration")
    return found


def trim_code(plot, instant, vdd):
    """Signed trim code on the controller's outputs at an instant: trim_p counts up, trim_n down."""
    time = plot[plot.scale]
    bank = lambda side: sum(1 << bit for bit in range(5) if np.interp(instant, time, plot[f"v(trim_{side}{bit})"]) > vdd / 2)
    positive, negative = bank("p"), bank("n")
    if positive and negative:
        raise ConversionError(f"both trim banks are set at {instant * 1e6:.3f} us")
    return positive - negative


def worst_error(found, vref):
    """Largest |code - ideal| in LSB over a list of conversions."""
    if not found:
        raise ConversionError("no conversions to judge")
    return max(abs(code - int(ideal_code(vd, vref))) for _, vd, code in found)


# ---- Top plates
def plate_extremes(plot, vdd, plates=("v(xcore.topp)", "v(xcore.topn)")):
    """Lowest and highest voltage of either top plate from the first tracking after calibration on."""
    time, half = plot[plot.scale], vdd / 2
    done = crossings(time, plot["v(cal_done)"], half)
    if done.size == 0:
        raise ConversionError("cal_done never rose, so the calibration did not finish")
    tracking = crossings(time, plot["v(samp_in)"], half)
    tracking = tracking[tracking > done[0]]
    if tracking.size == 0:
        raise ConversionError("no tracking phase after the calibration")
    after = time >= tracking[0]
    values = np.concatenate([np.asarray(plot[name])[after] for name in plates])
    return float(values.min()), float(values.max())


def residue_gaps(plot, trials, plates=("v(xcore.topp)", "v(xcore.topn)")):
    """|model - circuit| of the differential top-plate voltage (N less P) at each (instant, model volts)."""
    time = plot[plot.scale]
    if not trials:
        raise ConversionError("no trials to compare")
    if any(not time[0] <= instant <= time[-1] for instant, _ in trials):
        raise ConversionError("a trial lies outside the run")
    difference = np.asarray(plot[plates[1]], float) - np.asarray(plot[plates[0]], float)
    return [abs(volts - float(np.interp(instant, time, difference))) for instant, volts in trials]


def clock_stop(plot, vdd, clock="v(clk)"):
    """The rising clock edges on either side of the longest stretch without one."""
    edges = crossings(plot[plot.scale], plot[clock], vdd / 2)
    if edges.size < 2:
        raise ConversionError(f"{clock} has {edges.size} rising edges, too few for a stop")
    longest = int(np.argmax(np.diff(edges)))
    return float(edges[longest]), float(edges[longest + 1])


# ---- Power
def average_power(plot, supplies, start, stop):
    """Mean power delivered into the macro's pins between start and stop.

    supplies holds (pin voltage, source current) vector names; ngspice gives a source's current
    flowing into its positive terminal, so a source that delivers power reads negative."""
    time = plot[plot.scale]
    if not time[0] <= start < stop <= time[-1]:
        raise ConversionError(f"power window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    energy = 0.0
    for voltage, current in supplies:
        power = -np.interp(grid, time, plot[voltage]) * np.interp(grid, time, plot[current])
        energy += np.trapezoid(power, grid)
    return energy / (stop - start)


# ---- Comparator decisions
def decisions(plot, vdd, clock="v(xcore.cc)", latch=("v(xcore.xcomp.xlat_ln)", "v(xcore.xcomp.xlat_lp)"),
              wait=60e-9, margin=0.3):
    """(clock rise, firing time or None, resolved) of every comparator decision.

    The latch fires when its two nodes have split by half the supply. A decision is resolved when
    they are more than margin * vdd apart `wait` after the clock rise."""
    time = plot[plot.scale]
    split = np.abs(plot[latch[0]] - plot[latch[1]])
    rises = crossings(time, plot[clock], vdd / 2)
    if rises.size == 0:
        raise ConversionError("the comparator clock never rose")
    fired = crossings(time, split, vdd / 2)
    found = []
    for index, rise in enumerate(rises):
        end = rises[index + 1] if index + 1 < rises.size else time[-1]
        if rise + wait > time[-1]:
            raise ConversionError(f"the run ends {wait * 1e9:g} ns after the decision at {rise * 1e6:.3f} us")
        inside = fired[(fired > rise) & (fired < end)]
        resolved = np.interp(rise + wait, time, split) > margin * vdd
        found.append((rise, inside[0] if inside.size else None, bool(resolved)))
    return found
