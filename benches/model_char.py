#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_char.py: block runs that parameterise the real-number model
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kabsar import deckrun  # noqa: E402
from kabsar.trip_search import SearchError, simulate, trim_step  # noqa: E402

BITS = 10
AC_HZ = 1e6
LEAK_DV = [-0.49, -0.25, 0.0, 0.25, 0.49]
MODEL_SOURCES = [ROOT / "model/kabsar_model_tb.sv", ROOT / "model/kabsar_model.sv", ROOT / "rtl/kabsar_ctrl.sv"]


class CharacterisationError(RuntimeError):
    pass


def fail(message):
    raise CharacterisationError(message)


# A characterisation deck that stops on a time step too small is run once
# more with 1e14 Ohm from every node to ground, which adds under 10 fA.
FALLBACK = ".options rshunt=1e14"


def ngspice(folder, name, text, timeout=900):
    """Run one deck in folder and return its output; any error stops the characterisation."""
    try:
        output = deckrun.run(folder, name, text, FALLBACK, timeout)
    except deckrun.DeckError as error:
        fail(str(error))
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered and "no error" not in lowered:
            fail(f"{name}.sp: ngspice reported: {line.strip()}")
    return output


def printed(output, names, deck):
    """Values printed by ngspice's print as 'name = number', each exactly once.

    A .meas result prints with padding before its '=', so it is not taken."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            fail(f"{deck}: {name} was printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            fail(f"{deck}: {name} reads {found[0]!r}")
        if not math.isfinite(values[name]):
            fail(f"{deck}: {name} is {found[0]}")
    return values


def deck_head(title, header, netlist):
    """Title, the corner's header and cells, and the supply of a characterisation deck."""
    return [title, f".include {header}", f".include {netlist}", "", "vdd vdd 0 {vdd}"]


# vcm reaches the switches through 100 Ohm, as from the off-macro buffer
MID_LEVEL = ["vcm cmsrc 0 {vcm}", "xrcm cmsrc cm 0 rsil w=1u l=13u"]

# samp_top falls at 200 ns through its control buffer, opening the top-plate switches
OPENING = ["vst stsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0)",
           "xrst stsrc stin 0 rsil w=0.5u l=71u",
           "xbst stin stb st vdd 0 kabsar_ctlbuf drive=1"]

# the comparator clock rises every microsecond from 1.5 us, as in the trials
FIRING = ["vck cksrc 0 pulse(0 {vdd} 1.5u 1n 1n 499n 1u)",
          "xrck cksrc ckin 0 rsil w=0.5u l=71u",
          "xbck ckin ckb ck vdd 0 kabsar_ctlbuf drive=4"]


# ============================================================================
# DAC arrays
# ============================================================================
# Both arrays with their top-plate switches (open) and the comparator's inputs
# (in reset), each top plate held at vcm by a source. An AC volt on one bottom
# plate drives C_k through that source; an AC volt on the source itself drives
# the whole top-plate capacitance.
def array_deck(header, netlist):
    bottoms = [f"b{bit}" for bit in range(BITS - 1, -1, -1)] + ["bd"]
    lines = deck_head("model_array: bit capacitances of both DAC arrays", header, netlist)
    lines += ["vcm cm 0 {vcm}", "ven en 0 0", "vck ck 0 0", "vtz tz 0 0", ""]
    for side in "pn":
        lines.append(f"xdac{side} top{side} {' '.join(f'{side}{b}' for b in bottoms)} 0 kabsar_dac")
        lines.append(f"xsw{side} top{side} cm en vdd 0 kabsar_topsw")
        lines.append(f"vt{side} top{side} 0 dc {{vcm}} ac 0")
        for bottom in bottoms:
            lines.append(f"v{side}{bottom} {side}{bottom} 0 dc {{vcm}} ac 0")
    lines.append("xcomp topn topp ck " + " ".join(["tz"] * 10) + " q vdd 0 kabsar_comp")
    lines += ["", ".control", "set num_threads=1"]
    runs = [(side, bottom) for side in "pn" for bottom in bottoms + ["top"]]
    for side, bottom in runs:
        source = f"vt{side}" if bottom == "top" else f"v{side}{bottom}"
        lines.append(f"alter @{source}[acmag] = 1")
        lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        lines.append(f"let c_{side}{bottom} = mag(i(vt{side}))/(2*pi*{AC_HZ:g})")
        lines.append(f"print c_{side}{bottom}")
        lines.append(f"alter @{source}[acmag] = 0")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [f"c_{side}{bottom}" for side, bottom in runs]


