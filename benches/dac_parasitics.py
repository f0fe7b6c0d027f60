#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_parasitics.py: top-plate parasitics of the extracted DAC array
# ----------------------------------------------------------------------------
# python3 benches/dac_parasitics.py [build/extracted/kabsar_dac.spice]

import re
import sys
from collections import Counter
from pathlib import Path

# Typical cap_cmim density and edge term of the kit
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04

TOP = "top"
GROUNDS = {"vss", "0", "gnd", "untied_substrate"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)[a-z]*$", re.IGNORECASE)


class ParasiticError(Exception):
    """An extracted netlist that cannot be read as the DAC array."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ParasiticError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def read_array(text):
    """Unit counts and unit capacitance (fF) of each bottom net, and every capacitor (fF) by net pair."""
    units = Counter()
    unit_ff = None
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x" and "cap_cmim" in [word.lower() for word in words]:
            plus, minus = words[1], words[2]
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            try:
                width = spice_number(sizes["w"]) * 1e6
                length = spice_number(sizes["l"]) * 1e6
            except KeyError as missing:
                raise ParasiticError(f"line {number}: cap_cmim without {missing}") from None
            if plus == minus:
                continue
            if plus != TOP:
                raise ParasiticError(f"line {number}: a unit whose top plate is {plus}, not {TOP}")
            size_ff = AREA_FF_PER_UM2 * width * length + EDGE_FF_PER_UM * 2 * (width + length)
            if unit_ff is not None and abs(size_ff - unit_ff) > 1e-9:
                raise ParasiticError(f"line {number}: units of different sizes")
            unit_ff = size_ff
            units[minus] += 1
        elif kind == "c":
            if len(words) < 4:
                raise ParasiticError(f"line {number}: '{line}' is no capacitor")
            pair = frozenset(words[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + spice_number(words[3]) * 1e15
        elif kind == "r":
            continue
        else:
            raise ParasiticError(f"line {number}: '{line}' is not understood")
    if not units:
        raise ParasiticError("no unit capacitor with its top plate on top")
    if not couplings:
        raise ParasiticError("no parasitic capacitor")
    return units, unit_ff, couplings


def figures(units, unit_ff, couplings):
    """Top plate to ground as a fraction of the array, and each bottom net's coupling to the top plate."""
    array_ff = unit_ff * sum(units.values())
    to_ground = 0.0
    to_bottom = dict.fromkeys(units, 0.0)
    for pair, value in couplings.items():
        if TOP not in pair or len(pair) != 2:
            continue
        (other,) = pair - {TOP}
        if other in GROUNDS:
            to_ground += value
        elif other in to_bottom:
            to_bottom[other] += value
        else:
            raise ParasiticError(f"top couples to {other}, which is neither a bottom plate nor ground")
    average = sum(to_bottom.values()) / sum(units.values())
    rows = []
    for net, count in units.items():
        coupling = to_bottom[net]
        rows.append((net, count, coupling, coupling / unit_ff, (coupling - count * average) / unit_ff))
    return to_ground / array_ff, to_ground, array_ff, rows


def bottom_loads(units, couplings):
    """Capacitance (fF) between bottom nets of different bits, and from bottom nets to ground.

    The reference recharges both whenever bits switch, so they set the array's share of its energy."""
    between = 0.0
    to_ground = 0.0
    for pair, value in couplings.items():
        nets = set(pair)
        if TOP in nets or len(nets) != 2:
            continue
        bottoms = nets & set(units)
        if len(bottoms) == 2:
            between += value
        elif len(bottoms) == 1 and (nets - bottoms) <= GROUNDS:
            to_ground += value
    return between, to_ground


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "build/extracted/kabsar_dac.spice")
    try:
        units, unit_ff, couplings = read_array(path.read_text())
        fraction, to_ground, array_ff, rows = figures(units, unit_ff, couplings)
    except (ParasiticError, OSError) as error:
        print(f"dac_parasitics: {path}: {error}", file=sys.stderr)
        return 1

    print(f"array: {sum(units.values())} units of {unit_ff:.3f} fF, {array_ff / 1000:.3f} pF")
    print(f"top plate to ground: {to_ground:.2f} fF, {100 * fraction:.2f}% of the array")
    print(f"{'net':<4} {'units':>5} {'to top fF':>10} {'units':>8} {'fF a unit':>10} {'excess units':>13}")
    for net, count, coupling, in_units, excess in sorted(rows, key=lambda row: -row[1]):
        print(f"{net:<4} {count:5d} {coupling:10.3f} {in_units:8.3f} {coupling / count:10.4f} {excess:13.4f}")
    between, to_ground = bottom_loads(units, couplings)
    print(f"between bottom nets: {between:.1f} fF; bottom nets to ground: {to_ground:.1f} fF")
    largest = max(rows, key=lambda row: row[3])
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"largest coupling to top: {largest[0]}, {largest[3]:.3f} units")
    print(f"largest coupling beyond its share of the average: {worst[0]}, {worst[4]:+.4f} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
