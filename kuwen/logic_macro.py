"""The receiver tile's logic as a hard macro, from the same Verilog as the co-simulation.

kuwen_agc (CODE_W = 6, the chain's bank width) is synthesized by Yosys reading the design with its
built-in `read_slang` (OpenROAD-flow-scripts' slang frontend, SYNTH_HDL_FRONTEND = slang), then
placed and routed by OpenROAD through OpenROAD-flow-scripts at $FLOW_HOME (platform sky130hd) on
the kit's own sky130_fd_sc_hd views under $PDK_ROOT (Liberty, LEF, technology LEF, GDS). The
design's configuration is blocks/kuwen_agc/pnr/ (config.mk, constraint.sdc at 32 kHz, pins.tcl,
pdn.tcl with the digital supplies DVDD/DVSS); the flow runs in build/pnr/kuwen_agc, never in
$FLOW_HOME. The macro is then signed off:

  cosim the routed netlist inside ngspice's d_cosim (Icarus, `cosim_model()`) against the RTL's
       Verilator library on the same digital bench: every output agrees
  gls  the logic's own testbench (blocks/kuwen_agc/tb/tb_kuwen_agc.sv) on the routed netlist with
       the kit's cell models (Verilator), every check as in RTL, PASS line and exit code required
  drc  Magic drc(full) and the kit's KLayout deck (sky130A_mr.drc, feol and beol) on the GDS
  lvs  Magic extraction of the GDS against the routed, powered netlist in netgen, with the kit's
       cell SPICE and setup file; a copy of the netlist with one cell removed must NOT match
  latches: no latch or clock-gate cell in the routed netlist

The hand-over views land at stable paths (paths()): build/logic/kuwen_agc/kuwen_agc.{gds,lef,
pwr.v,v,lib} and macro.json (size, pins, figures). The tile calls `macro()` for them.

  python -m kuwen.logic_macro [pnr] [gls] [cosim] [drc] [lvs] [report]   (no argument: all of them)
  python -m kuwen.logic_macro macro     the views for the tile, built unless current; paths and size
  python -m kuwen.logic_macro view      copy the abstract to views/lef/kuwen_agc.lef (committed)
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kuwen import BUILD, REPORTS, ROOT, pdk, write_atomic

DESIGN = "kuwen_agc"
BLOCK_DIR = ROOT / "blocks" / DESIGN
PNR_DIR = BLOCK_DIR / "pnr"
TB = BLOCK_DIR / "tb" / "tb_kuwen_agc.sv"
CODE_W = 6                                   # the chain's bank width (VERILOG_TOP_PARAMS)
WORK = BUILD / "pnr" / DESIGN                # ORFS WORK_HOME
RESULTS = WORK / "results" / "sky130hd" / DESIGN / "base"
LOGS = WORK / "logs" / "sky130hd" / DESIGN / "base"
OUT = BUILD / "logic" / DESIGN               # the hand-over views, stable paths
VIEW_LEF = ROOT / "views" / "lef" / f"{DESIGN}.lef"   # the committed abstract (`... view` writes it)
CLK_HZ = 32e3
SUPPLIES = ("DVDD", "DVSS")


def kit_cells() -> Path:
    return pdk.pdk_root() / "libs.ref" / "sky130_fd_sc_hd"


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow/ folder")
    return Path(fh)


def paths() -> dict:
    """The macro's views, where `pnr()` leaves them (they exist once it has run)."""
    return {"gds": OUT / f"{DESIGN}.gds", "lef": OUT / f"{DESIGN}.lef", "netlist_powered": OUT / f"{DESIGN}.pwr.v",
            "netlist": OUT / f"{DESIGN}.v", "lib": OUT / f"{DESIGN}_typ.lib", "def": OUT / f"{DESIGN}.def",
            "netlist_spice": OUT / f"{DESIGN}.spice", "json": OUT / "macro.json"}


def _run(cmd, cwd, log: Path, timeout=3600, env=None):
    t = time.time()
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(p.stdout + p.stderr)
    return p.returncode, p.stdout + p.stderr, time.time() - t


# ---- place and route --------------------------------------------------------------------------

def inputs_digest() -> str:
    """What the macro is made from: the RTL, the flow's configuration, the kit's cell views used,
    the flow's location. Equal digests give the same macro (the flow is deterministic: the
    committed abstract is compared with each run's)."""
    h = hashlib.sha256()
    k = kit_cells()
    files = sorted((BLOCK_DIR / "rtl").glob("*.v*")) + sorted(PNR_DIR.glob("*")) + [
        k / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", k / "lef" / "sky130_fd_sc_hd.lef",
        k / "techlef" / "sky130_fd_sc_hd__nom.tlef", k / "gds" / "sky130_fd_sc_hd.gds"]
    for f in files:
        h.update(f.name.encode() + b"\0" + f.read_bytes())
    h.update(str(flow_home()).encode())
    return h.hexdigest()


