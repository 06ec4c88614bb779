"""Spec file checks, bad input, and the milestone-one review numbers behind the revisions."""
import re

import pytest
import yaml

from blocks.kuwen_amp import design
from kuwen import ROOT, gain_plan, milestone, pdk, spec


def test_spec_has_every_brief_row_with_brief_beside_ours():
    doc = spec.load("kuwen_amp")
    names = {r["name"] for r in doc["rows"]}
    assert names >= {"supply_current", "open_loop_gain", "gbw", "phase_margin", "slew_rate",
                     "output_swing_low", "output_swing_high", "thd", "input_noise_10k",
                     "offset_sigma", "psrr_plus_1k", "settling_1pct", "area"}
    for r in doc["rows"]:
        if r["limit"] != r["brief"]:
            assert len(r["reason"]) > 40


def _write(tmp_path, doc):
    p = tmp_path / "s.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


def test_spec_rejects_missing_and_malformed_rows(tmp_path):
    good = yaml.safe_load((ROOT / "blocks" / "kuwen_amp" / "spec.yaml").read_text())
    bad = dict(good, rows=[{k: v for k, v in good["rows"][0].items() if k != "unit"}])
    with pytest.raises(spec.SpecError, match="lacks unit"):
        spec.load(path=_write(tmp_path, bad))
    bad = dict(good, rows=[dict(good["rows"][1], limit={"min": "eighty"})])
    with pytest.raises(spec.SpecError, match="must be a number"):
        spec.load(path=_write(tmp_path, bad))
    bad = dict(good, rows=[dict(good["rows"][1], limit={"min": 70}, reason="")])
    with pytest.raises(spec.SpecError, match="without a reason"):
        spec.load(path=_write(tmp_path, bad))
    (tmp_path / "x.yaml").write_text("rows: [\n")
    with pytest.raises(spec.SpecError, match="not valid YAML"):
        spec.load(path=tmp_path / "x.yaml")


def test_judge_reports_margin():
    row = {"limit": {"min": 80}}
    assert spec.judge(row, 85) == (True, 5)
    assert spec.judge(row, 75)[0] is False
    assert spec.judge(row, float("nan"))[0] is False


def test_bad_design_and_corner_input():
    with pytest.raises(ValueError, match="topology"):
        design.DEFAULT.with_(topology="nmc")
    with pytest.raises(ValueError, match="positive"):
        design.DEFAULT.with_(cm=-1e-12)
    with pytest.raises(pdk.SetupError, match="unknown corner"):
        pdk.lib_line("xx")
    with pytest.raises(pdk.SetupError, match="model library"):
        pdk.model_lib("spectre")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.SetupError, match="PDK_ROOT"):
        pdk.pdk_root()


def test_brief_gain_plan_fails_and_ours_covers():
    b = gain_plan.coverage(gain_plan.brief_ladder())
    assert b["fraction"] < 0.5 and b["max_step"] == 6
    ladder = gain_plan.ladder()
    c = gain_plan.coverage(ladder)
    assert c["fraction"] == 1.0 and c["max_step"] <= 2 * (gain_plan.WINDOW_DB - gain_plan.GAIN_ERR_DB)
    assert all(n2 >= 2 for _, (_, n2) in ladder)          # stage 2 never attenuates
    assert all(1 <= n <= 63 for _, pair in ladder for n in pair)


def test_stage_has_the_brief_range_at_its_binary_codes():
    """0, 6, 12, 18, 24 and 30 dB (within 0.1 dB) at the codes of the brief's points, six gain pins."""
    for brief_db, code in gain_plan.BRIEF_POINTS.items():
        assert abs(gain_plan.stage_gain_db(code) - brief_db) < 0.1, code
    assert set(gain_plan.BINARY_CODES[1:]) <= set(gain_plan.BRIEF_POINTS.values())
    pins = list(spec.load("kuwen_pga")["pins"])
    assert pins[4:] == [f"G{k}" for k in range(gain_plan.BITS)] == ["G0", "G1", "G2", "G3", "G4", "G5"]
    # Cf = 2 keeps the feedback factor twice what Cf = 1 with the same bank would give
    assert gain_plan.feedback_factor() == pytest.approx(2 / 65)
    assert gain_plan.feedback_factor(cf_units=1) < gain_plan.feedback_factor() / 1.9


