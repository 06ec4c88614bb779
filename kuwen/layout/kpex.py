"""The second extractor, and what the couplings of the gain stage are.

  python -m kuwen.layout.kpex --cell kuwen_pga_bank      # cross-check: total C per net, two ways
  python -m kuwen.layout.kpex --report                    # reports/coupling.md

Two extractions of capacitance of the same written GDS:
  - Magic (kuwen/layout/pex.py: coupling on, one-unit halo, each kit device's own coupling taken
    off), the one the post-layout netlists carry;
  - KLayout-PEX 0.6.12 (`kpex --2.5D`, its analytical 2.5D engine: overlap, sidewall and fringe
    with distance, devices black-boxed), in its own venv (`.venv-kpex`, Python 3.12: make kpex).
Each gives {net pair: fF}; a net's total is every capacitance on it (to substrate, to the supply
nets, to other signals). The cross-check holds the ratio Magic / KLayout-PEX of the total of
every signal net inside TOTAL_RATIO, for the reason written there.
"""
import argparse
import collections
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from kuwen import BUILD, REPORTS, ROOT, write_atomic
from kuwen.layout import pex

KPEX = Path(os.environ.get("KUWEN_KPEX", ROOT / ".venv-kpex" / "bin" / "kpex"))
WORK = BUILD / "kpex"
SUB = "(substrate)"
# KLayout-PEX's LVS deck does not see our pnp_05v5 units as devices: their emitters join the
# substrate net (it reports "VSS,e1,e2"); its substrate is VSUBS, Magic's is the cell's VSS.
SUPPLIES = {"VSS", "VSUBS", "VDD"}
# Magic / KLayout-PEX, total capacitance of a signal net. Measured on the gain stage's bank and on
# the PTAT: Magic 1.1 to 2.4 times KLayout-PEX on every signal net, never below. The reason, drawn
# in tests/test_coupling.py: Magic counts each fringe from an edge onto a shape of another plane at
# the tech's full coefficient wherever that shape touches the edge, and twice where the shape runs
# on both sides of it (two 1 um wide metal1/metal2 lines crossing: 595 aF against 364 aF by the
# tech's own area and fringe coefficients), while KLayout-PEX lets the fringe fall with distance
# and with the width of the shape it lands on. The bank's metal1 lines run under every column of
# plates, so its nets carry the most such edges (2.2-2.4x); the PTAT's short wires the fewest.
# The post-layout figures come from Magic's netlist, the larger of the two.
TOTAL_RATIO = (0.9, 2.6)


def available() -> bool:
    return KPEX.is_file()


def _gds(cell):
    return BUILD / "layout" / cell / f"{cell}.gds"


def run_kpex(cell, gds=None, wd=None) -> dict:
    """{frozenset(net, net): fF} from KLayout-PEX's 2.5D engine; the substrate named SUB."""
    if not available():
        raise RuntimeError(f"{KPEX} missing: run `make kpex` (KLayout-PEX in .venv-kpex, Python 3.12)")
    gds = Path(gds or _gds(cell))
    wd = Path(wd or WORK / cell)
    wd.mkdir(parents=True, exist_ok=True)
    done = sorted(wd.glob(f"*/{cell}_k25d_pex_netlist.csv"), key=lambda f: f.stat().st_mtime)
    if done and done[-1].stat().st_mtime > gds.stat().st_mtime and (wd / "gds.path").is_file() \
            and (wd / "gds.path").read_text() == str(gds.resolve()):
        return _read_csv(done[-1])                    # this GDS was extracted already
    env = dict(os.environ, PDK="sky130A")
    cmd = [str(KPEX), "extract", "--pdk", "sky130A", "--gds", str(gds.resolve()), "--cell", cell, "--2.5D",
           "--blackbox", "True", "--out-dir", str(wd.resolve()), "--threads", "1",
           "--tool-version-checks", "warn"]
    p = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, env=env, timeout=1800)
    (wd / "kpex.out").write_text(p.stdout + p.stderr)
    csv = sorted(wd.glob(f"*/{cell}_k25d_pex_netlist.csv"), key=lambda f: f.stat().st_mtime)
    if p.returncode != 0 or not csv:
        raise RuntimeError(f"kpex failed (exit {p.returncode}); see {wd / 'kpex.out'}")
    (wd / "gds.path").write_text(str(gds.resolve()))
    return _read_csv(csv[-1])


def _read_csv(csv):
    out = collections.Counter()
    for line in csv.read_text().splitlines()[1:]:
        _, a, b, c, _ = line.split(";")
        a, b = (SUB if n == "VSUBS" else n for n in (a, b))
        if a != b and c:
            out[frozenset((a, b))] += float(c)
    return dict(out)


