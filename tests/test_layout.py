"""Layout of the 20 pF hold capacitor (issue 5, first cell): written GDS read back, DRC on both
decks, LVS against the schematic netlist, and the planted layout faults caught."""
import pytest

from kuwen.layout import cl_hold, drc, flow, lvs


@pytest.fixture(scope="module")
def gds():
    return cl_hold.build()["gds"]


def test_hold_cap_is_drc_clean_on_both_decks(gds):
    r = drc.run(gds, cl_hold.CELL)
    assert (r["magic"], r["klayout"]) == (0, 0), r


def test_hold_cap_matches_its_schematic(gds):
    r = lvs.run(gds, cl_hold.CELL, cl_hold.schematic_netlist())
    assert r["match"], r["report"]


def test_lvs_sees_a_wrong_size():
    wrong = cl_hold.schematic_netlist().replace(f"w={cl_hold.params()['side']}", "w=20.0", 1)
    r = lvs.run(cl_hold.build()["gds"], cl_hold.CELL, wrong, tag="wrong_size")
    assert not r["match"] and r["property_errors"]


def test_layout_faults_are_caught():
    rows = flow.faults()
    assert len(rows) == 3
    assert all(caught for _, _, caught in rows), rows


def test_unknown_cell_is_refused():
    assert flow.main(["drc", "--cell", "no_such_cell"]) == 2
