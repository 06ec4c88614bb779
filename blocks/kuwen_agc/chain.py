"""The transistor chain that kuwen_agc is co-simulated with, as one netlist (the block's DUT):

  kuwen_agc_stages  VDD VSS VIN OUT1 OUT2 G1_<W-1>..G1_0 G2_<W-1>..G2_0
      two kuwen_pga in cascade, each into a 20 pF cap_mim_m3_1 hold capacitor (the load its spec
      is signed off with), codes from the logic.
  kuwen_agc_chain   VDD VSS VIN OUT2 DET REF G1.. G2.. CLK RST SLICE HI LO
      the stages, kuwen_envdet on OUT2 (reset by the logic), three kuwen_comp clocked by the logic
      (data slicer OUT2 against the mid-level tap VTM, level comparators DET against the window
      references VTH, VTL of kuwen_compref), and the bias of the detector and the references from a kuwen_ptat copy.
      Written only when every one of those blocks is found (the registry, or KUWEN_BLOCKS).

No ideal element is in either subcircuit; every device is the kit's or a block's. The netlist
includes each block's netlist (schematic, or the extracted build/pex/<cell>.rcx.spice for view rcx)
and names the RTL the co-simulation builds (cosim.rtl_marker).

  python -m blocks.kuwen_agc.chain --tile [--logic rtl|routed]   (view tile_rcx: the extracted tile)
  python -m blocks.kuwen_agc.chain [--rcx] [--pga FILE] [--envdet FILE] [--comp FILE] [--out FILE]
"""
import argparse
import re
import sys
from pathlib import Path

from kuwen import BUILD, block as registry, spec
from kuwen.bench import CL_SIDE, CL_UNITS, VCM, mim_units

from . import cosim

NET = BUILD / "netlist" / "kuwen_agc_chain.spice"
PEX = BUILD / "pex"
ANALOG = ("kuwen_pga", "kuwen_envdet", "kuwen_comp")          # blocks whose netlists the chain includes
CELLS = ("kuwen_pga", "kuwen_envdet", "kuwen_comp", "kuwen_compref")   # subcircuits it instantiates
                                                                     # (kuwen_compref: in kuwen_comp's netlist)


