# ----------------------------------------------------------------------------
# test_simcost.py: simulation cost from ngspice statistics
# ----------------------------------------------------------------------------

import pytest

from kabsar.simcost import CostError, cpu_seconds, evaluations_per_us, mos_count, newton_per_us, statistics

STATS = """Total iterations = 30000
Transient iterations = 29700
Circuit Equations = 1160
Transient timepoints = 9861
Accepted timepoints = 7577
Transient analysis time = 119.874
Transient iterations for the last time point = 0
"""

LISTING = """	Kabsar whole circuit

   491 : .model xcore.xbst.xp1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60
   513 : .model xcore.xbst.xp1:sg13g2_lv_pmos_psp psp103va type=-1 level=103.60
   880 : n.xcore.xbst.xp1.nsg13_lv_pmos xcore.st_b samp_top vdd vdd xcore.xbst.xp1:sg13g2_lv_pmos_psp w= 6e-07
   881 : n.xcore.xbst.xn1.nsg13_lv_nmos xcore.st_b samp_top 0 0 xcore.xbst.xn1:sg13g2_lv_nmos_psp w= 3e-07
   882 : c.xcore.xdacp.xcb9.c1 xcore.xdacp.xcb9.1 xcore.plp9 xcore.xdacp.xcb9:cmim_core l= 1.25e-06
   883 : r.xcore.xdacp.xcb9.r1 xcore.topp xcore.xdacp.xcb9.1 0.055
"""


def test_statistics_read_the_transient_lines(tmp_path):
    path = tmp_path / "run.stats"
    path.write_text(STATS)
    assert statistics(path) == {"iterations": 29700, "timepoints": 9861, "seconds": 119.874}


def test_statistics_refuse_a_missing_or_garbled_line(tmp_path):
    path = tmp_path / "run.stats"
    path.write_text(STATS.replace("Transient timepoints = 9861\n", ""))
    with pytest.raises(CostError):
        statistics(path)
    path.write_text(STATS.replace("29700", "lots"))
    with pytest.raises(CostError):
        statistics(path)
    path.write_text(STATS.replace("29700", "0"))
    with pytest.raises(CostError):
        statistics(path)


def test_mos_count_takes_instances_not_models(tmp_path):
    path = tmp_path / "run.listing"
    path.write_text(LISTING)
    assert mos_count(path) == 2
    path.write_text("\n".join(line for line in LISTING.splitlines() if " n." not in line))
    with pytest.raises(CostError):
        mos_count(path)


def test_evaluations_are_mos_times_iterations_a_microsecond():
    stats = {"iterations": 29700, "timepoints": 9861, "seconds": 119.874}
    assert evaluations_per_us(stats, 728, 37e-6) == pytest.approx(728 * 29700 / 37)
    assert evaluations_per_us(stats, 728, 74e-6) == pytest.approx(728 * 29700 / 74)
    assert newton_per_us(stats, 37e-6) == pytest.approx(29700 / 37)
    with pytest.raises(CostError):
        evaluations_per_us(stats, 728, 0)


def test_cpu_seconds_add_user_and_system_ticks(tmp_path):
    import os
    tick = os.sysconf("SC_CLK_TCK")
    path = tmp_path / "run.procstat"
    path.write_text(f"14262 (ngspice) S 14260 14257 5484 0 -1 4194304 3509 0 0 0 {160 * tick} {42 * tick} 0 0 20 0 1\n")
    assert cpu_seconds(path) == pytest.approx(202)
    path.write_text(f"14262 (ng spice) R 1 1 1 0 -1 0 0 0 0 0 {42 * tick} {160 * tick} 0 0 20 0 1\n")
    assert cpu_seconds(path) == pytest.approx(202)
    path.write_text("14262 (ngspice) S 14260\n")
    with pytest.raises(CostError):
        cpu_seconds(path)
