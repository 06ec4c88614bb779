"""Hand-over views (issue 18, `make views`): each block's xschem symbol and schematic, regenerated
from its spec and Hdl21 netlist, equal the committed ones, and xschem's netlist of the schematic is
the Hdl21 netlist (netgen, kit setup, and device by device); a schematic with a size or a wire
changed is caught. Each laid-out block's LEF (Magic `lef write`) equals the committed one and,
read back by KLayout, has the GDS's size and its pins where the layout's port labels are; a LEF
with a pin moved is caught. The amplifier's Verilog-A model, fitted by code to the extracted
amplifier's records on disk, matches them within 10 % on the cell's own benches; the speed-up on
the long THD transient; the amplifier's CACE datasheet runs in CACE and agrees with Kuwen's bench."""
import json
import re
import shutil

import pytest

from kuwen import BUILD, ROOT, block, cases, signoff
from kuwen.views import amp_model, cace_run, lef, pga_model, xschem

BLOCKS = block.names()


@pytest.fixture(scope="module")
def fresh_xschem(tmp_path_factory):
    """Every block's symbol and schematic generated into a folder of their own (blocks in the
    order they use each other, so a parent finds its children's symbols)."""
    d = tmp_path_factory.mktemp("xschem")
    mp = pytest.MonkeyPatch()
    mp.setattr(xschem, "XSCHEM_DIR", d)
    for b in BLOCKS:
        xschem.generate(b)
    mp.undo()
    return d


@pytest.mark.parametrize("cell", BLOCKS)
def test_xschem_views_are_current_and_netlist_as_the_hdl21_module(cell, fresh_xschem):
    """A transistor block: symbol and schematic, netgen against the Hdl21 netlist. A logic block
    (Verilog, kuwen_agc): its symbol, whose pins are the Verilog module's ports in order."""
    logic = xschem.rtl(cell) is not None
    only_symbol = block.get(cell).symbol_only
    for ext in ("sym",) if logic or only_symbol else ("sym", "sch"):
        assert (fresh_xschem / f"{cell}.{ext}").read_text() == (xschem.XSCHEM_DIR / f"{cell}.{ext}").read_text(), \
            f"views/xschem/{cell}.{ext} is stale: run `make views`"
    assert (fresh_xschem / "xschemrc").read_text() == (xschem.XSCHEM_DIR / "xschemrc").read_text()
    r = xschem.check(cell)
    print(f"{cell}: {'symbol vs Verilog' if logic else 'netgen'} {'match' if r['match'] else 'NO MATCH'}, "
          f"{r['devices']} devices, ports {r['ports']}")
    assert r["ok"] and r["match"] and not r["device_diff"], (r["report"], r["device_diff"])
    # the symbol's pins: the spec's names and directions, in the subcircuit's (the spec's) order or,
    # for a logic block, the Verilog module's
    pins = [(n, d) for n, d, _ in xschem.symbol_pins((xschem.XSCHEM_DIR / f"{cell}.sym").read_text())]
    dirs = {"input": "in", "output": "out", "inout": "inout"}
    want = [(p, dirs[d]) for p, (_, d, _) in block.get(cell).spec()["pins"].items()]
    if logic:
        assert pins == [(n, dirs[d]) for n, d in xschem.verilog_ports(xschem.rtl(cell), cell)]
        assert sorted(pins) == sorted(want)
    elif only_symbol:
        assert pins == want and r["ports"] == list(block.get(cell).top_cell.PINS)
    else:
        assert r["ports"] == list(block.get(cell).spec()["pins"])
        assert pins == want


def test_a_logic_symbol_off_its_verilog_module_is_caught(tmp_path, monkeypatch):
    """kuwen_agc's symbol with two pins swapped, then with one pin renamed: each is a failed check."""
    for f in xschem.XSCHEM_DIR.iterdir():
        shutil.copy(f, tmp_path / f.name)
    monkeypatch.setattr(xschem, "XSCHEM_DIR", tmp_path)
    sym = tmp_path / "kuwen_agc.sym"
    good = sym.read_text()
    assert xschem.check("kuwen_agc")["ok"]
    swapped = good.replace("{name=lvl_hi ", "{name=@@ ").replace("{name=lvl_lo ", "{name=lvl_hi ") \
        .replace("{name=@@ ", "{name=lvl_lo ")
    assert swapped != good
    sym.write_text(swapped)
    r = xschem.check("kuwen_agc")
    assert not r["match"] and not r["ok"], r
    sym.write_text(good.replace("{name=wake_thr ", "{name=wake_th "))
    assert not xschem.check("kuwen_agc")["ok"]