def subckt_pins(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        return None
    return [p for p in m.group(1).split() if p != "+"]


def code_width(pga_text):
    pins = subckt_pins(pga_text, "kuwen_pga")
    if not pins:
        raise spec.SpecError("no kuwen_pga subcircuit in the gain stage's netlist")
    return sum(1 for p in pins if re.fullmatch(r"G\d+", p, re.I))


def sources(view="schematic", overrides=None):
    """{block: netlist path} for the analog blocks found; extracted netlists for view rcx."""
    out = {}
    have = set(registry.names())
    for b in ANALOG:
        if overrides and overrides.get(b):
            out[b] = Path(overrides[b])
        elif view.startswith("rcx"):
            p = PEX / f"{b}.rcx.spice"
            if p.is_file():
                out[b] = p
        elif b in have:
            out[b] = Path(registry.get(b).netlist())
    if view.startswith("rcx"):
        # cells the extracted netlists instantiate but do not hold: the flattened gain stage holds
        # its own PTAT, not the chain's copy; kuwen_comp's extraction holds the comparator alone,
        # the reference string is its own cell
        for cell in ("kuwen_ptat", "kuwen_compref"):
            p = PEX / f"{cell}.rcx.spice"
            if cell not in out and p.is_file():
                out[cell] = p
    return out


def stages(code_w):
    g1 = [f"G1_{k}" for k in reversed(range(code_w))]
    g2 = [f"G2_{k}" for k in reversed(range(code_w))]
    bits1 = " ".join(f"G1_{k}" for k in range(code_w))      # kuwen_pga: G0 first
    bits2 = " ".join(f"G2_{k}" for k in range(code_w))
    L = [f".subckt kuwen_agc_stages VDD VSS VIN OUT1 OUT2 {' '.join(g1)} {' '.join(g2)}",
         f"xs1 VDD VSS VIN OUT1 {bits1} kuwen_pga",
         f"xs2 VDD VSS OUT1 OUT2 {bits2} kuwen_pga"]
    # each stage into the 20 pF hold capacitor of its spec, bottom plates on VSS
    L += mim_units("ch1", "OUT1", "VSS", CL_UNITS, CL_SIDE)
    L += mim_units("ch2", "OUT2", "VSS", CL_UNITS, CL_SIDE)
    L.append(".ends kuwen_agc_stages")
    return L


def write(path=NET, view="schematic", overrides=None, rtl=cosim.RTL) -> Path:
    src = sources(view, overrides)
    if "kuwen_pga" not in src:
        raise spec.SpecError(f"no kuwen_pga netlist for view {view}")
    pga = src["kuwen_pga"].read_text()
    w = code_width(pga)
    L = [f"* kuwen_agc co-simulation chain ({view}); gain stage of {w} bank bits",
         cosim.rtl_marker(rtl), f"* kuwen_agc code width: {w}"]
    defined, texts = set(), {}
    for b, p in src.items():
        text = p.read_text()
        texts[b] = text
        names = {n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
        if names and names <= defined:
            continue
        L.append(f"* {b}: {p}")
        L.append(f".include {p.resolve()}")
        defined |= names
    L += stages(w)
    missing = [c for c in CELLS if c not in defined]
    if missing:
        L.append(f"* kuwen_agc_chain not written: no subcircuit {', '.join(missing)} in the blocks found")
    else:
        L.append(f".include {bias_netlist().resolve()}")
        L += chain_lines(w, texts)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# The chain's bias: a kuwen_ptat copy's IOUT (0.51 uA at 27 C) into an nfet diode, a 3:16 nfet mirror,
# and a pfet diode whose copies source 96 nA into the detector's IBIAS (its contract: 0.1 uA from a
# PTAT copy), 48 nA into the reference string's IREF and 96 nA, the string current, into its VTH
# (kuwen_comp params.yaml and its benches: IREF a tenth of the PTAT core's current, the string current
# a fifth, both PTAT copies). IVCM's 0.55 uA into a second diode.
# Every mirror is drawn from equal unit devices (m), so its ratio is a count: with the first version's
# unequal widths (an nfet diode W 5 against a W 1 copy, a pfet W 1.6 diode against a W 0.8 copy) the
# narrow devices' threshold shift took the string current to 75 nA instead of 102 (thresholds 2.9 dB
# low) and the sink and string currents of kuwen_compref apart by 27 nA, which its buffer's finite
# gain turned into a 36 mV offset of the string's foot. 3:16, not 1:5: IOUT is 1.06 times the core's
# current that kuwen_comp's bench copies (0.512 against 0.483 uA at tt 27 C), so 3/16 of IOUT is the
# bench's fifth of the core: thresholds REF + 0.416 / 0.589 V in the chain at tt 27 C.
BIAS_DEVICES = {
    "MND": {"model": "nfet_01v8", "w": 1.0, "l": 8.0, "m": 16},   # IOUT's diode, 16 units
    "MNM": {"model": "nfet_01v8", "w": 1.0, "l": 8.0, "m": 3},    # 3:16 copy, 96 nA
    "MPD": {"model": "pfet_01v8", "w": 0.8, "l": 8.0, "m": 2},    # pfet diode of the 96 nA, 2 units
    "MPE": {"model": "pfet_01v8", "w": 0.8, "l": 8.0, "m": 2},    # 96 nA into kuwen_envdet IBIAS (0.1 uA PTAT)
    "MPR": {"model": "pfet_01v8", "w": 0.8, "l": 8.0},            # 48 nA into kuwen_compref IREF
    "MPS": {"model": "pfet_01v8", "w": 0.8, "l": 8.0, "m": 2},    # 96 nA, the string current, into VTH
    "MNV": {"model": "nfet_01v8", "w": 5.0, "l": 8.0},            # IVCM's diode (keeps that copy saturated)
}
BIAS_NET = BUILD / "netlist" / "kuwen_agc_bias.spice"


def bias_netlist(path=BIAS_NET) -> Path:
    from kuwen.hdl import ModuleBuilder, check_kit_only, netlist
    b = ModuleBuilder("kuwen_agc_bias", ("VDD", "VSS", "IIN", "IVIN", "IDET", "IREF", "ISTR"))
    d = BIAS_DEVICES
    b.mos("MND", d["MND"], "IIN", "IIN", "VSS", "VSS")
    b.mos("MNM", d["MNM"], "pb", "IIN", "VSS", "VSS")
    b.mos("MPD", d["MPD"], "pb", "pb", "VDD", "VDD")
    b.mos("MPE", d["MPE"], "IDET", "pb", "VDD", "VDD")
    b.mos("MPR", d["MPR"], "IREF", "pb", "VDD", "VDD")
    b.mos("MPS", d["MPS"], "ISTR", "pb", "VDD", "VDD")
    b.mos("MNV", d["MNV"], "IVIN", "IVIN", "VSS", "VSS")
    check_kit_only(netlist(b.m, path), path)
    return path


def _inst(name, pins, conn, cell):
    """An instance connected by pin name (the order is the block's netlist's)."""
    missing = [p for p in pins if p.upper() not in conn]
    if missing:
        raise spec.SpecError(f"{cell}: no connection for pins {missing} in the chain")
    return f"{name} " + " ".join(conn[p.upper()] for p in pins) + f" {cell}"


def chain_lines(code_w, texts):
    """kuwen_agc_chain: the stages, the detector on OUT2, the reference string, the three
    comparators and the bias; blocks connected by their pins' names."""
    alltext = "\n".join(texts.values())
    pins = {c: subckt_pins(alltext, c) for c in ("kuwen_envdet", "kuwen_comp", "kuwen_compref")}
    for c, p in pins.items():
        if not p:
            raise spec.SpecError(f"no subcircuit {c} in its netlist")
    g1 = [f"G1_{k}" for k in reversed(range(code_w))]
    g2 = [f"G2_{k}" for k in reversed(range(code_w))]
    L = [f".subckt kuwen_agc_chain VDD VSS VIN OUT2 DET REF {' '.join(g1)} {' '.join(g2)} CLK RST SLICE HI LO",
         f"xst VDD VSS VIN OUT1 OUT2 {' '.join(g1)} {' '.join(g2)} kuwen_agc_stages",
         "xptat VDD VSS iout ivcm kuwen_ptat",
         "xbias VDD VSS iout ivcm ibias_det ibias_ref vth kuwen_agc_bias",
         _inst("xdet", pins["kuwen_envdet"], dict(VDD="VDD", VSS="VSS", VIN="OUT2", IBIAS="ibias_det",
                                                 RST="RST", OUT="DET", REF="REF"), "kuwen_envdet"),
         _inst("xref", pins["kuwen_compref"], dict(VDD="VDD", VSS="VSS", IREF="ibias_ref", REF="REF",
                                                  VTH="vth", VTM="vtm", VTL="vtl"), "kuwen_compref"),
         # data slicer: the second stage's output against the string's mid-level tap VTM (the
         # comparator block's tile plan). Not REF: in a burst after silence the zeros sit at the
         # stage's baseline, which is REF (the mean over seconds), so a slicer at REF has no margin
         # for them (a co-simulation with the first detector found them 8 mV below REF).
         _inst("xsl", pins["kuwen_comp"], dict(VDD="VDD", VSS="VSS", CLK="CLK", INP="OUT2", INN="vtm",
                                              OUT="SLICE"), "kuwen_comp"),
         # level comparators: HI = 1 above the upper reference; LO = 1 below the lower one (inputs
         # swapped, so the logic reads 1 for "under")
         _inst("xhi", pins["kuwen_comp"], dict(VDD="VDD", VSS="VSS", CLK="CLK", INP="DET", INN="vth",
                                              OUT="HI"), "kuwen_comp"),
         _inst("xlo", pins["kuwen_comp"], dict(VDD="VDD", VSS="VSS", CLK="CLK", INP="vtl", INN="DET",
                                              OUT="LO"), "kuwen_comp"),
         ".ends kuwen_agc_chain"]
    return L


def block_netlist(netlist, blk) -> Path:
    m = re.search(rf"^\* {blk}: (\S+)", Path(netlist).read_text(), re.M)
    if not m:
        raise spec.SpecError(f"{netlist} includes no {blk}")
    return Path(m.group(1))


def pga_nodesets(netlist, instances, vout=None):
    """First guesses of the gain stages' high-impedance nodes (the stage's own benches' GUESS: its
    summing node, filtered VCM and pseudo-resistor taps have DC paths only through pseudo-resistors,
    and from an all-zero guess the solver finds a latched state with OUT at VDD)."""
    from blocks.kuwen_pga import benches as pga
    if tile_of(netlist):
        nm = {k: k.replace("ptat/", "Xkuwen_ptat.").lower() for k in pga.GUESS}
        instances = [stage_path(netlist, x) for x in instances]
    else:
        nm = pga.names_of(block_netlist(netlist, "kuwen_pga"))["nodes"]
    vals = []
    for x in instances:
        vals += [f"v({x}.{nm[k]})={v}" for k, v in pga.GUESS.items()]
    vals += [f"v({n})={VCM}" for n in (vout or [])]
    return [".nodeset " + " ".join(vals)]


def code_width_of(netlist) -> int:
    m = re.search(r"^\* kuwen_agc code width: (\d+)", Path(netlist).read_text(), re.M)
    if not m:
        raise spec.SpecError(f"{netlist} is not a kuwen_agc chain netlist")
    return int(m.group(1))


def has_chain(netlist) -> bool:
    text = Path(netlist).read_text()
    if tile_of(netlist):
        text = Path(re.search(r"^\.include (\S+)", text, re.M).group(1)).read_text()
    return re.search(r"^\.subckt kuwen_agc_chain ", text, re.M) is not None


# ---- the extracted receiver tile as the chain (view tile_rcx) ------------------------------------
# blocks/kuwen_tile/layout.py pex_analog extracts the tile's analog part flat with R, C and coupling
# and wraps it as kuwen_agc_chain (the chain's pins, in order) over one instance xtile of the tile;
# the stages' nodes keep their layout labels under their instance names (xs1.vcmb, xs1.sum,
# xs1.Xkuwen_ptat.e2, ...). The chain netlist of this view includes that file and says so.
TILE_PEX = PEX / "kuwen_agc_chain_tile.rcx.spice"
TILE_NET = BUILD / "netlist" / "kuwen_agc_chain_tile.spice"
TILE_MARK = "* kuwen_agc tile: "


def tile_of(netlist):
    """The flat tile's instance inside kuwen_agc_chain, when the netlist is the extracted tile."""
    for line in Path(netlist).read_text().splitlines():
        if line.startswith(TILE_MARK):
            return line.split(": ", 1)[1].strip()
    return None


def stage_path(netlist, inst):
    """A gain stage's path in the chain (xdut.xst.xs1) as the netlist holds it: in the flat tile,
    its nodes are xs1.<label> inside the tile's instance (xdut.xtile.xs1)."""
    t = tile_of(netlist)
    return inst.replace(".xst.", f".{t}.") if t else inst


def case_safe(pex, pins, out) -> Path:
    """A copy of the extracted tile in which no net differs from a chain pin by case alone. ngspice
    reads names case-insensitively: the tile's logic pin `clk` (the macro's clock, wired to nothing
    once the macro is out) and the chain's comparator clock `CLK` were one node inside the tile's
    subcircuit, bound to the floating one, so the comparators never clocked (first tile runs: the
    slicer and level comparators stuck, the AGC at the top gain). Such nets become logic_<name>."""
    text = Path(pex).read_text()
    head = re.search(r"^\.subckt kuwen_tile (.*?)\n(?!\+)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    low = {p.lower(): p for p in pins}
    clash = [n for n in head if n.lower() in low and n != low[n.lower()]]
    for n in clash:
        text = re.sub(rf"(?<=\s){re.escape(n)}(?=[\s.])", f"logic_{n}", text)
    Path(out).write_text(text)
    return Path(out)


def write_tile(path=TILE_NET, logic="routed", pex=TILE_PEX, rtl=cosim.RTL) -> Path:
    pex = Path(pex)
    if not pex.is_file():
        raise spec.SpecError(f"{pex} missing: run `make -C blocks/kuwen_tile pex` first")
    pins = subckt_pins(pex.read_text(), "kuwen_agc_chain")
    if not pins:
        raise spec.SpecError(f"no subcircuit kuwen_agc_chain in {pex}")
    w = sum(1 for p in pins if re.fullmatch(r"G1_\d+", p))
    pex = case_safe(pex, pins, Path(path).with_name(Path(path).stem + ".pex.spice"))
    L = [f"* kuwen_agc co-simulation chain (tile_rcx): the receiver tile's analog part, extracted; {logic} logic",
         cosim.rtl_marker(rtl), f"* kuwen_agc code width: {w}", f"{cosim.LOGIC_MARK}{logic}",
         f"{TILE_MARK}xtile", f".include {pex.resolve()}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--rcx", action="store_true")
    ap.add_argument("--tile", action="store_true", help="the extracted receiver tile (view tile_rcx): "
                    "includes build/pex/kuwen_agc_chain_tile.rcx.spice (make -C blocks/kuwen_tile pex)")
    ap.add_argument("--logic", default=None, choices=("rtl", "routed"),
                    help="the logic in d_cosim: the RTL through Verilator, or the tile's routed netlist "
                    "through Icarus (default: routed for --tile, rtl otherwise)")
    ap.add_argument("--out", default=None)
    for b in ANALOG:
        ap.add_argument(f"--{b.split('_', 1)[1]}", default=None, help=f"{b}'s netlist (default: the registry's)")
    a = ap.parse_args(argv)
    view = "rcx" if a.rcx else "schematic"
    over = {b: getattr(a, b.split("_", 1)[1]) for b in ANALOG}
    out = a.out or (NET.with_name("kuwen_agc_chain_rcx.spice") if a.rcx else NET)
    try:
        if a.tile:
            print(write_tile(a.out or TILE_NET, a.logic or "routed"))
            return 0
        if a.logic == "routed":
            raise spec.SpecError("--logic routed is written for --tile (the macro is the tile's)")
        print(write(out, view, over))
    except spec.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
