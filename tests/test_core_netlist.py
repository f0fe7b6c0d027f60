# ----------------------------------------------------------------------------
# test_core_netlist.py: control paths through kabsar_core
# ----------------------------------------------------------------------------

import re

from conftest import ROOT


def instances(text):
    """{instance name: (nodes, subcircuit)} of one .subckt body, continuation lines joined."""
    body = re.search(r"(?ims)^\.subckt\s+kabsar_core\b(.*?)^\.ends", text)[1].replace("\n+", " ")
    found = {}
    for line in body.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = (words[1:-1], words[-1])
    return found


CORE = instances((ROOT / "spice" / "kabsar_core.spice").read_text())


def buffered(port):
    """Node that the inverter pair of a control port drives, and its complement."""
    match = [nodes for nodes, cell in CORE.values() if cell == "kabsar_ctlbuf" and nodes[0] == port]
    assert len(match) == 1, f"{port} enters through {len(match)} inverter pairs"
    return match[0][2], match[0][1]


def test_trim_buses_reach_their_banks():
    comp = [nodes for nodes, cell in CORE.values() if cell == "kabsar_comp"]
    assert len(comp) == 1
    pins = comp[0][3:13]
    for offset, side in ((0, "p"), (5, "n")):
        for index, bit in enumerate(range(4, -1, -1)):
            assert pins[offset + index] == buffered(f"trim_{side}{bit}")[0]


def test_comparator_inputs_and_clock():
    nodes = [nodes for nodes, cell in CORE.values() if cell == "kabsar_comp"][0]
    assert nodes[0] == "topn" and nodes[1] == "topp"
    assert nodes[2] == buffered("comp_clk")[0]


def test_dac_bits_and_complements():
    enable = buffered("ref_en")[0]
    for bit in range(10):
        true, complement = buffered(f"dac{bit}")
        for side, expected in (("p", true), ("n", complement)):
            switch = CORE[f"xrs{side}{bit}"]
            assert switch[1] == "kabsar_refsw"
            assert switch[0][1] == expected and switch[0][2] == enable


def test_dummy_units():
    assert CORE["xrspd"][0][1] == "vss"
    assert CORE["xrsnd"][0][1] == "vdd"
