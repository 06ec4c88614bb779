"""The block registry: blocks are folders, the flow finds them there, a spec row's bench must be
one of its block's, and a new block is a folder of its own files run through the flow."""
import shutil

import pytest

from kuwen import ROOT, block, release, signoff, spec
from kuwen.layout import flow as layout_flow

CASE = ROOT / "tests" / "cases" / "blocks" / "kuwen_rtest"


def test_repository_blocks_in_the_order_they_use_each_other():
    names = block.names()
    assert set(names) == {"kuwen_amp", "kuwen_ptat", "kuwen_pga", "kuwen_envdet", "kuwen_comp", "kuwen_agc",
                          "kuwen_tile"}
    assert names.index("kuwen_pga") > max(names.index("kuwen_amp"), names.index("kuwen_ptat"))
    assert names.index("kuwen_tile") == len(names) - 1            # the tile places every other block
    for b in block.all_blocks():
        assert b.folder == ROOT / "blocks" / b.name
        assert (b.folder / "README.md").is_file() and (b.folder / "Makefile").is_file()
        assert len((b.folder / "Makefile").read_text().strip().splitlines()) == 3
        doc = b.spec()
        assert {r["bench"] for r in doc["rows"]} <= set(b.benches) | {"mc"} | set(block.ENGINE_BENCHES)


def test_unknown_block_and_a_loop_are_refused(tmp_path, monkeypatch):
    with pytest.raises(spec.SpecError, match="unknown block"):
        block.get("no_such_block")
    d = tmp_path / "blocks" / "kuwen_loop"
    d.mkdir(parents=True)
    shutil.copy(CASE / "spec.yaml", d / "spec.yaml")
    (d / "__init__.py").write_text("from pathlib import Path\nfrom kuwen.block import Block\n"
                                   "BLOCK = Block(name='kuwen_loop', folder=Path(__file__).parent, "
                                   "netlist=None, benches={}, uses=('kuwen_loop',))\n")
    monkeypatch.setenv("KUWEN_BLOCKS", str(tmp_path / "blocks"))
    with pytest.raises(spec.SpecError, match="loop"):
        block.all_blocks()


def test_a_new_block_is_a_folder_run_through_the_flow(tmp_path, monkeypatch):
    """One kit resistor with its spec, bench and layout (tests/cases/blocks/kuwen_rtest), copied
    into a block folder outside the repository and named in KUWEN_BLOCKS: the sign-off engine runs
    its bench at three corners against its spec, the layout flow draws, checks and measures it,
    and the sign-off table reads it. No file of the repository names it."""
    shutil.copytree(CASE, tmp_path / "blocks" / "kuwen_rtest")
    monkeypatch.setenv("KUWEN_BLOCKS", str(tmp_path / "blocks"))
    b = block.get("kuwen_rtest")
    assert b.folder == tmp_path / "blocks" / "kuwen_rtest"
    assert "kuwen_rtest" in layout_flow.cells()
    for what in ("layout", "drc", "lvs"):
        assert layout_flow.main([what, "--block", "kuwen_rtest"]) == 0, what
    assert signoff.main(["--block", "kuwen_rtest", "--cases", "ci", "--report"]) == 0
    res, recs, rc = signoff.run(b, "schematic", signoff.cs.CI, name="rtest_ci")
    assert rc == 0 and {r["row"] for r in recs} == {"resistance", "area"}
    r27 = res["cases"]["tt_27"]["resistance"]
    assert 45 < r27 < 80
    assert all(r["passed"] for r in recs)
    assert release.main(["--blocks", "kuwen_rtest"]) == 1      # no extracted view yet: the table says so
    assert "kuwen_rtest" not in (ROOT / "Makefile").read_text()
    (ROOT / "reports" / "kuwen_rtest_signoff.md").unlink()
    shutil.rmtree(ROOT / "reports" / "kuwen_rtest", ignore_errors=True)
    (ROOT / "reports" / "kuwen_rtest_layout.png").unlink(missing_ok=True)
