# ----------------------------------------------------------------------------
# test_offset.py: trip-point extraction against synthetic comparators
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar.offset import (OffsetError, PolarityError, bisect_step, bisection_inputs, clock_rises,
                           record_from_waveforms, trip_point)

LSB = 1 / 64
ANCHOR = 2047 * LSB
FIRST_STEP = 1024 * LSB
VDD = 1.2
PERIOD = 200e-9


def search(offset, swapped=False):
    """Decisions of a noiseless comparator under the bench's bisection, in mV."""
    def decide(value):
        decision = int(value > offset)
        return 1 - decision if swapped else decision

    record = [(ANCHOR, decide(ANCHOR)), (-ANCHOR, decide(-ANCHOR))]
    value, step = 0.0, FIRST_STEP
    for _ in range(12):
        decision = decide(value)
        record.append((value, decision))
        value, step = bisect_step(value, step, decision), step / 2
    return record


def waveforms(record, points=400):
    """Clock, q and input of the record, one evaluation a period, q held through reset."""
    time = np.linspace(0, (len(record) + 1) * PERIOD, (len(record) + 1) * points, endpoint=False)
    phase = (time % PERIOD) / PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(record))
    clock = np.where((phase > 0.5) & (index < len(record)), VDD, 0.0)
    vdiff = np.array([record[min(k, len(record) - 1)][0] for k in index])
    q = np.zeros_like(time)
    level = 0.0
    for k in range(len(time)):
        if index[k] < len(record) and phase[k] > 0.6:
            level = VDD * record[index[k]][1]
        q[k] = level
    return time, clock, q, vdiff


# ---- Known offset
@pytest.mark.parametrize("offset", [3.217, -0.861, 0.004, -14.52])
def test_known_offset(offset):
    assert abs(trip_point(search(offset), 0.05) - offset) < 0.05


@pytest.mark.parametrize("offset", [1.93, -7.41])
def test_known_offset_from_waveforms(offset):
    record = search(offset)
    found = record_from_waveforms(*waveforms(record), VDD)
    assert [d for _, d in found] == [d for _, d in record]
    assert np.allclose([v for v, _ in found], [v for v, _ in record])
    assert abs(trip_point(found, 0.05) - offset) < 0.05


def test_factor_of_two_is_caught():
    # a trip point read at half or twice the offset must miss the tolerance
    found = trip_point(search(2.4), 0.05)
    assert abs(found - 1.2) > 0.05 and abs(found - 4.8) > 0.05


def test_bisection_inputs_follow_the_decisions():
    record = search(-5.55)
    assert np.allclose(bisection_inputs([d for _, d in record], ANCHOR, FIRST_STEP), [v for v, _ in record])


def test_clock_rises():
    time, clock, _, _ = waveforms(search(0.5))
    rises = clock_rises(time, clock, VDD)
    assert len(rises) == 14
    assert np.allclose(np.diff(rises), PERIOD, rtol=1e-2)


# ---- Polarity
def test_swapped_polarity_raises():
    with pytest.raises(PolarityError):
        trip_point(search(2.0, swapped=True), 0.05)


def test_swapped_polarity_from_waveforms_raises():
    record = search(-3.0, swapped=True)
    with pytest.raises(PolarityError):
        trip_point(record_from_waveforms(*waveforms(record), VDD), 0.05)


def test_non_monotonic_record_raises():
    record = [(-1.0, 0), (0.0, 1), (1.0, 0), (2.0, 1)]
    with pytest.raises(OffsetError):
        trip_point(record, 10)


# ---- Missing or garbled records
@pytest.mark.parametrize("record", [None, [], [(1.0, 1)], [(1.0, 1), (2.0, 1)]])
def test_missing_record_raises(record):
    with pytest.raises(OffsetError):
        trip_point(record, 0.05)


@pytest.mark.parametrize("record", [[(1.0, 1), (float("nan"), 0)], [(1.0, 2), (0.0, 0)],
                                    [("x", 1), (0.0, 0)], [(1.0,), (0.0, 0)]])
def test_garbled_record_raises(record):
    with pytest.raises(OffsetError):
        trip_point(record, 0.05)


def test_wide_bracket_raises():
    with pytest.raises(OffsetError):
        trip_point([(-1.0, 0), (1.0, 1)], 0.05)


def test_garbled_waveforms_raise():
    time, clock, q, vdiff = waveforms(search(1.0))
    with pytest.raises(OffsetError):
        record_from_waveforms(time[:-5], clock, q, vdiff, VDD)
    q[10] = np.nan
    with pytest.raises(OffsetError):
        record_from_waveforms(time, clock, q, vdiff, VDD)


def test_unfinished_evaluation_raises():
    time, clock, q, vdiff = waveforms(search(1.0))
    clock[-50:] = VDD
    with pytest.raises(OffsetError):
        record_from_waveforms(time, clock, q, vdiff, VDD)


def test_bad_decision_in_step_raises():
    with pytest.raises(OffsetError):
        bisect_step(0.0, 1.0, 3)
