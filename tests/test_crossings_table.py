# ----------------------------------------------------------------------------
# test_crossings_table.py: table of the crossing runs
# ----------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, bench_module

crossings_table = bench_module("crossings_table")

CASE = CASES / "crossings"


@pytest.fixture
def runs(tmp_path):
    """A copy of the run folders that a test may garble."""
    folder = tmp_path / "runs"
    shutil.copytree(CASE, folder)
    return folder


def make_table(runs, samples=2):
    table = runs / "crossings.md"
    status = crossings_table.main([str(runs), str(table), "--crossings", "ss_hot", "--samples", str(samples),
                                  "--config", str(runs / "corners.toml")])
    return status, table.read_text() if table.exists() else None


def row_of(text, name):
    rows = [line for line in text.splitlines() if f"| {name}:" in line]
    assert len(rows) == 1, name
    return rows[0]


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---- Known answers
def test_figures_are_read_and_judged(runs):
    status, text = make_table(runs)
    assert status == 0
    assert "| 31.2 met |" in row_of(text, "tdec_ns")
    assert "| 0.125 met |" in row_of(text, "vn_rms_mv")
    assert "| -0.2 .. 0.43 met |" in row_of(text, "vos_cal_mv")
    assert "| 0.0711 met |" in row_of(text, "leak_na")
    assert "| 6.43 met |" in row_of(text, "msb_tau_ns")
    assert "d08dee9" in text and "`make crossings`" in text
    assert "| ss_hot | ss | 1.08 | 85 | wcs/wcs/wcs |" in text


def test_a_figure_outside_its_limit_is_missed(runs):
    status, text = make_table(runs)
    assert status == 0
    assert "**13.9 missed**" in row_of(text, "trip_plus_mv")
    assert "| -16.1 met |" in row_of(text, "trip_minus_mv")


def test_raw_offset_is_judged_by_its_rms(runs):
    # rms of 3 and -4 mV is 3.54 mV, over the 3 mV budget; neither sample alone is judged
    status, text = make_table(runs)
    assert "**3.54 (-4 .. 3) missed**" in row_of(text, "vos_raw_mv")
    garble(runs / "ss_hot/spec/comp_cal/ss_hot_sample_2/command.log", "vos_raw_mv = -4.0000", "vos_raw_mv = -1.0000")
    status, text = make_table(runs)
    assert "| 2.24 (-1 .. 3) met |" in row_of(text, "vos_raw_mv")


def test_a_swapped_sign_is_missed(runs):
    garble(runs / "ss_hot/spec/comp_speed/ss_hot/run.log", "trip_minus_mv = -1.61", "trip_minus_mv = 1.61")
    status, text = make_table(runs)
    assert "**16.1 missed**" in row_of(text, "trip_minus_mv")


# ---- Failures
def test_a_missing_figure_fails(runs):
    garble(runs / "ss_hot/spec/comp_noise/ss_hot/run.log", "vn_rms_mv = 1.2500000000e-01\n", "")
    status, text = make_table(runs)
    assert status == 1
    assert "**no figure FAILED**" in row_of(text, "vn_rms_mv")
    assert "ss_hot, comp_noise: ss_hot: no vn_rms_mv" in text


def test_an_unreadable_value_fails_the_whole_bench(runs):
    garble(runs / "ss_hot/spec/dac_settle/ss_hot/run.log", "6.4300000000e+00", "nan")
    status, text = make_table(runs)
    assert status == 1
    assert "FAILED" in row_of(text, "msb_tau_ns")
    assert "FAILED" in row_of(text, "settle_err_lsb")


def test_an_error_line_fails_the_bench(runs):
    path = runs / "ss_hot/spec/topsw_leak/ss_hot/run.log"
    path.write_text(path.read_text() + "Error: timestep too small; time = 4.1e-06\n")
    status, text = make_table(runs)
    assert status == 1
    assert "FAILED" in row_of(text, "droop_lsb")


def test_a_missing_sample_or_bench_fails(runs):
    shutil.rmtree(runs / "ss_hot/spec/comp_cal/ss_hot_sample_2")
    status, text = make_table(runs)
    assert status == 1
    assert "**1 of 2 samples FAILED**" in row_of(text, "vos_cal_mv")
    shutil.rmtree(runs / "ss_hot/spec/comp_speed")
    status, text = make_table(runs)
    assert "**no figure FAILED**" in row_of(text, "tdec_ns")


def test_a_failed_signoff_sim_fails_the_table(runs):
    (runs / "ss_hot.rc").write_text("1\n")
    status, text = make_table(runs)
    assert status == 1
    assert "ss_hot: signoff sim exit status 1" in text
    (runs / "ss_hot.rc").unlink()
    status, text = make_table(runs)
    assert status == 1
    assert "ss_hot: the exit status of signoff sim was not recorded" in text


def test_runs_without_a_commit_are_refused(runs):
    (runs / "commit").unlink()
    status, text = make_table(runs)
    assert status == 1
    assert text is None
