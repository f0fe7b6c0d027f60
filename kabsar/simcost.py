# ----------------------------------------------------------------------------
# simcost.py: simulation cost from ngspice's own statistics
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

MOS_MODELS = ("sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp", "sg13g2_hv_nmos_psp", "sg13g2_hv_pmos_psp")


class CostError(ValueError):
    pass


def statistics(path):
    """Transient iterations, time points and analysis time from the output of `rusage all`."""
    text = Path(path).read_text()
    wanted = {"iterations": "Transient iterations", "timepoints": "Transient timepoints",
              "seconds": "Transient analysis time"}
    found = {}
    for key, label in wanted.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if match is None:
            raise CostError(f"{path}: no '{label}' line")
        try:
            found[key] = float(match[1])
        except ValueError:
            raise CostError(f"{path}: '{label}' reads {match[1]!r}") from None
    if found["iterations"] <= 0 or found["timepoints"] <= 0:
        raise CostError(f"{path}: no transient was run")
    return found


def mos_count(path):
    """MOS instances in the flattened circuit of `listing e`."""
    count = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[1] == ":" and words[2].lower().startswith("n"):
            # models inside a subcircuit carry its path, as in xdut.xpre.xpck:sg13g2_lv_pmos_psp
            count += any(word.lower().rpartition(":")[2] in MOS_MODELS for word in words[3:])
    if count == 0:
        raise CostError(f"{path}: the listing holds no MOS instance")
    return count


def newton_per_us(stats, simulated):
    """Newton iterations a simulated microsecond."""
    if simulated <= 0:
        raise CostError("the simulated time must be positive")
    return stats["iterations"] / (simulated * 1e6)


def evaluations_per_us(stats, mos, simulated):
    """MOS evaluations a simulated microsecond: MOS count times Newton iterations a microsecond."""
    return mos * newton_per_us(stats, simulated)


def cpu_seconds(path):
    """User plus system CPU time of a process from a copy of its /proc/PID/stat."""
    text = Path(path).read_text()
    close = text.rfind(")")
    fields = text[close + 2:].split() if close > 0 else []
    if len(fields) < 13:
        raise CostError(f"{path}: not a process status line")
    try:
        ticks = int(fields[11]) + int(fields[12])
    except ValueError:
        raise CostError(f"{path}: garbled CPU times {fields[11:13]}") from None
    return ticks / os.sysconf("SC_CLK_TCK")
