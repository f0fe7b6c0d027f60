# ----------------------------------------------------------------------------
# test_model.py: real-number model against known conversions
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from kabsar.conversion import code_centre, ideal_code  # noqa: E402
from model_char import (BITS, GAIN_STEP, LEAK_DV, CharacterisationError, convert, ideal_params,  # noqa: E402
                        parasitic_from_step, read_residues)

VREF, VCM = 1.0, 0.5
LSB = 2 * VREF / 1024
UNIT = ideal_params()["cap_p0"]
TEMP_K = ideal_params()["temp_k"]


def ideal(**changes):
    return ideal_params() | changes


def total(params, side):
    return params[f"parasitic_{side}"] + params[f"cap_{side}d"] + sum(params[f"cap_{side}{b}"] for b in range(BITS))


def oracle(params, difference, trim=0, step=10e-9, follow=None, residues=None):
    """SAR search on the charge equations, written apart from the model.

    The sample is taken at t = 0 (k = 8), bit b is tried from the rising edge
    of k = 19 - b, (11 - b) us, and decided half a cycle later. The leakage
    table charges each top plate in small steps of time. With follow the
    decisions are that code's bits, and residues collects the differential
    top-plate voltage at each decision."""
    vinp, vinn = VCM + difference / 2, VCM - difference / 2
    trip = params["vos_raw"] + trim * params["trim_step"] * params["temp_k"] / params["temp_char_k"]
    knots = np.array(LEAK_DV)
    currents = np.array([params[f"leak_i{index}"] for index in range(len(LEAK_DV))])
    charge = {side: params[f"injection_{side}"] for side in "pn"}

    def top(side, trial):
        vin = vinp if side == "p" else vinn
        if trial is None:
            return VCM + charge[side] / total(params, side)
        moved = 0.0
        for k in range(BITS):
            on = (trial >> k) & 1
            level = VREF * on if side == "p" else VREF * (1 - on)
            moved += params[f"cap_{side}{k}"] * (level - vin)
        moved += params[f"cap_{side}d"] * ((0.0 if side == "p" else VREF) - vin)
        return VCM + (moved + charge[side]) / total(params, side)

    def leak(trial, duration):
        for _ in range(round(duration / step)):
            for side in "pn":
                charge[side] += np.interp(top(side, trial) - VCM, knots, currents) * step

    code, trial = 0, None
    leak(trial, 2e-6)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        leak(trial, 0.5e-6)
        if residues is not None:
            residues.append(top("n", trial) - top("p", trial))
        if (top("n", trial) - top("p", trial) > trip) if follow is None else (follow >> bit) & 1:
            code = trial
        leak(trial, 0.5e-6)
    return code


def run(tmp_path, params, inputs, seed=1):
    return convert(tmp_path, params, seed, inputs, VREF, VCM)


# ---- Ideal converter
def test_ideal_codes(tmp_path):
    codes = [0, 1, 10, 255, 256, 511, 512, 513, 767, 1013, 1022, 1023]
    inputs = list(code_centre(codes, VREF)) + [-1.2, 1.2]
    found, trim = run(tmp_path, ideal(), inputs)
    assert found == codes + [0, 1023]
    assert trim == 0


def test_transitions(tmp_path):
    # a tenth of an LSB either side of the transitions into codes 512, 256 and 1
    edges = np.array([0.0, -VREF / 2, -VREF + LSB])
    inputs = np.concatenate([edges - 0.1 * LSB, edges + 0.1 * LSB])
    found, _ = run(tmp_path, ideal(), inputs)
    assert found == list(ideal_code(inputs, VREF))
    assert found == [511, 255, 0, 512, 256, 1]


# ---- Capacitor weights
def test_short_msb(tmp_path):
    params = ideal(cap_p9=496 * UNIT, cap_n9=496 * UNIT)
    inputs = code_centre([500, 505, 510, 515, 520, 525, 530], VREF)
    found, _ = run(tmp_path, params, inputs)
    assert found == [oracle(params, vd) for vd in inputs]
    assert found != list(ideal_code(inputs, VREF))


def test_unequal_sides(tmp_path):
    params = ideal(cap_p5=30 * UNIT, cap_n4=18 * UNIT, cap_n0=1.5 * UNIT, parasitic_n=0.5e-12)
    inputs = np.linspace(-0.97, 0.97, 23)
    found, _ = run(tmp_path, params, inputs)
    assert found == [oracle(params, vd) for vd in inputs]


