# ----------------------------------------------------------------------------
# test_generated.py: committed generated netlists match their generators
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT


def test_dac_netlist_is_current(tmp_path):
    fresh = tmp_path / "kabsar_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen_dac.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "spice" / "kabsar_dac.spice").read_text()


def test_dac_netlist_has_every_unit_and_ring_dummy():
    text = (ROOT / "spice" / "kabsar_dac.spice").read_text()
    caps = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert all(words[3:] == ["cap_cmim", "w=2.5u", "l=2.5u"] for words in caps)
    plates = {}
    for words in caps:
        plates[(words[1], words[2])] = plates.get((words[1], words[2]), 0) + 1
    expected = {("top", f"b{bit}"): 2 ** bit for bit in range(10)} | {("top", "bd"): 1, ("vss", "vss"): 132}
    assert plates == expected
    assert ".subckt kabsar_dac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss" in text
    assert " m=" not in text


# Magic's extraction of a small array: two units of b1, one of b0 (written with a
# lower-case x), a shorted ring unit and the wiring capacitors
EXTRACTED = """* kabsar_dac, extracted by Magic
.subckt kabsar_dac top b1 b0 vss
X0 top b1 cap_cmim l=2.5u w=2.5u
x1 top b0 cap_cmim l=2.5u w=2.5u
X2 top b1 cap_cmim l=2.5u w=2.5u
X3 vss vss cap_cmim l=2.5u w=2.5u
Cw0 b0 b1 5f
Cw1 b1 top 0.8f
Rsubstrate untied_substrate 0 1m
.ends kabsar_dac
"""


def load_gen_dac():
    spec = importlib.util.spec_from_file_location("gen_dac", ROOT / "spice" / "gen_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_merged_units_keep_area_and_edge_and_every_wiring_capacitor():
    gen_dac = load_gen_dac()
    text = gen_dac.merged_netlist(EXTRACTED, "small.spice")
    caps = [line.split() for line in text.splitlines() if line[:1] in "Xx"]
    assert [words[1:4] for words in caps] == [["top", "b1", "cap_cmim"], ["top", "b0", "cap_cmim"]]
    for words, count in zip(caps, (2, 1)):
        width, length = (float(word.split("=")[1].rstrip("u")) for word in words[4:6])
        assert abs(width * length - 6.25 * count) < 1e-5 * 6.25 * count
        assert abs(2 * (width + length) - 10.0 * count) < 1e-5 * 10.0 * count
    for line in ("Cw0 b0 b1 5f", "Cw1 b1 top 0.8f", "Rsubstrate untied_substrate 0 1m",
                 ".subckt kabsar_dac top b1 b0 vss", ".ends kabsar_dac"):
        assert line in text.splitlines()


def test_merged_size_of_unit_squares():
    gen_dac = load_gen_dac()
    for count in (1, 2, 512):
        width, length = gen_dac.merged_size(6.25 * count, 10.0 * count)
        root = (count * count - count) ** 0.5
        assert abs(width - 2.5 * (count + root)) < 1e-9 * count
        assert abs(length - 2.5 * (count - root)) < 1e-9 * count


def test_merge_refuses_an_unread_unit():
    gen_dac = load_gen_dac()
    with pytest.raises(ValueError):
        gen_dac.merged_netlist(EXTRACTED.replace("l=2.5u w=2.5u", "l=2.5u w=2.5u m=2", 1), "small.spice")
    with pytest.raises(ValueError):
        gen_dac.merged_netlist("* nothing\n", "empty.spice")
