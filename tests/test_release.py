"""Release views (issue 6): the CACE 5.2 datasheets load in the `cace` package and carry every spec
row with our limits; the generated datasheet shows every row and refuses a cell without records."""
import pytest

from kuwen import ROOT, cace_export, datasheet, spec


@pytest.mark.parametrize("cell", ["kuwen_amp", "kuwen_pga"])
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
    assert set(d["parameters"]) == set(rows)
    for name, row in rows.items():
        s = d["parameters"][name]["spec"][name]
        for k, key in (("min", "minimum"), ("max", "maximum")):
            want = row["limit"].get(k, "any")
            assert s[key]["value"] == want, (name, key)


def test_datasheet_shows_every_row_and_refuses_a_cell_without_records(tmp_path, monkeypatch):
    from kuwen import BUILD
    if not (BUILD / "spec" / "kuwen_amp.json").is_file():
        pytest.skip("no amplifier records yet")
    text = datasheet.render("kuwen_amp")
    for row in spec.load("kuwen_amp")["rows"]:
        assert f"| {row['name']} |" in text
    monkeypatch.setattr(datasheet, "BUILD", tmp_path)
    assert datasheet.main(["--cell", "kuwen_amp"]) == 2


def test_signoff_table_passes_only_when_every_row_and_check_passes(tmp_path, monkeypatch, capsys):
    """The table that ends `make`: built here from records written for the test. Every row passing
    in both views and every check clean gives exit 0; one failing record, one view missing or one
    check not run gives exit 1 and names it."""
    import json
    from kuwen import release
    monkeypatch.setattr(release, "BUILD", tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "results").mkdir()
    rows = spec.load("kuwen_pga")["rows"]

    def write(recs, checks):
        (tmp_path / "spec" / "kuwen_pga.json").write_text(json.dumps(recs))
        for what in release.CHECKS:
            f = tmp_path / "results" / f"verify_{what}.json"
            f.unlink(missing_ok=True)
            if what in checks:
                f.write_text(json.dumps({"kuwen_pga": {"ok": checks[what], "detail": "x"}}))

    good = [dict(row=r["name"], view=v, corner="tt_27", value=1.0, margin=0.5, **{"pass": True})
            for r in rows for v in release.VIEWS]
    clean = {w: True for w in release.CHECKS}
    write(good, clean)
    assert release.main(["--cells", "kuwen_pga"]) == 0
    assert "sign-off: PASS" in capsys.readouterr().out
    bad = [dict(r, **{"pass": False, "margin": -0.1}) if r["row"] == "thd" and r["view"] == "rcx" else r
           for r in good]
    write(bad, clean)
    assert release.main(["--cells", "kuwen_pga"]) == 1
    assert "kuwen_pga.thd" in capsys.readouterr().out
    write([r for r in good if r["view"] == "schematic"], clean)
    assert release.main(["--cells", "kuwen_pga"]) == 1
    assert "missing" in capsys.readouterr().out
    write(good, {"drc": True, "lvs": False})
    assert release.main(["--cells", "kuwen_pga"]) == 1
    out = capsys.readouterr().out
    assert "lvs kuwen_pga" in out and "rules: not run" in out
    assert release.main(["--cells", "no_such_cell"]) == 2
