"""Post-layout checks: the written GDS extracted with R and C, and the same benches, Monte Carlo
and checker as the schematic run on it, in CI form (view rcx_ci, so that the records of
`make postlayout`, view rcx, are left as they are); then `make faults`."""
from kuwen import BUILD, block, cases, records, signoff
from kuwen.layout import flow as layout_flow


def _extract(cell):
    assert layout_flow.main(["layout", "--cell", cell]) == 0
    assert layout_flow.main(["pex", "--cell", cell]) == 0
    return BUILD / "pex" / f"{cell}.rcx.spice"


def test_amp_meets_its_spec_after_extraction():
    """CI form, for time on two cores: every bench at tt 27 C and one Monte Carlo deck of ten
    copies on the extracted netlist (`make postlayout` runs the three CI cases and 30 copies)."""
    amp = block.get("kuwen_amp")
    net = _extract("kuwen_amp")
    _, recs, rc = signoff.run(amp, "rcx_ci", cases.TT, "short", 10, 1, net, name="rcx_ci_kuwen_amp_tt")
    rows = {r["row"] for r in recs}
    assert {"gbw", "phase_margin", "offset_sigma", "area", "thd", "settling_1pct"} <= rows
    assert {r["corner"].split(" ")[0] for r in recs} >= {"tt_27", "mc", "layout"}
    bad = sorted((r["row"], r["corner"]) for r in recs if r["passed"] is False)
    assert not bad and rc == 0, bad


def test_ptat_extracted_agrees_with_its_schematic():
    """kuwen_ptat extracted alone: its benches at tt 27 C and ten Monte Carlo copies; every row is
    measured, and the extracted IOUT is the schematic's within 2 % (the resistor and the pnp are
    the same devices; only wiring is added)."""
    ptat = block.get("kuwen_ptat")
    net = _extract("kuwen_ptat")
    res, recs, _ = signoff.run(ptat, "rcx_ci", cases.TT, "short", 10, 1, net, name="rcx_ci_kuwen_ptat_tt")
    assert {r["row"] for r in recs} == {r["name"] for r in ptat.spec()["rows"]}
    sch, _, _ = signoff.run(ptat, "schematic_ref", cases.TT, "short", 0, 1, quiet=True, name="ptat_ref")
    i_x, i_s = res["cases"]["tt_27"]["output_current"], sch["cases"]["tt_27"]["output_current"]
    assert abs(i_x / i_s - 1) < 0.02, (i_x, i_s)
    for r in recs:
        if r["row"] != "output_current_sigma":
            assert r["passed"], (r["row"], r["value"])


def test_whole_gain_stage_meets_its_spec_after_extraction():
    """kuwen_pga laid out whole (amplifier, bank, PTAT, VCM string, switches, pseudo-resistors)
    and extracted flat with R and C: the gain-stage benches at tt 27 C, every row against the spec.
    (make postlayout runs the three CI cases and a 30-copy Monte Carlo.)"""
    pga = block.get("kuwen_pga")
    assert layout_flow.main(["pex", "--cell", "kuwen_pga"]) == 0
    net = BUILD / "pex" / "kuwen_pga.rcx.spice"
    assert "Xkuwen_ptat." in net.read_text()          # the PTAT too is extracted, not schematic
    _, recs, rc = signoff.run(pga, "rcx_ci", cases.TT, "short", 0, 1, net, name="rcx_ci_kuwen_pga_tt")
    n_rows = sum(1 for r in pga.spec()["rows"] if r["corners"] != "mc")
    assert len(recs) == n_rows == 14 and all(r["value"] is not None for r in recs)
    # Every row passes at tt 27 C, the settling after a gain change too: 7.2 us with coupling (12.4 us
    # before the idle plates' VCM buffer went to 2 uA, issue 14). At ss-rhch -20 C (make postlayout)
    # the extracted stage still fails both settling rows (12.3 and 10.2 us): those records stay
    # failing, and so in OPEN.md.
    bad = [(r["row"], r["value"]) for r in recs if r["passed"] is False]
    assert not bad and rc == 0, bad
    assert len([r for r in records.load("kuwen_pga") if r["view"] == "rcx_ci"]) == 14


def test_make_faults_catches_every_planted_fault():
    """`make faults` as a designer runs it: every planted fault of every block applied to a copy of
    the design in build/faults/, one table, exit 0 only if each is caught by its check."""
    import re
    import subprocess
    from kuwen import ROOT
    p = subprocess.run(["make", "--no-print-directory", "faults"], cwd=ROOT, capture_output=True, text=True,
                       timeout=3000)
    out = p.stdout
    m = re.search(r"(\d+) of (\d+) planted faults caught", out)
    assert m, out[-3000:] + p.stderr[-3000:]
    assert int(m.group(2)) == sum(len(b.faults()) for b in block.all_blocks()) == 24, out
    assert m.group(1) == m.group(2) and p.returncode == 0, out
    for name in ("cm_quarter_bound", "gmL_width_quartered", "pga_open_16x", "bank_open_16x_layout",
                 "MiM spacing cut", "guard ring", "drawn 0.1 um longer", "nets shorted", "net opened",
                 "res_xhigh_po drawn 2 um longer", "emitter shorted",
                 "envdet_pair_unequal", "C_H cut from OUT", "comp_pair_unequal",
                 "MINN's gate via1 removed", "agc_gain_msb_stuck", "agc_correlator_bit_stuck",
                 "tile: gain bit opened", "tile: analog and digital grounds shorted", "tile: metal2 fill cut"):
        assert name in out, name
    assert "NO (missed)" not in out
