#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cost_report.py: CPU time and cost of each whole-circuit run
# ----------------------------------------------------------------------------
# python3 benches/cost_report.py [build/signoff/kabsar]

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabsar.simcost import CostError, cpu_seconds, evaluations_per_us, mos_count, statistics  # noqa: E402

BENCHES = ("adc_dc", "adc_tri", "adc_rate", "adc_psrr", "adc_reset")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def simulated(deck):
    """Stop time of the deck's transient, in seconds."""
    found = re.findall(r"^tran\s+\S+\s+([\d.]+)([fpnum]?)\b", Path(deck).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CostError(f"{deck}: {len(found)} tran lines, not one")
    return float(found[0][0]) * SCALE.get(found[0][1], 1.0)


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kabsar")
    rows, total = [], 0.0
    for bench in BENCHES:
        folders = sorted(path for path in (top / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            sys.exit(f"cost_report: no run of {bench} under {top}")
        for folder in folders:
            try:
                cpu = cpu_seconds(folder / f"{bench}.procstat")
                stats = statistics(folder / f"{bench}.stats")
                mos = mos_count(folder / f"{bench}.listing")
                evaluations = evaluations_per_us(stats, mos, simulated(folder / "run.sp"))
            except (CostError, OSError) as error:
                sys.exit(f"cost_report: {folder}: {error}")
            total += cpu
            rows.append((bench, folder.name, cpu, mos, stats["iterations"], evaluations))

    print(f"{'bench':<10} {'run':<16} {'CPU s':>8} {'MOS':>5} {'Newton':>8} {'M evals/us':>10}")
    for bench, run, cpu, mos, iterations, evaluations in rows:
        print(f"{bench:<10} {run:<16} {cpu:8.0f} {mos:5d} {iterations:8.0f} {evaluations / 1e6:10.3f}")
    print(f"{'total':<27} {total:8.0f}")
    slowest = max(rows, key=lambda row: row[2])
    print(f"slowest: {slowest[0]} {slowest[1]}, {slowest[2]:.0f} s of CPU")


if __name__ == "__main__":
    main()
