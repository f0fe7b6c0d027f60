# ----------------------------------------------------------------------------
# test_linearity.py: DNL and INL of synthetic transfers by code density
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar.linearity import LinearityError, code_density, histogram, sine_density, weight_linearity

DENSITY   = 40.7      # ramp samples per LSB
LENGTH    = 2 ** 18   # sine samples
CYCLES    = 4099
AMPLITUDE = 540.0     # LSB, overdrives both ends
INNER = np.arange(1, 1023)

# Every ramp count is within one sample of the exact width, and so is every cumulative count,
# so DNL and INL come within 1/DENSITY LSB. The sine counts near mid-scale are the smallest, at
# LENGTH/(pi AMPLITUDE), and each may miss by one sample on the rising and on the falling half.
RAMP_TOLERANCE = 1 / DENSITY
SINE_TOLERANCE = 2 * np.pi * AMPLITUDE / LENGTH


def transfer(widths):
    """Transitions 1 to 1023 of a converter with the given widths of codes 1 to 1022."""
    return 1 + np.concatenate(([0.0], np.cumsum(widths)))


def ramp(transitions, phase=0.3):
    levels = np.arange(-20, 1044, 1 / DENSITY) + phase / DENSITY
    return np.searchsorted(transitions, levels, side="right")


def sine(transitions, amplitude=AMPLITUDE, offset=0.0):
    time = np.arange(LENGTH)
    levels = 512 + offset + amplitude * np.sin(2 * np.pi * CYCLES * time / LENGTH + 0.4)
    return np.searchsorted(transitions, levels, side="right")


def measure(method, transitions):
    if method == "ramp":
        return code_density(ramp(transitions)), RAMP_TOLERANCE
    return sine_density(sine(transitions)), SINE_TOLERANCE


IDEAL = transfer(np.ones(1022))
METHODS = ["ramp", "sine"]


# ---- Ideal quantiser
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.77])
def test_ideal_ramp(phase):
    found = code_density(ramp(IDEAL, phase))
    assert np.array_equal(found.codes, INNER)
    assert np.max(np.abs(found.dnl)) < RAMP_TOLERANCE
    assert np.max(np.abs(found.inl)) < RAMP_TOLERANCE
    assert found.worst_dnl < RAMP_TOLERANCE and found.worst_inl < RAMP_TOLERANCE
    assert found.missing == []


@pytest.mark.parametrize("amplitude, offset", [(540.0, 0.0), (540.0, 3.3), (560.0, -7.1)])
def test_ideal_sine(amplitude, offset):
    found = sine_density(sine(IDEAL, amplitude, offset))
    tolerance = 2 * np.pi * amplitude / LENGTH
    assert np.max(np.abs(found.dnl)) < tolerance
    assert np.max(np.abs(found.inl)) < tolerance
    assert found.missing == []
    assert found.amplitude == pytest.approx(amplitude, abs=0.01)
    assert found.offset == pytest.approx(offset, abs=0.01)


def test_ramp_carries_no_sine_fit():
    found = code_density(ramp(IDEAL))
    assert found.amplitude is None and found.offset is None


def test_whole_float_codes_are_accepted():
    codes = ramp(IDEAL)
    assert np.array_equal(code_density(codes.astype(float)).dnl, code_density(codes).dnl)


# ---- Wide and missing codes
@pytest.mark.parametrize("method", METHODS)
def test_wide_code_and_missing_neighbour(method):
    widths = np.ones(1022)
    widths[300 - 1], widths[301 - 1] = 2.0, 0.0
    found, tolerance = measure(method, transfer(widths))
    expected = np.zeros(1022)
    expected[300 - 1], expected[301 - 1] = 1.0, -1.0
    assert np.max(np.abs(found.dnl - expected)) < tolerance
    assert found.dnl[301 - 1] == -1.0
    assert found.missing == [301]
    assert found.worst_dnl == pytest.approx(1.0, abs=tolerance)
    assert found.worst_dnl_code in (300, 301)
    assert found.inl[300 - 1] == pytest.approx(1.0, abs=tolerance)
    assert found.worst_inl_code == 300


@pytest.mark.parametrize("method", METHODS)
def test_only_empty_codes_are_missing(method):
    widths = np.ones(1022)
    for code in (40, 512, 1000):
        widths[code - 1], widths[code] = 0.0, 2.0
    widths[700 - 1], widths[700] = 0.05, 1.95
    found, tolerance = measure(method, transfer(widths))
    assert found.missing == [40, 512, 1000]
    assert found.dnl[700 - 1] == pytest.approx(-0.95, abs=tolerance)