# ---- Comparator offset and trim
@pytest.mark.parametrize("raw_mv, code", [(3.3, -4), (-5.15, 7), (0.35, 0), (-0.35, 0), (0.9, -1), (-0.9, 1), (30.0, -31), (-30.0, 31)])
def test_calibration(tmp_path, raw_mv, code):
    params = ideal(vos_raw=raw_mv * 1e-3)
    inputs = code_centre([100, 700], VREF)
    found, trim = run(tmp_path, params, inputs)
    assert trim == code
    residual = raw_mv * 1e-3 + trim * params["trim_step"]
    if abs(code) < 31:
        assert 0 <= residual / np.sign(raw_mv) < params["trim_step"]
    assert found == [oracle(params, vd, trim) for vd in inputs]


def test_trim_step_follows_temperature(tmp_path):
    # twice the absolute temperature doubles the step, so the search stops at half the code
    params = ideal(vos_raw=3.3e-3, temp_k=2 * TEMP_K)
    _, trim = run(tmp_path, params, [0.1])
    assert trim == -2


# ---- Injection and droop
def test_injection_sign(tmp_path):
    # 3 LSB of charge onto the N plate reads as an input 3 LSB higher
    params = ideal()
    params["injection_n"] = 3 * LSB * total(params, "n")
    found, _ = run(tmp_path, params, code_centre([300, 600], VREF))
    assert found == [303, 603]


def test_common_leakage_cancels(tmp_path):
    # the same current into both plates moves their common mode only
    params = ideal()
    params.update({f"leak_i{index}": 2e-8 for index in range(len(LEAK_DV))})
    inputs = code_centre([200, 450, 800], VREF)
    found, _ = run(tmp_path, params, inputs)
    assert found == [200, 450, 800]


@pytest.mark.parametrize("towards", [1, -1])
def test_droop(tmp_path, towards):
    # A conductance of 0.22 uS to vcm drains about 15 LSB from plates that the
    # first trials put far from vcm, so both ends move to mid-scale. A negative
    # one moves them out.
    params = ideal()
    params.update({f"leak_i{index}": -towards * 2.2e-7 * dv for index, dv in enumerate(LEAK_DV)})
    inputs = [-0.9, -0.3, 0.02, 0.3, 0.9]
    found, _ = run(tmp_path, params, inputs)
    expected = ideal_code(inputs, VREF)
    assert towards * (found[0] - expected[0]) > 8
    assert towards * (expected[-1] - found[-1]) > 8
    assert all(abs(code - reference) <= 1 for code, reference in zip(found, [oracle(params, vd) for vd in inputs]))


def test_droop_table_is_piecewise_linear(tmp_path):
    # current only far below vcm: the P plate of a positive input never gets there
    params = ideal(leak_i0=4e-7, leak_i1=0.0)
    inputs = [-0.9, 0.9]
    found, _ = run(tmp_path, params, inputs)
    assert all(abs(code - reference) <= 1 for code, reference in zip(found, [oracle(params, vd) for vd in inputs]))
    assert found != list(ideal_code(inputs, VREF))


# ---- Noise
def test_noise_spreads_a_transition(tmp_path):
    # half an LSB above mid-scale with 0.5 LSB rms: the MSB trial is right with probability Phi(1) = 0.841
    params = ideal(noise_rms=0.5 * LSB)
    inputs = [0.5 * LSB] * 400
    found, _ = run(tmp_path, params, inputs)
    above = np.mean(np.array(found) >= 512)
    assert 0.78 < above < 0.90
    again, _ = run(tmp_path, params, inputs)
    assert again == found
    other, _ = run(tmp_path, params, inputs, seed=2)
    assert other != found


def test_ktc_is_small(tmp_path):
    params = ideal(ktc=1)
    inputs = code_centre([128, 640], VREF)
    found, _ = run(tmp_path, params, inputs)
    assert found == [128, 640]


# ---- Garbled parameters
def test_missing_parameter(tmp_path):
    params = ideal()
    del params["cap_n3"]
    with pytest.raises(CharacterisationError):
        run(tmp_path, params, [0.0])


def test_unknown_parameter(tmp_path):
    params = ideal(cap_q3=UNIT)
    with pytest.raises(CharacterisationError):
        run(tmp_path, params, [0.0])