def pnr(jobs: int | None = None, reuse: bool = False) -> dict:
    """Synthesis, floor plan, placement, clock tree, routing, abstract: ORFS from a clean work
    folder; then the powered netlist (Verilog and SPICE) and the stable copies. Returns the
    figures (macro.json). reuse: keep the views on disk when they were made from the same inputs."""
    digest = inputs_digest()
    stamp = OUT / "inputs.sha256"
    if reuse and stamp.is_file() and stamp.read_text() == digest and all(
            v.is_file() for v in paths().values()):
        return json.loads(paths()["json"].read_text())
    jobs = jobs or int(os.environ.get("KUWEN_JOBS", "2"))
    stamp.unlink(missing_ok=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    k = kit_cells()
    env = dict(os.environ, TMPDIR="/tmp")     # yosys-abc hangs on a long TMPDIR (machine notes)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={PNR_DIR / 'config.mk'}",
           f"WORK_HOME={WORK}", f"NUM_CORES={jobs}",
           # the kit's views where they lie, instead of the platform's copies
           f"LIB_FILES={k / 'lib' / 'sky130_fd_sc_hd__tt_025C_1v80.lib'}",
           f"SC_LEF={k / 'lef' / 'sky130_fd_sc_hd.lef'}",
           f"TECH_LEF={k / 'techlef' / 'sky130_fd_sc_hd__nom.tlef'}",
           f"GDS_FILES={k / 'gds' / 'sky130_fd_sc_hd.gds'}",
           "finish", "generate_abstract"]
    rc, out, secs = _run(cmd, WORK, WORK / "flow.log", env=env)
    if rc != 0 or not (RESULTS / "6_final.gds").is_file():
        raise RuntimeError(f"ORFS failed (exit {rc}); see {WORK / 'flow.log'}\n{out[-3000:]}")
    OUT.mkdir(parents=True, exist_ok=True)
    p = paths()
    # the powered netlist, every instance (decaps too: netgen compares them; fill and tap cells it
    # ignores by the kit's setup), supplies DVDD/DVSS as ports
    tcl = OUT / "write_powered.tcl"
    tcl.write_text(f"read_db {RESULTS / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {p['netlist_powered']}\n")
    rc2, out2, _ = _run(["openroad", "-exit", "-no_init", str(tcl)], OUT, OUT / "write_powered.log")
    if rc2 != 0 or not p["netlist_powered"].is_file():
        raise RuntimeError(f"openroad wrote no powered netlist; see {OUT / 'write_powered.log'}")
    for src, key in (("6_final.gds", "gds"), (f"{DESIGN}.lef", "lef"), ("6_final.v", "netlist"),
                     (f"{DESIGN}_typ.lib", "lib"), ("6_final.def", "def")):
        shutil.copyfile(RESULTS / src, p[key])
    fig = figures()
    fig["flow_seconds"] = round(secs, 1)
    fig["stage_seconds"] = stage_seconds()
    write_atomic(p["json"], json.dumps(fig, indent=1))
    spice_netlist()
    write_atomic(stamp, digest)
    return fig


def stage_seconds() -> dict:
    """Wall time of each ORFS step, from its metrics log."""
    secs = {}
    for log in sorted(LOGS.glob("*.log")):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", log.read_text())
        if m:
            secs[log.stem] = round(int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3)), 1)
    return secs


