"""Release views and the list of figures not yet met: the CACE 5.2 datasheets load in the `cace`
package and carry every spec row with our limits; the generated datasheet shows every row and
refuses a block without records; the sign-off table fails on any failing, missing or unchecked
item; OPEN.md lists every figure not yet met; `make release` refuses while it holds a row."""
import json

import pytest

from kuwen import ROOT, block, cace_export, datasheet, records, release, spec

BLOCKS = block.names()


@pytest.mark.parametrize("cell", BLOCKS)
def test_cace_datasheet_loads_and_matches_the_spec(cell, tmp_path, monkeypatch):
    import cace  # noqa: F401  (the package initialises its tool registry on import)
    from cace.parameter.parameter_manager import ParameterManager  # noqa: F401
    from cace.common.cace_read import cace_read_yaml
    monkeypatch.setattr(cace_export, "CACE", tmp_path)
    assert cace_export.main([cell]) == 0
    committed = (ROOT / "cace" / f"{cell}.yaml").read_text()
    assert (tmp_path / f"{cell}.yaml").read_text() == committed, "cace/ is stale: run `make cace`"
    d = cace_read_yaml(str(tmp_path / f"{cell}.yaml"))
    assert d is not None and d["cace_format"] == 5.2
    rows = spec.rows(spec.load(cell))
    assert list(d["pins"]) == list(spec.load(cell)["pins"])
    if cace_export.cace_benches(cell) is not None:
        # runnable: every row is a result of a parameter with our limit (the area in um2), or is
        # named in the description as measured by Kuwen's benches only
        for t in cace_export.cace_benches(cell).templates():
            assert (tmp_path / "templates" / cell / t).read_text() == \
                (ROOT / "cace" / "templates" / cell / t).read_text(), "cace/templates is stale: run `make cace`"
        held = getattr(cace_export.cace_benches(cell), "HELD_TO", {})
        results = {held.get(r, r): s for p in d["parameters"].values() for r, s in p["spec"].items()}
        for name, row in rows.items():
            if name not in results:
                assert name in d["description"].split("no CACE template")[1], name
                continue
            scale = 1e6 if row["unit"] == "mm2" else 1
            for k, key in (("min", "minimum"), ("max", "maximum")):
                want = row["limit"][k] * scale if k in row["limit"] else "any"
                assert results[name][key]["value"] == want, (name, key)
        return
    assert set(d["parameters"]) == set(rows)
    for name, row in rows.items():
        s = d["parameters"][name]["spec"][name]
        for k, key in (("min", "minimum"), ("max", "maximum")):
            want = row["limit"].get(k, "any")
            assert s[key]["value"] == want, (name, key)


def _records(tmp_path, monkeypatch, recs_by_block, checks):
    """Records and verification results written for a test, in a build tree of its own."""
    monkeypatch.setattr(records, "SPEC_RECORDS", tmp_path / "spec")
    monkeypatch.setattr(release, "BUILD", tmp_path)
    monkeypatch.setattr(release, "OPEN", tmp_path / "OPEN.md")
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "results").mkdir(exist_ok=True)
    for b, recs in recs_by_block.items():
        (tmp_path / "spec" / f"{b}.json").write_text(json.dumps(recs))
    for what in release.CHECKS:
        f = tmp_path / "results" / f"verify_{what}.json"
        f.unlink(missing_ok=True)
        if what in checks:
            f.write_text(json.dumps({"kuwen_pga": {"ok": checks[what], "detail": "x"}}))


def _good(name, value=None):
    """A passing record in both views for every row of a block, at the brief's figure when it has
    one (so that it meets it), else inside our limit."""
    out = []
    for r in spec.load(name)["rows"]:
        b = r["brief"] or r["limit"]
        v = value if value is not None else (b.get("min", 0) + b.get("max", 0)) / (2 if len(b) == 2 else 1)
        for view in release.VIEWS:
            out.append(dict(row=r["name"], view=view, corner="tt_27", value=v, margin=0.5, **{"pass": True}))
    return out


