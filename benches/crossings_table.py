#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py: figures of the crossing runs as one table
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/crossings/kabsar_crossings.toml")
RUN_LOGS = ("run.log", "command.log")

# A bench's own failure message, or one of ngspice's
ERROR_LINE = re.compile(r"^(?:\S+ )?error\b|a measure failed|^Error\b|timestep too small", re.IGNORECASE)


class TableError(Exception):
    """A run folder or configuration that cannot be read at all."""


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    about: str
    unit: str
    low: float = None
    high: float = None
    source: str = "limit"
    statistic: str = None


# ---- Figures and their limits or budgets
FIGURES = [
    Figure("comp_speed", "tdec_ns", "decision time for 1 mV, worst of codes 0 and ±31", "ns",
           high=50, source="decision row"),
    Figure("comp_speed", "trip_plus_mv", "trip point with trim_p at 31 (trim range)", "mV",
           low=15, source="budget"),
    Figure("comp_speed", "trip_minus_mv", "trip point with trim_n at 31 (trim range)", "mV",
           high=-15, source="budget"),
    Figure("comp_noise", "vn_rms_mv", "input-referred noise at decision time", "mV rms",
           high=0.5, source="noise row"),
    Figure("comp_cal", "vos_cal_mv", "offset after calibration", "mV",
           low=-2.5, high=2.5, source="offset_cal row"),
    Figure("comp_cal", "trim_step_mv", "trim step", "mV", low=0.5, high=1.0, source="budget"),
    Figure("comp_cal", "vos_raw_mv", "raw offset, rms of the samples", "mV",
           high=3.0, source="budget", statistic="rms"),
    Figure("topsw_leak", "leak_na", "leakage of the open top-plate switch, 0.49 V across", "nA",
           high=0.49, source="droop budget at 10 pF"),
    Figure("topsw_leak", "droop_lsb", "top-plate droop over the ten trials", "LSB",
           high=0.25, source="budget"),
    Figure("topsw_leak", "tau_us", "top-plate switch tau, 20 mV below vcm", "us",
           high=0.5, source="budget"),
    Figure("dac_settle", "msb_tau_ns", "MSB settling tau", "ns", high=40, source="budget"),
    Figure("dac_settle", "park_tau_ns", "tau of the MSB plate's vcm switch", "ns", high=40, source="budget"),
    Figure("dac_settle", "top_kick_mv", "lowest top plate from the park to the end of tracking", "mV",
           low=-100, source="top_low row"),
    Figure("dac_settle", "settle_err_lsb", "settling error 500 ns after the MSB step", "LSB",
           high=0.25, source="budget"),
    Figure("dac_settle", "track_err_lsb", "bottom-plate tracking error after 7 us", "LSB",
           high=0.25, source="budget"),
    Figure("dac_settle", "top_err_lsb", "top plate off vcm after tracking", "LSB",
           high=0.25, source="budget"),
]

NETLISTS = {
    "comp_speed": "comparator extracted",
    "comp_cal": "comparator extracted, controller in d_cosim",
    "comp_noise": "preamplifier schematic",
    "topsw_leak": "switch schematics",
    "dac_settle": "DAC, switch and buffer schematics",
}


# ---- Reading the runs
def read_figures(path, names):
    """Every value printed as 'name = number' for each wanted name, and the errors of the log."""
    values = {name: [] for name in names}
    problems = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line.strip()):
            problems.append(line.strip())
            continue
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match is None or match[1] not in values:
            continue
        try:
            value = float(match[2])
        except ValueError:
            problems.append(f"{match[1]} reads {match[2]!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"{match[1]} reads {match[2]!r}")
            continue
        values[match[1]].append(value)
    return values, problems


def run_folders(out, crossing, bench):
    """The run folders of one bench at one crossing, one a mismatch sample."""
    folder = Path(out) / crossing / "spec" / bench
    if not folder.is_dir():
        return []
    pattern = re.compile(rf"^{re.escape(crossing)}(?:_sample_\d+)?$")
    return sorted(path for path in folder.iterdir() if path.is_dir() and pattern.match(path.name))


def collect(out, crossing, bench, names):
    """Values of each name over every run of a bench, and what went wrong."""
    values = {name: [] for name in names}
    problems = []
    folders = run_folders(out, crossing, bench)
    if not folders:
        return values, [f"{bench} has no run folder"]
    for folder in folders:
        logs = [folder / name for name in RUN_LOGS if (folder / name).exists()]
        if not logs:
            problems.append(f"{folder.name}: no log")
            continue
        found = {name: [] for name in names}
        for log in logs:
            run_values, run_problems = read_figures(log, names)
            problems += [f"{folder.name}: {problem}" for problem in run_problems]
            for name in names:
                found[name] += run_values[name]
        for name in names:
            if not found[name]:
                problems.append(f"{folder.name}: no {name}")
            values[name] += found[name]
    return values, problems


def exit_status(out, crossing):
    """Exit status of the crossing's signoff sim, or None when it was not recorded."""
    path = Path(out) / f"{crossing}.rc"
    try:
        return int(path.read_text().strip())
    except (OSError, ValueError):
        return None


# ---- Judging
def judge(figure, values, samples=None):
    """The shown value, and met, missed or failed, for one figure at one crossing."""
    if not values:
        return "no figure", "failed"
    if samples is not None and len(values) != samples:
        return f"{len(values)} of {samples} samples", "failed"
    if figure.statistic == "rms":
        judged = [math.sqrt(sum(value * value for value in values) / len(values))]
        shown = f"{judged[0]:.3g} ({min(values):.3g} .. {max(values):.3g})"
    else:
        judged = values
        shown = f"{values[0]:.3g}" if len(values) == 1 else f"{min(values):.3g} .. {max(values):.3g}"
    inside = all((figure.low is None or value >= figure.low) and
                 (figure.high is None or value <= figure.high) for value in judged)
    return shown, "met" if inside else "missed"


def limit_text(figure):
    if figure.low is not None and figure.high is not None:
        if figure.low == -figure.high:
            text = f"±{figure.high:g}"
        else:
            text = f"{figure.low:g} to {figure.high:g}"
    elif figure.low is not None:
        text = f"≥ {figure.low:g}"
    else:
        text = f"≤ {figure.high:g}"
    if figure.statistic:
        text += f" ({figure.statistic})"
    return f"{text} {figure.unit}"


def build_table(out, crossings, samples):
    """Rows of (figure, [(shown, state)] by crossing) and the problems found."""
    rows = []
    problems = []
    for crossing in crossings:
        status = exit_status(out, crossing)
        if status is None:
            problems.append(f"{crossing}: the exit status of signoff sim was not recorded")
        elif status != 0:
            problems.append(f"{crossing}: signoff sim exit status {status}")
    by_bench = {}
    for figure in FIGURES:
        by_bench.setdefault(figure.bench, []).append(figure.name)
    gathered = {}
    for crossing in crossings:
        for bench, names in by_bench.items():
            values, bench_problems = collect(out, crossing, bench, names)
            gathered[crossing, bench] = (values, bench_problems)
            problems += [f"{crossing}, {bench}: {problem}" for problem in bench_problems]
    for figure in FIGURES:
        cells = []
        for crossing in crossings:
            values, bench_problems = gathered[crossing, figure.bench]
            wanted = samples if figure.bench == "comp_cal" else None
            shown, state = judge(figure, values[figure.name], wanted)
            if bench_problems and state != "failed":
                state = "failed"
            cells.append((shown, state))
        rows.append((figure, cells))
    return rows, problems


# ---- Writing
def corner_rows(config, crossings):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text()).get("corner", [])}
    lines = []
    for crossing in crossings:
        if crossing not in corners:
            raise TableError(f"{config} has no corner {crossing}")
        corner = corners[crossing]
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {crossing} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def sim_notes(out, crossings):
    notes = []
    for crossing in crossings:
        path = Path(out) / f"{crossing}.log"
        text = path.read_text(errors="replace") if path.exists() else ""
        found = [line.strip() for line in text.splitlines() if line.startswith("Not a sign-off")]
        notes.append(f"- {crossing}: {found[-1] if found else 'signoff sim printed no summary line'}")
    return notes


