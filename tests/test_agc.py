"""kuwen_agc's logic (blocks/kuwen_agc): lint, synthesis without latches, the Verilator testbench
(settling from every start code over 2-200 mVpp, hunting, wake at and beyond the threshold, wake
never before 16 bits, random slicer data, reset) for the 5-bit and the 6-bit stage, and the
SymbiYosys proofs (code in range, no hunting with a constant input, wake only after 16 bits).
The runs of one test go in parallel on KUWEN_JOBS cores."""
import os
from concurrent.futures import ThreadPoolExecutor

from blocks.kuwen_agc import ladder, logic


def _parallel(fn, args):
    with ThreadPoolExecutor(int(os.environ.get("KUWEN_JOBS", "2"))) as ex:
        return list(ex.map(fn, args))


def test_ladder_file_is_the_gain_plans():
    assert ladder.VH.read_text() == ladder.verilog()
    for w in logic.CODE_WIDTHS:
        lad = ladder.ladder(w)
        gains = [g for g, _ in lad]
        assert gains == sorted(gains) and len(lad) <= 32
        assert all(1 <= n2 <= n1 < 2 ** w for _, (n1, n2) in lad)


def test_lint_and_synthesis_without_latches():
    for w in logic.CODE_WIDTHS:
        ok, out = logic.lint(w)
        assert ok, out
        ok, out = logic.synth(w)
        assert ok, out


def test_testbench():
    for ok, out in _parallel(logic.testbench, logic.CODE_WIDTHS):
        assert ok, out[-4000:]
        assert "settling: worst" in out


def test_proofs():
    for task, (ok, out) in zip(logic.FORMAL_TASKS, _parallel(logic.formal, logic.FORMAL_TASKS)):
        assert ok, f"{task}: {out[-4000:]}"


# The whole chain: one deck a level (a 32.4 ms record; four to seven CPU-minutes on the shared
# machine: the comparator clock's edges set the time step of the whole transistor chain at every
# 16 kHz decision). CI runs the five levels of the issue at tt 27 C in one pool with the stages and
# correlator benches (eight decks on KUWEN_JOBS cores); `make cosim` runs every bench with the
# noise-only record and the wrong code at tt 27, ss 85 and ff -20 C (README, CI time).
CI_CHAIN_LEVELS = ("2mV", "6p3mV", "20mV", "63mV", "200mV")


def test_cosim_stages_correlator_and_chain_at_five_levels(monkeypatch):
    """d_cosim, tt 27 C. The logic's codes on the two transistor-level kuwen_pga stages: the
    cascade's gain, measured from the waveform at every ladder entry the logic walks through, is the
    gain plan's, and the walk is the search's. The correlator in the same library: the code wakes,
    the code at the threshold plus one does not. The whole chain (stages, envelope detector,
    comparators and their references) at 2, 6.3, 20, 63 and 200 mVpp: every row is measured at every
    level, the checker's exit code follows the records, and every row passes at tt (the brief's
    0.5 Vpp +-2 dB, the settling bound from reset, wake); the loop closes through the transistors:
    the settled entry falls as the input rises, and every code bit is decided right."""
    from kuwen import block, cases, signoff
    monkeypatch.setenv("KUWEN_SIM_TIMEOUT", "3600")
    blk = block.get("kuwen_agc")
    chain_rows = {f"{k}_{lv}" for k in ("out", "wake", "settle") for lv in CI_CHAIN_LEVELS}
    rows = {"stages_gain_error", "stages_entries", "code_wake", "code_wrong_wake"} | chain_rows
    res, recs, rc = signoff.run(blk, "schematic", cases.TT, rows=rows, name="schematic_kuwen_agc_ci")
    assert {r["row"] for r in recs} == rows
    assert all(r["value"] is not None for r in recs), [r for r in recs if r["value"] is None]
    tt = res["cases"]["tt_27"]
    walk = tt["stages_walk"]
    assert walk[:6] == [17, 16, 14, 10, 2, 0], walk
    det = {lv: tt[f"detail_{lv}"] for lv in CI_CHAIN_LEVELS}
    for lv, d in det.items():
        print(f"\nchain at {lv}: {d}")
    entries = [det[lv]["final_entry"] for lv in CI_CHAIN_LEVELS]
    assert all(b < a for a, b in zip(entries, entries[1:])), entries
    assert all(d["bit_errors"] == 0 and d["bits_checked"] >= 16 for d in det.values()), det
    assert rc == 0, [r for r in recs if r["passed"] is False]


def test_tile_chain_names_the_flat_tile_and_the_routed_logic(tmp_path):
    from pathlib import Path
    """The chain of view tile_rcx (chain.py --tile): the extracted tile's wrapper included, the
    routed logic asked for, the stages' nodes found under the flat tile's labels; and the tile's
    power written by that co-simulation reaches kuwen_tile's row (bench cosim_figures)."""
    from blocks.kuwen_agc import benches, chain, cosim
    from kuwen import block, records
    pex = tmp_path / "tile.rcx.spice"
    pins = "VDD VSS VIN OUT2 DET REF " + " ".join(f"G{s}_{k}" for s in (1, 2) for k in (5, 4, 3, 2, 1, 0)) \
        + " CLK RST SLICE HI LO"
    pex.write_text(f".subckt kuwen_tile VDD clk CLK\nC1 clk CLK.t1 1f\nR1 CLK CLK.t1 1\n.ends kuwen_tile\n"
                   f".subckt kuwen_agc_chain {pins}\nxtile VDD tile_clk CLK kuwen_tile\n.ends kuwen_agc_chain\n")
    net = chain.write_tile(tmp_path / "chain.spice", "routed", pex)
    # the macro's clk and the comparators' CLK are one name to ngspice: the macro's is renamed
    inc = Path(net.read_text().split(".include ")[1].strip()).read_text()
    assert ".subckt kuwen_tile VDD logic_clk CLK\nC1 logic_clk CLK.t1" in inc and "R1 CLK CLK.t1" in inc
    assert chain.code_width_of(net) == 6 and cosim.logic_of(net) == "routed" and chain.has_chain(net)
    assert cosim.baseline_node(net, "xdut.xst.xs1") == "xdut.xtile.xs1.vcmb"
    ns = chain.pga_nodesets(net, ("xdut.xst.xs2",))[0]
    assert "v(xdut.xtile.xs2.sum)=" in ns and "v(xdut.xtile.xs2.xkuwen_ptat.e2)=0.7" in ns
    rtl = chain.write_tile(tmp_path / "chain_rtl.spice", "rtl", pex)
    assert cosim.model_line(rtl, "/x/kuwen_agc.so", 6) == '.model agc_lib d_cosim simulation="/x/kuwen_agc.so"'
    doc = block.get("kuwen_tile").spec()
    recs = records.records(doc, {}, "layout", None, None, {"power_vdd": 47.6, "power_vdd_case": "tt_27"})
    (r,) = [r for r in recs if r["row"] == "power_vdd"]
    assert r["value"] == 47.6 and r["passed"] is False and r["corner"] == "tt_27"
    (r,) = [r for r in records.records(doc, {}, "layout", None, None, None) if r["row"] == "power_vdd"]
    assert r["value"] is None and r["passed"] is None
    assert benches.tile_figures({"cases": {}}) is None
