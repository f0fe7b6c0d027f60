#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_weights_post.py: DNL of the drawn array from its bit charges
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabsar.linearity import LinearityError, weight_linearity  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dac_parasitics import ParasiticError, bottom_loads, figures, read_array  # noqa: E402

BITS = 10
NETS = [f"b{bit}" for bit in range(BITS - 1, -1, -1)] + ["bd"]


def read_steps(path):
    """Step in V of the floating top plate as each net stepped, MSB first, dummy last."""
    if not path.is_file():
        sys.exit(f"dac_weights: {path} was not written")
    words = path.read_text().split()
    if len(words) != len(NETS) + 1 or words[0] != "weights:":
        sys.exit(f"dac_weights: {path} holds '{' '.join(words)}', not {len(NETS)} steps")
    try:
        steps = [float(word) for word in words[1:]]
    except ValueError:
        sys.exit(f"dac_weights: {path} holds a step that is not a number")
    if any(step <= 0 for step in steps):
        sys.exit(f"dac_weights: a net did not move the top plate up: {words[1:]}")
    return dict(zip(NETS, steps))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    steps = read_steps(folder / "dac_weights.steps")
    unit = sum(steps.values()) / 2 ** BITS
    for net in NETS:
        print(f"units_{net} = {steps[net] / unit:.4f}")
    # the steps of all nets together against vref: the array's share of the top plate's capacitance
    print(f"array_share = {sum(steps.values()) / vref:.5f}")
    try:
        found = weight_linearity([steps[f"b{bit}"] for bit in range(BITS)])
    except LinearityError as error:
        sys.exit(f"dac_weights: {error}")
    print(f"dnl_max_lsb = {found.worst_dnl:.4f}")
    print(f"dnl_worst_code = {found.worst_dnl_code}")
    print(f"inl_max_lsb = {found.worst_inl:.4f}")
    print(f"missing_codes = {len(found.missing)}")

    # parasitics of the extracted array that the run simulated
    try:
        units, unit_ff, couplings = read_array((folder / "cells.spice").read_text())
        fraction, _, _, rows = figures(units, unit_ff, couplings)
    except (ParasiticError, OSError) as error:
        sys.exit(f"dac_weights: cells.spice: {error}")
    between, to_ground = bottom_loads(units, couplings)
    print(f"top_ground_pct = {100 * fraction:.3f}")
    print(f"top_coupling_max_units = {max(row[3] for row in rows):.3f}")
    print(f"top_coupling_excess_units = {max(abs(row[4]) for row in rows):.4f}")
    print(f"bottom_between_ff = {between:.1f}")
    print(f"bottom_ground_ff = {to_ground:.1f}")


if __name__ == "__main__":
    main()
