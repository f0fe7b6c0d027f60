# ----------------------------------------------------------------------------
# test_spectrum.py: SNDR and SFDR of synthesised coherent records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar.spectrum import SpectrumError, analyse, bin_powers

LENGTH     = 4096
CYCLES     = 401
AMPLITUDE  = 450.0    # codes
PHASE      = 0.7      # rad
TOLERANCE  = 0.01     # dB, the synthesised figures are exact
TIME = np.arange(LENGTH)


def tone(cycles, amplitude=AMPLITUDE, phase=PHASE):
    return amplitude * np.sin(2 * np.pi * cycles * TIME / LENGTH + phase)


def folded(order, cycles=CYCLES):
    """Bin on which a harmonic lands after aliasing."""
    place = order * cycles % LENGTH
    return min(place, LENGTH - place)


def noise(rms, bins=(CYCLES,), seed=7):
    """Gaussian noise of exact RMS with no mean and no part in the given bins."""
    values = np.random.default_rng(seed).standard_normal(LENGTH)
    values -= values.mean()
    for place in bins:
        for basis in (np.cos(2 * np.pi * place * TIME / LENGTH), np.sin(2 * np.pi * place * TIME / LENGTH)):
            if basis @ basis > 1e-6:
                values -= basis * (values @ basis) / (basis @ basis)
    return values * rms / np.sqrt(np.mean(values ** 2))


def rms_for(sndr_db, amplitude=AMPLITUDE):
    return amplitude / np.sqrt(2) * 10 ** (-sndr_db / 20)


# ---- Known noise
@pytest.mark.parametrize("sndr_db", [40.0, 56.0, 62.0, 75.0])
def test_known_sndr(sndr_db):
    found = analyse(tone(CYCLES) + noise(rms_for(sndr_db)), CYCLES)
    assert found.sndr_db == pytest.approx(sndr_db, abs=TOLERANCE)
    assert found.enob == pytest.approx((sndr_db - 1.76) / 6.02, abs=TOLERANCE / 6.02)
    assert found.signal_dbfs == pytest.approx(20 * np.log10(AMPLITUDE / 512), abs=TOLERANCE)
    assert found.fundamental == CYCLES


def test_full_scale_parameter():
    record = tone(CYCLES, amplitude=256) + noise(rms_for(60, 256))
    assert analyse(record, CYCLES).signal_dbfs == pytest.approx(-6.0206, abs=TOLERANCE)
    assert analyse(record, CYCLES, full_scale=256).signal_dbfs == pytest.approx(0.0, abs=TOLERANCE)


def test_bin_powers_keep_the_mean_square():
    record = tone(CYCLES) + noise(rms_for(50)) + 3.0
    assert bin_powers(record).sum() == pytest.approx(np.mean(record ** 2), rel=1e-12)
    assert bin_powers(record)[CYCLES] == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-12)


# ---- Harmonics and spurs
@pytest.mark.parametrize("order", [3, 7])
def test_harmonic_counts_as_distortion(order):
    place = folded(order)
    harmonic = AMPLITUDE * 10 ** (-50 / 20)
    rms = rms_for(70)
    record = tone(CYCLES) + tone(order * CYCLES, harmonic, 0.2) + noise(rms, (CYCLES, place))
    found = analyse(record, CYCLES)
    assert found.sndr_db == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 2 / (harmonic ** 2 / 2 + rms ** 2)),
                                          abs=TOLERANCE)
    assert found.sndr_db < 50
    assert found.sfdr_db == pytest.approx(50.0, abs=TOLERANCE)


@pytest.mark.parametrize("levels", [(-55.0, -62.0), (-62.0, -55.0)])
def test_sfdr_takes_the_largest_spur(levels):
    spurs = (100, 1203)
    record = tone(CYCLES) + noise(rms_for(80), (CYCLES,) + spurs)
    for place, level in zip(spurs, levels):
        record += tone(place, AMPLITUDE * 10 ** (level / 20), 1.3)
    assert analyse(record, CYCLES).sfdr_db == pytest.approx(55.0, abs=TOLERANCE)


def test_nyquist_bin_counts_as_noise():
    rms = rms_for(60)
    record = tone(CYCLES) + noise(rms, (CYCLES, LENGTH // 2)) + rms * (-1.0) ** TIME
    found = analyse(record, CYCLES)
    assert found.sndr_db == pytest.approx(60 - 10 * np.log10(2), abs=TOLERANCE)
    assert found.sfdr_db == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 2 / rms ** 2), abs=TOLERANCE)