def read_lef(lef: Path) -> dict:
    """Size and pins of the macro's abstract: {"size": (w, h) um, "pins": {name: {"direction",
    "use", "rects": [(layer, x0, y0, x1, y1)]}}}."""
    text = lef.read_text()
    size = tuple(float(v) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    pins = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        body = m.group(2)
        rects, layer = [], None
        for line in body.splitlines():
            lm = re.match(r"\s*LAYER (\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT\s+([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
            if rm:
                rects.append((layer, *(float(v) for v in rm.groups())))
        d = re.search(r"DIRECTION (\S+)", body)
        u = re.search(r"USE (\S+)", body)
        pins[m.group(1)] = {"direction": d.group(1) if d else "", "use": u.group(1) if u else "SIGNAL",
                            "rects": rects}
    return {"size": size, "pins": pins}


def _edge(rects, size) -> str:
    w, h = size
    _, x0, y0, x1, y1 = rects[0]
    return ("north" if y1 >= h - 1e-3 else "south" if y0 <= 1e-3 else
            "east" if x1 >= w - 1e-3 else "west" if x0 <= 1e-3 else "inside")


def figures() -> dict:
    """The macro's figures from the flow's own records: size, cells, area, utilisation, slack."""
    m = json.loads((LOGS / "6_report.json").read_text())
    lef = read_lef(RESULTS / f"{DESIGN}.lef")
    cls = {k.split("class:")[1]: v for k, v in m.items() if k.startswith("finish__design__instance__count__class:")}
    logic_cells = sum(v for c, v in cls.items() if c not in ("fill_cell", "tap_cell", "endcap_cell"))
    pins = {}
    for n, p in lef["pins"].items():
        if p["use"] in ("POWER", "GROUND"):
            continue
        layer, x0, y0, x1, y1 = p["rects"][0]
        pins[n] = {"direction": p["direction"], "layer": layer, "edge": _edge(p["rects"], lef["size"]),
                   "rect": [x0, y0, x1, y1]}
    supplies = {n: {"use": p["use"], "layer": p["rects"][0][0],
                    "stripes": sorted({(r[1], r[3]) for r in p["rects"]})}
                for n, p in lef["pins"].items() if p["use"] in ("POWER", "GROUND")}
    return {
        "design": DESIGN, "code_w": CODE_W, "clock_hz": CLK_HZ,
        "size_um": list(lef["size"]), "die_area_um2": m["finish__design__die__area"],
        "core_area_um2": m["finish__design__core__area"],
        "cell_area_um2": m["finish__design__instance__area__stdcell"],     # fill excluded, taps in
        "cells_logic": logic_cells, "cells_all": m["finish__design__instance__count__stdcell"],
        "cells_by_class": cls, "flops": cls.get("sequential_cell", 0),
        "utilisation": m["finish__design__instance__utilization"],
        "setup_ws_ns": m["finish__timing__setup__ws"], "hold_ws_ns": m["finish__timing__hold__ws"],
        "setup_tns_ns": m["finish__timing__setup__tns"], "hold_tns_ns": m["finish__timing__hold__tns"],
        "power_w_flow_estimate": m.get("finish__power__total"),
        "pins": pins, "supplies": supplies,
    }


def macro(build: bool = False) -> dict:
    """What the tile needs to place the macro: the views' paths, its size and pins. build: run
    the flow first unless the views on disk come from the same inputs (pnr(reuse=True))."""
    if build:
        pnr(reuse=True)
    p = paths()
    if not p["json"].is_file():
        raise RuntimeError("no macro yet: run `make logic-layout` (or python -m kuwen.logic_macro pnr)")
    d = json.loads(p["json"].read_text())
    d["paths"] = {k: str(v) for k, v in p.items()}
    return d


def _cell_pins() -> dict:
    """Pin order of every kit cell, from its SPICE subcircuit."""
    text = (kit_cells() / "spice" / "sky130_fd_sc_hd.spice").read_text()
    pins = {}
    for m in re.finditer(r"^\.subckt (\S+)((?:[ \t]+\S+)*(?:\n\+(?:[ \t]+\S+)*)*)", text, re.M | re.I):
        pins[m.group(1)] = m.group(2).replace("\n+", " ").split()
    return pins


def _net(name: str) -> str:
    return name.strip().lstrip("\\")


def spice_netlist(verilog: Path | None = None, out: Path | None = None) -> Path:
    """The powered netlist as a SPICE subcircuit over the kit's cells (pin order from the kit's
    cell SPICE), for a tile netlist written in SPICE: `.subckt kuwen_agc <ports>`, one X line per
    instance, fill and tap cells included (netgen's setup ignores them)."""
    verilog = verilog or paths()["netlist_powered"]
    out = out or OUT / f"{DESIGN}.spice"
    text = verilog.read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        raise RuntimeError("the powered netlist has assign statements: not written as SPICE")
    head = re.search(r"module\s+%s\s*\((.*?)\);" % DESIGN, text, re.S)
    widths = {}
    for m in re.finditer(r"^\s*(?:input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", text, re.M):
        widths[m.group(3)] = (int(m.group(1)), int(m.group(2))) if m.group(1) else None
    ports = []
    for name in [p.strip() for p in head.group(1).split(",")]:
        w = widths.get(name)
        ports += [name] if w is None else [f"{name}[{i}]" for i in range(min(w), max(w) + 1)]
    cells = _cell_pins()
    lines = [f"* {DESIGN}: routed, powered netlist of the macro over the kit's sky130_fd_sc_hd cells",
             f"* written by kuwen/logic_macro.py from {verilog.name}",
             f".subckt {DESIGN} " + " ".join(ports)]
    body = text[head.end():]
    n_open = 0
    for m in re.finditer(r"^\s*(sky130_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.M | re.S):
        cell, inst, conns = m.group(1), _net(m.group(2)), m.group(3)
        pins = dict((pm.group(1), _net(pm.group(2))) for pm in re.finditer(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]*)\s*\)", conns))
        nets = []
        for pin in cells[cell]:
            net = pins.get(pin, "")
            if not net:
                n_open += 1
                net = f"_open_{n_open}_"
            nets.append(net)
        lines.append(f"X{inst} " + " ".join(nets) + f" {cell}")
    lines.append(f".ends {DESIGN}")
    return write_atomic(out, "\n".join(lines) + "\n")


# ---- synthesis checks -------------------------------------------------------------------------

LATCH = re.compile(r"\bsky130_fd_sc_hd__(dl\w+|sdl\w+|dlclkp\w*|einv\w*|ebuf\w*)\s")


def synth_checks() -> dict:
    """The synthesis read the design with read_slang; the routed netlist holds no latch, clock
    gate or tristate cell, and at least the design's flops."""
    ylog = (LOGS / "1_1_yosys_canonicalize.log").read_text()
    net = paths()["netlist"].read_text()
    latches = sorted(set(LATCH.findall(net)))
    flops = len(re.findall(r"\bsky130_fd_sc_hd__df\w+\s", net))
    # yosys's own summary names the frontends that ran: read_slang, and no read_verilog
    slang = bool(re.search(r"\d+x read_slang\b", ylog)) and "read_verilog" not in ylog
    return {"read_slang": slang, "latches": latches, "flops": flops,
            "ok": slang and not latches and flops > 0}


# ---- gate-level simulation --------------------------------------------------------------------

def _q_nets(netlist: str, reg: str, width: int) -> list:
    """The nets that the flops of `reg` drive (their Q pins), bit 0 first: the routed netlist
    buffers every output port, so the state sits on these nets, not on the port."""
    nets = []
    for i in range(width):
        inst = re.search(rf"\\{re.escape(reg)}\[{i}\]\$_DFF\S*\s+\((.*?)\);", netlist, re.S)
        q = re.search(r"\.Q\(\s*(\S+?)\s*\)", inst.group(1)) if inst else None
        if not q:
            raise RuntimeError(f"no flop for {reg}[{i}] in the netlist")
        nets.append(q.group(1))
    return nets


def _ref(net: str) -> str:
    """A net name as a hierarchical reference below dut (escaped names end with a space)."""
    return f"dut.{net} " if net.startswith("\\") else f"dut.{net}"


def gls_testbench(netlist: Path, out: Path) -> Path:
    """The logic's own testbench, for the routed netlist: the same stimuli and checks; only what
    names the RTL's insides, and what orders events the way nonblocking assignments do in RTL,
    changes, each edit found exactly once (a changed testbench fails here rather than silently
    running a different test):
      - the netlist has no parameters: the instance loses #(.CODE_W, .IDX_W) (the netlist is
        CODE_W 6, the testbench is elaborated with CODE_W = 6)
      - the start code is forced on the gain index flops' Q nets (the port is buffered), from a
        static copy of the task's argument (Icarus forces no automatic variable)
      - the verbose trace's dut.hold and dut.last_step (internal registers) print as 0, and
        `verbose` is declared before its first use (Icarus elaborates in order)
      - the testbench's analog model sees comp_clk 2 ns after the cell drives it: in RTL every
        register changes at once (nonblocking), in gates each flop's Q changes 1 ns after the
        clock (UNIT_DELAY) in an arbitrary order within that instant; the model must read the
        gain codes and det_rst after they changed, as the real stages do before the
        comparators' next decision (the logic samples their outputs a half period later)"""
    tb = TB.read_text()
    q = _q_nets(netlist.read_text(), "gain_idx", 5)
    force = "gls_start = start_idx[4:0]; " + " ".join(f"force {_ref(n)}= gls_start[{i}];" for i, n in enumerate(q))
    release = " ".join(f"release {_ref(n)};" for n in q)
    edits = [
        ("kuwen_agc #(.CODE_W(CODE_W), .IDX_W(IDX_W)) dut (", "kuwen_agc dut ("),
        (".comp_clk, .g1", ".comp_clk(comp_clk_cell), .g1"),
        ("    wire comp_clk, det_rst, wake, bit_stb, bit_val;\n",
         "    wire comp_clk, det_rst, wake, bit_stb, bit_val;\n    wire comp_clk_cell;\n"),
        ("    always #CLK_HALF clk = ~clk;\n",
         "    always #CLK_HALF clk = ~clk;\n    assign #2 comp_clk = comp_clk_cell;\n"),
        ("    bit verbose = 0;\n", ""),
        ("    integer fails = 0;\n", "    bit verbose = 0;\n    reg [4:0] gls_start;\n    integer fails = 0;\n"),
        ("force dut.gain_idx = start_idx[IDX_W-1:0];", force),
        ("release dut.gain_idx;", release),
        ("dut.hold, dut.last_step", "2'd0, 4'd0"),
    ]
    for old, new in edits:
        n = tb.count(old)
        if n != 1:
            raise RuntimeError(f"testbench edit for the routed netlist: {old!r} found {n} times, not once")
        tb = tb.replace(old, new)
    scan = tb
    for n in q:
        scan = scan.replace(_ref(n), "")
    left = set(re.findall(r"\bdut\.(\\\S+|\w+)", scan))
    if left:
        raise RuntimeError(f"the testbench still names RTL insides: {sorted(left)}")
    write_atomic(out, "// generated by kuwen/logic_macro.py from blocks/kuwen_agc/tb/tb_kuwen_agc.sv "
                      "for the routed netlist: do not edit\n" + tb)
    return out


def gls(netlist: Path | None = None, tag: str = "gls", plusargs=()) -> dict:
    """Icarus Verilog, the kit's functional cell models (primitives.v, sky130_fd_sc_hd.v; flops
    with a 1 ns clock-to-Q, UNIT_DELAY, gates without delay), the routed netlist and the testbench
    copy; passes on the PASS line, no FAIL line and exit 0. (Verilator's reading of the kit's
    sequential UDPs ignores their delay and let flops race each other: the same netlist failed
    there and passed with the cells' Liberty functions, so Icarus it is.)"""
    netlist = netlist or paths()["netlist"]
    wd = OUT / tag
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    tb = gls_testbench(netlist, wd / "tb_kuwen_agc_gl.sv")
    k = kit_cells() / "verilog"
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-Ptb_kuwen_agc.CODE_W={CODE_W}",
           "-s", "tb_kuwen_agc", "-o", str(wd / "tb.vvp"),
           str(k / "primitives.v"), str(k / "sky130_fd_sc_hd.v"), str(netlist), str(tb)]
    rc, out, t_build = _run(cmd, wd, wd / "build.log")
    if rc != 0:
        return {"ok": False, "tag": tag, "stage": "build", "log": str(wd / "build.log"), "tail": out[-3000:]}
    rc, out, t_run = _run(["vvp", "-n", str(wd / "tb.vvp"), *plusargs], wd, wd / "run.log")
    fails = [l for l in out.splitlines() if l.startswith(("FAIL", "FATAL"))]
    ok = rc == 0 and f"PASS tb_kuwen_agc CODE_W={CODE_W}" in out and not fails
    settle = re.search(r"^settling: worst (\d+) bits", out, re.M)
    return {"ok": ok, "tag": tag, "exit": rc, "fails": fails[:50], "n_fails": len(fails), "log": str(wd / "run.log"),
            "settling_bits": int(settle.group(1)) if settle else None,
            "build_s": round(t_build, 1), "run_s": round(t_run, 1), "tail": out[-1500:]}


def stuck_flop(netlist: str, reg: str, bit: int) -> str:
    """The netlist with the flop of reg[bit] fed back its own Q: stuck at its reset value."""
    inst = re.search(rf"\\{re.escape(reg)}\[{bit}\]\$_DFF\S*\s+\((.*?)\);", netlist, re.S)
    if not inst:
        raise RuntimeError(f"no flop for {reg}[{bit}] in the netlist")
    body = inst.group(1)
    q = re.search(r"\.Q\(\s*(\S+?)\s*\)", body).group(1)
    faulty = re.sub(r"\.D\(\s*\S+?\s*\)", f".D({q})", body, count=1)
    return netlist[:inst.start(1)] + faulty + netlist[inst.end(1):]


# the planted fault the gate-level run must catch: the first stage's bank MSB stuck at its reset
# value 1 (the top gain's code 56); at 200 mVpp the plan needs n1 = 4 or 5, so the second stage's
# output cannot reach the 0.5 Vpp +-2 dB window (one settling case of the testbench, +one_level)
GLS_FAULT = {"reg": "g1", "bit": 5, "plusargs": ("+one_level=40", "+one_start=17", "+one_mode=0")}


def gls_fault() -> dict:
    src = paths()["netlist"]
    wd = OUT / "gls_fault"
    wd.mkdir(parents=True, exist_ok=True)
    faulty = wd.parent / "gls_fault_g1_5_stuck.v"
    faulty.write_text(stuck_flop(src.read_text(), GLS_FAULT["reg"], GLS_FAULT["bit"]))
    good = gls(src, "gls_fault_reference", GLS_FAULT["plusargs"])
    bad = gls(faulty, "gls_fault", GLS_FAULT["plusargs"])
    # the same single case: clean on the routed netlist, FAIL with the fault
    return {"reference_clean": good["n_fails"] == 0 and good["exit"] == 0, "caught": bad["n_fails"] > 0,
            "fault_fails": bad["fails"][:5], "fault": f"{GLS_FAULT['reg']}[{GLS_FAULT['bit']}] stuck at reset"}


# ---- the routed logic in ngspice's d_cosim ----------------------------------------------------

# The RTL's ports in the order the project's d_cosim instance maps them (blocks/kuwen_agc/cosim.py,
# which follows the order vlnggen's Verilator library gives): inputs clk rst_n slice lvl_hi lvl_lo
# wake_thr wake_code, outputs in the RTL's order; each bus most significant bit first.
COSIM_WRAPPER = """`timescale 1ns / 1ps
// generated by kuwen/logic_macro.py: the routed kuwen_agc behind the RTL's d_cosim port order
module kuwen_agc_routed (
    input  wire clk, rst_n, slice, lvl_hi, lvl_lo,
    input  wire [4:0] wake_thr,
    input  wire [15:0] wake_code,
    output wire comp_clk,
    output wire [5:0] g1, g2,
    output wire det_rst, wake,
    output wire [4:0] gain_idx,
    output wire bit_stb, bit_val);
    kuwen_agc dut (.clk(clk), .rst_n(rst_n), .slice(slice), .lvl_hi(lvl_hi), .lvl_lo(lvl_lo),
        .wake_code(wake_code), .wake_thr(wake_thr), .comp_clk(comp_clk), .g1(g1), .g2(g2),
        .det_rst(det_rst), .wake(wake), .gain_idx(gain_idx), .bit_stb(bit_stb), .bit_val(bit_val));
endmodule
"""


def cosim_model(netlist: Path | None = None, name: str = "agc_lib") -> str:
    """The `.model` line that runs the routed netlist inside ngspice's d_cosim through Icarus
    (ivlng; the kit's cell models, flops with their 1 ns clock-to-Q): a drop-in for the RTL
    library's line in blocks/kuwen_agc/cosim.py's digital_bench (same ports, same order).
    Verilator (vlnggen) cannot take the kit's cell models: their flops race (README)."""
    netlist = netlist or paths()["netlist"]
    wd = OUT / "cosim"
    wd.mkdir(parents=True, exist_ok=True)
    wrapper = write_atomic(wd / "kuwen_agc_routed.v", COSIM_WRAPPER)
    vvp = wd / "kuwen_agc_routed.vvp"
    k = kit_cells() / "verilog"
    rc, out, _ = _run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "kuwen_agc_routed",
                       "-o", str(vvp), str(k / "primitives.v"), str(k / "sky130_fd_sc_hd.v"), str(netlist),
                       str(wrapper)], wd, wd / "iverilog.log")
    if rc != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed; see {wd / 'iverilog.log'}\n{out[-2000:]}")
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"]'


