"""kuwen_comp (the StrongARM comparator of the slicer and the AGC): its sign-off at the CI cases
with a small Monte Carlo, its layout through both DRC decks, LVS, R+C extraction and the same
benches on the extracted netlist. Its planted faults run in `make faults` (test_postlayout)."""
import math
import re

import numpy as np
import pytest

from blocks.kuwen_comp import benches
from blocks.kuwen_comp.generator import load_params as comp_params
from kuwen import block, cases, signoff, spec
from kuwen.layout import drc, lvs

COMP = block.get("kuwen_comp")
ROWS = {r["name"]: r for r in COMP.spec()["rows"]}
# rows that fail their limits (on OPEN.md through make signoff; the engineering reasons in README.md,
# "What fails"): the thresholds' PTAT drift at ss 85 C and ff -20 C (no temperature-independent string
# current built), the thresholds' mismatch spread, set by the tile's PTAT resistor, and with it the
# window error; the comparator's offset sigma (the pair's area is bounded by the kickback row, 47 of
# 50 mV at fs 85 C); the common-mode range's top (1.5 V at tt 27 C, 1.3 V at ss -20 C) under the
# 1.6 V the burst contract's upper threshold (REF + 0.594 V) needs. The list is exact: a row listed
# here that passes everywhere fails the test too, so it leaves the list when it is fixed.
OPEN_ROWS = {"threshold_high", "threshold_low", "threshold_sigma", "window_error", "offset_sigma", "icm_max"}
# extracted, the comparator's wiring (45-73 fF on each switching net: the rows' tracks run to the
# trunk column at the cell's right edge) also takes the energy and the average current over their
# limits (2357 fJ and 21.0 nA at tt 27 C against 2000 fJ and 20 nA; schematic 858 fJ, 7.6 nA);
# README, "What fails"
OPEN_ROWS_RCX = OPEN_ROWS | {"energy_per_decision", "supply_current"}


@pytest.fixture(scope="module")
def ci_signoff():
    return signoff.run(COMP, "schematic", cases.CI, "short", COMP.mc.ci_samples, 1,
                       name="schematic_kuwen_comp_ci")


def test_every_row_is_measured_at_every_ci_case(ci_signoff):
    res, recs, rc = ci_signoff
    assert {r["row"] for r in recs} == set(ROWS)
    for row, r in ROWS.items():
        if r["corners"] in ("mc", ["layout"]):
            continue
        got = {x["corner"].split(" ")[0] for x in recs if x["row"] == row}
        assert got == {c.key for c in cases.CI}, row
        assert all(x["value"] is not None and math.isfinite(x["value"]) for x in recs if x["row"] == row), row
    assert rc == (1 if any(r["passed"] is False for r in recs) else 0)


def test_decides_right_and_forgets_the_last_decision(ci_signoff):
    """At every CI case: 1 mV decided the right way within its limit each clock, 10 uV resolved
    within half a clock, no systematic offset or hysteresis beyond their rows, OUT at its rail."""
    _, recs, _ = ci_signoff
    bad = sorted((r["row"], r["corner"]) for r in recs if r["passed"] is False and r["row"] not in OPEN_ROWS)
    assert not bad, bad
    fixed = sorted(row for row in OPEN_ROWS if all(r["passed"] is not False for r in recs if r["row"] == row))
    assert not fixed, f"rows listed as open that pass at every CI case (take them off OPEN_ROWS): {fixed}"
    mc = [r for r in recs if r["row"] == "offset_sigma"]
    assert len(mc) == 1 and 0.5 < mc[0]["value"] < 10, mc
    # the window's centre at tt 27 C: each threshold within 0.1 dB of its target (+-1.5 dB). The rows
    # themselves hold +-0.05 dB and now fail at tt by 0.003 / 0.019 dB (OPEN.md): the PTAT's lean
    # core moved IOUT, which the reference current copies, by -1.1 % (0.5065 against 0.512 uA). A
    # string or a copy that is wrong (a wrong tap, IREF off by a unit) reads a dB or more off.
    tt = {r["row"]: r for r in recs if r["corner"] == "tt_27"}
    assert abs(tt["threshold_high"]["value"] - 1.5) < 0.1, tt["threshold_high"]
    assert abs(tt["threshold_low"]["value"] + 1.5) < 0.1, tt["threshold_low"]