# ---- Following another run's decisions
def test_follow_gives_the_oracles_residues(tmp_path):
    params = ideal(injection_p=2e-15, injection_n=-1e-15,
                   **{f"leak_i{index}": current for index, current in enumerate([3e-9, 1e-9, 0.0, -0.5e-9, -2e-9])})
    inputs = [code_centre(1013, VREF), code_centre(10, VREF)]
    follow = [oracle(params, inputs[0]), oracle(params, inputs[1]) ^ 0x20]
    codes, _, residues = convert(tmp_path, params, 1, inputs, VREF, VCM, follow=follow)
    assert codes == follow
    expected = []
    for difference, code in zip(inputs, follow):
        oracle(params, difference, follow=code, residues=expected)
    trials = [volts for _, volts in residues][-20:]
    assert np.allclose(trials, expected, atol=2e-6)
    # the flipped bit of the second conversion moves the residues after it by its weight
    assert abs(trials[15] - oracle_free(params, inputs[1])[5]) > 0.9 * 32 * LSB * 0.95


def oracle_free(params, difference):
    found = []
    oracle(params, difference, residues=found)
    return found


def test_follow_stamps_each_decision_once(tmp_path):
    inputs = [code_centre(300, VREF), code_centre(700, VREF)]
    _, _, residues = convert(tmp_path, ideal(), 1, inputs, VREF, VCM, follow=[300, 700])
    times = [ns for ns, _ in residues]
    # six decisions of the calibration, then ten a conversion, one a microsecond
    assert len(times) == 6 + 20
    assert np.allclose(np.diff(times[6:16]), 1000.0)


def test_follow_needs_a_code_for_every_conversion(tmp_path):
    inputs = [code_centre(300, VREF), code_centre(700, VREF)]
    with pytest.raises(CharacterisationError):
        convert(tmp_path, ideal(), 1, inputs, VREF, VCM, follow=[300])


def test_garbled_residues_fail(tmp_path):
    path = tmp_path / "model.residues"
    path.write_text("27000.000 0.96\n28000.000 half\n")
    with pytest.raises(CharacterisationError):
        read_residues(path)
    path.write_text("")
    with pytest.raises(CharacterisationError):
        read_residues(path)


# ---- Large-signal parasitic
def test_parasitic_from_either_step():
    array = 10e-12
    for moved in (GAIN_STEP, -GAIN_STEP):
        assert parasitic_from_step(array, moved, moved * array / (array + 0.3e-12)) == pytest.approx(0.3e-12, rel=1e-9)


def test_parasitic_refuses_a_wrong_step():
    with pytest.raises(CharacterisationError):
        parasitic_from_step(10e-12, GAIN_STEP / 2, GAIN_STEP / 2 * 0.97)
    with pytest.raises(CharacterisationError):
        parasitic_from_step(10e-12, GAIN_STEP, -GAIN_STEP * 0.97)


# ---- Tri-level switching
def tri_oracle(params, difference):
    """Tri-level search on the charge equations: undecided plates, bit 0 and the dummy on vcm."""
    vinp, vinn = VCM + difference / 2, VCM - difference / 2
    code = 0

    def top(side, decided):
        vin = vinp if side == "p" else vinn
        moved = params[f"cap_{side}d"] * (VCM - vin) + params[f"cap_{side}0"] * (VCM - vin)
        for k in range(1, BITS):
            if k in decided:
                on = (code >> k) & 1
                level = VREF * on if side == "p" else VREF * (1 - on)
            else:
                level = VCM
            moved += params[f"cap_{side}{k}"] * (level - vin)
        return VCM + (moved + params[f"injection_{side}"]) / total(params, side)

    decided = set()
    for bit in range(BITS - 1, -1, -1):
        if top("n", decided) - top("p", decided) > params["vos_raw"]:
            code |= 1 << bit
        decided.add(bit)
    return code


def test_tri_level_ideal_codes_match_conventional(tmp_path):
    codes = [0, 1, 10, 255, 256, 511, 512, 513, 767, 1013, 1022, 1023]
    inputs = list(code_centre(codes, VREF))
    found, trim = convert(tmp_path, ideal(), 1, inputs, VREF, VCM, tri=True)
    assert found == codes
    assert trim == 0


def test_tri_level_weights(tmp_path):
    # a short MSB moves the transitions of the two modes differently
    params = ideal(cap_p9=496 * UNIT, cap_n9=496 * UNIT, cap_p8=250 * UNIT, cap_n8=262 * UNIT)
    inputs = np.linspace(-0.9, 0.9, 19)
    found, _ = convert(tmp_path, params, 1, inputs, VREF, VCM, tri=True)
    assert found == [tri_oracle(params, vd) for vd in inputs]
    conventional, _ = convert(tmp_path, params, 1, inputs, VREF, VCM)
    assert found != conventional