def cosim_smoke(stop_s: float = 40e-3) -> dict:
    """The same digital bench twice in ngspice, once with the RTL's Verilator library, once with
    the routed netlist through Icarus: comparator clock running, slicer at 0, the level under the
    window for 5 ms and then over it, so that the AGC walks down its ladder from the top; every
    output sampled between clock edges must agree."""
    import numpy as np
    from blocks.kuwen_agc import cosim
    wd = OUT / "cosim"
    wd.mkdir(parents=True, exist_ok=True)
    so = cosim.build_lib(code_w=CODE_W)
    outs = cosim.output_nodes(CODE_W)
    ins = ["clk", "rst_n", "d_zero", "hi", "d_one"] + cosim.const_bits(cosim.WAKE_THR, 5) + cosim.const_bits(cosim.WAKE_CODE, 16)
    res = {}
    ts = np.arange(0.2e-3, stop_s, 7.7e-6)            # never within 1 us of a 15.6 us clock edge
    for view, model in (("rtl", f'.model agc_lib d_cosim simulation="{so}"'), ("routed", cosim_model())):
        lines = cosim.digital_bench(so, 1.8, ins, outs, stop_s)
        lines[0] = model
        data = wd / f"{view}.txt"
        deck = ["* kuwen_agc d_cosim: RTL library against the routed netlist", *lines,
                "vhi hi_a 0 pwl(0 0 5m 0 5.001m 1.8)", "abr_hi [hi_a] [hi] to_d",
                ".control", f"tran 2u {stop_s:g}",
                f"wrdata {data} " + " ".join(f"v({o}_a)" for o in outs), ".endc", ".end"]
        (wd / f"{view}.cir").write_text("\n".join(deck) + "\n")
        data.unlink(missing_ok=True)
        _run(["ngspice", "-b", f"{view}.cir"], wd, wd / f"{view}.log", timeout=900)
        if not data.is_file():
            raise RuntimeError(f"ngspice wrote no {data}; see {wd / (view + '.log')}")
        a = np.loadtxt(data)
        res[view] = {o: (np.interp(ts, a[:, 0], a[:, 2 * i + 1]) > 0.9).astype(int) for i, o in enumerate(outs)}
    r, g = res["rtl"], res["routed"]
    idx = sum(r[f"idx_{k}"] << k for k in range(5))
    mismatch = {o: int(np.sum(r[o] != g[o])) for o in outs}
    return {"samples": len(ts), "mismatch": mismatch, "agree": not any(mismatch.values()),
            "ladder_walk": list(dict.fromkeys(int(v) for v in idx)),
            "comp_clk_toggles": int(np.sum(np.diff(g["comp_clk"]) != 0))}


