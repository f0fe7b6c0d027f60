# ----------------------------------------------------------------------------
# spectrum.py: SNDR and SFDR of a coherent sine record
# ----------------------------------------------------------------------------

import operator
from math import gcd, isfinite, log10
from numbers import Real
from typing import NamedTuple

import numpy as np

from kabsar.records import numeric_record

FULL_SCALE  = 512     # sine amplitude of 0 dBFS, codes
MIN_LENGTH  = 256     # samples
NEIGHBOURS  = 3       # bins each side of the fundamental checked for leakage
LEAK_LIMIT  = 10      # neighbour power over mean noise-bin power


class SpectrumError(ValueError):
    pass


class Figures(NamedTuple):
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    fundamental: int


# ---- Record
def _record(codes):
    record = numeric_record(codes, SpectrumError)
    if record.size & (record.size - 1):
        raise SpectrumError(f"the record length {record.size} is not a power of two")
    if record.size < MIN_LENGTH:
        raise SpectrumError(f"the record holds {record.size} samples, fewer than {MIN_LENGTH}")
    return record.astype(float)


def bin_powers(codes):
    """Mean-square power of bins 0 to N/2 in codes squared, rectangular window.

    Bins 1 to N/2-1 are doubled for their negative-frequency image, so the bins sum to the
    mean square of the record."""
    record = _record(codes)
    power = np.abs(np.fft.rfft(record)) ** 2 / record.size ** 2
    power[1:-1] *= 2
    return power


# ---- Figures
def analyse(codes, cycles, full_scale=FULL_SCALE):
    """SNDR, SFDR, ENOB, signal level and fundamental bin of a coherent sine record.

    The fundamental is bin `cycles` alone. Every other bin from 1 to N/2, harmonics included,
    counts as noise and distortion, and DC is left out."""
    power = bin_powers(codes)
    half = power.size - 1
    try:
        cycles = operator.index(cycles)
    except TypeError:
        raise SpectrumError(f"cycles {cycles!r} is not an integer") from None
    if not 1 <= cycles < half:
        raise SpectrumError(f"cycles {cycles} lies outside 1 to {half - 1}")
    if gcd(cycles, 2 * half) != 1:
        raise SpectrumError(f"cycles {cycles} shares a factor with the length {2 * half}, "
                            "so the record repeats the same few phases")
    if not (isinstance(full_scale, Real) and isfinite(full_scale) and full_scale > 0):
        raise SpectrumError(f"full scale {full_scale!r} is not a positive number")

    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise SpectrumError(f"the largest bin is {largest}, not the fundamental at {cycles}")
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if rest.sum() == 0:
        raise SpectrumError("the record holds no noise, so its SNDR is unbounded")

    # The power of a noise-only bin is exponential, so it exceeds ten times the mean with
    # probability exp(-10) and six neighbours refuse a good record about once in 3700. At 60 dB a
    # frequency error of 1e-4 cycle already leaks past the limit.
    neighbours = [cycles + offset for offset in range(-NEIGHBOURS, NEIGHBOURS + 1)
                  if offset and 1 <= cycles + offset <= half]
    leak = power[neighbours].max() / rest.mean()
    if leak > LEAK_LIMIT:
        raise SpectrumError(f"the fundamental leaks: a neighbour bin holds {leak:.3g} times the mean "
                            "noise-bin power, so the record is not coherent")

    sndr = 10 * log10(signal / rest.sum())
    return Figures(sndr_db=sndr,
                   sfdr_db=10 * log10(signal / rest.max()),
                   enob=(sndr - 1.76) / 6.02,
                   signal_dbfs=10 * log10(signal / (full_scale ** 2 / 2)),
                   fundamental=cycles)
