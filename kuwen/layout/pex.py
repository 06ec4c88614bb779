"""R+C extraction of the written GDS (`make pex`): Magic reads the GDS back, flattens it (so wiring
resistance and coupling are extracted across the device cells' edges), extracts with resistance,
runs extresist, and writes build/pex/<cell>.rcx.spice with the schematic's subcircuit name and pin
order (the ports' indices are set by the generator in schematic order). cthresh and rthresh 0:
every coupling capacitor and every resistor is kept. Wire-to-wire coupling is extracted (below:
why the halo is one unit)."""
import re
from pathlib import Path

from kuwen import BUILD
from kuwen.layout import magic

PEX = BUILD / "pex"


# Coupling capacitance is on, with the halo at one internal unit (5 nm). Magic 8.3.629 computes the
# fringe from a shape's edge onto a shape of another plane (the tech's `sideoverlap`, aF/um of edge)
# once per internal unit of the other shape's extent inside the halo, with no decay: at the default
# halo (1600 units, 8 um) one 12.51/4 um nfet alone read 988 fF between its gate and each of its
# source and drain (its li/metal1 strips fringing onto the gate poly, 200x the tech's coefficient)
# and its gate 376 fF to substrate; two parallel 10 um lines, poly and metal1 3 um apart, read
# 127 fF = (46.72 + 16.69) aF/um x 10 um x 200 (tests/test_coupling.py draws both). With the halo
# at one unit every fringe counts once, at the tech's coefficient, onto the shape under the edge;
# area overlaps (wire over wire, wire over a device terminal) are exact; the nfet's gate-drain
# artefact is gone (no coupling left: the model holds its overlap capacitance). What a one-unit
# halo cannot see is the same-plane sidewall coupling between neighbouring wires (Magic counts it
# only within the halo) and fringe onto shapes not under the edge: the second extractor
# (KLayout-PEX 2.5D, kuwen/layout/kpex.py) holds them, and the cross-check on one cell states the
# difference per net (reports/coupling.md).
HALO_UNITS = 1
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


# Devices the kit's generator draws, and the generator's arguments for one of them (sizes in um).
# Each is extracted alone once, with the same options; whatever coupling it shows between its own
# terminals is the device's own capacitance (the models hold it: a MiM unit's metal3-under-capm
# plate read 7.3 fF top to bottom, 7 % of the 100 fF unit), and is taken off the coupling between
# the nets on those terminals in the cell, once per instance.
def _kit_args(model, w, l):
    from kuwen.layout.devices import mos_args
    if model.endswith("cap_mim_m3_1"):
        return f"w {w} l {l} nx 1 ny 1"
    if re.search(r"[np]fet_01v8", model):
        return mos_args(model, w, l)
    return None


_DEVICE = re.compile(r"^device \w+ (\S+) \S+ \S+ \S+ \S+ (.*)$", re.M)
_CAP = re.compile(r'^cap "([^"]+)" "([^"]+)" (\S+)$', re.M)
UNIT_UM = 0.005                # Magic internal unit in the flattened GDS


def _devices(ext_text):
    """[(model, w um, l um, [terminal nets])] of an .ext's device lines."""
    out = []
    for m in _DEVICE.finditer(ext_text):
        rest = m.group(2)
        w = re.search(r"\bw=(\d+)", rest)
        l = re.search(r"\bl=(\d+)", rest)
        if not (w and l):
            continue
        out.append((m.group(1), round(int(w.group(1)) * UNIT_UM, 3), round(int(l.group(1)) * UNIT_UM, 3),
                    re.findall(r'"([^"]+)"', rest)))
    return out


def _couplings(ext_text):
    return {frozenset((a, b)): float(v) for a, b, v in _CAP.findall(ext_text) if a != b}


def device_self_coupling(specs, wd: Path) -> dict:
    """{(model, w, l): {(i, j): aF}}: each kit device extracted alone (as the cell is), the coupling
    between its terminals i < j (their order in the .ext device line)."""
    specs = sorted({s for s in specs if _kit_args(*s)})
    if not specs:
        return {}
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*.ext"):
        f.unlink()
    L = []
    for i, (model, w, l) in enumerate(specs):
        L += [f"load dev{i}", "box 0 0 0 0", f"magic::gencell sky130::{model} d{i} {_kit_args(model, w, l)}",
              "select top cell", f"flatten devflat{i}", f"load devflat{i}", EXTRACT]
    magic.run("\n".join(L), wd, "devices")
    out = {}
    for i, spec in enumerate(specs):
        f = wd / f"devflat{i}.ext"
        if not f.is_file():
            raise RuntimeError(f"Magic extracted no {f}; see {wd / 'devices.out'}")
        text = f.read_text()
        devs = [d for d in _devices(text) if d[0] == spec[0]]
        if len(devs) != 1:
            raise RuntimeError(f"{f}: expected one {spec[0]}, found {len(devs)}")
        terms, caps = devs[0][3], _couplings(text)
        out[spec] = {(a, b): caps[frozenset((terms[a], terms[b]))] for a in range(len(terms))
                     for b in range(a + 1, len(terms)) if frozenset((terms[a], terms[b])) in caps}
    return out


