"""kuwen_amp: netlist, CI benches at tt and two extreme corners, 30-sample Monte Carlo, the checker,
reproducibility, and bad input, all through the one sign-off engine (kuwen/signoff.py)."""
import json
import re

import pytest

from blocks.kuwen_amp import benches, generator
from kuwen import block, cases, measure, records, signoff, spec

AMP = block.get("kuwen_amp")


@pytest.fixture(scope="module")
def netlists():
    return generator.write_netlists()


@pytest.fixture(scope="module")
def ci_run(netlists):
    """The CI short form of the amplifier's sign-off: CI cases and 30 Monte Carlo copies."""
    res, recs, rc = signoff.run(AMP, "schematic", cases.CI, "short", AMP.mc.ci_samples, 1,
                                name="schematic_kuwen_amp_ci")
    return res, recs, rc


def test_netlist_is_self_contained_with_pin_order(netlists):
    text = netlists["kuwen_amp"].read_text()
    m = re.search(r"\.SUBCKT kuwen_amp\s*\n\+ (.*)\n", text)
    assert m and m.group(1).split() == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "CMFULL"]
    assert m.group(1).split() == list(AMP.spec()["pins"])
    assert ".lib" not in text.lower()
    models = set(re.findall(r"^\+ (sky130_fd_pr__\w+)", text, re.M))
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
                      "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"}
    assert "sky130_fd_pr__cap_mim_m3_1" in models            # Cm is a MiM, not an ideal C
    assert not re.search(r"^[cr]\w* ", text, re.M | re.I)    # no bare R or C element


def test_netlist_refuses_non_kit_elements(tmp_path):
    with pytest.raises(RuntimeError, match="not a kit device"):
        generator.check_kit_only("xa\n+ a b\n+ my_ideal_cap c=1p\n", tmp_path / "x.spice")
    with pytest.raises(RuntimeError, match="ideal element"):
        generator.check_kit_only("c1 a b 1p\n", tmp_path / "x.spice")
    with pytest.raises(RuntimeError, match="must not load"):
        generator.check_kit_only(".lib foo tt\n", tmp_path / "x.spice")


def test_every_row_passes_at_ci_corners_and_mc(ci_run):
    res, recs, rc = ci_run
    fails = [(r["row"], r["corner"], r["value"]) for r in recs if r["passed"] is False]
    assert not fails and rc == 0
    assert {r["corner"].split(" ")[0] for r in recs if r["row"] == "gbw"} == {c.key for c in cases.CI}
    assert any(r["row"] == "offset_sigma" for r in recs)
    s = res["mc"]["samples"]
    assert len(s["offset_mV"]) == 30 and len(s["phase_margin"]) == 30


def test_rows_schedule_the_benches():
    """Only the benches the asked rows name run: phase margin needs the ac deck alone; the Monte
    Carlo runs only when a row asks for it."""
    doc = AMP.spec()
    assert signoff.benches_for(AMP, doc, {"phase_margin"}) == ["ac"]
    assert signoff.benches_for(AMP, doc, {"slew_rate", "thd"}) == ["step", "thd"]
    assert signoff.benches_for(AMP, doc) == ["ac", "swing", "step", "thd"]
    assert signoff.wants_mc(AMP, doc, {"offset_sigma"}) and not signoff.wants_mc(AMP, doc, {"gbw"})
    res, recs, rc = signoff.run(AMP, "rows_only", cases.TT, rows={"slew_rate"}, name="rows_only_amp")
    assert list(res["cases"]["tt_27"]["_benches"]) == ["step"]
    assert {r["row"] for r in recs} == {"slew_rate"} and rc == 0


def test_cmfull_selects_the_miller_capacitor(netlists):
    """One square always on node 1, eight more on n1s that the CMFULL gate joins to it."""
    text = netlists["kuwen_amp"].read_text()
    tops = re.findall(r"^xCM\d+\n\+ (\S+) OUT", text, re.M)
    assert sorted(tops) == ["n1"] + ["n1s"] * 8
    assert re.search(r"^xMCSN\n\+ n1s CMFULL n1 VSS", text, re.M)
    assert re.search(r"^xMCSP\n\+ n1s cmfb n1 VDD", text, re.M)


def test_both_uses_meet_their_margins(ci_run):
    """The op-amp alone (CMFULL high, unity gain) and inside the stage's network (CMFULL low, beta
    about 1/34): each loop at its own margin, the stage's crossover above the 73 kHz that 1 % in
    10 us needs, and the stage's settling the brief's 10 us."""
    for key, v in ci_run[0]["cases"].items():
        assert v["phase_margin"] >= 55 and v["gbw"] >= 200, key
        assert v["phase_margin_stage"] >= 55, key
        assert v["stage_loop_crossover"] > 73, key
        assert v["settling_1pct"] <= 10, key
        assert set(v["settling_by_code"]) == {1, 63}


