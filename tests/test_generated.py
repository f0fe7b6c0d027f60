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


def test_dac_has_every_unit_once():
    text = (ROOT / "spice" / "kabsar_dac.spice").read_text()
    units = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    plates = [words[2] for words in units if words[-3] == "cap_cmim"]
    counts = {plate: plates.count(plate) for plate in set(plates)}
    assert counts == {f"b{bit}": 2 ** bit for bit in range(10)} | {"bd": 1}
    assert all(words[1] == "top" for words in units if words[-3] == "cap_cmim")
    assert " m=" not in text