def test_datasheet_shows_every_row_and_refuses_a_block_without_records(tmp_path, monkeypatch):
    _records(tmp_path, monkeypatch, {"kuwen_amp": _good("kuwen_amp")}, {})
    monkeypatch.setattr(datasheet, "BUILD", tmp_path)
    text = datasheet.render("kuwen_amp")
    for row in spec.load("kuwen_amp")["rows"]:
        assert f"| {row['name']} |" in text
    assert "| `IBIAS` | signal | input |" in text
    assert datasheet.main(["--cell", "kuwen_pga"]) == 2


def test_signoff_table_passes_only_when_every_row_and_check_passes(tmp_path, monkeypatch, capsys):
    """The table that ends `make`, from records written for the test. Every row passing in both
    views and every check clean gives exit 0; one failing record, one view missing or one check not
    run gives exit 1 and names it."""
    good = _good("kuwen_pga")
    clean = {w: True for w in release.CHECKS}
    _records(tmp_path, monkeypatch, {"kuwen_pga": good}, clean)
    assert release.main(["--blocks", "kuwen_pga"]) == 0
    assert "sign-off: PASS" in capsys.readouterr().out
    bad = [dict(r, **{"pass": False, "margin": -0.1}) if r["row"] == "thd" and r["view"] == "rcx" else r
           for r in good]
    _records(tmp_path, monkeypatch, {"kuwen_pga": bad}, clean)
    assert release.main(["--blocks", "kuwen_pga"]) == 1
    assert "kuwen_pga.thd" in capsys.readouterr().out
    _records(tmp_path, monkeypatch, {"kuwen_pga": [r for r in good if r["view"] == "schematic"]}, clean)
    assert release.main(["--blocks", "kuwen_pga"]) == 1
    assert "missing" in capsys.readouterr().out
    _records(tmp_path, monkeypatch, {"kuwen_pga": good}, {"drc": True, "lvs": False})
    assert release.main(["--blocks", "kuwen_pga"]) == 1
    out = capsys.readouterr().out
    assert "lvs kuwen_pga" in out and "rules: not run" in out
    assert release.main(["--blocks", "no_such_block"]) == 2


def test_open_list_holds_every_figure_not_met(tmp_path, monkeypatch):
    """A brief figure missed while our limit passes (settling 55 us: ours 100, brief 10), a row
    failing our limit, a row with no record: each is a row of OPEN.md with its value and corner;
    the hand-kept lines follow."""
    recs = _good("kuwen_amp")
    for r in recs:
        if r["row"] == "settling_1pct":
            r.update(value=55.1, corner="ss_85 (nsps)")
        if r["row"] == "gbw" and r["view"] == "rcx":
            r.update(value=150.0, margin=-50.0, **{"pass": False})
    recs = [r for r in recs if r["row"] != "thd"]
    _records(tmp_path, monkeypatch, {"kuwen_amp": recs}, {})
    rows, hand = release.write_open([block.get("kuwen_amp")])
    got = {(r[1], r[2]) for r in rows}
    assert got == {("settling_1pct", "misses the brief"), ("gbw", "fails our limit"), ("thd", "no record")}
    text = (tmp_path / "OPEN.md").read_text()
    assert "| kuwen_amp | settling_1pct | misses the brief | 55.1 | ss_85 (nsps) |" in text
    assert hand and all(line in text for line in hand)
    assert all("(issue " in line for line in hand)


def test_release_is_refused_while_the_open_list_holds_a_row(tmp_path, monkeypatch, capsys):
    """Every row passing and every check clean, but one brief figure missed: the sign-off passes,
    the release does not; nothing is tagged."""
    import subprocess
    recs = _good("kuwen_pga")
    for r in recs:
        if r["row"] == "settling_1pct":
            r["value"] = 55.0
    _records(tmp_path, monkeypatch, {"kuwen_pga": recs}, {w: True for w in release.CHECKS})
    tags = subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout
    assert release.main(["--blocks", "kuwen_pga"]) == 0
    assert release.main(["--blocks", "kuwen_pga", "--release", "--tag", "kuwen-test-never"]) == 1
    assert "release refused" in capsys.readouterr().err
    assert subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout == tags