def test_loop_gain_probe_agrees_with_open_loop(ci_run):
    for key, v in ci_run[0]["cases"].items():
        assert v["loop_gain_pm"] == pytest.approx(v["phase_margin"], abs=2.0), key
        assert v["loop_gain_crossover"] == pytest.approx(v["gbw"], rel=0.03), key


def test_thd_is_coherent_at_0p8_vpp(ci_run):
    for key, v in ci_run[0]["cases"].items():
        assert v["thd_vpp"] == pytest.approx(0.8, rel=0.02), key
        assert len(v["thd_harmonics_db"]) == 4


def test_checker_exit_codes(ci_run, tmp_path):
    """Re-checking the CI results: 0 as they are, 1 against a spec with an unreachable limit, 2 on a
    missing results file; the records written carry value, limit and brief."""
    path = signoff.RESULTS / "schematic_kuwen_amp_ci.json"
    assert signoff.main(["--block", "kuwen_amp", "--check", str(path)]) == 0
    doc = AMP.spec()
    for row in doc["rows"]:
        if row["name"] == "gbw":
            row["limit"] = {"min": 1e6}
            row["reason"] = "test: an unreachable limit must make the checker fail"
    bad = tmp_path / "spec.yaml"
    bad.write_text(json.dumps(doc))
    assert signoff.main(["--block", "kuwen_amp", "--check", str(path), "--spec", str(bad),
                         "--view", "bad_limit"]) == 1
    out = records.load("kuwen_amp")
    assert {"row", "corner", "view", "value", "limit", "brief", "unit", "pass"} <= set(out[0])
    assert any(r["view"] == "bad_limit" and r["row"] == "gbw" and r["pass"] is False for r in out)
    assert signoff.main(["--block", "kuwen_amp", "--check", str(tmp_path / "missing.json")]) == 2


def test_monte_carlo_is_reproducible(netlists):
    net = netlists["kuwen_amp"]
    a = signoff.run_mc(AMP, net, 4, 7, "repro")["samples"]
    b = signoff.run_mc(AMP, net, 4, 7, "repro")["samples"]
    c = signoff.run_mc(AMP, net, 4, 8, "repro")["samples"]
    assert a["offset_mV"] == b["offset_mV"]
    assert a["offset_mV"] != c["offset_mV"]
    assert len(set(a["offset_mV"])) == 4          # every copy draws its own mismatch


def test_engine_rejects_bad_input():
    assert signoff.main(["--block", "kuwen_amp", "--cases", "xx_27"]) == 2
    assert signoff.main(["--block", "kuwen_amp", "--mc", "-1"]) == 2
    assert signoff.main(["--block", "kuwen_amp", "--netlist", "/nonexistent.spice"]) == 2
    assert signoff.main(["--block", "kuwen_amp", "--rows", "no_such_row"]) == 2
    assert signoff.main(["--block", "no_such_block"]) == 2


def test_thd_fit_reads_known_harmonics_through_a_drift():
    """Synthetic window: 4 cycles of 0.4 V with -60 dB second and -70 dB third harmonic, riding a
    14 mV ramp (a slow baseline drift). The fit must read the harmonics, not the ramp;
    a plain FFT of the same window reads it more than 2 dB worse (the ramp's leakage)."""
    import numpy as np
    n = 4000
    ph = 2 * np.pi * 4 * np.arange(n) / n
    a2, a3 = 0.4 * 10 ** (-60 / 20), 0.4 * 10 ** (-70 / 20)
    v = 0.9 + 0.4 * np.sin(ph) + a2 * np.sin(2 * ph + 0.3) + a3 * np.cos(3 * ph) + 0.014 * np.arange(n) / n
    m = measure.thd_fit(v)
    assert m["thd"] == pytest.approx(10 * np.log10(10 ** -6 + 10 ** -7), abs=0.05)
    assert m["thd_harmonics_db"][0] == pytest.approx(-60, abs=0.05)
    assert m["thd_vpp"] == pytest.approx(0.8, rel=1e-4)
    assert benches.measure_thd({"thd.dat": {"v(out_th)": v}})["thd"] == m["thd"]
    fft = np.abs(np.fft.rfft(v - v.mean()))
    assert 20 * np.log10(np.sqrt(sum(fft[4 * k] ** 2 for k in range(2, 6))) / fft[4]) > m["thd"] + 2


def test_spec_rows_name_existing_benches(tmp_path):
    """A row naming a bench the block does not have is refused when the spec loads."""
    import yaml
    doc = yaml.safe_load(AMP.spec_path.read_text())
    doc["rows"][0]["bench"] = "bench_that_does_not_exist"
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    with pytest.raises(spec.SpecError, match="bench_that_does_not_exist"):
        AMP.spec(p)
