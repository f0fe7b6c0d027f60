#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_dc_post.py: DC error and power of the adc_dc run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabsar.conversion import average_power, conversions, crossings, worst_error  # noqa: E402
from kabsar.rawfile import read  # noqa: E402

CONVERSIONS = 8
PERIOD = 1e-6


def trim_code(plot, time, vdd):
    """Signed trim code held by the controller at a given time."""
    weight = lambda bank: sum(16 >> bit for bit in range(5) if plot[f"v(trim_{bank}{4 - bit})"][time] > vdd / 2)
    return weight("p") - weight("n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    plot = read(folder / "adc_dc.raw")[-1]
    found = conversions(plot, vdd, vref)
    if len(found) != CONVERSIONS:
        sys.exit(f"adc_dc: {len(found)} conversions finished, {CONVERSIONS} expected")

    for index, (instant, vd, code) in enumerate(found):
        print(f"code_{index} = {code}")
    print(f"max_err_lsb = {worst_error(found, vref)}")

    start = crossings(plot[plot.scale], plot["v(cal_done)"], vdd / 2)[0]
    stop = start + CONVERSIONS * 20 * PERIOD
    supplies = [("v(vdd)", "i(vsup)"), ("v(vref)", "i(vvref)"), ("v(vcm)", "i(vvcm)")]
    print(f"p_uw = {average_power(plot, supplies, start, stop) * 1e6:.4f}")
    print(f"trim_code = {trim_code(plot, -1, vdd)}")


if __name__ == "__main__":
    main()
