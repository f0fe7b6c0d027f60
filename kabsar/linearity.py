# ----------------------------------------------------------------------------
# linearity.py: DNL and INL by code density
# ----------------------------------------------------------------------------

from math import cos, pi
from typing import NamedTuple

import numpy as np

from kabsar.records import numeric_record

BITS         = 10
MIN_DENSITY  = 4      # mean samples per inner code


class LinearityError(ValueError):
    pass


class Linearity(NamedTuple):
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    missing: list
    amplitude: float = None
    offset: float = None


# ---- Histogram
def histogram(codes, bits=BITS):
    """Count of every code 0 to 2**bits-1 in a record that overdrives both ends of the range."""
    record = numeric_record(codes, LinearityError)
    if np.any(record != np.round(record)):
        raise LinearityError("the record holds a code that is not a whole number")

    top = 2 ** bits - 1
    if record.min() < 0 or record.max() > top:
        raise LinearityError(f"the record holds codes from {record.min():g} to {record.max():g}, outside 0 to {top}")
    counts = np.bincount(record.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise LinearityError(f"the record does not reach both code 0 and code {top}, so the input does not "
                             "overdrive the range")
    density = counts[1:top].mean()
    if density < MIN_DENSITY:
        raise LinearityError(f"the record holds {density:.3g} samples per code, fewer than {MIN_DENSITY}")
    return counts


# ---- Figures
def _figures(widths, **fit):
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)
    codes = np.arange(1, widths.size + 1)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Linearity(codes=codes, dnl=dnl, inl=inl,
                     worst_dnl=float(abs(dnl[worst_dnl])), worst_dnl_code=int(codes[worst_dnl]),
                     worst_inl=float(abs(inl[worst_inl])), worst_inl_code=int(codes[worst_inl]),
                     missing=[int(code) for code in codes[widths == 0]], **fit)


def code_density(codes, bits=BITS):
    """DNL and INL in LSB of the inner codes 1 to 2**bits-2 from a ramp record.

    The ramp must run past both ends of the range with uniform density. INL is end-point, and
    inl[k] is the error of the upper transition of code k against the line through the first and
    last transitions."""
    counts = histogram(codes, bits)
    return _figures(counts[1:-1].astype(float))


def sine_density(codes, bits=BITS):
    """DNL and INL in LSB of the inner codes from a sine record that overdrives both ends.

    The transitions follow the arcsine density of IEEE Std 1241 (sine-wave histogram test), with
    the amplitude and offset (LSB, offset from mid-scale) taken from the end-code counts. The
    record must sample the phase of the sine evenly, as a coherent record with cycles prime to its
    length does. DNL, INL and missing codes are defined as in code_density."""
    counts = histogram(codes, bits)
    total, top = counts.sum(), counts.size - 1

    # Amplitude and centre put the first transition at 1 LSB and the last at top LSB, which is the
    # end-point line, so the widths come out in LSB.
    low, high = cos(pi * counts[0] / total), cos(pi * counts[top] / total)
    amplitude = (top - 1) / (low + high)
    centre = 1 + amplitude * low
    transitions = centre - amplitude * np.cos(pi * np.cumsum(counts[:-1]) / total)
    return _figures(np.diff(transitions), amplitude=amplitude, offset=centre - 2 ** (bits - 1))


# ---- Bit weights
def weight_linearity(weights, bits=BITS):
    """DNL and INL in LSB of the inner codes of a binary DAC whose bit i weighs weights[i], LSB first.

    The transition into code n lies at the DAC's level for n, the sum of the weights of its set
    bits, so each inner code's width is the step between two neighbouring levels."""
    weights = np.asarray(weights, float)
    if weights.shape != (bits,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise LinearityError(f"{bits} positive bit weights are needed, not {weights.tolist()}")
    codes = np.arange(2 ** bits)
    levels = ((codes[:, None] >> np.arange(bits)) & 1) @ weights
    return _figures(np.diff(levels[1:]))
