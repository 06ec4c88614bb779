"""Planted faults: real edits to a copy of a block in build/faults/<fault>/, each of which a named
check must catch. Each block lists its own (blocks/<block>/faults.py); this runs them all.

  python -m kuwen.faults [--block B] [NAME ...]

A spec fault is an edited netlist (schematic sizes, a cut capacitor group, an extracted layout
with a via removed) run through the block's benches that its rows name; at least one of those
rows must fail. A layout fault is an edited layout script, or an edit of a copy of the built GDS;
DRC, LVS, the round trip, the layout rule script or the density window must fail on the GDS. Prints one table; exits 1 if any fault is missed.
"""
import argparse
import sys
from dataclasses import dataclass
from typing import Callable

from kuwen import BUILD, block as registry, cases as cs, spec

FAULTS = BUILD / "faults"


@dataclass
class SpecFault:
    name: str
    what: str
    rows: tuple                    # spec rows of which at least one must fail
    netlist: Callable              # (folder) -> Path of the faulty netlist it wrote there
    cases: tuple = cs.TT


@dataclass
class LayoutFault:
    name: str                      # what was done to the layout
    cell: str
    check: str                     # drc | lvs | lvs-size | rules | round-trip | density
    script: Callable | None        # () -> the generator's Tcl with the fault edited in
    # or, for a layout too costly to rebuild per fault (kuwen_tile: its fill): (folder) -> Path of
    # a copy of the built GDS with the fault edited in (kuwen/layout/gds.py edit)
    gds: Callable | None = None


def edit(text, old, new, count=1):
    """Replace `old` in a generator's script; a fault whose target is gone is an error, not a pass."""
    if old not in text:
        raise RuntimeError(f"fault edit found no {old[:60]!r} in the generator's script")
    return text.replace(old, new, count)


def remove_all(text, pieces):
    if not pieces:
        raise RuntimeError("fault edit found nothing to remove")
    for piece in pieces:
        text = edit(text, piece, "")
    return text


def run_spec_fault(blk, f: SpecFault) -> dict:
    from kuwen import signoff
    doc = blk.spec()
    rows = set(f.rows)
    net = f.netlist(FAULTS / f.name)
    vals = signoff.run_cases(blk, net, f.cases, "short", f"fault_{f.name}", signoff.benches_for(blk, doc, rows))
    recs = signoff.check(blk, doc, {"cases": vals}, f"fault_{f.name}")
    failed = sorted({r["row"] for r in recs if r["passed"] is False and r["value"] is not None})
    return dict(fault=f"{f.name}: {f.what}", check="spec: " + " or ".join(f.rows),
                failed=failed, caught=bool(rows & set(failed)))


def run_layout_fault(f: LayoutFault, i: int) -> dict:
    from kuwen.layout import flow
    caught = flow.check_fault(f, FAULTS / f"layout_{i}", tag=f"fault_{i}")
    return dict(fault=f.name, check=f.check, failed=[], caught=caught)


def run_all(block=None, names=None) -> list:
    out, i = [], 0
    for blk in registry.all_blocks():
        if block and blk.name != block:
            continue
        for f in blk.faults():
            i += 1
            if names and not any(n in f.name for n in names):
                continue
            # by what the fault is, not its class: under `python -m kuwen.faults` this module is
            # __main__, and the blocks made their faults with the classes of `kuwen.faults`
            out.append(run_spec_fault(blk, f) if hasattr(f, "rows") else run_layout_fault(f, i))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", default=None)
    ap.add_argument("names", nargs="*", help="only faults whose name holds one of these")
    a = ap.parse_args(argv)
    try:
        if a.block:
            registry.get(a.block)
    except spec.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    res = run_all(a.block, a.names)
    if not res:
        print("error: no planted fault matched", file=sys.stderr)
        return 2
    w = max(len(r["fault"]) for r in res)
    print(f"{'fault':{w}s}  {'check expected to catch it':34s} {'caught':12s} spec rows that failed")
    for r in res:
        print(f"{r['fault']:{w}s}  {r['check']:34s} {'yes' if r['caught'] else 'NO (missed)':12s} "
              f"{', '.join(r['failed']) or '-'}")
    missed = [r for r in res if not r["caught"]]
    print(f"{len(res) - len(missed)} of {len(res)} planted faults caught")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