def render(rows, problems, crossings, corner_lines, notes, commit, changes, command):
    cell = {"met": "{} met", "missed": "**{} missed**", "failed": "**{} FAILED**"}
    state_of = "with local changes to tracked files" if changes else "with no local changes"
    lines = [
        "# Kabsar at the crossings of its ranges",
        "",
        f"Generated by benches/crossings_table.py from the run folders of `{command}` on commit "
        f"{commit} ({state_of}). Do not edit it by hand.",
        "",
        "## 1. Crossings",
        "",
        "The short benches run at the corners below, where the specification's ranges of process, "
        "supply and temperature cross and the passives oppose the transistors. vref is 1.0 V and vcm "
        "0.5 V at every corner.",
        "",
        "| Corner | Process | vdd (V) | Temperature (C) | res/cap/hbt |",
        "|---|---|---|---|---|",
        *corner_lines,
        "",
        "## 2. Figures",
        "",
        "Each cell gives the figure and whether its limit or budget is met. A range is the least and "
        "greatest value over the bench's runs at that corner, which are the nominal run and the "
        "mismatch samples, and a failed cell is a run that stopped or printed no figure. The budgets "
        "are those of the architecture's budget table, and the leakage budget is the droop budget "
        "over 10 us on a 10 pF plate.",
        "",
        "| Bench | Figure | Netlist | Source | Limit | " + " | ".join(crossings) + " |",
        "|---|---|---|---|---|" + "---|" * len(crossings),
    ]
    for figure, cells in rows:
        shown = [cell[state].format(value) for value, state in cells]
        lines.append(f"| {figure.bench} | {figure.name}: {figure.about} | {NETLISTS[figure.bench]} | "
                     f"{figure.source} | {limit_text(figure)} | " + " | ".join(shown) + " |")
    lines += ["", "## 3. Runs", "",
              "signoff sim reported the netlists of each crossing's runs as follows.", "", *notes, ""]
    if problems:
        lines += ["The runs below stopped, printed an error or left out a figure.", ""]
        lines += [f"- {problem}" for problem in problems]
    else:
        lines.append("Every run finished and printed every figure.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("table")
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)

    out = Path(args.out)
    commit_path = out / "commit"
    if not commit_path.exists():
        print(f"crossings_table error: {commit_path} is missing, so the runs cannot be named")
        return 1
    commit = commit_path.read_text().strip()
    changes_path = out / "changes"
    changes = changes_path.read_text().strip() if changes_path.exists() else "unknown"

    try:
        corner_lines = corner_rows(args.config, args.crossings)
    except (OSError, KeyError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table error: {error}")
        return 1
    rows, problems = build_table(out, args.crossings, args.samples)
    Path(args.table).write_text(render(rows, problems, args.crossings, corner_lines,
                                       sim_notes(out, args.crossings), commit, changes, args.command))

    states = [state for _, cells in rows for _, state in cells]
    print(f"{args.table}: {states.count('met')} met, {states.count('missed')} missed, "
          f"{states.count('failed')} failed")
    for problem in problems:
        print(f"crossings_table error: {problem}")
    return 1 if problems or "failed" in states else 0


if __name__ == "__main__":
    sys.exit(main())