# ---- DRC and LVS ------------------------------------------------------------------------------

def drc() -> dict:
    from kuwen.layout import drc as kdrc
    t = time.time()
    res = kdrc.run(paths()["gds"], DESIGN, tag="kuwen_agc_macro")
    res["seconds"] = round(time.time() - t, 1)
    return res


def extract(gds: Path, wd: Path) -> Path:
    """Magic's LVS extraction of the routed GDS (hierarchical: each kit cell extracted from its own
    layout; no capacitance, which LVS does not use and which costs minutes here)."""
    from kuwen.layout import magic
    out = wd / f"{DESIGN}.lvs.spice"
    magic.run(f"""gds read {Path(gds).resolve()}
load {DESIGN}
select top cell
extract path {wd}
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -p {wd} -o {out}
""", wd, "extract")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}; see {wd / 'extract.out'}")
    return out


def compare(layout_net: Path, netlist: Path, wd: Path, name: str = "lvs") -> dict:
    """netgen: the extraction against the powered Verilog netlist over the kit's cell SPICE, with
    the kit's setup file (fill and tap cells ignored there, decaps compared). A match is "Circuits
    match uniquely." with no property error."""
    setup = pdk.pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    rep = wd / f"{name}.report"
    script = wd / f"{name}.tcl"
    script.write_text(f"""set c1 [readnet spice {layout_net}]
set c2 [readnet spice {kit_cells() / 'spice' / 'sky130_fd_sc_hd.spice'}]
readnet {"spice" if netlist.suffix == ".spice" else "verilog"} {netlist} $c2
lvs "$c1 {DESIGN}" "$c2 {DESIGN}" {setup} {rep}
quit
""")
    _run(["netgen", "-batch", "source", str(script)], wd, wd / f"{name}.netgen.out", timeout=900)
    text = rep.read_text() if rep.is_file() else ""
    final = text.rsplit("Final result:", 1)[-1] if "Final result:" in text else ""
    unique = "Circuits match uniquely." in final
    prop = "Property errors were found." in text
    return {"match": unique and not prop, "unique": unique, "property_errors": prop, "report": str(rep)}


