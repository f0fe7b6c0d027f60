#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_model.py: datasheet curves from a signoff run
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kabsar.linearity import code_density  # noqa: E402
from kabsar.spectrum import analyse, bin_powers  # noqa: E402
from model_char import convert  # noqa: E402

CYCLES = 401
RAMP_PER_CODE = 32
RAMP_SPAN_V = 1.01
SEED = 11


def figures(log):
    """'name = number' lines of a bench's log."""
    text = Path(log).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", text, re.M)}


def runs(spec, bench):
    found = sorted((spec / bench).glob("*/command.log"))
    if not found:
        sys.exit(f"plot_model: no run of {bench} under {spec}")
    return [(log.parent, figures(log)) for log in found]


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        params[name] = float(value)
    return params


# ---- Spectrum of the worst run
def spectrum(spec, out):
    folder, values = min(runs(spec, "model_sndr"), key=lambda run: run[1]["sndr_db"])
    codes = np.array([int(line.split()[0]) for line in (folder / "model.codes").read_text().splitlines()])
    result = analyse(codes, CYCLES)
    power = bin_powers(codes)
    reference = power[CYCLES]
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / reference) + result.signal_dbfs
    frequency = np.arange(1, power.size) * 50.0 / codes.size
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency, level, linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_xlim(0, 25)
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, {folder.name}: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.1f} dB, "
                   f"{CYCLES} cycles in {codes.size} samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "kabsar_spectrum.png", dpi=110)
    return folder


# ---- DNL and INL from a slow ramp on the same parameters
def linearity(folder, out):
    params = read_params(folder / "model.params")
    seed = int(params.pop("seed"))
    work = ROOT / "build/plots"
    work.mkdir(parents=True, exist_ok=True)
    inputs = np.linspace(-RAMP_SPAN_V, RAMP_SPAN_V, 1024 * RAMP_PER_CODE)
    codes, _ = convert(work, params, seed + SEED, inputs, 1.0, 0.5, name="ramp")
    result = code_density(codes)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True)
    upper.plot(result.codes, result.dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model, {folder.name} parameters, ramp of {RAMP_PER_CODE} samples a code: "
                    f"|DNL| {result.worst_dnl:.2f}, |INL| {result.worst_inl:.2f} LSB", fontsize=9)
    lower.plot(result.codes, result.inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "kabsar_linearity.png", dpi=110)


# ---- Comparator offset before and after calibration
def offsets(spec, out):
    found = runs(spec, "comp_cal")
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for corner, marker in (("typ", "o"), ("slow", "s"), ("fast", "^")):
        chosen = [values for folder, values in found if folder.name.startswith(corner + "_")]
        axis.scatter([v["vos_raw_mv"] for v in chosen], [v["vos_cal_mv"] for v in chosen], marker=marker,
                     s=18, label=f"{corner} ({len(chosen)})")
    axis.axhspan(-2.5, 2.5, color="green", alpha=0.08, label="limit, ±2.5 mV")
    axis.set_xlabel("offset before calibration (mV)")
    axis.set_ylabel("after calibration (mV)")
    axis.set_ylim(-3, 3)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Extracted comparator, {len(found)} mismatch samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "kabsar_offset.png", dpi=110)


def main(argv):
    if len(argv) > 3:
        sys.exit("usage: plot_model.py [SPEC [OFFSET_SPEC]]")
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/kabsar/spec"
    offset_spec = Path(argv[2]) if len(argv) > 2 else spec
    out = ROOT / "doc"
    worst = spectrum(spec, out)
    linearity(worst, out)
    offsets(offset_spec, out)
    print(f"plot_model: worst SNDR run {worst.name}")


if __name__ == "__main__":
    main(sys.argv)
