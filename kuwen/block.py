"""What a block is to the flow, and where the flow finds blocks.

A block is a folder under `blocks/` (or under any folder named in $KUWEN_BLOCKS, separated by ':')
that holds `spec.yaml` and an `__init__.py` defining `BLOCK = Block(...)`: its schematic netlister,
its benches, its Monte Carlo, its layout cells, its planted faults and its report hooks. Nothing
else in the repository lists blocks or cells: the registry below reads the folders.
"""
import importlib
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import blocks as _blocks_pkg
from kuwen import ROOT, spec

BLOCKS_DIR = ROOT / "blocks"
# Benches the flow measures itself, from what other steps wrote (not ngspice decks of the block).
ENGINE_BENCHES = {"layout_area": "the layout's bounding box (make layout)",
                  "layout_figures": "figures a block's layout flow measures on its GDS (DRC and LVS counts, density, areas), build/results/layout_figures_<block>.json",
                  "cosim_figures": "figures another block's co-simulation measured for this one (kuwen_agc's view tile_rcx: the tile's power), build/results/cosim_figures_<block>.json"}


@dataclass
class Bench:
    """One ngspice deck per case. deck(case, netlist, form) -> (deck text, data files it writes);
    measure(results) -> {figure: value}, results = {data file: {vector: array}, '_dir': workdir}.
    parts(form) -> k splits the bench over k decks per case (copies of the DUT shared out among
    them, each deck its own ngspice run, so the decks run in parallel and each stays inside the
    runner's deck timeout): deck(case, netlist, form, part=i) for i in range(k) writes the same data
    files with its share of the vectors, and measure sees them merged (kuwen.signoff.merge_parts)."""
    deck: Callable
    measure: Callable
    parts: Callable | None = None

    def count(self, form) -> int:
        return max(1, int(self.parts(form))) if self.parts else 1

    def decks(self, case, netlist, form) -> list:
        """[(deck text, data files)], one per part."""
        if not self.parts:
            return [self.deck(case, netlist, form)]
        return [self.deck(case, netlist, form, part=i) for i in range(self.count(form))]


@dataclass
class MonteCarlo:
    """Copies of the block in one deck, each drawing its own mismatch (the kit's `_mm` section) with
    a fixed `.option seed`. deck(case, netlist, n, seed) -> (text, files); measure(results, n) ->
    {sample name: [one value per copy]}; figures(samples, rows) -> [(row, value, stats)]."""
    deck: Callable
    measure: Callable
    figures: Callable
    chunk: int = 10                # copies per deck
    corner: str = "tt_mm"
    ci_samples: int = 30
    full_samples: int = 300
    unit: str = "copies"           # what one sample is, for the report


@dataclass
class Block:
    name: str
    folder: Path
    netlist: Callable              # () -> Path of the schematic netlist it wrote
    benches: dict                  # bench name -> Bench
    mc: MonteCarlo | None = None
    layouts: tuple = ()            # layout modules: CELL, PINS, build(), tcl(), schematic_netlist(); optional
                                   # RULES (kwargs of the rule script), PEX (extract), check_round_trip()
    faults: Callable = lambda: []  # () -> [kuwen.faults.SpecFault | kuwen.faults.LayoutFault]
    report: Callable | None = None  # (doc, recs, res, view) -> markdown lines after the table
    plots: Callable | None = None   # (view, res, outdir) -> [png names]
    hand: Callable | None = None    # () -> {row: hand-model figure} shown beside the worst case
    uses: tuple = ()               # blocks whose cells this one instantiates (build them first)
    symbol_only: bool = False      # views: an xschem symbol from the spec's pins, no schematic (a tile
                                   # whose logic is a placed macro: its reference is the LVS netlist)

    @property
    def spec_path(self) -> Path:
        return self.folder / "spec.yaml"

    def spec(self, path: Path | None = None) -> dict:
        """The spec, checked: every row's bench must be one of this block's benches, its Monte
        Carlo ('mc') or one the flow measures itself."""
        known = set(self.benches) | set(ENGINE_BENCHES) | ({"mc"} if self.mc else set())
        return spec.load(path=path or self.spec_path, benches=known)

    @property
    def top_cell(self):
        return next((m for m in self.layouts if m.CELL == self.name), None)


def search_path() -> list[Path]:
    extra = [Path(p) for p in os.environ.get("KUWEN_BLOCKS", "").split(os.pathsep) if p]
    return [BLOCKS_DIR] + extra


def _load(folder: Path) -> Block:
    # every search folder joins the `blocks` package's path, so a block imports its own modules
    # (`from . import benches`) and other blocks (`from blocks.kuwen_amp import generator`) alike
    # (this folder's parent first: a folder named earlier, e.g. a test's temporary copy of a block of
    # the same name, must not shadow it)
    parent = str(folder.parent)
    if parent in _blocks_pkg.__path__:
        _blocks_pkg.__path__.remove(parent)
    _blocks_pkg.__path__.insert(0, parent)
    name = f"blocks.{folder.name}"
    old = sys.modules.get(name)
    if old is not None and Path(old.__file__).parent.resolve() != folder.resolve():
        # a block of the same name imported earlier from another folder (a test's copy in a
        # temporary folder): forget it and its modules, so this folder's own files are read
        for k in [k for k in sys.modules if k == name or k.startswith(name + ".")]:
            del sys.modules[k]
        importlib.invalidate_caches()
    mod = importlib.import_module(name)
    b = getattr(mod, "BLOCK", None)
    if not isinstance(b, Block):
        raise spec.SpecError(f"{folder}/__init__.py defines no BLOCK = Block(...)")
    if b.name != folder.name:
        raise spec.SpecError(f"{folder}: BLOCK.name {b.name!r} is not the folder's name")
    return b


def all_blocks() -> list[Block]:
    """Every block found, each after the blocks it uses."""
    found = {}
    for d in search_path():
        if not d.is_dir():
            continue
        for sub in sorted(d.iterdir()):
            if (sub / "spec.yaml").is_file() and (sub / "__init__.py").is_file() and sub.name not in found:
                found[sub.name] = _load(sub)
    out, seen = [], set()

    def visit(b, stack=()):
        if b.name in seen:
            return
        if b.name in stack:
            raise spec.SpecError(f"blocks use each other in a loop: {' -> '.join(stack + (b.name,))}")
        for u in b.uses:
            if u not in found:
                raise spec.SpecError(f"{b.name} uses {u}, which is not a block")
            visit(found[u], stack + (b.name,))
        seen.add(b.name)
        out.append(b)

    for b in found.values():
        visit(b)
    return out


def names() -> list[str]:
    return [b.name for b in all_blocks()]


def get(name: str) -> Block:
    for b in all_blocks():
        if b.name == name:
            return b
    raise spec.SpecError(f"unknown block {name!r}; blocks: {', '.join(names())}")


def layout_cells() -> dict:
    """cell name -> (block, layout module), children before the cells that place them."""
    out = {}
    for b in all_blocks():
        for m in b.layouts:
            out[m.CELL] = (b, m)
    return out


if __name__ == "__main__":
    # `python -m kuwen.block [--extracted]`: the blocks' names, one a line, each after those it uses
    # (--extracted: only blocks whose own cell is extracted for post-layout sign-off). The Makefile
    # reads its block list here.
    # through the imported module: run as __main__, this file's Block class is not the one the
    # blocks' folders were declared with
    import sys
    from kuwen import block as registry
    only_pex = "--extracted" in sys.argv[1:]
    for b in registry.all_blocks():
        if not only_pex or (b.top_cell is not None and getattr(b.top_cell, "PEX", False)):
            print(b.name)
