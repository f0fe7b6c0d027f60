#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_sim.py: controller benches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_char import ideal_params, write_params as write_model_params  # noqa: E402

RTL = "rtl/kabsar_ctrl.sv"
MODEL = "model/kabsar_model.sv"
TIMEOUT_S = 60

# Values of a model parameter file, the seed among them
VALUES = 43
TRIM_STEP = ideal_params()["trim_step"]

# ---- Cases
# Offsets in trim steps. Each lies a quarter step or more from a whole
# number of steps: there the trip point at one code is exactly zero, the
# decision reads 0 > 0, and the code would rest on the rounding of the last
# bit. 31.5 steps end on the last code of the range, 40.5 saturate.
OFFSET_STEPS = [0.5, -0.5, 1.25, -1.75, 4.25, -4.75, 10.5, -10.5, 16.25, -16.75,
                21.5, -21.5, 31.5, -31.5, 40.5, -40.5]
SWEEP_STEPS = [13.5, -21.5]

# The bench's own lines, besides the figure
KNOWN_LINES = re.compile(r"(FAIL |logic_tb |logic_reset: |\S+: \$finish called at )")
SHOWN = 200


class LogicSimError(RuntimeError):
    pass


def write_params(path, params):
    if len(params) + 1 != VALUES:
        raise LogicSimError(f"{path.name} would hold {len(params) + 1} values, not {VALUES}")
    write_model_params(path, params, seed=1)


# Start patterns of the runs: tied high, or pulsed after waits in k = 7 with
# the clock stopped in some of them
PULSED_STEPS = [0.5, -10.5]


def bench_cases():
    """(name, model parameters, plusargs) of every logic_tb run, in both modes."""
    cases = []
    for mode, flags in (("", []), ("tri_", ["+tri"])):
        cases.append((f"{mode}ideal", ideal_params(), ["+exact"] + flags))
        cases.append((f"{mode}ideal_pulsed", ideal_params(), ["+exact", "+pulsed"] + flags))
        for steps in OFFSET_STEPS:
            cases.append((f"{mode}offset{steps:+.2f}", ideal_params() | {"vos_raw": steps * TRIM_STEP}, flags))
        for steps in PULSED_STEPS:
            cases.append((f"{mode}pulsed{steps:+.2f}", ideal_params() | {"vos_raw": steps * TRIM_STEP},
                          ["+pulsed"] + flags))
        for steps in SWEEP_STEPS:
            cases.append((f"{mode}sweep{steps:+.2f}", ideal_params() | {"vos_raw": steps * TRIM_STEP},
                          ["+reset_sweep"] + flags))
        cases.append((f"{mode}wait_reset", ideal_params() | {"vos_raw": 4.25 * TRIM_STEP},
                      ["+wait_reset", "+pulsed"] + flags))
    return cases


# ============================================================================
# Output
# ============================================================================
def figure(output, name):
    """The value of the one line 'name = N' in output; any other line must be one of the bench's own."""
    values = []
    for line in output.splitlines():
        if not line.strip():
            continue
        if re.match(rf"\s*{re.escape(name)}\b", line):
            found = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
            if not found:
                raise LogicSimError(f"unreadable figure line {line.strip()!r}")
            values.append(int(found[1]))
        elif not KNOWN_LINES.match(line):
            raise LogicSimError(f"unexpected output {line.strip()[:120]!r}")
    if len(values) != 1:
        raise LogicSimError(f"{name} was printed {len(values)} times, not once")
    return values[0]


def lines_of(output, start):
    return [line for line in output.splitlines() if line.startswith(start)]


# ============================================================================
# Icarus
# ============================================================================
def build(folder, top, sources):
    target = folder / f"{top}.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target)]
                          + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    message = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or message:
        raise LogicSimError(f"iverilog on {top}: {message or f'exit code {done.returncode}'}")
    return target


def simulate(folder, program, name, plusargs):
    """The output of one vvp run, which must end by $finish."""
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["vvp", "-N", str(program)] + plusargs, cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"{name} ran out of {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise LogicSimError(f"vvp exited with {done.returncode} on {name}; see {log}")
    if not re.search(r"\$finish called at", output):
        raise LogicSimError(f"{name} did not reach $finish; see {log}")
    return output


def run_bench(folder):
    program = build(folder, "logic_tb", ["benches/logic_tb.sv", MODEL, RTL])
    total, shown = 0, 0
    for name, params, plusargs in bench_cases():
        write_params(folder / f"{name}.params", params)
        output = simulate(folder, program, name, [f"+model_params={name}.params", f"+case={name}"] + plusargs)
        failures = figure(output, "failures")
        lines = lines_of(output, "FAIL ")
        if failures and not lines:
            raise LogicSimError(f"{name} counted {failures} failures and printed none")
        for line in lines[:max(SHOWN - shown, 0)] + lines_of(output, "logic_tb "):
            print(line)
        shown += len(lines)
        total += failures
    print(f"failures = {total}")


def run_reset(folder):
    program = build(folder, "logic_reset", ["benches/logic_reset.sv", RTL])
    output = simulate(folder, program, "logic_reset", [])
    for line in lines_of(output, "logic_reset: "):
        print(line)
    print(f"unknown_outputs = {figure(output, 'unknown_outputs')}")


def main():
    benches = {"bench": run_bench, "reset": run_reset}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("logic_sim: usage: logic_sim.py bench|reset")
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic_sim: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        benches[sys.argv[1]](folder)
    except (LogicSimError, OSError) as error:
        sys.exit(f"logic_sim: {error}")


if __name__ == "__main__":
    main()
