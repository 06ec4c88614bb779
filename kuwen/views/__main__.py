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
import time

from kuwen import REPORTS, block as registry, cace_export, write_atomic
from kuwen.views import amp_model, cace_run, lef, pga_model, xschem


def _fit(model):
    """A model's fit to the records on disk, or None (and why) when they are missing."""
    try:
        return model.derive()
    except FileNotFoundError as e:
        print(f"error: {e}", file=sys.stderr)
        return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--block", action="append", default=None)
    ap.add_argument("--no-model", action="store_true", help="skip the Verilog-A fit")
    ap.add_argument("--no-cace", action="store_true", help="skip the CACE run beside Kuwen's bench")
    a = ap.parse_args(argv)
    names = a.block or registry.names()
    bad = 0
    laid_out, owner = lef.cells(), registry.layout_cells()
    for n in names:
        for f in xschem.generate(n):
            print(f"wrote {f}")
        r = xschem.check(n)
        print(f"{n}: " + (f"symbol vs Verilog module {xschem.rtl(n).name}: {'match' if r['match'] else 'NO MATCH'}"
                          if xschem.rtl(n) else
                          f"xschem netlist vs Hdl21: netgen {'match' if r['match'] else 'NO MATCH'}, "
                          f"{r['devices']} devices, device diff {r['device_diff'] or 'none'}") + f", ports {r['ports']}")
        if r.get("spec_order") is False:
            print(f"{n}: NOTE the spec lists its pins in another order than the Verilog module "
                  f"({', '.join(r['ports'])}); the symbol follows the module")
        bad += not r["ok"]
        print(f"wrote {xschem.render_png(n, REPORTS / f'{n}_symbol.png')}")
        for cell in [c for c in laid_out if owner[c][0].name == n]:      # the block's cell and those placed alone
            print(f"wrote {lef.generate(cell)}")
            c = lef.check(cell)
            print(f"{cell}: LEF {c['size_um'][0]:.3f} x {c['size_um'][1]:.3f} um, pins "
                  + ", ".join(f"{p} {v[0][0]}" if v else f"{p} -" for p, v in c["pins"].items())
                  + ("; " + "; ".join(c["problems"]) if c["problems"] else "; matches the GDS"))
            bad += not c["ok"]
    report = []
    if amp_model.CELL in names and not a.no_model:
        d = _fit(amp_model)
        if d is None:
            return 2
        print(f"wrote {amp_model.VA} and {amp_model.CARDS} from build/results/{d['source']}.json "
              f"(cases {', '.join(sorted(d['fits']))})")
        cmp = amp_model.compare()
        worst = amp_model.worst_case(d["cases"])
        key = "tt_27" if "tt_27" in d["cases"] else worst
        report += [f"## Verilog-A model against the extracted amplifier", "",
                   f"`views/veriloga/kuwen_amp_va.va` with the cards of `kuwen_amp_va.cards.spice`, fitted to "
                   f"`build/results/{d['source']}.json`; the same benches (ac, swing, step, short form) on both. "
                   f"Least phase margin among the extracted cases: {worst}. Pin CMFULL high (the op-amp alone) for the "
                   f"unity-gain rows, low (one Cm square) for the stage loop and the settling at the codes. Fitted "
                   f"figures and the settling must agree within 10 %; the others show how far the model carries "
                   f"beyond its fit.", "", amp_model.table(cmp), "",
                   "Long transients, one run of both decks each (wall time of each deck):", "",
                   "| bench | case | extracted (s) | model (s) | speed-up | bench figure: extracted / model |",
                   "|---|---|---|---|---|---|"]
        for bench, fig in (("thd", "thd"), ("step", "settling_1pct")):
            sp = amp_model.speedup(key, bench)
            report.append(f"| {bench} | {key} | {sp['extracted']['wall']:.1f} | {sp['model']['wall']:.1f} | "
                          f"{sp['speedup']:.1f}x | {fig} {sp['extracted']['figures'][fig]:.4g} / "
                          f"{sp['model']['figures'][fig]:.4g} |")
        report += ["", "The model's distortion is not fitted (its THD is far below the cell's); each deck's "
                   "time includes loading the kit's model library for the bench's MiM load.", ""]
        print("\n".join(report))
        off = [(k, f) for k, rows in cmp.items() for f, (_, _, e) in rows.items()
               if f in amp_model.HELD and abs(e) > 10]
        if off:
            print(f"model off by more than 10 %: {off}")
        bad += bool(off)
    if pga_model.CELL in names and not a.no_model:
        d = _fit(pga_model)
        if d is None:
            return 2
        cmp = pga_model.compare()
        report += ["## Verilog-A model of the gain stage", "",
                   f"`views/veriloga/kuwen_pga_va.va` with the cards of `kuwen_pga_va.cards.spice`, fitted to "
                   f"`build/results/{d['source']}.json` (the swing ends: the extracted amplifier's); the gain "
                   "stage's own ac bench on the model beside the records.", "", pga_model.table(cmp), ""]
        print("\n".join(report[-4:]))
        bad += not pga_model.agrees(cmp)
    for n in names:
        if a.no_cace or cace_export.cace_benches(n) is None:
            continue
        res = cace_run.compare(n)
        text = cace_run.table(res)
        report += [f"## {n}: CACE beside Kuwen's bench (tt 27 C)", "", text, ""]
        print(text)
        bad += not all(x["agree"] for r in res.values() for x in r["rows"].values())
    if report:
        out = write_atomic(REPORTS / "views.md", "\n".join(
            ["# Hand-over views: model and CACE checks", "",
             f"Written by `make views` on {time.strftime('%Y-%m-%d')} (kuwen/views/__main__.py).", ""] + report))
        print(f"wrote {out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