def test_settling_is_the_brief_figure_with_the_loops_feedback_factor(table):
    """The settling rows are the brief's 10 us in both specs; their reason names the unity-gain rule
    milestone one used, and the hand model with beta gives the loop crossover that 10 us needs with
    one Cm square, while all nine squares (the unity-gain Cm) would not make it."""
    r = milestone.review(table)
    lp = r["loop"]
    for blk in ("kuwen_amp", "kuwen_pga"):
        row = spec.rows(spec.load(blk))["settling_1pct"]
        assert row["limit"] == row["brief"] == {"max": 10}, blk
        assert "refs/smc-smffc-ncff-slides.txt:140" in row["reason"].replace("\n", " ")
    assert lp["stage"]["fc"] > lp["need_fc"] * 0.9
    assert lp["stage"]["ts"] * 1e6 < 10 and lp["stage"]["pm"] > 55
    assert lp["milestone_rule"]["ts"] * 1e6 > 10 and lp["unity"]["pm"] > 55
    assert 1 / 40 < lp["beta"] < 1 / 30


def test_gain_stage_spec_is_well_formed():
    doc = spec.load("kuwen_pga")
    rows = spec.rows(doc)
    assert rows["thd"]["brief"] == {"max": -50} and rows["psrr_plus_1k"]["brief"] == {"min": 50}
    assert rows["settling_1pct"]["limit"] == spec.rows(spec.load("kuwen_amp"))["settling_1pct"]["limit"]
    assert rows["settling_gain_change"]["bench"] == "gain_change" and rows["loop_phase_margin_mc"]["bench"] == "mc"
    for r in doc["rows"]:
        if r["brief"] is None or r["limit"] != r["brief"]:
            assert len(r["reason"]) > 40, r["name"]


def test_missing_tool_is_a_clear_error_and_writes_nothing(monkeypatch, tmp_path):
    """With no ngspice or magic on PATH, the flows stop at once with exit 2 and the tool's name,
    before any results file is opened."""
    import subprocess
    import sys
    from kuwen import signoff
    from kuwen.layout import flow as layout_flow
    monkeypatch.setenv("PATH", str(tmp_path))                 # an empty directory
    with pytest.raises(pdk.SetupError, match="missing tools on PATH: ngspice"):
        pdk.check_tools()
    out = signoff.RESULTS / "bad_input_no_tool.json"
    out.unlink(missing_ok=True)
    assert signoff.main(["--block", "kuwen_amp", "--cases", "tt", "--name", out.stem]) == 2
    assert not out.exists()
    assert layout_flow.main(["drc", "--cell", "kuwen_amp"]) == 2
    p = subprocess.run([sys.executable, "-m", "kuwen.pdk"], capture_output=True, text=True,
                       env={"PATH": str(tmp_path), "PDK_ROOT": "/opt/pdk", "PYTHONPATH": str(ROOT)})
    assert p.returncode == 2 and "missing tools on PATH" in p.stderr


def test_bad_corner_and_bad_spec_leave_nothing_half_written(tmp_path):
    """An unknown corner stops the flow before any deck or results file is written; a malformed
    spec stops the checker before build/spec/<block>.json is touched."""
    from kuwen import records, signoff
    out = signoff.RESULTS / "bad_input_corner.json"
    out.unlink(missing_ok=True)
    assert signoff.main(["--block", "kuwen_amp", "--cases", "zz_27", "--name", out.stem]) == 2
    assert not out.exists()
    rec = records.SPEC_RECORDS / "kuwen_amp.json"
    before = rec.read_bytes() if rec.is_file() else None
    bad = tmp_path / "bad_spec.yaml"
    bad.write_text("pins: {A: [signal, input, a]}\nrows:\n  - name: gbw\n    limit: {min: fast}\n")
    res = tmp_path / "res.json"
    res.write_text('{"cases": {"tt_27": {"gbw": 250}}}')
    assert signoff.main(["--block", "kuwen_amp", "--spec", str(bad), "--check", str(res), "--view", "bad_input"]) == 2
    assert (rec.read_bytes() if rec.is_file() else None) == before
