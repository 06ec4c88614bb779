"""Layouts (issue 5): the written GDS read back; DRC on both decks, LVS against the schematic
netlist with sizes, the layout rule script, and R+C extraction. The planted layout faults run in
`make faults` (test_postlayout)."""
import re

import pytest

from blocks.kuwen_amp import hold_cap as cl_hold
from blocks.kuwen_amp import layout as amp_layout
from blocks.kuwen_pga import bank_layout as cap_bank
from blocks.kuwen_pga import layout as pga_layout
from blocks.kuwen_pga import vcm_layout
from blocks.kuwen_ptat import generator as ptat_gen
from blocks.kuwen_ptat import layout as ptat_layout
from kuwen import BUILD
from kuwen.layout import drc, flow, lvs, pex, rules


_BUILT = {}


def _gds(mod):
    """Each cell's GDS, built once for the module's tests."""
    if mod not in _BUILT:
        _BUILT[mod] = mod.build()["gds"]
    return _BUILT[mod]


@pytest.mark.parametrize("mod", [cl_hold, amp_layout, ptat_layout, vcm_layout, pga_layout],
                         ids=lambda m: m.__name__.split(".")[-1])
def test_cell_is_drc_clean_on_both_decks_and_matches_its_schematic(mod):
    g = _gds(mod)
    r = drc.run(g, mod.CELL)
    assert (r["magic"], r["klayout"]) == (0, 0), r
    r = lvs.run(g, mod.CELL, mod.schematic_netlist())
    assert r["match"], r["report"]
    if hasattr(mod, "check_round_trip"):          # kit pnp and resistor: count and size
        assert mod.check_round_trip(open(r["extracted"]).read()) == []


def test_ptat_pnp_and_resistor_survive_the_round_trip():
    """The GDS read back and extracted: nine pnp_05v5 units (1 on e1, 8 on e2) and the
    res_xhigh_po at the schematic's length; a schematic with another length is told apart."""
    ptat_gds = _gds(ptat_layout)
    r = lvs.run(ptat_gds, ptat_layout.CELL, ptat_layout.schematic_netlist(), tag="ptat_round_trip")
    text = open(r["extracted"]).read()
    rl = ptat_gen.load_params()["r"]["l"]
    assert lvs.round_trip(text) == {"pnp_units": [1, 8], "res_l": [rl]}
    assert ptat_layout.check_round_trip(text) == []
    assert ptat_layout.check_round_trip(text.replace(f" l={rl:g}", f" l={rl + 1:g}")) != []


def test_ptat_pnp_array_is_common_centroid():
    """The rule script on the PTAT's GDS: Q1's one unit and Q2's eight share a centroid. The same
    check on the array with Q1 swapped into a corner must fail."""
    r = rules.run(_gds(ptat_layout), ptat_layout.CELL, **ptat_layout.RULES)
    assert r["clean"] and [row[0] for row in r["rows"]] == ["pnp_cc"], r["text"]
    devs = rules.extract_flat(_gds(ptat_layout), ptat_layout.CELL, BUILD / "rules" / "ptat_swap")
    q = [d for d in devs if d.model.startswith("pnp")]
    q1 = next(d for d in q if d.terms[0] == "e1")
    corner = min((d for d in q if d.terms[0] == "e2"), key=lambda d: d.x + d.y)
    q1.x, q1.y, corner.x, corner.y = corner.x, corner.y, q1.x, q1.y
    assert rules.check_pnp(devs, ("e1", "e2"))[1] is False


