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
        if drain in ports and source in ("vref", "vss", "vcm") and model.startswith("sg13_lv_"):
            gates.setdefault((drain, source), []).append((gate, model))
    return ports, {key: found[0] if len(found) == 1 else tuple(sorted(found)) for key, found in gates.items()}


def first_gate_inputs(path, name, outputs):
    """{output node: set of gate nodes} of the gates that drive the given nodes."""
    _, devices = subcircuit(ROOT / "spice" / path, name)
    inputs = {}
    for nodes, _ in devices.values():
        if nodes[0] in outputs:
            inputs.setdefault(nodes[0], set()).add(nodes[1])
    return inputs


def test_reference_switch_cell():
    ports, gates = switch_gates("kabsar_refsw.spice", "kabsar_refsw")
    assert ports == ["plp", "pln", "bit", "mid", "en", "enb", "vref", "vcm", "vdd", "vss"]
    assert set(gates) == {(plate, rail) for plate in ("plp", "pln") for rail in ("vref", "vss", "vcm")}
    assert gates[("plp", "vref")][1] == gates[("pln", "vref")][1] == "sg13_lv_pmos"
    assert gates[("plp", "vss")][1] == gates[("pln", "vss")][1] == "sg13_lv_nmos"

    # the P plate's pull-up and the N plate's pull-down turn on together, and
    # the other pair together; each nMOS switch is driven from an inverter on
    # vref whose input is the gate of the pMOS switch that turns on with it
    up_low, up_high = gates[("plp", "vref")][0], gates[("pln", "vss")][0]
    down_high, down_low = gates[("plp", "vss")][0], gates[("pln", "vref")][0]
    _, devices = subcircuit(ROOT / "spice" / "kabsar_refsw.spice", "kabsar_refsw")
    inverters = {(nodes[1], nodes[0]) for nodes, model in devices.values() if model == "sg13_lv_nmos" and nodes[2] == "vss"}
    pulled_up = {(nodes[1], nodes[0]): nodes[2] for nodes, model in devices.values() if model == "sg13_lv_pmos"}
    assert (up_low, up_high) in inverters and pulled_up[(up_low, up_high)] == "vref"
    assert (down_low, down_high) in inverters and pulled_up[(down_low, down_high)] == "vref"

    # both vcm switches are transmission gates on one complementary pair
    (mid_high, nmos), (mid_low, pmos) = gates[("plp", "vcm")]
    assert (nmos, pmos) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert gates[("pln", "vcm")] == gates[("plp", "vcm")]
    assert (mid_low, mid_high) in inverters

    # each chain's first gate sees its enable, bit and the other two chains;
    # the mid chain sees mid and both reference chains
    down_first = [gate for gate, out in inverters if out == down_low and pulled_up.get((gate, out)) == "vdd"]
    up_late = [out for gate, out in inverters if gate == up_low and pulled_up.get((gate, out)) == "vdd"]
    assert len(down_first) == 1 and len(up_late) == 1
    inputs = first_gate_inputs("kabsar_refsw.spice", "kabsar_refsw", (up_low, down_first[0], mid_low))
    assert inputs[up_low] == {"en", "bit", down_low, mid_low}
    assert inputs[down_first[0]] == {"enb", "bit", up_late[0], mid_high}
    assert inputs[mid_low] == {"mid", up_low, down_low}


def test_dummy_switch_cell():
    ports, gates = switch_gates("kabsar_refdum.spice", "kabsar_refdum")
    assert ports == ["plp", "pln", "mid", "en", "enb", "vref", "vcm", "vdd", "vss"]
    assert set(gates) == {("plp", "vss"), ("pln", "vref"), ("plp", "vcm"), ("pln", "vcm")}
    on, on_low = gates[("plp", "vss")][0], gates[("pln", "vref")][0]
    (mid_high, _), (mid_low, _) = gates[("plp", "vcm")]
    assert gates[("pln", "vcm")] == gates[("plp", "vcm")]

    # the reference pair waits for the vcm pair to be off, and the other way round
    inputs = first_gate_inputs("kabsar_refdum.spice", "kabsar_refdum", (on, on_low, mid_low, mid_high))
    assert inputs[on] == {"enb", mid_high}
    assert inputs[on_low] == {on}
    assert inputs[mid_low] == {"mid", on_low}
    assert inputs[mid_high] == {mid_low}


def test_dac_bits_reach_both_sides():
    enable, disable = buffered("ref_en")
    drivers = {nodes[2]: nodes for nodes, cell in CORE.values() if cell == "kabsar_refsw"}
    assert len(drivers) == 10
    for bit in range(10):
        true, _ = buffered(f"dac{bit}")
        assert true in drivers, f"dac{bit} drives no reference switch"
        nodes = drivers[true]
        assert nodes[:2] == [f"plp{bit}", f"pln{bit}"]
        assert nodes[3:] == [buffered(f"mid{bit}")[0], enable, disable, "vref", "vcm", "vdd", "vss"]


def test_dummy_units():
    enable, disable = buffered("ref_en")
    dummies = [nodes for nodes, cell in CORE.values() if cell == "kabsar_refdum"]
    assert dummies == [["plpd", "plnd", buffered("mid10")[0], enable, disable, "vref", "vcm", "vdd", "vss"]]


def test_every_plate_has_one_driver():
    arrays = [nodes for nodes, cell in CORE.values() if cell == "kabsar_dac"]
    assert all(nodes[-1] == "vss" for nodes in arrays)
    plates = [nodes[1:-1] for nodes in arrays]
    driven = [node for nodes, cell in CORE.values() if cell in ("kabsar_refsw", "kabsar_refdum") for node in nodes[:2]]
    assert sorted(driven) == sorted(node for side in plates for node in side)
