"""kuwen_amp: netlist, CI benches at tt and two extreme corners, 30-sample Monte Carlo, checker,
reproducibility, and bad input."""
import json
import re

import pytest

from kuwen import benches, check, flow, spec
from kuwen import ngspice as ng


@pytest.fixture(scope="module")
def netlists():
    return flow.write_netlists()


@pytest.fixture(scope="module")
def ci_run(netlists):
    net = netlists["kuwen_amp"]
    vals = flow.run_cases(net, "kuwen_amp", benches.CI_CASES, "short", "schematic")
    mc = flow.run_mc(net, "kuwen_amp", 30, 1, "schematic")
    r = flow.save({"view": "schematic", "cell": "kuwen_amp", "form": "short", "cases": vals},
                  "schematic_kuwen_amp_ci")
    m = flow.save({"view": "schematic", "cell": "kuwen_amp", **mc}, "schematic_kuwen_amp_mc30")
    return vals, mc, r, m


def test_netlist_is_self_contained_with_pin_order(netlists):
    text = netlists["kuwen_amp"].read_text()
    m = re.search(r"\.SUBCKT kuwen_amp\s*\n\+ (.*)\n", text)
    assert m and m.group(1).split() == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    assert ".lib" not in text.lower()
    models = set(re.findall(r"^\+ (sky130_fd_pr__\w+)", text, re.M))
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
                      "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"}
    assert "sky130_fd_pr__cap_mim_m3_1" in models            # Cm is a MiM, not an ideal C
    assert not re.search(r"^[cr]\w* ", text, re.M | re.I)    # no bare R or C element


def test_netlist_refuses_non_kit_elements(tmp_path):
    with pytest.raises(RuntimeError, match="not a kit device"):
        flow.check_kit_only("xa\n+ a b\n+ my_ideal_cap c=1p\n", tmp_path / "x.spice")
    with pytest.raises(RuntimeError, match="must not load"):
        flow.check_kit_only(".lib foo tt\n", tmp_path / "x.spice")


def test_every_row_passes_at_ci_corners_and_mc(ci_run):
    vals, mc, _, _ = ci_run
    recs = check.records(spec.load("kuwen_amp"), {"cases": vals}, mc)
    fails = [(r["row"], r["corner"], r["value"]) for r in recs if r["passed"] is False]
    assert not fails
    assert {r["row"] for r in recs if r["passed"] is None} == {"area"}      # layout view only
    assert {r["corner"].split(" ")[0] for r in recs if r["row"] == "gbw"} == {"tt_27", "ss_85", "ff_-20"}
    assert any(r["row"] == "offset_sigma" for r in recs)
    assert len(mc["offset_mV"]) == 30 and len(mc["phase_margin"]) == 30


def test_loop_gain_probe_agrees_with_open_loop(ci_run):
    for key, v in ci_run[0].items():
        assert v["loop_gain_pm"] == pytest.approx(v["phase_margin"], abs=2.0), key
        assert v["loop_gain_crossover"] == pytest.approx(v["gbw"], rel=0.03), key


def test_thd_is_coherent_at_0p8_vpp(ci_run):
    for key, v in ci_run[0].items():
        assert v["thd_vpp"] == pytest.approx(0.8, rel=0.02), key
        assert len(v["thd_harmonics_db"]) == 4


def test_check_cli_exit_codes(ci_run, tmp_path):
    _, _, r, m = ci_run
    assert check.main(["--results", str(r), "--mc", str(m)]) == 0
    doc = spec.load("kuwen_amp")
    for row in doc["rows"]:
        if row["name"] == "gbw":
            row["limit"] = {"min": 1e6}
            row["reason"] = "test: an unreachable limit must make the checker fail"
    bad = tmp_path / "kuwen_amp.yaml"
    bad.write_text(json.dumps(doc))
    assert check.main(["--results", str(r), "--mc", str(m), "--spec", str(bad)]) == 1
    out = json.loads((check.BUILD / "spec" / "kuwen_amp.json").read_text())
    assert {"row", "corner", "view", "value", "limit", "brief", "unit", "pass"} <= set(out[0])
    assert check.main(["--results", str(tmp_path / "missing.json")]) == 2


def test_monte_carlo_is_reproducible(netlists):
    net = netlists["kuwen_amp"]
    a = flow.run_mc(net, "kuwen_amp", 4, 7, "repro", with_ac=False)
    b = flow.run_mc(net, "kuwen_amp", 4, 7, "repro", with_ac=False)
    c = flow.run_mc(net, "kuwen_amp", 4, 8, "repro", with_ac=False)
    assert a["offset_mV"] == b["offset_mV"]
    assert a["offset_mV"] != c["offset_mV"]
    assert len(set(a["offset_mV"])) == 4          # every copy draws its own mismatch


def test_flow_rejects_bad_input(netlists):
    assert flow.main(["sim", "--cases", "xx_27"]) == 2
    assert flow.main(["mc", "--samples", "0"]) == 2
    assert flow.main(["sim", "--netlist", "/nonexistent.spice"]) == 2


def test_thd_fit_reads_known_harmonics_through_a_drift():
    """Synthetic window: 4 cycles of 0.4 V with -60 dB second and -70 dB third harmonic, riding a
    14 mV ramp (a slow baseline drift). The fit must read the harmonics, not the ramp;
    a plain FFT of the same window reads it more than 2 dB worse (the ramp's leakage)."""
    import numpy as np
    n = 4000
    ph = 2 * np.pi * 4 * np.arange(n) / n
    a2, a3 = 0.4 * 10 ** (-60 / 20), 0.4 * 10 ** (-70 / 20)
    v = 0.9 + 0.4 * np.sin(ph) + a2 * np.sin(2 * ph + 0.3) + a3 * np.cos(3 * ph) + 0.014 * np.arange(n) / n
    m = benches.measure_thd({"thd.dat": {"v(out_th)": v}})
    assert m["thd"] == pytest.approx(10 * np.log10(10 ** -6 + 10 ** -7), abs=0.05)
    assert m["thd_harmonics_db"][0] == pytest.approx(-60, abs=0.05)
    assert m["thd_vpp"] == pytest.approx(0.8, rel=1e-4)
    fft = np.abs(np.fft.rfft(v - v.mean()))
    assert 20 * np.log10(np.sqrt(sum(fft[4 * k] ** 2 for k in range(2, 6))) / fft[4]) > m["thd"] + 2
