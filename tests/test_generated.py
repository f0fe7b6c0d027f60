# ----------------------------------------------------------------------------
# test_generated.py: committed generated netlists match their generators
# ----------------------------------------------------------------------------

import subprocess
import sys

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