def _drop_one_cell(netlist: str) -> tuple[str, str]:
    """The powered netlist with its first NAND2 removed: a fault LVS must catch."""
    m = re.search(r"^ sky130_fd_sc_hd__nand2_1 (\S+) \(.*?\);\n", netlist, re.M | re.S)
    if not m:
        raise RuntimeError("no nand2_1 in the powered netlist to remove")
    return netlist[:m.start()] + netlist[m.end():], m.group(1)


def lvs() -> dict:
    wd = OUT / "lvs"
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    t = time.time()
    ext = extract(paths()["gds"], wd)
    res = compare(ext, paths()["netlist_powered"], wd)
    # the check can fail: one cell fewer in the netlist must not match
    faulty, inst = _drop_one_cell(paths()["netlist_powered"].read_text())
    (wd / "fault_missing_cell.pwr.v").write_text(faulty)
    f = compare(ext, wd / "fault_missing_cell.pwr.v", wd, "fault_missing_cell")
    # the SPICE form of the same netlist (the tile's schematic uses it) matches the layout too
    sp = compare(ext, spice_netlist(), wd, "spice_export")
    res.update({"spice_export_match": sp["match"], "spice_export": str(OUT / f"{DESIGN}.spice"),
                "fault_cell_removed": inst, "fault_caught": not f["match"],
                "devices": len(re.findall(r"^X", ext.read_text(), re.M)),
                "seconds": round(time.time() - t, 1)})
    return res


