"""kuwen_envdet: the envelope detector's sign-off short form (CI cases, Monte Carlo), its layout
(both DRC decks, LVS with sizes), R+C extraction with the tran bench at tt on the extracted netlist,
and the measurement of a detector record built by hand. Its two planted faults run in `make faults`
(tests/test_postlayout.py), which must catch every fault of every block."""
import math

import numpy as np
import pytest

from blocks.kuwen_envdet import benches as eb
from kuwen import BUILD, block, cases, records, signoff, spec
from kuwen.layout import flow as layout_flow

ENV = block.get("kuwen_envdet")
# the rows the AGC's window rests on (params.yaml transfer): held at every CI case
CONTRACT_ROWS = ("transfer_error", "gain", "attack_time", "droop", "ripple", "supply_current", "ref_hold")


@pytest.fixture(scope="module")
def ci_signoff():
    return signoff.run(ENV, "schematic", cases.CI, "short", ENV.mc.ci_samples, 1,
                       name="schematic_kuwen_envdet_ci", report=True)


def test_signoff_measures_every_row_at_every_ci_case(ci_signoff):
    """Every row has a record at each CI case (the Monte Carlo rows once, the area from the layout
    when it is built); the exit code is the records' verdict, failing rows included (OPEN.md)."""
    res, recs, rc = ci_signoff
    rows = {r["name"]: r for r in ENV.spec()["rows"]}
    for name, row in rows.items():
        got = [r for r in recs if r["row"] == name]
        if row["corners"] == "mc":
            assert len(got) == 1 and got[0]["value"] is not None, name
        elif row["bench"] != "layout_area":
            assert {r["corner"].split(" ")[0] for r in got} == {c.key for c in cases.CI}, name
            assert all(r["value"] is not None and math.isfinite(r["value"]) for r in got), name
    assert rc == (1 if any(r["passed"] is False for r in recs) else 0)
    assert len([r for r in records.load("kuwen_envdet") if r["view"] == "schematic"]) == len(recs)


def test_transfer_is_k_apk_over_the_range_at_every_ci_case(ci_signoff):
    """OUT - REF = k A with k = 1 (the burst contract: A the step of the ones above the zeros, which
    sit at the baseline): at every step of the range the detected level is A within 10 % (the
    offset dominates at 0.05 V), monotonic, and the rows the AGC rests on pass at every CI case."""
    res, recs, _ = ci_signoff
    for key, v in res["cases"].items():
        d = [v[f"transfer_{a:g}Vpp"] for a in eb.AMPS_VPP]
        assert all(b > a for a, b in zip(d, d[1:])), key
        for a, x in zip(eb.AMPS_VPP[1:], d[1:]):
            assert x == pytest.approx(a, rel=0.1, abs=2e-3), (key, a)
    bad = [(r["row"], r["corner"]) for r in recs if r["row"] in CONTRACT_ROWS and not r["passed"]]
    assert not bad, bad
    # a reset late in a frame, the input through two high-passes at the gain stage's 2 Hz limit: the
    # detector re-acquires ones that sank with the baseline, and reads the step low by about
    # 2 x 0.12 A (README, hand analysis: 1.9 dB). The row fails against its 0.1 dB (OPEN.md); here
    # the bench must see the effect the hand analysis predicts, no more and no less.
    for key, v in res["cases"].items():
        assert 1.0 < v["late_reset_error"] < 3.0, (key, v["late_reset_error"])


def test_detect_reads_attack_droop_and_ripple_from_a_record():
    """The measurement on a record built by hand: a first-order rise of 100 us to 0.25 V after the
    first edge, then a fall of 2 mV over the zero run, with a 1 mV square ripple on the preamble."""
    t = np.linspace(0, eb.TSTOP, int(round(eb.TSTOP / 1e-6)) + 1)      # 1 us steps
    d = np.where(t > eb.T0, 0.25 * (1 - np.exp(-(t - eb.T0) / 100e-6)), 0.0)
    t_pre = eb.T0 + eb.PRE * eb.BIT
    zero = (t > t_pre) & (t < t_pre + eb.ZEROS * eb.BIT)
    d = d - np.where(zero, 2e-3 * (t - t_pre) / (eb.ZEROS * eb.BIT), 0.0)
    d = d + np.where((t > eb.T0 + 2e-3) & (t < t_pre), 0.5e-3 * np.sign(np.sin(2 * np.pi * 500 * t)), 0.0)
    m = eb.detect(t, d, 0.5)
    assert m["d"] == pytest.approx(0.2505, abs=1e-4)     # the ripple is at +0.5 mV at the preamble's end
    # within 1 % (2.5 mV) plus half the 1 mV ripple of the settled level's mid-point (0.25 V) once
    # 0.25 exp(-t / 100 us) < 3 mV: 100 us x ln 83.3 = 442 us
    assert m["attack"] == pytest.approx(442e-6, abs=5e-6)
    assert m["droop"] == pytest.approx(2.5e-3, abs=0.2e-3)
    assert m["ripple"] == pytest.approx(1e-3, abs=0.05e-3)
    row = spec.rows(ENV.spec())["attack_time"]
    assert spec.judge(row, m["attack"] * 1e6)[0]
    slow = np.where(t > eb.T0, 0.25 * (1 - np.exp(-(t - eb.T0) / 400e-6)), 0.0)
    assert not spec.judge(row, eb.detect(t, slow, 0.5)["attack"] * 1e6)[0]   # 1.84 ms: not within one bit


def test_layout_is_clean_matches_and_meets_its_spec_after_extraction():
    """Layout, both DRC decks, LVS (pins and sizes), the area row, R+C extraction, and the tran
    bench at tt 27 C on the extracted netlist against the same spec (make postlayout runs the three
    CI cases and the Monte Carlo)."""
    for what in ("layout", "drc", "lvs", "pex"):
        assert layout_flow.main([what, "--block", "kuwen_envdet"]) == 0, what
    area = signoff.area_of(ENV)
    assert area and 0.005 < area["area_mm2"] < 0.02
    net = BUILD / "pex" / "kuwen_envdet.rcx.spice"
    _, recs, _ = signoff.run(ENV, "rcx_ci", cases.TT, "short", 0, 1, net, name="rcx_ci_kuwen_envdet_tt")
    got = {r["row"]: r for r in recs}
    assert set(got) == {r["name"] for r in ENV.spec()["rows"] if r["corners"] != "mc"}
    bad = [(n, got[n]["value"]) for n in CONTRACT_ROWS + ("area",) if not got[n]["passed"]]
    assert not bad, bad
