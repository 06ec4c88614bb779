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
