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


def subcircuit(path, name):
    """Ports and {instance name: (nodes, subcircuit)} of one .subckt in a file."""
    text = path.read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)[1]
    lines = body.splitlines()
    ports = [word for word in lines[0].split() if "=" not in word]
    found = {}
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = (words[1:-1], words[-1])
    return ports, found


def switch_gates(path, name):
    """{(plate port, rail port): (gate node, device)} of the plate switches of a cell."""
    ports, devices = subcircuit(ROOT / "spice" / path, name)
    gates = {}
    for nodes, model in devices.values():
        drain, gate, source = nodes[:3]
        if drain in ports and source in ("vref", "vss") and model.startswith("sg13_lv_"):
            gates[(drain, source)] = (gate, model)
    return ports, gates


def test_reference_switch_cell():
    ports, gates = switch_gates("kabsar_refsw.spice", "kabsar_refsw")
    assert ports == ["plp", "pln", "bit", "en", "enb", "vref", "vdd", "vss"]
    assert set(gates) == {("plp", "vref"), ("plp", "vss"), ("pln", "vref"), ("pln", "vss")}
    assert gates[("plp", "vref")][1] == gates[("pln", "vref")][1] == "sg13_lv_pmos"
    assert gates[("plp", "vss")][1] == gates[("pln", "vss")][1] == "sg13_lv_nmos"

    # the P plate's pull-up and the N plate's pull-down turn on together, and
    # the other pair together, so each pair's gates are one logic signal
    up_low, up_high = gates[("plp", "vref")][0], gates[("pln", "vss")][0]
    down_high, down_low = gates[("plp", "vss")][0], gates[("pln", "vref")][0]
    _, devices = subcircuit(ROOT / "spice" / "kabsar_refsw.spice", "kabsar_refsw")
    inverters = {(nodes[1], nodes[0]) for nodes, model in devices.values() if model == "sg13_lv_nmos" and nodes[2] == "vss"}
    assert (up_low, up_high) in inverters and (down_high, down_low) in inverters

    # each chain's first gate sees en, bit and the far end of the other chain
    inputs = {}
    for nodes, model in devices.values():
        if nodes[0] in (up_low, down_high):
            inputs.setdefault(nodes[0], set()).add(nodes[1])
    assert inputs[up_low] == {"en", "bit", down_low}
    assert inputs[down_high] == {"enb", "bit", up_high}


def test_dummy_switch_cell():
    ports, gates = switch_gates("kabsar_refdum.spice", "kabsar_refdum")
    assert ports == ["plp", "pln", "en", "enb", "vref", "vdd", "vss"]
    assert gates == {("plp", "vss"): ("en", "sg13_lv_nmos"), ("pln", "vref"): ("enb", "sg13_lv_pmos")}


def test_dac_bits_reach_both_sides():
    enable, disable = buffered("ref_en")
    drivers = {nodes[2]: nodes for nodes, cell in CORE.values() if cell == "kabsar_refsw"}
    assert len(drivers) == 10
    for bit in range(10):
        true, _ = buffered(f"dac{bit}")
        assert true in drivers, f"dac{bit} drives no reference switch"
        nodes = drivers[true]
        assert nodes[:2] == [f"plp{bit}", f"pln{bit}"]
        assert nodes[3:] == [enable, disable, "vref", "vdd", "vss"]


def test_dummy_units():
    enable, disable = buffered("ref_en")
    dummies = [nodes for nodes, cell in CORE.values() if cell == "kabsar_refdum"]
    assert dummies == [["plpd", "plnd", enable, disable, "vref", "vdd", "vss"]]


def test_every_plate_has_one_driver():
    plates = [nodes[1:] for nodes, cell in CORE.values() if cell == "kabsar_dac"]
    driven = [node for nodes, cell in CORE.values() if cell in ("kabsar_refsw", "kabsar_refdum") for node in nodes[:2]]
    assert sorted(driven) == sorted(node for side in plates for node in side)
