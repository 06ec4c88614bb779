"""`make views`: every block's hand-over views, regenerated from their sources.

  views/xschem/<cell>.sym, .sch, xschemrc   from the spec's pins and the Hdl21 netlist (every block)
  views/lef/<cell>.lef                      Magic `lef write` of the signed-off GDS (every laid-out block)
  views/veriloga/kuwen_amp_va.va, .cards    fitted to the extracted amplifier's records (when on disk)
  reports/<cell>_symbol.png                 the symbol's picture, for the datasheet
then the checks of each (xschem netlist vs Hdl21 in netgen, LEF read back by KLayout, model vs
extracted on the same benches). Exit 1 if a check fails, 2 if a source is missing.
"""
import argparse
import sys

from kuwen import REPORTS, block as registry
from kuwen.views import amp_model, lef, xschem


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--block", action="append", default=None)
    ap.add_argument("--no-model", action="store_true", help="skip the Verilog-A fit")
    a = ap.parse_args(argv)
    names = a.block or registry.names()
    bad = 0
    for n in names:
        for f in xschem.generate(n):
            print(f"wrote {f}")
        r = xschem.check(n)
        print(f"{n}: xschem netlist vs Hdl21: netgen {'match' if r['match'] else 'NO MATCH'}, "
              f"{r['devices']} devices, device diff {r['device_diff'] or 'none'}, ports {r['ports']}")
        bad += not r["ok"]
        print(f"wrote {xschem.render_png(n, REPORTS / f'{n}_symbol.png')}")
        if n in lef.cells():
            print(f"wrote {lef.generate(n)}")
            c = lef.check(n)
            print(f"{n}: LEF {c['size_um'][0]:.3f} x {c['size_um'][1]:.3f} um, pins "
                  + ", ".join(f"{p} {v[0][0]}" if v else f"{p} -" for p, v in c["pins"].items())
                  + ("; " + "; ".join(c["problems"]) if c["problems"] else "; matches the GDS"))
            bad += not c["ok"]
    if amp_model.CELL in names and not a.no_model:
        try:
            d = amp_model.derive()
        except FileNotFoundError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        print(f"wrote {amp_model.VA} and {amp_model.CARDS} from build/results/{d['source']}.json "
              f"(cases {', '.join(sorted(d['fits']))})")
        cmp = amp_model.compare()
        print(amp_model.table(cmp))
        off = [(k, f) for k, rows in cmp.items() for f, (_, _, e) in rows.items() if abs(e) > 10]
        if off:
            print(f"model off by more than 10 %: {off}")
        bad += bool(off)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