def remove_device_coupling(ext: Path, wd: Path) -> dict:
    """Take each kit device's own terminal coupling (device_self_coupling) off the cell's .ext, once
    per instance; returns {(net, net): aF taken off}."""
    text = ext.read_text()
    devs = _devices(text)
    own = device_self_coupling([(m, w, l) for m, w, l, _ in devs], wd)
    take = {}
    for m, w, l, terms in devs:
        for (a, b), c in own.get((m, w, l), {}).items():
            if terms[a] != terms[b]:
                k = frozenset((terms[a], terms[b]))
                take[k] = take.get(k, 0.0) + c

    def sub(mo):
        k = frozenset((mo.group(1), mo.group(2)))
        if k not in take:
            return mo.group(0)
        v = max(float(mo.group(3)) - take[k], 0.0)
        return f'cap "{mo.group(1)}" "{mo.group(2)}" {v:.6g}'
    ext.write_text(_CAP.sub(sub, text))
    return {tuple(sorted(k)): v for k, v in take.items()}


EXTRACT = f"""extract no all
extract do resistance
extract do capacitance
extract do coupling
extract halo {HALO_UNITS}
extract all"""


def _flat(gds, cell, hier="", flat=""):
    """Read the GDS, flatten the cell under its own name (wiring and coupling across the device
    cells' edges). hier, flat: Tcl run on the cell before and after flattening (kuwen_tile: its
    logic macro taken out before, the logic's nets made ports after)."""
    return f"""gds read {Path(gds).resolve()}
load {cell}
{hier}
cellname rename {cell} {cell}_hier
select top cell
flatten {cell}
load {cell}
{flat}
select top cell"""


def extract_c(gds: Path, cell: str, wd: Path) -> Path:
    """The extraction of run() up to the edited .ext (coupling on, one-unit halo, the devices' own
    coupling taken off), without extresist: the capacitances the cross-check reads
    (kuwen/layout/kpex.py) are the netlist's."""
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*.ext"):
        f.unlink()
    magic.run(_flat(gds, cell) + "\n" + EXTRACT, wd, "extract_c")
    ext = wd / f"{cell}.ext"
    if not ext.is_file():
        raise RuntimeError(f"Magic wrote no {ext}; see {wd / 'extract_c.out'}")
    remove_device_coupling(ext, wd / "devices")
    return ext


def run(gds: Path, cell: str, pins: list, tag=None, ignore=SUPPLIES, hier="", flat="") -> dict:
    wd = PEX / (tag or cell) / "work"
    wd.mkdir(parents=True, exist_ok=True)
    for f in list(wd.glob("*.ext")) + list(wd.glob("*.sim")) + list(wd.glob("*.nodes")):
        f.unlink()
    out = PEX / f"{tag or cell}.rcx.spice"
    # two sessions: extract; take the devices' own coupling off the .ext; then extresist and
    # ext2spice read the edited .ext
    magic.run(_flat(gds, cell, hier, flat) + "\n" + EXTRACT, wd, "pex_extract", timeout=3600)
    ext = wd / f"{cell}.ext"
    if not ext.is_file():
        raise RuntimeError(f"Magic wrote no {ext}; see {wd / 'pex_extract.out'}")
    taken = remove_device_coupling(ext, wd / "devices")
    magic.run(_flat(gds, cell, hier, flat) + f"""
ext2sim labels on
ext2sim
extresist tolerance 10
{"".join(f"extresist ignore {n}" + chr(10) for n in ignore)}extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out.resolve()}
""", wd, "pex", clean=False, timeout=3600)
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}; see {wd / 'pex.out'}")
    text = _merge_below(_restore_caps(out.read_text(), ext), MERGE_BELOW)
    out.write_text(text)
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    got = m.group(1).split() if m else []
    if pins is not None and got != list(pins):
        raise RuntimeError(f"{out}: subcircuit {cell} has pins {got}, the schematic {list(pins)}")
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    return {"cell": cell, "netlist": out, "resistors": n_r, "capacitors": n_c,
            "device_coupling_removed_fF": round(sum(taken.values()) / 1000, 3)}