# ---- DC
@pytest.mark.parametrize("dc", [511.5, -3000.0, 1e4])
def test_dc_changes_nothing(dc):
    record = tone(CYCLES) + noise(rms_for(62))
    plain, shifted = analyse(record, CYCLES), analyse(record + dc, CYCLES)
    assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=1e-6)
    assert shifted.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-6)
    assert shifted.signal_dbfs == pytest.approx(plain.signal_dbfs, abs=1e-6)


# ---- Ideal quantiser
# The quantisation error of a coherent record repeats with the sine, so its power departs from
# 1/12 LSB^2 by a few hundredths of a dB depending on phase and offset (-0.03 to +0.05 dB over 800
# cases). The 0.1 dB tolerance covers that spread.
@pytest.mark.parametrize("phase, offset", [(0.0, 0.0), (0.3, 0.13), (1.1, 0.37), (2.0, 0.5)])
def test_ideal_quantiser(phase, offset):
    amplitude = 512 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(512 + offset + tone(CYCLES, amplitude, phase)), 0, 1023).astype(int)
    found = analyse(codes, CYCLES)
    expected = 10 * np.log10(amplitude ** 2 / 2 * 12)
    assert expected == pytest.approx(60.97, abs=0.01)
    assert found.sndr_db == pytest.approx(expected, abs=0.1)
    assert found.signal_dbfs == pytest.approx(-1.0, abs=0.01)
    assert found.enob == pytest.approx(9.84, abs=0.02)


# ---- Coherence
@pytest.mark.parametrize("cycles", [401.3, 400.7, 401.01])
def test_leaking_record_raises(cycles):
    with pytest.raises(SpectrumError, match="leaks"):
        analyse(tone(cycles) + noise(rms_for(56)), CYCLES)


@pytest.mark.parametrize("cycles", [401.5, 400.5])
def test_half_cycle_record_raises(cycles):
    with pytest.raises(SpectrumError):
        analyse(tone(cycles) + noise(rms_for(56)), CYCLES)


@pytest.mark.parametrize("cycles", [400, 2, 1024])
def test_cycles_sharing_a_factor_raise(cycles):
    with pytest.raises(SpectrumError, match="factor"):
        analyse(tone(cycles) + noise(rms_for(56), (cycles,)), cycles)


@pytest.mark.parametrize("cycles", [402, 403, 399, 1203])
def test_wrong_cycles_raise(cycles):
    with pytest.raises(SpectrumError):
        analyse(tone(CYCLES) + noise(rms_for(56)), cycles)


@pytest.mark.parametrize("cycles", [0, -401, 2048, 2049, 401.0, "401", None])
def test_cycles_out_of_range_raise(cycles):
    with pytest.raises(SpectrumError):
        analyse(tone(CYCLES) + noise(rms_for(56)), cycles)


@pytest.mark.parametrize("offset", [-3, -2, -1, 1, 2, 3])
def test_neighbour_spur_raises(offset):
    record = tone(CYCLES) + noise(rms_for(60)) + tone(CYCLES + offset, rms_for(60) * 0.3, 0.4)
    with pytest.raises(SpectrumError, match="leaks"):
        analyse(record, CYCLES)


@pytest.mark.parametrize("offset", [-4, 4])
def test_spur_beyond_the_neighbours_is_distortion(offset):
    spur = rms_for(60) * 0.3
    record = tone(CYCLES) + noise(rms_for(60), (CYCLES, CYCLES + offset)) + tone(CYCLES + offset, spur, 0.4)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / (rms_for(60) ** 2 + spur ** 2 / 2))
    assert analyse(record, CYCLES).sndr_db == pytest.approx(expected, abs=TOLERANCE)


def test_first_cycle_ignores_dc_as_neighbour():
    record = tone(1) + noise(rms_for(60), (1,)) + 100.0
    assert analyse(record, 1).sndr_db == pytest.approx(60.0, abs=TOLERANCE)


# ---- Garbled records
GOOD = tone(CYCLES) + noise(rms_for(56))


@pytest.mark.parametrize("record", [
    [],
    np.where(TIME == 100, np.nan, GOOD),
    np.where(TIME == 100, np.inf, GOOD),
    GOOD[:-1],
    GOOD[:3000],
    GOOD[:128],
    GOOD.reshape(64, 64),
    ["a"] * LENGTH,
    [str(value) for value in GOOD],
    None,
    np.zeros(LENGTH),
])
def test_garbled_record_raises(record):
    with pytest.raises(SpectrumError):
        analyse(record, CYCLES)


@pytest.mark.parametrize("full_scale", [0, -512, np.nan, "512"])
def test_bad_full_scale_raises(full_scale):
    with pytest.raises(SpectrumError):
        analyse(GOOD, CYCLES, full_scale=full_scale)