# ---- report -----------------------------------------------------------------------------------

RECORD = BUILD / "records" / "kuwen_agc_macro.json"


def report(rec: dict) -> Path:
    f = rec.get("figures") or {}
    g, d, l, s = rec.get("gls", {}), rec.get("drc", {}), rec.get("lvs", {}), rec.get("synth", {})
    def yn(ok):
        return "pass" if ok else "FAIL"
    w, h = f.get("size_um", [0, 0])
    rows = [
        ("read_slang synthesis, no latch", f"read_slang {s.get('read_slang')}, latches {s.get('latches')}, flops {s.get('flops')}", "none", yn(s.get("ok"))),
        ("gate-level sim (routed netlist)", f"{'PASS' if g.get('ok') else 'FAIL'} ({len(g.get('fails', []))} FAIL lines, settling {g.get('settling_bits')} bits)", "all tb checks", yn(g.get("ok"))),
        ("GLS planted fault (g1[5] stuck)", "caught" if rec.get("gls_fault", {}).get("caught") else "MISSED", "caught", yn(rec.get("gls_fault", {}).get("caught"))),
        ("d_cosim: routed (Icarus) vs RTL (Verilator)", f"{sum(rec.get('cosim', {}).get('mismatch', {0: 1}).values())} differing samples of {rec.get('cosim', {}).get('samples')}, ladder {rec.get('cosim', {}).get('ladder_walk')}", "0", yn(rec.get("cosim", {}).get("agree"))),
        ("Magic drc(full)", f"{d.get('magic')}", "0", yn(d.get("magic") == 0)),
        ("KLayout sky130A_mr.drc", f"{d.get('klayout')}", "0", yn(d.get("klayout") == 0)),
        ("LVS netgen vs routed netlist", "match" if l.get("match") else "NO MATCH", "match", yn(l.get("match"))),
        ("LVS vs the SPICE export (kuwen_agc.spice)", "match" if l.get("spice_export_match") else "NO MATCH", "match", yn(l.get("spice_export_match"))),
        ("LVS planted fault (cell removed)", "caught" if l.get("fault_caught") else "MISSED", "caught", yn(l.get("fault_caught"))),
        ("setup slack at 32 kHz", f"{f.get('setup_ws_ns', 0):.1f} ns", ">= 0", yn(f.get("setup_ws_ns", -1) >= 0)),
        ("hold slack", f"{f.get('hold_ws_ns', 0):.3f} ns", ">= 0", yn(f.get("hold_ws_ns", -1) >= 0)),
    ]
    lines = ["# kuwen_agc macro: synthesis, place and route, sign-off", "",
             "Written by `make logic-layout` (kuwen/logic_macro.py) from the run it reports.", "",
             "| check | value | limit | result |", "|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {e} |" for a, b, c, e in rows]
    lines += ["", "| figure | value |", "|---|---|",
              f"| size | {w:.3f} x {h:.3f} um = {w * h:.0f} um2 |",
              f"| core area | {f.get('core_area_um2', 0):.0f} um2 |",
              f"| cell area (taps in, fill out) | {f.get('cell_area_um2', 0):.0f} um2 |",
              f"| utilisation (cells incl. taps / core) | {f.get('utilisation', 0) * 100:.1f} % |",
              f"| logic cells (without fill and tap) | {f.get('cells_logic')} ({f.get('flops')} flops) |",
              f"| cells with taps (fill excluded) | {f.get('cells_all')} |",
              f"| power, flow's estimate (default activity, tt) | {(f.get('power_w_flow_estimate') or 0) * 1e6:.2f} uW |",
              f"| ORFS wall time (2 jobs) | {f.get('flow_seconds')} s |",
              f"| GLS build + run | {g.get('build_s')} + {g.get('run_s')} s |",
              f"| DRC, LVS | {d.get('seconds')} s, {l.get('seconds')} s |", "",
              "Pins: every signal pin on the north edge, met2; supplies DVDD/DVSS as met4 stripes "
              "across the macro (pins at both edges).", ""]
    pins = f.get("pins", {})
    if pins:
        lines += ["| pin | direction | layer | edge | x (um) |", "|---|---|---|---|---|"]
        for n, p in sorted(pins.items(), key=lambda kv: kv[1]["rect"][0]):
            lines.append(f"| {n} | {p['direction']} | {p['layer']} | {p['edge']} | {(p['rect'][0] + p['rect'][2]) / 2:.3f} |")
    return write_atomic(REPORTS / "kuwen_agc_macro.md", "\n".join(lines) + "\n")


