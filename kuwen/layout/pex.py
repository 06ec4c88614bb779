"""R+C extraction of the written GDS (`make pex`): Magic reads the GDS back, flattens it (so wiring
resistance and coupling are extracted across the device cells' edges), extracts with resistance,
runs extresist, and writes build/pex/<cell>.rcx.spice with the schematic's subcircuit name and pin
order (the ports' indices are set by the generator in schematic order). cthresh and rthresh 0:
every coupling capacitor and every resistor is kept."""
import re
from pathlib import Path

from kuwen import BUILD
from kuwen.layout import magic

PEX = BUILD / "pex"


# Coupling capacitance is off: Magic 8.3.629 extracts the poly over diffusion inside every kit
# transistor as a coupling capacitor between its gate and source/drain (988 fF each side for one
# 12.51/4 um pair unit, about 20 fF/um^2, on top of the oxide capacitance the model already holds),
# which halved the amplifier's GBW post-layout. With coupling off every wire's capacitance is
# extracted to the substrate instead (a two-line test: 5.0 fF to substrate and 5.7 fF between two
# 65 um metal4 lines 0.5 um apart), so wire loading stays and wire-to-wire coupling is lumped.
# Supplies are left as single nodes (their coupling capacitance is kept): the benches drive them from
# ideal sources, and at the stage's microamperes a 100 ohm rail drops 0.1 mV. Their tap rings and
# wells otherwise become 25 000 resistors, which took one transient bench to 10 GB and 9 minutes.
SUPPLIES = ("VDD", "VSS")


# Resistors under 1 ohm are merged after extraction (extraction itself keeps rthresh 0): the
# smallest extracted pieces, down to 8 milliohm, sit in one matrix with the gain stage's
# pseudo-resistors (about 1e14 ohm), 16 decades apart, beyond double precision. With them the
# solver put the pseudo-resistor-biased input node at 0.58 V instead of 0.92 V (both KLU and the
# sparse solver); merged, 0.9209 V as in the schematic. 1 ohm at these microamperes is microvolts.
MERGE_BELOW = 1.0
_NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


def _merge_below(text: str, floor: float) -> str:
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    res = re.compile(r"^R\S* (\S+) (\S+) (\S+)\s*$")
    for line in text.splitlines():
        m = res.match(line)
        if m and float(m.group(3)) < floor:
            a, b = find(m.group(1)), find(m.group(2))
            if a != b:
                if _NODE_SUFFIX.search(a) and not _NODE_SUFFIX.search(b):
                    a, b = b, a                  # keep the pin's own name
                parent[b] = a
    out = []
    for line in text.splitlines():
        m = res.match(line)
        if m and float(m.group(3)) < floor:
            continue
        if line[:1] in ("R", "C", "X"):
            t = line.split()
            line = " ".join([t[0]] + [find(x) if "=" not in x else x for x in t[1:]])
        out.append(line)
    return "\n".join(out) + "\n"


def _restore_caps(text: str, ext: Path) -> str:
    """extresist replaces each resistive net by its resistor network and drops the net's
    capacitance to substrate on the way (its rnodes carry 0); the named nets that keep their
    node keep theirs. Put each dropped net's extracted capacitance back, lumped at the first node
    of its network: the RC of these networks is picoseconds against a 200 kHz amplifier."""
    caps = {}
    for m in re.finditer(r'^node "([^"]+)" \S+ (\S+)', ext.read_text(), re.M):
        caps[m.group(1).rstrip("#")] = float(m.group(2))          # attofarads
    have = set(re.findall(r"^C\S* (\S+) ", text, re.M)) | set(re.findall(r"^C\S* \S+ (\S+) ", text, re.M))
    extra = []
    for net, c in caps.items():
        if net in have or c <= 0:
            continue
        m = re.search(rf"(?<=\s){re.escape(net)}\.[tn]\d+(?=\s)", text)
        if m:
            extra.append(f"Csub_{len(extra)} {m.group(0)} VSS {c:.6g}e-18")
    head, sep, tail = text.rpartition(".ends")
    return head + "\n".join(extra) + ("\n" if extra else "") + sep + tail


def run(gds: Path, cell: str, pins: list, tag=None, ignore=SUPPLIES) -> dict:
    wd = PEX / (tag or cell) / "work"
    wd.mkdir(parents=True, exist_ok=True)
    for f in list(wd.glob("*.ext")) + list(wd.glob("*.sim")) + list(wd.glob("*.nodes")):
        f.unlink()
    out = PEX / f"{tag or cell}.rcx.spice"
    magic.run(f"""gds read {Path(gds).resolve()}
load {cell}
cellname rename {cell} {cell}_hier
select top cell
flatten {cell}
load {cell}
select top cell
extract no all
extract do resistance
extract do capacitance
extract no coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
{"".join(f"extresist ignore {n}" + chr(10) for n in ignore)}extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out.resolve()}
""", wd, "pex")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}; see {wd / 'pex.out'}")
    text = _merge_below(_restore_caps(out.read_text(), wd / f"{cell}.ext"), MERGE_BELOW)
    out.write_text(text)
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    got = m.group(1).split() if m else []
    if got != list(pins):
        raise RuntimeError(f"{out}: subcircuit {cell} has pins {got}, the schematic {list(pins)}")
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    return {"cell": cell, "netlist": out, "resistors": n_r, "capacitors": n_c}