def test_a_changed_schematic_is_caught(tmp_path, monkeypatch):
    """kuwen_ptat's schematic with one width changed, then with one wire moved to another net:
    each is a failed comparison (the check can fail)."""
    for f in xschem.XSCHEM_DIR.iterdir():
        shutil.copy(f, tmp_path / f.name)
    monkeypatch.setattr(xschem, "XSCHEM_DIR", tmp_path)
    monkeypatch.setattr(xschem, "WORK", tmp_path / "work")
    sch = tmp_path / "kuwen_ptat.sch"
    good = sch.read_text()
    # MP1's width one micron wider, whatever params.yaml sets it to
    sch.write_text(re.sub(r"(name=MP1 W=)(\S+) ", lambda m: f"{m.group(1)}{float(m.group(2)) + 1:g} ", good, count=1))
    assert sch.read_text() != good
    r = xschem.check("kuwen_ptat")
    assert not r["ok"] and r["device_diff"], r
    sch.write_text(re.sub(r"(name=l0_G lab=)\S+\}", r"\1IOUT}", good, count=1))
    r = xschem.check("kuwen_ptat")
    assert not r["match"] and not r["ok"], r


@pytest.mark.parametrize("cell", list(lef.cells()))
def test_lef_is_current_and_matches_the_layout(cell, tmp_path, monkeypatch):
    monkeypatch.setattr(lef, "LEF_DIR", tmp_path)
    lef.generate(cell)
    committed = (ROOT / "views" / "lef" / f"{cell}.lef").read_text()
    assert (tmp_path / f"{cell}.lef").read_text() == committed, f"views/lef/{cell}.lef is stale: run `make views`"
    c = lef.check(cell)
    print(f"{cell}: LEF {c['size_um'][0]:.3f} x {c['size_um'][1]:.3f} um, obstructions on {c['obs_layers']}")
    assert c["ok"], c["problems"]
    assert set(c["pins"]) == set(lef.pins_of(cell))
    assert {"met1", "met2"} <= set(c["obs_layers"])
    # a LEF with one pin moved 5 um is caught
    moved = re.sub(r"(PIN VDD\n(?:.*\n)*?\s*RECT )(\S+)", lambda m: m.group(1) + f"{float(m.group(2)) + 5:.3f}",
                   committed, count=1)
    assert moved != committed
    (tmp_path / f"{cell}.lef").write_text(moved)
    assert any("VDD" in p for p in lef.check(cell)["problems"])


def _extracted_records():
    """The extracted amplifier's results on disk (make postlayout's, or the CI's tt run of
    test_postlayout); run at tt here if neither is newer than the extracted netlist."""
    net = BUILD / "pex" / "kuwen_amp.rcx.spice"
    for name in amp_model.SOURCES:
        f = BUILD / "results" / f"{name}.json"
        if f.is_file() and net.is_file() and f.stat().st_mtime >= net.stat().st_mtime:
            return name
    from kuwen.layout import flow
    assert flow.main(["pex", "--cell", "kuwen_amp"]) == 0
    signoff.run(block.get("kuwen_amp"), "rcx_ci", cases.TT, "short", 0, 1, net, name="rcx_ci_kuwen_amp_tt",
                rows=["supply_current", "open_loop_gain", "gbw", "phase_margin", "slew_rate", "output_swing_low",
                      "output_swing_high", "input_noise_10k", "settling_1pct"])
    return "rcx_ci_kuwen_amp_tt"


def test_amp_model_fitted_from_the_records_matches_the_extracted_amplifier(tmp_path, monkeypatch):
    """The fit run as `make views` runs it, into a folder of its own, at tt (and at the extracted
    case of least phase margin when make postlayout's records are on disk): every fitted figure
    within 10 % on the same benches, with pin CMFULL high (the op-amp's own rows) and low (the gain
    stage's loop: its crossover and margin, and the settling at the codes); then the THD transient
    on both, one run, and the speed-up."""
    src = _extracted_records()
    _, recs = amp_model.records(src)
    keys = ["tt_27"] + ([amp_model.worst_case(recs)] if amp_model.worst_case(recs) != "tt_27" else [])
    monkeypatch.setattr(amp_model, "VA", tmp_path / "kuwen_amp_va.va")
    monkeypatch.setattr(amp_model, "CARDS", tmp_path / "kuwen_amp_va.cards.spice")
    monkeypatch.setattr(amp_model, "WORK", tmp_path / "work")
    d = amp_model.derive(src, only=keys)
    # the committed source is this code's output: same text but for the fitted numbers
    def keep(t):
        return [l for l in t.splitlines() if "parameter real" not in l and "build/results/" not in l]
    assert keep(amp_model.VA.read_text()) == keep((ROOT / "views" / "veriloga" / "kuwen_amp_va.va").read_text()), \
        "views/veriloga is stale: run `make views`"
    cmp = amp_model.compare(keys, d["cases"])
    print(f"\nVerilog-A model against the extracted amplifier ({src}):\n" + amp_model.table(cmp))
    off = [(k, f, round(e, 2)) for k, rows in cmp.items() for f, (_, _, e) in rows.items()
           if f in amp_model.HELD and abs(e) > 10]
    assert not off, off
    # both settings of pin CMFULL are held: the op-amp alone and the gain stage's loop
    assert {"gbw", "phase_margin", "stage_loop_crossover", "phase_margin_stage", "settling_1pct"} <= set(cmp["tt_27"])
    s = amp_model.speedup("tt_27")
    print(f"{s['bench']} bench at {s['case']}, one run: extracted {s['extracted']['wall']:.1f} s, model "
          f"{s['model']['wall']:.1f} s, speed-up {s['speedup']:.1f}x; THD extracted "
          f"{s['extracted']['figures']['thd']:.1f} dB, model {s['model']['figures']['thd']:.1f} dB")
    assert s["speedup"] > 1.5, s


