"""The co-simulation's full form: the range bench at every 2 dB of 2-200 mVpp (21 levels), tt 27 C,
through the block's own deck and measurement (benches.py) and the project's runner. Prints one row
per level and writes build/results/schematic_kuwen_agc_sweep.json; exits 1 if a level misses the
brief's window or does not wake.

  python -m blocks.kuwen_agc.sweep [--view rcx]
"""
import argparse
import sys

from kuwen import block as registry, cases as cs, ngspice as ng, signoff

from . import benches, chain, cosim


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--view", default="schematic", choices=("schematic", "rcx"))
    a = ap.parse_args(argv)
    blk = registry.get("kuwen_agc")
    net = chain.write(chain.NET.with_name(f"kuwen_agc_chain_{a.view}.spice"), a.view)
    case = cs.Case("tt", 27)
    bits = cosim.frame_bits()
    jobs, levels = [], []
    for k, db in enumerate(benches.LEVELS_FULL_DB):
        vpp = 10 ** (db / 20)
        text, files = benches._chain_deck(case, net.resolve(), "range", bits, vpp)
        jobs.append(ng.Job(f"sweep{k}", text, signoff.sim_dir(blk, f"{a.view}_sweep") / f"level{k}", files))
        levels.append(vpp)
    out, bad = [], 0
    print(f"{'input mVpp':>10s} {'output Vpp':>10s} {'dB re 0.5':>9s} {'settle bits':>11s} {'wake':>5s} {'bit errors':>10s}")
    for vpp, r in zip(levels, ng.run_all(jobs, progress="kuwen_agc sweep")):
        m = benches.measure_chain(r, "range", bits, vpp)
        ok = bool(m) and abs(m["vpp_db"]) <= 2 and m["wake"] == 1 and m["settle_bits"] <= settle_max(blk)
        bad += not ok
        out.append(dict(vin_vpp=vpp, **m))
        if m:
            print(f"{vpp * 1e3:10.2f} {m['vpp']:10.3f} {m['vpp_db']:+9.2f} {m['settle_bits']:11.0f} {m['wake']:5.0f} "
                  f"{m['bit_errors']:5d}/{m['bits_checked']:<4d} {'' if ok else 'FAIL'}")
        else:
            print(f"{vpp * 1e3:10.2f} {'the chain is incomplete: not measured':>48s} FAIL")
    signoff.save({"view": a.view, "levels": out}, f"{a.view}_kuwen_agc_sweep")
    print(f"{len(levels) - bad} of {len(levels)} levels inside 0.5 Vpp +-2 dB, settled within "
          f"{settle_max(blk)} bits and woken")
    write_report(a.view, out, len(levels) - bad, settle_max(blk))
    return 1 if bad else 0


def settle_max(blk):
    """The settling rows' limit (bits from reset), the same at every level (spec.yaml settle_*)."""
    return next(r["limit"]["max"] for r in blk.spec()["rows"] if r["name"].startswith("settle_"))


def write_report(view, out, passed, smax):
    """reports/kuwen_agc_sweep[_rcx].md: one row per level, the table first."""
    import datetime
    from pathlib import Path
    rows = [f"| input mVpp | output Vpp | dB re 0.5 Vpp (brief +-2) | settling bits (limit {smax}) | wake | bit errors | ok |",
            "|---|---|---|---|---|---|---|"]
    for m in out:
        v = m["vin_vpp"] * 1e3
        if "vpp_db" not in m:
            rows.append(f"| {v:.2f} | not measured | - | - | - | - | **NO** |")
            continue
        ok = abs(m["vpp_db"]) <= 2 and m["wake"] == 1 and m["settle_bits"] <= smax
        rows.append(f"| {v:.2f} | {m['vpp']:.3f} | {m['vpp_db']:+.2f} | {m['settle_bits']:.0f} | {m['wake']:.0f} | "
                    f"{m['bit_errors']}/{m['bits_checked']} | {'yes' if ok else '**NO**'} |")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = (f"# kuwen_agc: the co-simulation's 2 dB sweep ({view} chain, tt 27 C)\n\n"
            f"Written by `make cosim-full` (`python -m blocks.kuwen_agc.sweep`) on {when}: the range bench "
            f"(the whole chain with the logic in d_cosim, the frame of `cosim.frame_bits()`) at every 2 dB "
            f"of 2-200 mVpp. {passed} of {len(out)} levels inside the brief's 0.5 Vpp +-2 dB, settled within "
            f"{smax} bits from reset (the settling rows' limit) and woken.\n\n"
            + "\n".join(rows) + "\n")
    name = "kuwen_agc_sweep.md" if view == "schematic" else f"kuwen_agc_sweep_{view}.md"
    path = Path(__file__).resolve().parents[2] / "reports" / name
    path.write_text(text)
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