def test_a_comparator_that_does_not_decide_fails_its_rows():
    """Synthetic waveforms: an OUT that never leaves VSS reads no decision time and fails the row;
    one that toggles 12 ns after each edge reads 12 ns."""
    t = np.linspace(0, benches.N_TRAN * benches.T_CLK, 200001)
    clk = np.where((t % benches.T_CLK) >= benches.T_CLK / 2, 1.8, 0.0)
    edges = benches._edges(t, clk, 1.8)
    times, ok = benches._decisions(t, np.zeros_like(t), edges, 1.8, first_sign=+1)
    assert not ok and any(math.isnan(x) for x in times)
    assert not spec.judge(ROWS["decision_time"], float("nan"))[0]
    k = np.floor((t - benches.T_CLK / 2 - 12e-9) / benches.T_CLK)
    out = np.where((k >= 0) & (k % 2 == 0), 1.8, 0.0)
    out[t < benches.T_CLK / 2] = 1.8
    times, ok = benches._decisions(t, out, edges, 1.8, first_sign=+1)
    assert ok and all(abs(x - 12e-9) < 2e-9 for x in times), times


def test_layout_is_clean_matches_and_meets_its_spec_extracted():
    """Both cells (the comparator and the reference string): both DRC decks 0, LVS unique with
    sizes, the string's units' lengths through the round trip; R+C extraction, and the benches at
    tt 27 C on the extracted netlists: every row measured, the reference cell's rows held, the
    checker's exit code following the records."""
    from kuwen.layout import flow
    assert flow.main(["layout", "--block", "kuwen_comp"]) == 0
    for mod in COMP.layouts:
        gds = mod.build()["gds"]
        r = drc.run(gds, mod.CELL)
        assert (r["magic"], r["klayout"]) == (0, 0), (mod.CELL, r)
        r = lvs.run(gds, mod.CELL, mod.schematic_netlist())
        assert r["match"], r["report"]
        if hasattr(mod, "check_round_trip"):
            text = open(r["extracted"]).read()
            assert mod.check_round_trip(text) == []
            # a unit drawn 1 um longer than the schematic's must be caught
            l = comp_params()["reference"]["unit_r"]["l"]
            assert f" l={l:g}" in text
            assert mod.check_round_trip(text.replace(f" l={l:g}", f" l={l + 1:g}")) != []
    assert flow.main(["pex", "--block", "kuwen_comp"]) == 0
    net = signoff.PEXDIR / "kuwen_comp.rcx.spice"
    res, recs, rc = signoff.run(COMP, "rcx_ci", cases.TT, "short", 0, 1, net, name="rcx_ci_kuwen_comp_tt")
    assert {r["row"] for r in recs} == {n for n, r in ROWS.items() if r["bench"] != "mc"}
    assert rc == (1 if any(r["passed"] is False for r in recs) else 0)
    # With wire-to-wire coupling in the extraction (kuwen/layout/pex.py) the mirror-symmetric layout
    # (layout.py) keeps the extracted comparator's two sides equal: it decides 1 mV the right way
    # and its systematic offset stays inside its row (-0.07 mV at tt 27 C; the first layout, not
    # mirrored, read -2.2 mV and decided one way). Every extracted row passes but the open ones,
    # and those fail (the list is exact here too).
    bad = [(r["row"], r["value"]) for r in recs if r["passed"] is False]
    print(f"\nextracted kuwen_comp at tt 27 C, rows that fail: {bad}")
    assert all(row in OPEN_ROWS_RCX for row, _ in bad), bad
    assert {"energy_per_decision", "supply_current"} <= {row for row, _ in bad}, bad
    off = next(r for r in recs if r["row"] == "offset_systematic")
    assert off["passed"] and abs(off["value"]) < 0.5, off
    assert all(r["value"] is not None and math.isfinite(r["value"]) for r in recs), recs