def main(argv=None) -> int:
    what = (argv if argv is not None else sys.argv[1:]) or ["pnr", "gls", "cosim", "drc", "lvs", "report"]
    rec = json.loads(RECORD.read_text()) if RECORD.is_file() else {}
    bad = False
    for w in what:
        t = time.time()
        if w == "pnr":
            rec = {"figures": pnr()}
            rec["synth"] = synth_checks()
            ok = rec["synth"]["ok"]
        elif w == "gls":
            rec["gls"] = gls()
            rec["gls_fault"] = gls_fault()
            ok = rec["gls"]["ok"] and rec["gls_fault"]["caught"] and rec["gls_fault"]["reference_clean"]
        elif w == "cosim":
            rec["cosim"] = cosim_smoke()
            ok = rec["cosim"]["agree"]
        elif w == "drc":
            rec["drc"] = drc()
            ok = rec["drc"]["clean"]
        elif w == "lvs":
            rec["lvs"] = lvs()
            ok = rec["lvs"]["match"] and rec["lvs"]["fault_caught"] and rec["lvs"]["spice_export_match"]
        elif w == "macro":
            m = macro(build=True)
            print(json.dumps({k: m[k] for k in ("paths", "size_um", "supplies")}, indent=1))
            continue
        elif w == "view":
            shutil.copyfile(paths()["lef"], VIEW_LEF)
            print(f"wrote {VIEW_LEF.relative_to(ROOT)}")
            continue
        elif w == "report":
            print(report(rec).read_text())
            continue
        else:
            print(f"error: unknown step {w!r}", file=sys.stderr)
            return 2
        write_atomic(RECORD, json.dumps(rec, indent=1))
        print(f"{'pass' if ok else 'FAIL'}  {w} ({time.time() - t:.0f} s)")
        bad |= not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