def magic_caps(ext: Path) -> dict:
    """{frozenset(net, net): fF} of a Magic .ext (flat): node capacitance to the substrate, and the
    coupling lines."""
    text = Path(ext).read_text()
    out = collections.Counter()
    for m in re.finditer(r'^node "([^"]+)" \S+ (\S+)', text, re.M):
        if float(m.group(2)) > 0:
            out[frozenset((m.group(1), SUB))] += float(m.group(2)) / 1000
    for a, b, v in re.findall(r'^cap "([^"]+)" "([^"]+)" (\S+)$', text, re.M):
        if a != b:
            out[frozenset((a, b))] += float(v) / 1000
    return dict(out)


def totals(pairs) -> dict:
    t = collections.Counter()
    for k, c in pairs.items():
        for n in k:
            t[n] += c
    return dict(t)


def pair(pairs, a, b) -> float:
    return pairs.get(frozenset((a, b)), 0.0)


def cross_check(cell, gds=None):
    """[(net, Magic fF, KLayout-PEX fF, ratio)] for every signal net both name (supplies and
    substrate left out: the two extractors split them differently), and both pair maps."""
    gds = Path(gds or _gds(cell))
    mag = magic_caps(pex.extract_c(gds, cell, WORK / cell / "magic"))
    kp = run_kpex(cell, gds)
    tm, tk = totals(mag), totals(kp)
    rows = []
    for n in sorted(set(tm) & set(tk)):
        if n in SUPPLIES or n == SUB or "," in n or n.startswith("$"):
            continue
        if tk[n] > 0:
            rows.append((n, tm[n], tk[n], tm[n] / tk[n]))
    return rows, mag, kp


# The gain stage's couplings that set its accuracy (issue 15), as the Magic netlist names the nets:
# the summing node `sum`, the output, the filtered VCM `vcmf` on INP, the gain bits G0..G4 and their
# inverses g0b..g4b, and the bank's switched bottom plates bot0..bot4.
PGA_PAIRS = [("sum", "OUT", "adds to Cf: gain error"), ("sum", "VDD", "PSRR+"), ("vcmf", "VDD", "PSRR+ (INP)")] + \
    [(f"G{i}", "sum", "code-change glitch") for i in range(5)] + \
    [(f"g{i}b", "sum", "code-change glitch") for i in range(5)] + \
    [(f"bot{i}", "sum", "adds to the group's Cin") for i in range(5)]


def _named(n):
    return n != SUB and "," not in n and not n.startswith("$") and not re.match(r"^[a-z]\w*_\d+_\d+#$", n) \
        and "." not in n and n not in ("VSS", "VSUBS")


def device_pairs(ext: Path) -> set:
    """Net pairs that are two terminals of one device in a Magic .ext."""
    out = set()
    for *_, terms in pex._devices(Path(ext).read_text()):
        out |= {frozenset((a, b)) for a in terms for b in terms if a != b}
    return out


def union_netlist(cell, mag, kp, floor=0.1, ext=None) -> tuple:
    """The cell's Magic netlist with, between every two named nets that are not two terminals of
    one device, the coupling KLayout-PEX sees beyond Magic's (where it sees more by at least `floor`
    fF): the larger of the two extractors per pair. Pairs on one device are left out: KLayout-PEX
    black-boxes the MiM only, so its pairs across a MOS (the pseudo-resistors, the switches) hold
    the transistor's own overlap, which the model has. Written beside the netlist as
    <cell>.rcx_union.spice; returns (path, [(a, b, fF)])."""
    src = BUILD / "pex" / f"{cell}.rcx.spice"
    text = src.read_text()
    nodes = set(re.findall(r"(?<=\s)([A-Za-z]\w*)(?=\s|$)", text))
    on_device = device_pairs(ext or BUILD / "pex" / cell / "work" / f"{cell}.ext")
    added = []
    for k, c in kp.items():
        a, b = sorted(k)
        if not (_named(a) and _named(b)) or a not in nodes or b not in nodes or k in on_device:
            continue
        d = c - pair(mag, a, b)
        if d >= floor:
            added.append((a, b, d))
    lines = [f"Cunion_{i} {a} {b} {d:.4g}f" for i, (a, b, d) in enumerate(sorted(added))]
    head, sep, tail = text.rpartition(".ends")
    out = BUILD / "pex" / f"{cell}.rcx_union.spice"
    write_atomic(out, head + "* couplings KLayout-PEX sees beyond Magic's (kuwen/layout/kpex.py)\n"
                 + "\n".join(lines) + "\n" + sep + tail)
    return out, sorted(added, key=lambda t: -t[2])


