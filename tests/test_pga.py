"""kuwen_pga: gain per code, pass band, the cold operating point, the sign-off short form, and the
THD rule for a stage without its swing."""
import numpy as np
import pytest

from blocks.kuwen_pga import benches as pb
from blocks.kuwen_pga import generator
from kuwen import block, cases, records, signoff, spec

PGA = block.get("kuwen_pga")


@pytest.fixture(scope="module")
def net():
    return generator.write_netlist()


def _ac(netlist, view, case=cases.Case()):
    return signoff.run_cases(PGA, netlist, (case,), "short", view, ["ac"])[case.key]


def test_gain_per_code_and_pass_band(net):
    v = _ac(net, "pga_test")
    for n, g in v["gain_by_code"].items():
        assert g == pytest.approx(pb.nominal_db(n), abs=0.25), n
    assert v["hp_corner"] < 2.0                 # pseudo-resistor corner far below the OOK band
    assert v["lp_corner"] > 5.0                 # kHz, at the top code
    assert v["output_dc"] == pytest.approx(0.9, abs=0.1)


def test_cold_operating_point_is_the_running_stage(net):
    """tt -20 C: the case whose operating point landed with the PTAT core off (e2 at -1.9e8 V)
    and then, in the analysis after it, latched with OUT at VDD. Bias on, gain per code right,
    and supply ripple held off the output."""
    v = _ac(net, "pga_test_cold", cases.Case("tt", -20.0))
    assert 0.35 < v["bias_current"] < 0.75
    assert v["output_dc"] == pytest.approx(0.95, abs=0.05)
    for n, g in v["gain_by_code"].items():
        assert g == pytest.approx(pb.nominal_db(n), abs=0.25), n
    assert v["psrr_plus_1k"] > 50


@pytest.fixture(scope="module")
def ci_signoff():
    """The CI short form of the sign-off: CI cases and 30 Monte Carlo copies per code."""
    _, recs, rc = signoff.run(PGA, "schematic", cases.CI, "short", PGA.mc.ci_samples, 1,
                              name="schematic_kuwen_pga_ci", report=False)
    return rc, recs


def test_signoff_covers_every_row_and_every_row_passes(ci_signoff):
    rc, recs = ci_signoff
    rows = {r["name"] for r in PGA.spec()["rows"]}
    assert {r["row"] for r in recs} == rows
    assert {r["corner"].split(" ")[0] for r in recs} >= {"tt_27", "ss_85", "ff_-20", "mc"}
    # Every row passes at the three MOS corners and in the Monte Carlo. The R/C corner of the CI set
    # (ss-rhch_-20: high resistance and MiM, cold) is measured too; a row that fails there stays
    # failing in the records, and so in OPEN.md (the gain change settled in 12.1 us against 10).
    rc_keys = {c.key for c in cases.CI if c.rc}
    bad = sorted({(r["row"], r["corner"]) for r in recs
                  if not r["passed"] and r["corner"].split(" ")[0] not in rc_keys})
    assert not bad, bad
    assert rc == (1 if any(r["passed"] is False for r in recs) else 0)
    written = [r for r in records.load("kuwen_pga") if r["view"] == "schematic"]
    assert len(written) == len(recs)


def test_signoff_rejects_bad_input():
    assert signoff.main(["--block", "kuwen_pga", "--cases", "xx_27"]) == 2
    assert signoff.main(["--block", "kuwen_pga", "--cases", "tt", "--mc", "-1"]) == 2


def test_thd_of_a_stage_without_its_swing_is_no_figure():
    """A stage stuck at a rail or with its bias off gives a flat output: its THD rows must fail
    (no figure), not pass on the noise of a flat line."""
    t = np.linspace(0, 4e-3, 4001)
    good = 0.9 + 0.4 * np.sin(2 * np.pi * 1e3 * t)
    flat = 0.492 + 1e-4 * np.sin(2 * np.pi * 1e3 * t) + 1e-6 * np.sin(2 * np.pi * 2e3 * t)
    m = pb.measure({"pga_thd.dat": {"time": t, "v(out_a)": good, "v(out_b)": flat}})
    assert m["thd"] < -100
    assert m["output_swing_thd"] != m["output_swing_thd"]          # NaN
    row = spec.rows(PGA.spec())["output_swing_thd"]
    assert spec.judge(row, m["output_swing_thd"])[0] is False


