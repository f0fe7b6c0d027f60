# ----------------------------------------------------------------------------
# offset.py: comparator trip point from recorded decisions
# ----------------------------------------------------------------------------

import numpy as np


class OffsetError(ValueError):
    pass


class PolarityError(OffsetError):
    pass


# ---- Bisection
def bisect_step(value, step, decision):
    """Next input of the search: a decision of 1 puts the trip point below value."""
    if decision not in (0, 1):
        raise OffsetError(f"decision {decision!r} is neither 0 nor 1")
    return value - step if decision else value + step


def bisection_inputs(decisions, anchor, first_step):
    """Inputs that the search applies for the given decisions: +anchor, -anchor, then bisection from 0."""
    inputs = [anchor, -anchor]
    value, step = 0.0, first_step
    for index, decision in enumerate(decisions[2:]):
        inputs.append(value)
        if index < len(decisions) - 3:
            value = bisect_step(value, step, decision)
            step /= 2
    return inputs[:len(decisions)]


# ---- Record
def _crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_rises(time, clock, vdd, start=0.0, stop=np.inf):
    """Times at which the clock rises through vdd/2 in [start, stop)."""
    rises = _crossings(np.asarray(time, dtype=float), np.asarray(clock, dtype=float), vdd / 2, True)
    return rises[(rises >= start) & (rises < stop)]


def record_from_waveforms(time, clock, q, vdiff, vdd, start=0.0, stop=np.inf, lead=1e-9):
    """(input, decision) of each evaluation whose clock rises in [start, stop).

    The input is vdiff a little before the clock rises, the decision is q where
    the clock falls again, since the SR latch holds q through reset.
    """
    arrays = [np.asarray(a, dtype=float) for a in (time, clock, q, vdiff)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise OffsetError("waveforms are missing or of unequal length")
    time, clock, q, vdiff = arrays
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise OffsetError("waveforms hold values that are not finite")
    if np.any(np.diff(time) < 0):
        raise OffsetError("time does not increase")

    level = vdd / 2
    rises = _crossings(time, clock, level, True)
    falls = _crossings(time, clock, level, False)
    rises = rises[(rises >= start) & (rises < stop)]
    record = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise OffsetError(f"the evaluation at {rise * 1e6:.4f} us never ends")
        value = np.interp(rise - lead, time, vdiff)
        decision = int(np.interp(later[0], time, q) > level)
        record.append((value, decision))
    return record


# ---- Trip point
def trip_point(record, resolution):
    """Midpoint of the tightest bracket of the record, checked for polarity and monotony."""
    if record is None or len(record) == 0:
        raise OffsetError("the record holds no decision")
    try:
        inputs = np.array([float(value) for value, _ in record])
        decisions = [decision for _, decision in record]
    except (TypeError, ValueError):
        raise OffsetError("the record is garbled") from None
    if not np.all(np.isfinite(inputs)):
        raise OffsetError("the record holds an input that is not finite")
    if any(decision not in (0, 1) for decision in decisions):
        raise OffsetError("the record holds a decision that is neither 0 nor 1")

    decisions = np.array(decisions)
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise OffsetError("the trip point is not bracketed: every decision is the same")
    if zeros.max() >= ones.min():
        if ones.max() < zeros.min():
            raise PolarityError("decisions fall as the input rises: the comparator polarity is swapped")
        raise OffsetError("decisions do not rise monotonically with the input")

    width = ones.min() - zeros.max()
    if width > resolution:
        raise OffsetError(f"the bracket is {width:.4g} wide, more than {resolution:.4g}")
    return 0.5 * (ones.min() + zeros.max())
