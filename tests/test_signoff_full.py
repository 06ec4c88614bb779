"""`make signoff-full` bookkeeping, without simulating: a block's parts add up in its records and a
finished part is skipped (resume); another netlist's records are dropped when a new circuit writes;
records of two build trees merge, each slot from the tree that ran it last; the report names the
commit, tree and form of the records and lists what was not run."""
import json

from kuwen import block, cases, records, signoff_full

PTAT = block.get("kuwen_ptat")


def _recs(blk, view, case_list, value=1.0):
    """One record per corner row and case, as kuwen.signoff writes them (passed, not pass)."""
    out = []
    for row in blk.spec()["rows"]:
        if row["corners"] == "mc" or row["bench"] == "layout_area":
            continue
        for c in case_list:
            if c.supply_case and not row.get("supply", False):
                continue
            out.append(dict(row=row["name"], view=view, corner=cases.label(c.key), value=value, limit=row["limit"],
                            brief=row["brief"], unit=row["unit"], margin=0.1, passed=True))
    return out


def _src(net, form="short", date="2026-12-16 10:00", commit="abc"):
    return dict(commit=commit, tree="/x", form=form, date=date, netlist=net)


def test_parts_add_up_resume_and_a_new_netlist_replaces_them(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SPEC_RECORDS", tmp_path / "spec")
    doc = PTAT.spec()
    nom, rlcl = signoff_full.part_cases("nom"), signoff_full.part_cases("rlcl")
    assert len(nom) == 17 and len(rlcl) == 15 and all(c.rc == "rlcl" for c in rlcl)
    assert not signoff_full.part_done(PTAT, doc, "schematic", "nom", "short", "n1")
    records.write_json(_recs(PTAT, "schematic", nom), PTAT.name, "schematic", _src("n1"), merge=True)
    records.write_json(_recs(PTAT, "schematic", rlcl), PTAT.name, "schematic", _src("n1"), merge=True)
    n_rows = len([r for r in doc["rows"] if r["corners"] != "mc"])
    n_nom, n_rlcl = len(_recs(PTAT, "schematic", nom)), len(_recs(PTAT, "schematic", rlcl))
    assert n_rlcl == n_rows * 15 and len(records.load(PTAT.name)) == n_nom + n_rlcl     # both parts kept
    assert signoff_full.part_done(PTAT, doc, "schematic", "nom", "short", "n1")
    assert signoff_full.part_done(PTAT, doc, "schematic", "rlcl", "short", "n1")
    assert not signoff_full.part_done(PTAT, doc, "schematic", "rhch", "short", "n1")
    assert not signoff_full.part_done(PTAT, doc, "schematic", "nom", "full", "n1")       # other form
    assert not signoff_full.part_done(PTAT, doc, "schematic", "nom", "short", "n2")      # other circuit
    assert not signoff_full.part_done(PTAT, doc, "schematic", "mc", "short", "n1")
    # a new netlist (another circuit) writes one part: the old circuit's records of those rows go
    records.write_json(_recs(PTAT, "schematic", nom, 2.0), PTAT.name, "schematic", _src("n2"), merge=True)
    left = records.load(PTAT.name)
    assert len(left) == n_nom and {r["source"]["netlist"] for r in left} == {"n2"}
    # a plain run (CI's check) replaces its rows' records whole, as before
    records.write_json(_recs(PTAT, "schematic", cases.TT), PTAT.name, "schematic", _src("n2"))
    assert len(records.load(PTAT.name)) == n_rows


def test_two_build_trees_merge_and_the_report_names_their_sources(tmp_path, monkeypatch):
    a, b, main = tmp_path / "a", tmp_path / "b", tmp_path / "main"
    for t in (a, b, main):
        (t / "spec").mkdir(parents=True)
        (t / "results").mkdir()
    old = [dict(r, **{"pass": True}, source=_src("n1", date="2026-12-16 10:00", commit="old"))
           for r in _recs(PTAT, "schematic", cases.TT, 1.0)]
    new = [dict(r, **{"pass": True}, source=_src("n1", date="2026-12-16 12:00", commit="new"))
           for r in _recs(PTAT, "schematic", cases.TT + cases.CI[1:2], 2.0)]
    rcx = [dict(r, **{"pass": False}, source=_src("x1", date="2026-12-16 11:00", commit="rcx"))
           for r in _recs(PTAT, "rcx", cases.TT, 9.0)]
    (a / "spec" / "kuwen_ptat.json").write_text(json.dumps(old + rcx))
    (b / "spec" / "kuwen_ptat.json").write_text(json.dumps(new))
    (a / "results" / "verify_drc.json").write_text(json.dumps({"kuwen_ptat": {"ok": True, "detail": "a"}}))
    (b / "results" / "verify_drc.json").write_text(json.dumps({"kuwen_pga": {"ok": True, "detail": "b"}}))
    monkeypatch.setattr(records, "SPEC_RECORDS", main / "spec")
    assert records.main(["merge", str(a), str(b / "spec")]) == 0
    got = records.merge_trees([a, b], dest=main)
    recs = records.load(PTAT.name)
    assert got["kuwen_ptat"] == len(recs) == len(new) + len(rcx)
    sch = [r for r in recs if r["view"] == "schematic"]
    assert {r["value"] for r in sch} == {2.0} and {r["source"]["commit"] for r in sch} == {"new"}
    assert {r["source"]["commit"] for r in recs if r["view"] == "rcx"} == {"rcx"}
    assert set(json.loads((main / "results" / "verify_drc.json").read_text())) == {"kuwen_ptat", "kuwen_pga"}
    assert records.main(["merge", str(tmp_path / "missing")]) == 2
    assert records.merge_trees([a], dest=tmp_path / "none", blocks=["kuwen_amp"]) == {}
    # the report, from the merged records: its sources, the failing rcx records, what was not run
    from kuwen import release
    monkeypatch.setattr(release, "BUILD", main)
    monkeypatch.setattr(signoff_full, "OUT", tmp_path / "signoff_full.md")
    monkeypatch.setattr(signoff_full, "PARTS_LOG", main / "results" / "parts.json")
    verdict, bad, _, gaps = signoff_full.write([PTAT], "short")
    text = (tmp_path / "signoff_full.md").read_text()
    assert verdict == "FAIL" and bad and gaps
    assert "records from new form short (/x, 2026-12-16 12:00 UTC, netlist n1)" in text
    assert "records from rcx form short" in text
    assert "no record at 73 case(s)" in text and "no record of mc_mm, tt_mm" in text
    assert text.index("| block | rows |") < text.index("## kuwen_ptat")             # the table first