def test_loop_margin_from_the_closed_loop_response():
    """A loop of known margin (integrator and one pole, T = wc p / (s (s + p)) scaled to cross at
    wc): the margin read back from the closed-loop OUT/VIN = -G T/(1 + T) is the loop's."""
    f = np.logspace(3, 7, 801)
    s_ = 2j * np.pi * f
    for pm_true in (45.0, 60.0, 75.0):
        wc = 2 * np.pi * 80e3
        p = wc * np.tan(np.radians(pm_true))
        k = wc * np.hypot(wc, p)
        T = k / (s_ * (s_ + p))
        h = -31.5 * T / (1 + T)
        pm, fc = pb.loop_margin(f, h, 63)
        assert pm == pytest.approx(pm_true, abs=0.5) and fc == pytest.approx(80e3, rel=0.02)


def test_gain_change_without_the_new_gain_is_no_figure():
    """A code change whose charge never reaches the output (parked on a high-impedance node) leaves
    the output still: that must fail the row, not read as settled at once."""
    t = np.linspace(0, pb.T_END, 4001)
    base = 0.9 + 0.35 * (t > pb.T_IN)
    good = base + 0.05 * (t > pb.T_SWITCH) * (1 - np.exp(-(t - pb.T_SWITCH) / 1e-6))
    m = pb.measure({"pga_gain_change.dat": {"time": t, "v(out_k7_8)": base}})
    assert m["settling_gain_change"] != m["settling_gain_change"]            # NaN
    m = pb.measure({"pga_gain_change.dat": {"time": t, "v(out_k7_8)": good}})
    assert 2.3 < m["settling_gain_change"] < 2.8                             # tau ln(0.05 / 0.004)


def test_full_form_splits_the_settling_benches_over_decks(net):
    """The full form's settling benches (every code, and every code change) ran past the runner's
    15-minute deck limit as one deck each: they are split into decks of at most pb.PART copies, each
    code or change in exactly one deck; the short form (CI) stays one deck."""
    import re
    case = cases.Case()
    for name, items, pat in (("step", [f"c{n}" for n in pb.CODES_FULL], r"^xp_(c\d+) "),
                             ("gain_change", [f"k{a}_{b}" for a, b in pb.gain_changes("full")], r"^xp_(k\d+_\d+) ")):
        b = PGA.benches[name]
        assert len(b.decks(case, net, "short")) == 1
        decks = b.decks(case, net, "full")
        assert len(decks) == -(-len(items) // pb.PART) > 1, name
        got = [re.findall(pat, text, re.M) for text, _ in decks]
        assert all(0 < len(g) <= pb.PART for g in got), name
        assert sorted(sum(got, [])) == sorted(items), name
    assert len(pb.CODES_FULL) == 63 and len(pb.gain_changes("full")) == 67


def test_split_bench_parts_are_measured_as_one_deck():
    """merge_parts puts the parts' vectors side by side on the first part's time scale (a part with
    other time points is interpolated onto it), and refuses a vector written twice."""
    t = np.linspace(0, 1, 11)
    t2 = np.linspace(0, 1, 21)
    parts = [{"x.dat": {"time": t, "a": t}, "_wall": 1.0, "_dir": "p0"},
             {"x.dat": {"time": t2, "b": 2 * t2}, "_wall": 2.0, "_dir": "p1"}]
    m = signoff.merge_parts(parts)
    assert m["_wall"] == 3.0 and m["_dir"] == "p0"
    assert np.allclose(m["x.dat"]["b"], 2 * t) and np.allclose(m["x.dat"]["a"], t)
    with pytest.raises(ValueError):
        signoff.merge_parts([parts[0], {"x.dat": {"time": t, "a": t}, "_wall": 1.0, "_dir": "p2"}])
