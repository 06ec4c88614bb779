"""kuwen_tile (issue 19): the receiver tile built whole from the chain's netlist, the logic macro
and the kit's fill; zero errors on Magic's drc(full) and the kit's KLayout deck, every layer
inside the kit's density window, LVS of the whole tile (analog cells against the chain, the macro
against its powered netlist over the kit's cells) with pins and sizes; and the tile's planted
faults (a gain bit opened between logic and stage, the analog and digital grounds shorted, the
metal2 fill cut) are `make faults`'s (tests/test_postlayout.py asserts them).

CI form, for time on two cores: the tile is built once (its fill reused from `make faults`'s run
while the drawn tile is unchanged: kuwen/layout/fill.py); Magic's drc(full) checks the drawn tile
without its fill (35 s; on the filled tile it takes 5 CPU-minutes), the kit's KLayout deck and the
density window the tile with its fill, side by side; LVS the drawn tile (the fill joins no net).
`make -C blocks/kuwen_tile drc lvs` is the full form: both decks, the density by KLayout and by
Magic, and LVS, all on the filled tile."""
import pytest

from blocks.kuwen_tile import faults as tile_faults
from blocks.kuwen_tile import layout as tile
from kuwen.layout import drc, lvs


@pytest.fixture(scope="module")
def tile_built():
    return tile.build()             # on a clean tree the logic macro's own flow runs first


def test_tile_is_drc_clean_on_both_decks_with_fill_and_density(tile_built):
    r = drc.run(tile_built["gds"], tile.CELL, density=True, magic_gds=tile_built["gds_nofill"])
    print({k: r[k] for k in ("magic", "klayout", "density", "density_errors")})
    assert (r["magic"], r["klayout"]) == (0, 0), (r["magic_why"], r["klayout_why"])
    assert r["density_errors"] == [], r["density"]
    # the fill is what brings the layers into the window: without it metal2 is under 1 %
    assert r["density"]["m2"] > 0.35
    from kuwen.layout import fill
    bare = fill.density(tile_built["gds_nofill"], tile.CELL, tile.BUILD / "drc" / "kuwen_tile_nofill")
    assert bare["m2"] < 0.05, bare


def test_tile_matches_chain_and_macro(tile_built):
    r = lvs.run(tile_built["gds_nofill"], tile.CELL, tile.schematic_netlist(), compare_with=tile.lvs_compare)
    assert r["match"], r["report"]
    text = open(r["extracted"]).read()
    # every analog cell and the macro are in the extraction, each the number of times the chain holds it
    for cell, n in (("kuwen_pga", 2), ("kuwen_cl20p", 2), ("kuwen_comp", 3), ("kuwen_agc", 1)):
        assert text.count(f" {cell}\n") == n, cell


def test_tile_faults_are_listed_for_make_faults():
    """The tile's three planted faults run in `make faults` (tests/test_postlayout.py asserts each is
    caught there), each an edit of a copy of the built tile."""
    fs = tile_faults.faults()
    names = [f.name for f in fs]
    assert [f.check for f in fs] == ["lvs", "lvs", "density"]
    assert all(f.gds is not None for f in fs)
    assert any("gain bit" in n for n in names) and any("grounds shorted" in n for n in names) \
        and any("fill cut" in n for n in names)