def test_gain_stage_model_fitted_from_the_records_matches_its_ac_bench(tmp_path, monkeypatch):
    """The gain stage's model fitted, as `make views` fits it, to the records on disk (the CI's
    extracted tt run of test_postlayout, else the schematic's ac bench at tt, run here): its own ac
    bench on the model, gain at every code within 0.1 dB, corners and supply within 10 %."""
    try:
        pga_model.records()
    except FileNotFoundError:
        signoff.run(block.get("kuwen_pga"), "schematic", cases.TT, "short", 0, 1, name="schematic_kuwen_pga_tt",
                    rows=["supply_current", "gain_error", "hp_corner", "lp_corner", "output_dc"])
    monkeypatch.setattr(pga_model, "VA", tmp_path / "kuwen_pga_va.va")
    monkeypatch.setattr(pga_model, "CARDS", tmp_path / "kuwen_pga_va.cards.spice")
    monkeypatch.setattr(pga_model, "WORK", tmp_path / "work")
    d = pga_model.derive()
    keys = ["tt_27"] if "tt_27" in d["cases"] else sorted(d["cases"])[:1]
    cmp = pga_model.compare(keys, d["cases"])
    print(f"\nGain-stage model against {d['source']}:\n" + pga_model.table(cmp))
    assert pga_model.agrees(cmp), cmp
    assert len(cmp[keys[0]]) >= 5 + 6


def test_amp_cace_datasheet_runs_and_agrees_with_our_bench():
    """CACE runs the amplifier's datasheet (supply current, gain, GBW, phase margin, PSRR, noise,
    slew) on the schematic; Kuwen's ac and step benches on the same netlist and case, in the same
    run; each figure within the two benches' own tolerance; the times of both."""
    res = cace_run.compare("kuwen_amp", ("schematic",))
    print("\n" + cace_run.table(res))
    r = res["schematic"]
    assert r["cace_rc"] == 0, r["run"]
    bad = {v: x for v, x in r["rows"].items() if not x["agree"]}
    assert not bad, bad
    assert {"supply_current", "open_loop_gain", "gbw", "phase_margin", "psrr_plus_1k", "input_noise_10k",
            "slew_up", "slew_down"} <= set(r["rows"])


def test_standard_cells_and_diodes_are_drawn_with_the_kit_symbols(tmp_path, monkeypatch):
    """The devices new blocks bring (the comparator's standard cells, diodes) are drawn with the
    kit's own symbols (sky130_stdcells/, supplies as attributes; sky130_fd_pr/diode.sym) and come
    back from xschem as the same instances."""
    from kuwen.views import spice
    net = ROOT / "tests" / "cases" / "views" / "kuwen_gtest.spice"
    subs = spice.parse(net.read_text())
    pins = {"VDD": ("power", "inout", ""), "VSS": ("ground", "inout", ""), "A": ("signal", "input", ""),
            "Y": ("signal", "output", "")}
    monkeypatch.setattr(xschem, "XSCHEM_DIR", tmp_path)
    (tmp_path / "kuwen_gtest.sym").write_text(xschem.symbol("kuwen_gtest", pins))
    (tmp_path / "kuwen_gtest.sch").write_text(xschem.schematic(subs["kuwen_gtest"], pins, set()))
    (tmp_path / "xschemrc").write_text(xschem.RC)
    back = spice.parse(xschem.netlist_schematic("kuwen_gtest", tmp_path / "work").read_text())
    assert xschem.devices(back, "kuwen_gtest") == xschem.devices(subs, "kuwen_gtest")
    assert sorted((i.model, tuple(i.nets)) for i in back["kuwen_gtest"].insts) == \
        sorted((i.model, tuple(i.nets)) for i in subs["kuwen_gtest"].insts)


def test_a_new_block_gets_its_views_from_the_same_machinery(tmp_path, monkeypatch):
    """tests/cases/blocks/kuwen_rtest, a block folder the repository does not name, found through
    KUWEN_BLOCKS: its symbol, schematic (netgen against its Hdl21 netlist) and LEF (against its GDS)."""
    shutil.copytree(ROOT / "tests" / "cases" / "blocks" / "kuwen_rtest", tmp_path / "blocks" / "kuwen_rtest")
    monkeypatch.setenv("KUWEN_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setattr(xschem, "XSCHEM_DIR", tmp_path / "xschem")
    monkeypatch.setattr(xschem, "WORK", tmp_path / "work")
    monkeypatch.setattr(lef, "LEF_DIR", tmp_path / "lef")
    xschem.generate("kuwen_rtest")
    r = xschem.check("kuwen_rtest")
    assert r["ok"], r
    assert "kuwen_rtest" in lef.cells()
    lef.generate("kuwen_rtest")
    c = lef.check("kuwen_rtest")
    assert c["ok"] and set(c["pins"]) == {"A", "B", "VSS"}, c