# ---- INL bow
@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("height", [1.5, -0.8])
def test_inl_bow(method, height):
    levels = np.arange(1, 1024, dtype=float)
    bow = height * 4 * (levels - 1) * (1023 - levels) / 1022 ** 2
    found, tolerance = measure(method, levels + bow)
    assert np.max(np.abs(found.inl - bow[1:])) < tolerance
    assert found.worst_inl == pytest.approx(abs(height), abs=tolerance)
    # The bow is flat near its peak, so the worst code is only known to lie where the bow is highest.
    assert abs(bow[found.worst_inl_code] - height) < 2 * tolerance
    assert np.sign(found.inl[found.worst_inl_code - 1]) == np.sign(height)


# ---- Worst values
# Each case holds two unequal errors, the larger one first or last and of either sign.
CASES = [(200, 0.3, 700, -0.6, 700), (200, -0.6, 700, 0.3, 200),
         (200, 0.6, 700, -0.3, 200), (200, -0.3, 700, 0.6, 700)]


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("first, first_error, second, second_error, worst", CASES)
def test_worst_dnl(method, first, first_error, second, second_error, worst):
    widths = np.ones(1022)
    widths[first - 1] += first_error
    widths[second - 1] += second_error
    found, tolerance = measure(method, transfer(widths))
    assert found.worst_dnl_code == worst
    assert found.worst_dnl == pytest.approx(0.6, abs=tolerance + 0.001)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("first, first_error, second, second_error, worst", CASES)
def test_worst_inl(method, first, first_error, second, second_error, worst):
    widths = np.ones(1022)
    for code, error in ((first, first_error), (second, second_error)):
        widths[code - 1] += error
        widths[code] -= error
    found, tolerance = measure(method, transfer(widths))
    assert found.worst_inl_code == worst
    assert found.worst_inl == pytest.approx(0.6, abs=tolerance)


# ---- Garbled records
GOOD = ramp(IDEAL)


@pytest.mark.parametrize("record", [
    [],
    np.where(np.arange(GOOD.size) == 5000, np.nan, GOOD.astype(float)),
    np.append(GOOD, -1),
    np.append(GOOD, 1024),
    np.append(GOOD.astype(float), 10.5),
    GOOD[GOOD > 0],
    GOOD[GOOD < 1023],
    GOOD[::11],
    GOOD[: 1024 * 40].reshape(1024, 40),
    ["a"] * GOOD.size,
    GOOD > 512,
    None,
])
@pytest.mark.parametrize("method", [code_density, sine_density])
def test_garbled_record_raises(method, record):
    with pytest.raises(LinearityError):
        method(record)


def test_small_sine_raises():
    with pytest.raises(LinearityError, match="overdrive"):
        sine_density(sine(IDEAL, amplitude=500.0))


def test_histogram_counts_every_code():
    codes = np.concatenate((np.tile(np.arange(1024), 4), np.full(1024, 7)))
    counts = histogram(codes)
    assert counts.size == 1024 and counts[7] == 1028 and counts[8] == 4


# ---- Bit weights
def test_ideal_weights_have_no_dnl():
    found = weight_linearity(2.0 ** np.arange(10))
    assert found.worst_dnl == pytest.approx(0, abs=1e-12)
    assert found.worst_inl == pytest.approx(0, abs=1e-12)


def test_short_msb_misses_the_middle_code():
    weights = 2.0 ** np.arange(10)
    weights[9] = 511
    found = weight_linearity(weights)
    assert found.worst_dnl_code == 511
    assert found.dnl[510] == pytest.approx(-1, abs=0.01)
    assert found.missing == [511]


def test_long_bit_widens_its_transition():
    weights = 2.0 ** np.arange(10)
    weights[5] = 32.25
    found = weight_linearity(weights)
    assert found.worst_dnl == pytest.approx(0.25, abs=0.01)
    assert found.worst_dnl_code % 32 == 31


def test_weights_must_be_ten_positive_numbers():
    with pytest.raises(LinearityError):
        weight_linearity([1, 2, 4])
    with pytest.raises(LinearityError):
        weight_linearity([1, 2, 4, 8, 16, 32, 64, 128, 256, -512])
