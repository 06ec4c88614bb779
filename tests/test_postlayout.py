"""Post-layout checks (issues 5, 6): the written GDS extracted with R and C, and the same benches,
Monte Carlo and checker as the schematic run on it, in CI form (view rcx_ci, so that the records of
`make postlayout` and `make postlayout-pga`, view rcx, are left as they are); then `make faults`."""
import json

from kuwen import BUILD, check
from kuwen import flow as sim_flow
from kuwen.layout import flow as layout_flow

RES = BUILD / "results"


def test_amp_meets_its_spec_after_extraction():
    """CI form, for time on two cores: every bench at tt 27 C and one Monte Carlo deck of ten
    copies on the extracted netlist (`make postlayout` runs the three CI cases and 30 copies)."""
    assert layout_flow.main(["layout", "--cell", "kuwen_amp"]) == 0
    assert layout_flow.main(["pex", "--cell", "kuwen_amp"]) == 0
    net = str(BUILD / "pex" / "kuwen_amp.rcx.spice")
    assert sim_flow.main(["sim", "--cases", "tt", "--view", "rcx_ci", "--netlist", net, "--name", "rcx_ci_amp_tt"]) == 0
    assert sim_flow.main(["mc", "--samples", "10", "--seed", "1", "--view", "rcx_ci", "--netlist", net,
                          "--name", "rcx_ci_amp_mc10"]) == 0
    rc = check.main(["--results", str(RES / "rcx_ci_amp_tt.json"), "--mc", str(RES / "rcx_ci_amp_mc10.json"),
                     "--view", "rcx_ci", "--area", str(RES / "layout_area_kuwen_amp.json")])
    recs = [r for r in json.loads((BUILD / "spec" / "kuwen_amp.json").read_text()) if r["view"] == "rcx_ci"]
    rows = {r["row"] for r in recs}
    assert {"gbw", "phase_margin", "offset_sigma", "area", "thd", "settling_1pct"} <= rows
    assert {r["corner"].split(" ")[0] for r in recs} >= {"tt_27", "mc", "layout"}
    bad = sorted((r["row"], r["corner"]) for r in recs if r["pass"] is False)
    assert not bad and rc == 0, bad


def test_whole_gain_stage_meets_its_spec_after_extraction():
    """kuwen_pga laid out whole (amplifier, bank, PTAT, VCM string, switches, pseudo-resistors)
    and extracted flat with R and C: the gain-stage benches at tt 27 C, every row against the spec.
    (make postlayout-pga runs the three CI cases and a 30-copy Monte Carlo.)"""
    from kuwen import pga_signoff
    assert layout_flow.main(["pex", "--cell", "kuwen_pga"]) == 0
    net = BUILD / "pex" / "kuwen_pga.rcx.spice"
    assert "Xkuwen_ptat." in net.read_text()          # the PTAT too is extracted, not schematic
    assert pga_signoff.main(["--cases", "tt_27", "--mc", "0", "--view", "rcx_ci", "--netlist", str(net)]) == 0
    recs = [r for r in json.loads((BUILD / "spec" / "kuwen_pga.json").read_text()) if r["view"] == "rcx_ci"]
    assert len(recs) == 12 and all(r["pass"] for r in recs), [(r["row"], r["value"]) for r in recs]


def test_make_faults_catches_every_planted_fault():
    """`make faults` as a designer runs it: every planted fault of the release applied to a copy of
    the design in build/faults/, one table, exit 0 only if each is caught by its check."""
    import re
    import subprocess
    from kuwen import ROOT
    p = subprocess.run(["make", "--no-print-directory", "faults"], cwd=ROOT, capture_output=True, text=True,
                       timeout=3000)
    out = p.stdout
    m = re.search(r"(\d+) of (\d+) planted faults caught", out)
    assert m, out[-3000:] + p.stderr[-3000:]
    assert int(m.group(2)) == 15, out                 # 2 amplifier, 2 gain stage, 11 layout
    assert m.group(1) == m.group(2) and p.returncode == 0, out
    for name in ("cm_quarter_bound", "gmL_width_quartered", "pga_open_16x", "bank_open_16x_layout",
                 "MiM spacing cut", "guard ring", "drawn 0.1 um longer", "nets shorted", "net opened"):
        assert name in out, name
    assert "NO (missed)" not in out
