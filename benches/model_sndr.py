#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sndr.py: SNDR of the model, characterised at the run's corner
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabsar import deckrun  # noqa: E402
from kabsar.spectrum import SpectrumError, analyse  # noqa: E402
from model_char import BITS, CharacterisationError, characterise, convert  # noqa: E402

SAMPLES = 4096
CYCLES = 401
LEVEL_DBFS = -1.0
PHASE = 0.3

# Noise draws of the model are seeded apart from the circuit's mismatch seed.
NOISE_SEED_BASE = 7919


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM"):
        if not os.environ.get(key):
            sys.exit(f"model_sndr: {key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref, vcm = (float(os.environ[key]) for key in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # ---- Block runs
    try:
        params = characterise(folder, header, netlist, vdd, vcm, temp_c, with_noise=True)
    except CharacterisationError as error:
        sys.exit(f"model_sndr: {error}")

    # ---- Sine on the model, in both modes with the same noise draws
    amplitude = vref * 10 ** (LEVEL_DBFS / 20)
    index = np.arange(SAMPLES)
    inputs = amplitude * np.sin(2 * np.pi * CYCLES * index / SAMPLES + PHASE)
    try:
        codes, trim = convert(folder, params, NOISE_SEED_BASE + seed, inputs, vref, vcm)
        codes_tri, trim_tri = convert(folder, params, NOISE_SEED_BASE + seed, inputs, vref, vcm, name="model_tri",
                                      tri=True)
    except CharacterisationError as error:
        sys.exit(f"model_sndr: {error}")

    # ---- Figures
    try:
        figures = analyse(np.array(codes), CYCLES)
        figures_tri = analyse(np.array(codes_tri), CYCLES)
    except SpectrumError as error:
        sys.exit(f"model_sndr: {error}")
    # the MSB against the array's mean unit, so bit 0's own draw does not enter
    units = {side: (params[f"cap_{side}d"] + sum(params[f"cap_{side}{b}"] for b in range(BITS))) / 2 ** BITS
             for side in "pn"}
    print(f"vos_raw_mv = {params['vos_raw'] * 1e3:.4f}")
    print(f"trim_step_mv = {params['trim_step'] * 1e3:.4f}")
    print(f"noise_mv = {params['noise_rms'] * 1e3:.4f}")
    print(f"trim_code = {trim}")
    for side in "pn":
        print(f"msb_units_{side} = {params[f'cap_{side}{BITS - 1}'] / units[side]:.4f}")
    print(f"unit_ff = {units['p'] * 1e15:.4f}")
    print(f"injection_mv = {(params['injection_n'] - params['injection_p']) / sum(params[f'cap_p{b}'] for b in range(BITS)) * 1e3:.4f}")
    print(f"retried_decks = {deckrun.retried(folder)}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"trim_code_tri = {trim_tri}")
    print(f"code_min_tri = {min(codes_tri)}")
    print(f"code_max_tri = {max(codes_tri)}")
    print(f"sndr_tri_db = {figures_tri.sndr_db:.3f}")
    print(f"sfdr_tri_db = {figures_tri.sfdr_db:.3f}")
    print(f"enob_tri = {figures_tri.enob:.3f}")


if __name__ == "__main__":
    main()