def array_caps(folder, header, netlist):
    text, names = array_deck(header, netlist)
    values = printed(ngspice(folder, "model_array", text), names, "model_array")
    params = {}
    for side in "pn":
        bits = [values[f"c_{side}b{bit}"] for bit in range(BITS)]
        dummy = values[f"c_{side}bd"]
        total = values[f"c_{side}top"]
        parasitic = total - sum(bits) - dummy
        if not all(value > 0 for value in bits + [dummy]) or parasitic <= 0:
            fail(f"model_array: side {side} gives bits {bits}, dummy {dummy} and total {total} F")
        for bit, value in enumerate(bits):
            params[f"cap_{side}{bit}"] = value
        params[f"cap_{side}d"] = dummy
        params[f"parasitic_{side}"] = parasitic
    return params


# ============================================================================
# Top-plate switch
# ============================================================================
# Injection: both switches open together, as in the core, from the control
# buffer of samp_top, each onto its own array with the bottom plates at vcm.
def injection_deck(header, netlist):
    bottoms = " ".join(["cm"] * (BITS + 1))
    lines = deck_head("model_injection: charge injection of the opening top-plate switches", header, netlist)
    lines += MID_LEVEL + OPENING + [
             f"xdacp injp {bottoms} 0 kabsar_dac",
             f"xdacn injn {bottoms} 0 kabsar_dac",
             "xswp injp cm st vdd 0 kabsar_topsw",
             "xswn injn cm st vdd 0 kabsar_topsw",
             "", ".control", "set num_threads=1", "save v(injp) v(injn)", "tran 1n 600n 0 5n"]
    names = []
    for side in "pn":
        lines += [f"let inj_{side}_before = -9", f"let inj_{side}_after = -9",
                  f"meas tran inj_{side}_before find v(inj{side}) at=190n",
                  f"meas tran inj_{side}_after find v(inj{side}) at=590n",
                  f"let inj_dv_{side} = inj_{side}_after - inj_{side}_before",
                  f"print inj_{side}_before inj_dv_{side}"]
        names += [f"inj_{side}_before", f"inj_dv_{side}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# Gain: the top plates, opened at vcm, follow a step of every bottom plate of
# their side by (sum C_k) / C_total. With the comparator firing on them as in
# the trials, the capacitance that its inputs add is that of a reset phase
# after an evaluation, which the AC of model_array, taken with the comparator
# never fired, does not see. The step (P up, N down) lands just before an
# evaluation, and each top plate is read at the end of the reset phases
# before and after it.
GAIN_STEP, GAIN_AT = 0.45, 3.46e-6


def gain_deck(header, netlist):
    lines = deck_head("model_gain: large-signal attenuation of both arrays with the firing comparator", header,
                      netlist)
    lines += MID_LEVEL + OPENING + FIRING + ["vtz tz 0 0"]
    for side, sign in (("p", 1), ("n", -1)):
        step = f"{{vcm + {sign * GAIN_STEP:g}}}"
        lines += [f"vb{side} bsrc{side} 0 pwl(0 {{vcm}} {GAIN_AT * 1e9:g}n {{vcm}} {GAIN_AT * 1e9 + 1:g}n {step})",
                  f"xrb{side} bsrc{side} b{side} 0 rsil w=1u l=13u",
                  f"xdac{side} top{side} {' '.join([f'b{side}'] * (BITS + 1))} 0 kabsar_dac",
                  f"xsw{side} top{side} cm st vdd 0 kabsar_topsw"]
    lines += ["xcomp topn topp ck " + " ".join(["tz"] * 10) + " q vdd 0 kabsar_comp",
              ".options chgtol=1e-16",
              "", ".control", "set num_threads=1", "save v(topp) v(topn) v(bp) v(bn)",
              f"tran 1n {GAIN_AT * 1e9 + 1100:g}n 0 5n"]
    names = []
    for side in "pn":
        for name, node, at in (("top_before", "top", GAIN_AT - 10e-9), ("top_after", "top", GAIN_AT + 990e-9),
                               ("bottom_before", "b", GAIN_AT - 10e-9), ("bottom_after", "b", GAIN_AT + 990e-9)):
            lines += [f"let {name}_{side} = -9", f"meas tran {name}_{side} find v({node}{side}) at={at * 1e9:g}n"]
            names.append(f"{name}_{side}")
        lines.append("print " + " ".join(f"{name}_{side}" for name in ("top_before", "top_after", "bottom_before",
                                                                        "bottom_after")))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def parasitic_from_step(array, bottom_moved, top_moved, side="p"):
    """Parasitic C_p with top_moved = bottom_moved * array / (array + C_p)."""
    if abs(abs(bottom_moved) - GAIN_STEP) > 5e-3:
        fail(f"model_gain: the {side} bottom plates moved {bottom_moved:.4f} V, not {GAIN_STEP} V")
    ratio = top_moved / bottom_moved
    if not 0.5 < ratio < 1.0:
        fail(f"model_gain: the {side} top plate followed its bottom plates by {ratio:.4f}")
    return array / ratio - array


def array_capacitance(params, side):
    """Bits and dummy of one side's array, without the top plate's parasitic."""
    return params[f"cap_{side}d"] + sum(params[f"cap_{side}{bit}"] for bit in range(BITS))


def large_signal_parasitic(folder, header, netlist, params):
    """Top-plate parasitic of each side that gives the large-signal attenuation of model_gain."""
    text, names = gain_deck(header, netlist)
    values = printed(ngspice(folder, "model_gain", text), names, "model_gain")
    found = {}
    for side in "pn":
        array = array_capacitance(params, side)
        found[f"parasitic_{side}"] = parasitic_from_step(
            array, values[f"bottom_after_{side}"] - values[f"bottom_before_{side}"],
            values[f"top_after_{side}"] - values[f"top_before_{side}"], side)
    return found


# Leakage: each top plate, one DAC array, carries an open top-plate switch and
# one input of the comparator, which fires every microsecond as in the
# trials. The preamplifier's input gates draw nanoamperes while it integrates,
# more than the switch leaks, and the plate farther below vcm draws more, so
# the two plates drift apart. Three comparators have their plates precharged
# to vcm + dv and vcm - dv and then left floating. Each plate's drift is read
# over four whole clock periods, at the same phase of reset, because every
# evaluation kicks the plates by some millivolts and the kick returns in reset.
LEAK_PAIRS = [0.49, 0.25, 0.0]
LEAK_FROM, LEAK_TO = 2.4e-6, 6.4e-6


def leakage_deck(header, netlist):
    bottoms = " ".join(["0"] * (BITS + 1))
    lines = deck_head("model_leakage: top-plate leakage of the open switch and the firing comparator", header,
                      netlist)
    lines += MID_LEVEL + [
             "ven off 0 0",
             "vtz tz 0 0",
             "vpre pre 0 pwl(0 {vdd} 200n {vdd} 201n 0)",
             "vpreb preb 0 pwl(0 0 200n 0 201n {vdd})"] + FIRING + [
             "* three comparators firing at once stopped a slow run on a time step too small at vcm",
             ".options chgtol=1e-16"]
    plates = []
    for pair, dv in enumerate(LEAK_PAIRS):
        for sign, name in ((1, f"hi{pair}"), (-1, f"lo{pair}")):
            lines += [f"vp{name} psrc{name} 0 {{vcm + {sign * dv:g}}}",
                      f"xrp{name} psrc{name} p{name} 0 rsil w=1u l=13u",
                      f"xpre{name} p{name} {name} pre preb vdd 0 kabsar_tgate nw=0.3u nl=0.13u pw=0.3u pl=0.13u",
                      f"xsw{name} {name} cm off vdd 0 kabsar_topsw",
                      f"xdac{name} {name} {bottoms} 0 kabsar_dac"]
            plates.append((name, sign * dv))
        lines.append(f"xcomp{pair} hi{pair} lo{pair} ck " + " ".join(["tz"] * 10) + f" q{pair} vdd 0 kabsar_comp")
    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(f"v({name})" for name, _ in plates),
              f"tran 1n {LEAK_TO * 1e9 + 100:g}n 0 5n"]
    names = []
    for name, _ in plates:
        lines += [f"let start_{name} = -9", f"let stop_{name} = -9",
                  f"meas tran start_{name} find v({name}) at={LEAK_FROM * 1e9:g}n",
                  f"meas tran stop_{name} find v({name}) at={LEAK_TO * 1e9:g}n",
                  f"print start_{name} stop_{name}"]
        names += [f"start_{name}", f"stop_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, plates


def switch_figures(folder, header, netlist, totals, vcm):
    params = {}
    text, names = injection_deck(header, netlist)
    values = printed(ngspice(folder, "model_injection", text), names, "model_injection")
    for side in "pn":
        if abs(values[f"inj_{side}_before"] - vcm) > 1e-3:
            fail(f"model_injection: the {side} plate sat at {values[f'inj_{side}_before']:.4f} V before opening")
        # The opening step is taken on the arrays of this deck, and turned into
        # charge with the measured top-plate capacitance of that side.
        params[f"injection_{side}"] = values[f"inj_dv_{side}"] * totals[side]

    text, names, plates = leakage_deck(header, netlist)
    values = printed(ngspice(folder, "model_leakage", text), names, "model_leakage")
    plate = (totals["p"] + totals["n"]) / 2
    # Each knot sits at its plates' mean distance from vcm over the window; the
    # pair at vcm gives one knot, the mean of its two plates.
    found = {}
    for name, dv in plates:
        start, stop = values[f"start_{name}"], values[f"stop_{name}"]
        if abs(start - (vcm + dv)) > 50e-3:
            fail(f"model_leakage: plate {name} sat at {start:.4f} V, not near {vcm + dv:.3f}")
        found.setdefault(dv, []).append((0.5 * (start + stop) - vcm, plate * (stop - start) / (LEAK_TO - LEAK_FROM)))
    if sorted(found) != LEAK_DV:
        fail(f"model_leakage: plates at {sorted(found)} V from vcm, not {LEAK_DV}")
    for index, dv in enumerate(LEAK_DV):
        params[f"leak_dv{index}"] = sum(knot[0] for knot in found[dv]) / len(found[dv])
        params[f"leak_i{index}"] = sum(knot[1] for knot in found[dv]) / len(found[dv])
    return params


# ============================================================================
# Comparator
# ============================================================================
# Two trip-point searches on comp_cal's deck, the first at a held code of +8
# in place of the controller's, the second at code 0. The model's trim is a
# straight line through code 0, so these two points set it.
def comparator(folder, header, netlist, vdd):
    try:
        run = simulate(folder, "model_comp", header, netlist, ["plus8", "zero"], vdd, held=8)
    except SearchError as error:
        fail(f"model_comp: {error}")
    if (run.codes["plus8"], run.codes["zero"]) != (8, 0):
        fail(f"model_comp: the searches ran at codes {run.codes['plus8']} and {run.codes['zero']}, not 8 and 0")
    if run.unresolved:
        fail(f"model_comp: {run.unresolved} of {run.decisions} decisions were unresolved")
    return {"vos_raw": run.trips["zero"] * 1e-3,
            "trim_step": trim_step((0, run.trips["zero"]), (8, run.trips["plus8"])) * 1e-3}


# The preamplifier's .noise estimate, by comp_noise's own deck.
def noise(folder, header, netlist):
    deck = (ROOT / "benches/comp_noise.sp").read_text().splitlines()
    body = [line.replace(".include ../spice/", f".include {ROOT}/spice/") for line in deck[1:]]
    text = "\n".join([deck[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    values = printed(ngspice(folder, "model_noise", text), ["vn_rms_mv"], "model_noise")
    return {"noise_rms": values["vn_rms_mv"] * 1e-3}


def run_header(folder):
    """The corner's header for a deck's post script: the lines of the run's deck ahead of its cells.

    A post script is given SIGNOFF_HEADER, but signoff writes that file only
    for command benches, so the deck that signoff ran is read instead."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and Path(given).is_file():
        return given
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        fail(f"neither {given} nor {deck} exists")
    lines = deck.read_text().splitlines()
    cells = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(cells) != 1 or not any(line.lower().startswith(".lib ") for line in lines[:cells[0]]):
        fail(f"{deck} has no header of model libraries ahead of one '.include cells.spice'")
    path = Path(folder) / "model_header.spice"
    path.write_text("\n".join(lines[:cells[0]]) + "\n")
    return path


def characterise(folder, header, netlist, vdd, vcm, temp_c, with_noise):
    """Every model parameter from block runs at the header's corner and seed."""
    params = array_caps(folder, header, netlist)
    totals = {side: params[f"parasitic_{side}"] + array_capacitance(params, side) for side in "pn"}
    params.update(switch_figures(folder, header, netlist, totals, vcm))
    params.update(large_signal_parasitic(folder, header, netlist, params))
    params.update(comparator(folder, header, netlist, vdd))
    params["temp_char_k"] = temp_c + 273.15
    params["temp_k"] = temp_c + 273.15
    if with_noise:
        params.update(noise(folder, header, netlist))
        params["ktc"] = 1
    else:
        params["noise_rms"] = 0.0
        params["ktc"] = 0
    return params


# ============================================================================
# Model run
# ============================================================================
def ideal_params():
    """Binary capacitors of 9.8 fF units and a 0.7 mV trim step; nothing else moves a top plate."""
    unit, temp_k = 9.8e-15, 300.15
    params = {}
    for side in "pn":
        for bit in range(BITS):
            params[f"cap_{side}{bit}"] = unit * 2 ** bit
        params[f"cap_{side}d"] = unit
        params[f"parasitic_{side}"] = 0.2e-12
        params[f"injection_{side}"] = 0.0
    for index, dv in enumerate(LEAK_DV):
        params[f"leak_dv{index}"] = dv
        params[f"leak_i{index}"] = 0.0
    params.update(vos_raw=0.0, trim_step=0.7e-3, temp_char_k=temp_k, temp_k=temp_k, noise_rms=0.0, ktc=0)
    return params


def write_params(path, params, seed):
    lines = [f"{name} {value:.9e}" for name, value in params.items()] + [f"seed {seed}"]
    Path(path).write_text("\n".join(lines) + "\n")


def convert(folder, params, seed, inputs, vref, vcm, name="model", follow=None, tri=False):
    """Codes and trim codes of the controller RTL and the model converting the inputs, one a conversion.

    tri selects the controller's tri-level switching.

    With follow, a list of codes, the conversions take those codes' decisions in
    place of the model's comparator, and the differential top-plate voltage
    before every decision is returned as well: (codes, trim code, [(ns, volts)])."""
    folder = Path(folder)
    vvp = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kabsar_model_tb", "-o", str(vvp)]
                           + [str(source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        fail(f"iverilog: {built.stderr.strip() or built.stdout.strip()}")
    write_params(folder / f"{name}.params", params, seed)
    (folder / f"{name}.inputs").write_text("".join(f"{value:.9f}\n" for value in inputs))
    codes_path, residues_path = folder / f"{name}.codes", folder / f"{name}.residues"
    for path in (codes_path, residues_path):
        if path.exists():
            path.unlink()
    extra = []
    if follow is not None:
        (folder / f"{name}.follow").write_text("".join(f"{int(code)}\n" for code in follow))
        extra = [f"+follow={name}.follow", f"+residues={name}.residues"]
    if tri:
        extra.append("+tri")
    done = subprocess.run(["vvp", "-N", str(vvp), f"+model_params={name}.params", f"+inputs={name}.inputs",
                           f"+codes={name}.codes", f"+vref={vref:g}", f"+vcm={vcm:g}"] + extra, cwd=folder,
                          capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "fatal" in (done.stdout + done.stderr).lower():
        fail(f"the model run failed; see {folder / f'{name}.log'}")
    rows = [line.split() for line in codes_path.read_text().splitlines()]
    if len(rows) != len(inputs) or any(len(row) != 3 for row in rows):
        fail(f"{codes_path} holds {len(rows)} codes for {len(inputs)} inputs")
    codes = [int(row[0]) for row in rows]
    trims = {int(row[1]) - int(row[2]) for row in rows}
    if len(trims) != 1:
        fail(f"the model's trim code moved between conversions: {sorted(trims)}")
    if follow is None:
        return codes, trims.pop()
    if codes != [int(code) for code in follow]:
        fail(f"the model followed {list(follow)} but gave {codes}")
    return codes, trims.pop(), read_residues(residues_path)


def read_residues(path):
    """(time in ns, volts) of every line of a model's residue record."""
    if not Path(path).is_file():
        fail(f"{path} was not written")
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            found.append((float(words[0]), float(words[1])))
        except ValueError:
            fail(f"{path}, line {number}: {line!r} is not 'ns volts'")
        if not all(math.isfinite(value) for value in found[-1]):
            fail(f"{path}, line {number}: {line!r} is not finite")
    if not found:
        fail(f"{path} holds no decision")
    return found
