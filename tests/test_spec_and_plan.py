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
    ladder = gain_plan.cascade_ladder(2, 2.5)
    c = gain_plan.coverage(ladder)
    assert c["fraction"] == 1.0 and c["max_step"] <= 2 * (gain_plan.WINDOW_DB - gain_plan.GAIN_ERR_DB)
    assert all(n2 >= 2 for _, (_, n2) in ladder)          # stage 2 never attenuates


def test_settling_revision_quotes_the_hand_model(table):
    """The figures written into the settling row's reason are the ones the hand model gives."""
    r = milestone.review(table)
    row = spec.rows(spec.load("kuwen_amp"))["settling_1pct"]
    top = r["settle"][1]
    m = re.search(r"it is (\d+) us", row["reason"])
    assert m and int(m.group(1)) == round(top["ts"] * 1e6)
    assert top["ts"] * 1e6 < row["limit"]["max"]
    m = re.search(r"predicted GBW of (\d+) kHz", row["reason"])
    assert m and int(m.group(1)) == round(r["pred"]["gbw"] / 1e3)
    # the brief's 10 us needs more output current than the whole budget
    assert top["iout10"] * 1e6 > 12


def test_gain_stage_spec_is_well_formed():
    doc = spec.load("kuwen_pga")
    rows = spec.rows(doc)
    assert rows["thd"]["brief"] == {"max": -50} and rows["psrr_plus_1k"]["brief"] == {"min": 50}
    assert rows["settling_1pct"]["limit"] == spec.rows(spec.load("kuwen_amp"))["settling_1pct"]["limit"]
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
