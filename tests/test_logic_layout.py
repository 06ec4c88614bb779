"""The receiver tile's logic macro (kuwen/logic_macro.py): kuwen_agc at CODE_W 6 synthesized by Yosys
with read_slang, placed and routed by OpenROAD-flow-scripts on the kit's sky130_fd_sc_hd, then the
logic's own testbench on the routed netlist, DRC on both decks, LVS against the routed netlist, and
the faults each check must catch. The flow runs once (module fixture); the gate-level run goes in
parallel with DRC and LVS."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from kuwen import logic_macro as lm


@pytest.fixture(scope="module")
def macro():
    fig = lm.pnr()
    with ThreadPoolExecutor(2) as ex:
        g = ex.submit(lm.gls)
        d = ex.submit(lm.drc)
        l = ex.submit(lm.lvs)
        f = ex.submit(lm.gls_fault)
        res = {"figures": fig, "synth": lm.synth_checks(), "gls": g.result(), "drc": d.result(),
               "lvs": l.result(), "gls_fault": f.result()}
    lm.report(res)
    return res


def test_synthesis_read_slang_no_latch(macro):
    s = macro["synth"]
    assert s["read_slang"], "ORFS's synthesis did not read the design with read_slang"
    assert s["latches"] == [], s["latches"]
    # every register of the RTL is a flop: 68 bits at CODE_W 6 (see the RTL's state)
    assert s["flops"] == macro["figures"]["flops"] > 0


def test_views_at_stable_paths(macro):
    p = lm.paths()
    for k in ("gds", "lef", "netlist_powered", "netlist", "json"):
        assert p[k].is_file() and p[k].stat().st_size > 0, k
    m = lm.macro()
    assert m["paths"]["gds"] == str(p["gds"])
    pwr = p["netlist_powered"].read_text()
    assert re.search(r"inout DVDD;", pwr) and re.search(r"inout DVSS;", pwr)
    assert ".VPWR(DVDD)" in pwr and ".VGND(DVSS)" in pwr


def test_pins_and_size(macro):
    f = macro["figures"]
    # every signal port of the RTL, on the north edge in met2; supplies DVDD/DVSS as met4 stripes
    assert len(f["pins"]) == 48
    assert {p["edge"] for p in f["pins"].values()} == {"north"}
    assert {p["layer"] for p in f["pins"].values()} == {"met2"}
    assert set(f["supplies"]) == {"DVDD", "DVSS"}
    assert all(s["layer"] == "met4" and s["stripes"] for s in f["supplies"].values())
    # the chain's pins first (west), the tile's after them
    xs = {n: p["rect"][0] for n, p in f["pins"].items()}
    assert max(xs[n] for n in ("slice", "lvl_hi", "lvl_lo", "comp_clk", "det_rst", "g2[5]")) < xs["clk"]
    w, h = f["size_um"]
    assert w * h == pytest.approx(f["die_area_um2"], rel=1e-3)
    assert 0.2 < f["utilisation"] < 0.7


def test_timing_at_32khz(macro):
    f = macro["figures"]
    assert f["clock_hz"] == 32e3
    assert (lm.PNR_DIR / "constraint.sdc").read_text().count("31250") == 1
    assert f["setup_ws_ns"] >= 0 and f["hold_ws_ns"] >= 0
    assert f["setup_tns_ns"] == 0 and f["hold_tns_ns"] == 0


def test_gate_level_simulation(macro):
    g = macro["gls"]
    assert g["ok"], g["tail"]
    assert g["n_fails"] == 0
    assert g["settling_bits"] is not None and g["settling_bits"] <= 16


def test_gate_level_simulation_catches_a_stuck_gain_bit(macro):
    f = macro["gls_fault"]
    assert f["reference_clean"], "the single settling case fails on the routed netlist itself"
    assert f["caught"], f


def test_drc_both_decks_zero(macro):
    d = macro["drc"]
    assert d["magic"] == 0, d["magic_why"]
    assert d["klayout"] == 0, d["klayout_why"]


def test_lvs_match_and_a_missing_cell_caught(macro):
    l = macro["lvs"]
    assert l["match"], l["report"]
    assert l["devices"] > 500                 # the kit's cells, extracted from their layout
    assert l["fault_caught"], f"LVS matched with {l['fault_cell_removed']} removed"
