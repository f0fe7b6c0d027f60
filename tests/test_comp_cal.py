# ----------------------------------------------------------------------------
# test_comp_cal.py: deck helpers and records of the trip-point searches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar import trip_search
from kabsar.rawfile import Plot

VDD = 1.2
LATCH = ("xdut.xlat_ln", "xdut.xlat_lp")


def levels(text):
    """Node -> 1 or 0 from the DC sources that held_sources writes."""
    found = {}
    for line in text.splitlines():
        name, node, ground, value = line.split()
        assert (name, ground) == (f"v{node}", "0")
        found[node] = {"{vdd}": 1, "{0}": 0}[value]
    return found


def latch_plot(splits, wait_ns=60):
    """Clock rising every 200 ns; after each rise the latch nodes part to the given split at wait_ns."""
    time = np.arange(0, 200 * len(splits) + 150, 1.0) * 1e-9
    clock = np.zeros_like(time)
    ln = np.full_like(time, VDD)
    lp = np.full_like(time, VDD)
    for index, split in enumerate(splits):
        rise = 100 + 200 * index
        high = (time >= rise * 1e-9) & (time < (rise + 100) * 1e-9)
        clock[high] = VDD
        ramp = np.clip((time * 1e9 - rise) / wait_ns, 0, 1) * high
        lp -= split * ramp
    vectors = {"time": time, "v(clk)": clock, f"v({LATCH[0]})": ln, f"v({LATCH[1]})": lp}
    return Plot(title="t", name="tran", scale="time", vectors=vectors)


# ---- Held code
def test_held_code_negative():
    found = levels(trip_search.held_sources(-5))
    assert found["hold"] == 1
    assert [found[f"hn{k}"] for k in range(4, -1, -1)] == [0, 0, 1, 0, 1]
    assert all(found[f"hp{k}"] == 0 for k in range(5))


def test_held_code_positive():
    found = levels(trip_search.held_sources(18))
    assert [found[f"hp{k}"] for k in range(4, -1, -1)] == [1, 0, 0, 1, 0]
    assert all(found[f"hn{k}"] == 0 for k in range(5))


def test_no_held_code():
    found = levels(trip_search.held_sources(None))
    assert set(found.values()) == {0}
    assert len(found) == 11


# ---- Header temperature
def test_header_temperature_is_replaced(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7 method=gear\n.temp 27\n.param vdd=1.2\n")
    assert trip_search.corner_temp(header) == 27
    held = trip_search.header_at(header, tmp_path, 85.0)
    assert held.read_text() == ".option seed=7 method=gear\n.temp 85\n.param vdd=1.2\n"


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(trip_search.SearchError):
        trip_search.header_at(header, tmp_path, 85.0)
    with pytest.raises(trip_search.SearchError):
        trip_search.corner_temp(header)


# ---- Schedule and deck
def test_stop_falls_between_searches():
    for count in (1, 2, 4):
        stop = trip_search.stop_time(count)
        last = trip_search.search_rises(count)[-1]
        assert last + trip_search.RESOLVE_WAIT < stop < last + trip_search.SEARCH_PERIOD


def test_latch_nodes_of_extracted_and_schematic(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt kabsar_comp inp inn\nX22 xlat_dn xlat_lp xlat_ln vss sg13_lv_nmos\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt kabsar_comp inp inn\nxlat outp outn clk q qb vdd vss kabsar_latch\n.ends\n")
    assert trip_search.latch_nodes(extracted) == LATCH
    assert trip_search.latch_nodes(schematic) == ("xdut.xlat.ln", "xdut.xlat.lp")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(trip_search.SearchError):
        trip_search.latch_nodes(empty)


def test_deck_integrates_trapezoidal_without_guard(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kabsar_comp inp inn\nX1 xlat_ln xlat_lp vss sg13_lv_nmos\n.ends\n")
    text = trip_search.deck("comp_cal", "header.spice", netlist, 2, held=8)
    assert ".options method=trap chgtol=1e-16 xmu=0.4" in text
    assert "vguard" not in text
    assert "v(xdut.xlat_ln) v(xdut.xlat_lp)" in text
    assert "rusage all > comp_cal.stats" in text


# ---- Unresolved decisions
def test_unresolved_counts_balanced_latches():
    plot = latch_plot([1.2, 0.1, 1.0, 0.3])
    assert trip_search.unresolved(plot, VDD, LATCH, 4) == 2


def test_unresolved_all_resolved():
    assert trip_search.unresolved(latch_plot([1.2, 1.2, 1.2]), VDD, LATCH, 3) == 0


def test_unresolved_wrong_count_fails():
    with pytest.raises(trip_search.SearchError):
        trip_search.unresolved(latch_plot([1.2, 1.2]), VDD, LATCH, 3)


def test_unresolved_missing_latch_fails():
    plot = latch_plot([1.2])
    del plot.vectors[f"v({LATCH[1]})"]
    with pytest.raises(trip_search.SearchError):
        trip_search.unresolved(plot, VDD, LATCH, 1)


# ---- Trim step
def test_trim_step_known_answer():
    assert trip_search.trim_step((-8, -5.15), (8, 4.93)) == pytest.approx(0.63)
    assert trip_search.trim_step((0, -0.12), (8, 4.93)) == pytest.approx(0.63125)


def test_trim_step_takes_either_order():
    assert trip_search.trim_step((8, 4.93), (0, -0.12)) == trip_search.trim_step((0, -0.12), (8, 4.93))


def test_trim_step_of_one_code_fails():
    with pytest.raises(trip_search.SearchError):
        trip_search.trim_step((8, 4.93), (8, 4.90))