def report(bank_rows, mag_pga, kp_pga=None, union=None) -> Path:
    from kuwen.records import fmt
    L = ["# Coupling capacitance: what the extraction now holds", "",
         f"Written by `python -m kuwen.layout.kpex --report` (`make coupling`) on {time.strftime('%Y-%m-%d')} "
         "from the written GDS. Magic extracts with coupling on at a one-unit halo, each kit device's own "
         "terminal coupling taken off (kuwen/layout/pex.py: why); KLayout-PEX 0.6.12's 2.5D engine is the "
         "second extractor. The post-layout netlists (`make pex`) carry Magic's figures.", "",
         "## The gain stage's couplings that matter", "",
         "| nets | why it matters | Magic (fF) | KLayout-PEX (fF) |", "|---|---|---|---|"]
    for a, b, why in PGA_PAIRS:
        k = fmt(pair(kp_pga, a, b), 3) if kp_pga is not None else "not run"
        L.append(f"| {a} - {b} | {why} | {fmt(pair(mag_pga, a, b), 3)} | {k} |")
    top = sorted(((c, sorted(k)) for k, c in mag_pga.items() if SUB not in k), reverse=True)
    sig = [(c, k) for c, k in top if not set(k) & SUPPLIES][:12]
    L += ["", "Largest signal-to-signal couplings in the gain stage (Magic):", "",
          "| nets | Magic (fF) | KLayout-PEX (fF) |", "|---|---|---|"]
    for c, (a, b) in sig:
        k = fmt(pair(kp_pga, a, b), 3) if kp_pga is not None else "not run"
        L.append(f"| {a} - {b} | {fmt(c, 3)} | {k} |")
    L += ["", "## Cross-check on one cell: kuwen_pga_bank, total capacitance per net", "",
          f"Tolerance: Magic / KLayout-PEX inside {TOTAL_RATIO[0]}-{TOTAL_RATIO[1]} on every signal net "
          "(kuwen/layout/kpex.py TOTAL_RATIO: the reason is written there; tests/test_coupling.py holds it).", "",
          "| net | Magic (fF) | KLayout-PEX (fF) | ratio | inside |", "|---|---|---|---|---|"]
    for n, m, k, r in bank_rows:
        ok = TOTAL_RATIO[0] <= r <= TOTAL_RATIO[1]
        L.append(f"| {n} | {m:.2f} | {k:.2f} | {r:.2f} | {'yes' if ok else '**NO**'} |")
    if union:
        added, recs = union
        L += ["", "## The gain stage with the larger coupling of the two per pair", "",
              f"`build/pex/kuwen_pga.rcx_union.spice`: Magic's netlist plus, between named nets, what "
              f"KLayout-PEX sees beyond it ({len(added)} pairs, {sum(d for *_, d in added):.1f} fF; largest: "
              + ", ".join(f"{a}-{b} +{d:.2f} fF" for a, b, d in added[:6]) + "). Its `ac` bench at tt 27 C "
              "beside the Magic netlist's (view rcx_union in build/spec; not a sign-off view):", "",
              "| row | Magic netlist | larger of the two | our limit | brief |", "|---|---|---|---|---|"]
        from kuwen import spec as sp
        for r_mag, r_uni in recs:
            L.append(f"| {r_uni['row']} ({r_uni['unit']}) | {fmt(r_mag['value']) if r_mag else '-'} | "
                     f"{fmt(r_uni['value'])}{'' if r_uni['passed'] else ' **FAIL**'} | {sp.fmt_bound(r_uni['limit'])} | "
                     f"{sp.fmt_bound(r_uni['brief'])} |")
    out = REPORTS / "coupling.md"
    write_atomic(out, "\n".join(L) + "\n")
    return out


def ac_both(union_net):
    """The gain stage's `ac` bench at tt 27 C on the Magic netlist and on the union: [(rec, rec)]."""
    from kuwen import block as registry, cases, signoff
    pga = registry.get("kuwen_pga")
    rows = {r["name"] for r in pga.spec()["rows"] if r["bench"] == "ac"}
    _, mag, _ = signoff.run(pga, "rcx_magic_tt", cases.TT, rows=rows, quiet=True, name="rcx_magic_tt_kuwen_pga",
                            netlist=BUILD / "pex" / "kuwen_pga.rcx.spice")
    _, uni, _ = signoff.run(pga, "rcx_union", cases.TT, rows=rows, netlist=union_net, quiet=True,
                            name="rcx_union_kuwen_pga")
    by = {r["row"]: r for r in mag}
    return [(by.get(r["row"]), r) for r in uni]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="kuwen_pga_bank")
    ap.add_argument("--report", action="store_true", help="also the gain stage's couplings: reports/coupling.md")
    a = ap.parse_args(argv)
    rows, _, _ = cross_check(a.cell)
    bad = [r for r in rows if not TOTAL_RATIO[0] <= r[3] <= TOTAL_RATIO[1]]
    for n, m, k, r in rows:
        print(f"  {n:24s} Magic {m:8.2f} fF  KLayout-PEX {k:8.2f} fF  ratio {r:.2f}")
    if a.report:
        ext = BUILD / "pex" / "kuwen_pga" / "work" / "kuwen_pga.ext"
        if not ext.is_file():
            print(f"error: {ext} missing: run `make pex`", file=sys.stderr)
            return 2
        mag, kp = magic_caps(ext), run_kpex("kuwen_pga")
        net, added = union_netlist("kuwen_pga", mag, kp)
        print(f"wrote {net}: {len(added)} couplings added")
        print(f"wrote {report(rows, mag, kp, (added, ac_both(net)))}")
    print(f"{a.cell}: {len(rows) - len(bad)} of {len(rows)} nets inside {TOTAL_RATIO}")
    return 1 if bad or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