def test_pga_top_cell_holds_every_device_of_the_schematic():
    """The whole stage, hierarchical LVS: kuwen_amp and kuwen_ptat matched as cells, the rest
    (bank, VCM string, MiM arrays, switches, pseudo-resistors) flat; and every MiM unit of the
    stage's schematic (bank, Cf, decoupling, filter) and the bank's dummy ring is in the layout."""
    pga_gds = _gds(pga_layout)
    r = lvs.run(pga_gds, pga_layout.CELL, pga_layout.schematic_netlist(), tag="pga_top")
    rep = open(r["report"]).read()
    assert "kuwen_amp (1)" in rep and "kuwen_ptat (1)" in rep
    p = pga_layout.pga_gen.load_params()
    R, C = cap_bank.CORE
    units = 63 + p["cf_units"] + p["vcm"]["decap_units"] + p["vcm"]["filter_units"] + (R + 2) * (C + 2) - R * C
    # netgen's summary of the top level, both sides: MiM units before parallel merging
    top = rep[rep.rindex("Subcircuit summary"):]
    assert re.findall(r"sky130_fd_pr__cap_mim_m3_1 \((\d+)->", top) == [str(units)] * 2


def test_lvs_sees_a_wrong_size():
    wrong = cl_hold.schematic_netlist().replace(f"w={cl_hold.params()['side']}", "w=20.0", 1)
    r = lvs.run(cl_hold.build()["gds"], cl_hold.CELL, wrong, tag="wrong_size")
    assert not r["match"] and r["property_errors"]


def test_amp_layout_rules():
    amp_gds = _gds(amp_layout)
    r = rules.run(amp_gds, amp_layout.CELL)
    assert [row for row, _, _ in r["rows"]] == ["pair_cc", "pair_dummies", "guard_ring"]
    assert r["clean"], r["text"]


def test_amp_extraction_has_resistors_and_the_schematic_pins():
    amp_gds = _gds(amp_layout)
    r = pex.run(amp_gds, amp_layout.CELL, amp_layout.PINS)
    assert r["resistors"] > 100
    text = r["netlist"].read_text()
    # every net but the substrate has its capacitance to substrate (restored where extresist drops it)
    nets_with_c = {re.sub(r"\.[tn]\d+$", "", m) for m in re.findall(r"^C\S* (\S+) VSS ", text, re.M)}
    assert {"INP", "INN", "OUT", "IBIAS", "VDD"} <= nets_with_c and len(nets_with_c) >= 10, nets_with_c
    # every transistor of the schematic (and the dummies) is in the extracted netlist
    n_mos = len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet", text, re.M))
    assert n_mos == sum(len(r_.units) for r_ in amp_layout.floorplan(
        amp_layout.units_of(amp_layout.amp_gen.amp(amp_layout.amp_gen.load_params("smffc")))[0]))


def test_bank_is_clean_matches_and_is_common_centroid():
    g = cap_bank.build()["gds"]
    r = drc.run(g, cap_bank.CELL)
    assert (r["magic"], r["klayout"]) == (0, 0), r
    assert lvs.run(g, cap_bank.CELL, cap_bank.schematic_netlist())["match"]
    r = rules.run(g, cap_bank.CELL, **cap_bank.RULES)
    assert [row for row, _, _ in r["rows"]] == ["bank_cc"] and r["clean"], r["text"]


def test_bank_arrangement_is_point_symmetric():
    asg = cap_bank.assignment()
    R, C = cap_bank.CORE
    assert len(asg) == R * C
    for (r, c), g in asg.items():
        assert asg[(R - 1 - r, C - 1 - c)] == g
    assert {g: list(asg.values()).count(g) for g in cap_bank.GROUPS} == cap_bank.SIZES


def test_unknown_cell_is_refused():
    assert flow.main(["drc", "--cell", "no_such_cell"]) == 2


def test_every_block_cell_is_known_to_the_flow():
    """The layout flow's cells are the blocks' layouts, children first: nothing else lists them."""
    cells = list(flow.cells())
    assert cells.index("kuwen_amp") < cells.index("kuwen_pga")
    assert cells.index("kuwen_ptat") < cells.index("kuwen_pga")
    assert set(cells) == {"kuwen_cl20p", "kuwen_amp", "kuwen_ptat", "kuwen_pga_bank", "kuwen_vcmref", "kuwen_pga",
                          "kuwen_envdet", "kuwen_comp", "kuwen_compref", "kuwen_agc_bias", "kuwen_tile"}
    assert cells.index("kuwen_pga") < cells.index("kuwen_tile")
