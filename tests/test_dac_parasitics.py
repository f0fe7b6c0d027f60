# ----------------------------------------------------------------------------
# test_dac_parasitics.py: top-plate parasitics of an extracted array
# ----------------------------------------------------------------------------

import pytest

from conftest import bench_module

dac_parasitics = bench_module("dac_parasitics")

# Three 2.5 um units (29.325 fF), a shorted ring unit and the couplings
ARRAY = """* small array, extracted by Magic
.subckt kabsar_dac top b1 b0 vss
X0 top b1 cap_cmim l=2.5u w=2.5u
X1 top b1 cap_cmim l=2.5u w=2.5u
X2 top b0 cap_cmim l=2.5u w=2.5u
X3 vss vss cap_cmim l=2.5u w=2.5u
Cw0 b0 b1 5f
Cw1 b1 top 0.8f
Cw2 b0 top 1.1e-15
Cw3 top vss 2f
Cw4 top untied_substrate 0.9325f
Cw5 b1 vss 3f
Cw6 b0 untied_substrate 0.5f
Rsubstrate untied_substrate 0 1m
.ends kabsar_dac
"""


def read(text):
    return dac_parasitics.figures(*dac_parasitics.read_array(text))


def test_known_array():
    fraction, to_ground, array_ff, rows = read(ARRAY)
    assert array_ff == pytest.approx(29.325, abs=1e-6)
    assert to_ground == pytest.approx(2.9325, abs=1e-6)
    assert fraction == pytest.approx(0.1, abs=1e-6)
    found = {net: (count, in_units, excess) for net, count, _, in_units, excess in rows}
    assert found["b1"][0] == 2 and found["b0"][0] == 1
    assert found["b1"][1] == pytest.approx(0.8 / 9.775, abs=1e-6)
    assert found["b0"][1] == pytest.approx(1.1 / 9.775, abs=1e-6)
    # b0 couples more than its share of the 1.9 fF, b1 less
    assert found["b0"][2] == pytest.approx((1.1 - 1.9 / 3) / 9.775, abs=1e-6)
    assert found["b1"][2] == pytest.approx((0.8 - 2 * 1.9 / 3) / 9.775, abs=1e-6)


def test_bottom_loads():
    units, _, couplings = dac_parasitics.read_array(ARRAY)
    between, to_ground = dac_parasitics.bottom_loads(units, couplings)
    assert between == pytest.approx(5.0, abs=1e-9)
    assert to_ground == pytest.approx(3.5, abs=1e-9)


def test_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "kabsar_dac.spice"
    path.write_text(ARRAY)
    assert dac_parasitics.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "10.00% of the array" in out
    assert "largest coupling to top: b0, 0.113 units" in out
    assert "between bottom nets: 5.0 fF; bottom nets to ground: 3.5 fF" in out


@pytest.mark.parametrize("old, new", [
    ("Cw3 top vss 2f", "Cw3 top vss two"),
    ("Cw3 top vss 2f", "Q3 top vss 2f"),
    ("Cw3 top vss 2f", "Cw3 top x1_n 2f"),
    ("X2 top b0 cap_cmim l=2.5u w=2.5u", "X2 b0 top cap_cmim l=2.5u w=2.5u"),
    ("X2 top b0 cap_cmim l=2.5u w=2.5u", "X2 top b0 cap_cmim l=2.5u"),
    ("X2 top b0 cap_cmim l=2.5u w=2.5u", "X2 top b0 cap_cmim l=2.5u w=3u"),
])
def test_garbled_netlist_fails(old, new):
    with pytest.raises(dac_parasitics.ParasiticError):
        read(ARRAY.replace(old, new))


def test_empty_or_missing_netlist_fails(tmp_path):
    with pytest.raises(dac_parasitics.ParasiticError):
        read("* nothing\n")
    assert dac_parasitics.main([str(tmp_path / "missing.spice")]) == 1
