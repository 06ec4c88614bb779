"""Co-simulation of kuwen_agc with the transistor chain in ngspice: the logic runs inside ngspice as
an XSPICE d_cosim instance whose shared library `ngspice vlnggen` builds from rtl/ with Verilator
(the compiler flags are Verilator's own: -Os, no -march).

Bridges: adc_bridge at VDD/2 with 1 ns delay (XSPICE's smallest; the logic samples the comparators
half a comparator period after their decision, so 1 ns is no timing margin taken), dac_bridge
0/VDD with 20 ns edges (a sky130_fd_sc_hd buffer's edge into a bank switch gate). Those bridges and
the input are the only ideal elements, all in the bench.

A deck is: the bench (supply, the OOK input, the clock and reset, the constant wake code and
threshold, the bridges), the DUT netlist (the chain, chain.py) and the d_cosim instance.
"""
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from kuwen import BUILD
from kuwen.bench import VCM

HERE = Path(__file__).parent
RTL = HERE / "rtl"
LIB_DIR = BUILD / "agc" / "lib"

CLK_HZ = 32e3                   # the logic's clock; comp_clk = CLK_HZ / 2 = 16 comparisons a bit
BIT_S = 1e-3                    # 1 kbit/s
EDGE_S = 20e-6                  # rise/fall of the OOK envelope at the chain's input
RESET_S = 100e-6                # rst_n low while the chain's operating point settles
IDX_W = 5
WAKE_CODE = 0xB38E              # 1011 0011 1000 1110: first bit sent is bit 15
WAKE_THR = 2                    # bits that may differ
PREAMBLE = 15                   # alternating bits, 1 first: one bit longer than the AGC's settling
                                # bound from reset (14 bits: tb/tb_kuwen_agc.sv, 2..200 mVpp every 0.25 dB)
TRAILER = 1                     # the last code bit is decided and measured inside it


def rtl_marker(rtl_dir: Path) -> str:
    """The line of a DUT netlist naming the RTL its co-simulation builds (faults point at a copy)."""
    return f"* kuwen_agc rtl: {Path(rtl_dir).resolve()}"


# The logic model a chain netlist asks for (chain.py --logic): "rtl", the Verilog through Verilator
# (vlnggen, the default), or "routed", the placed and routed netlist of the tile's macro over the
# kit's cell models through Icarus (kuwen.logic_macro.cosim_model; same ports, same order).
LOGIC_MARK = "* kuwen_agc logic: "


def logic_of(netlist: Path) -> str:
    for line in Path(netlist).read_text().splitlines():
        if line.startswith(LOGIC_MARK):
            return line.split(": ", 1)[1].strip()
    return "rtl"


def model_line(netlist: Path, so: Path, code_w: int) -> str:
    """The d_cosim .model line of the logic the netlist names (logic_of)."""
    if logic_of(netlist) == "routed":
        from kuwen import logic_macro
        if code_w != logic_macro.CODE_W:
            raise RuntimeError(f"the routed macro has CODE_W {logic_macro.CODE_W}, the chain {code_w}")
        return logic_macro.cosim_model()
    return f'.model agc_lib d_cosim simulation="{so}"'


def rtl_of(netlist: Path) -> Path:
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("* kuwen_agc rtl: "):
            return Path(line.split(": ", 1)[1].strip())
    return RTL


def build_lib(rtl_dir: Path = RTL, code_w: int = 5) -> Path:
    """kuwen_agc.so for d_cosim, built once per source content and CODE_W."""
    rtl_dir = Path(rtl_dir)
    srcs = [rtl_dir / "kuwen_agc.v", rtl_dir / "kuwen_agc_ladder.vh"]
    h = hashlib.sha1(b"".join(s.read_bytes() for s in srcs) + str(code_w).encode()).hexdigest()[:12]
    d = LIB_DIR / f"w{code_w}_{h}"
    so = d / "kuwen_agc.so"
    if so.is_file():
        return so
    tmp = d.with_name(d.name + f".tmp{os.getpid()}")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    # "--": the arguments after it are Verilator's (ngspice would take -G... as its own option)
    p = subprocess.run(["ngspice", "vlnggen", "--", f"+incdir+{rtl_dir}", f"-GCODE_W={code_w}", str(srcs[0])],
                       cwd=tmp, capture_output=True, text=True, timeout=600)
    (tmp / "vlnggen.log").write_text(p.stdout + p.stderr)
    if not (tmp / "kuwen_agc.so").is_file():
        raise RuntimeError(f"vlnggen built no library (log in {tmp / 'vlnggen.log'})")
    if "-march=native" in p.stdout + p.stderr:
        raise RuntimeError("the library was compiled with -march=native")
    # the ports d_cosim will map, in order: the stage codes must have CODE_W bits
    outs = (tmp / "kuwen_agc_obj_dir" / "outputs.h").read_text()
    if f"VL_DATA(8,g1,{code_w - 1},0)" not in outs:
        raise RuntimeError(f"vlnggen built a library whose g1 is not {code_w} bits wide: {outs}")
    shutil.rmtree(d, ignore_errors=True)
    tmp.rename(d)
    return so


def frame_bits(code=WAKE_CODE, preamble=PREAMBLE, trailer=TRAILER):
    """The transmitted frame: alternating preamble (1 first), the 16-bit code (bit 15 first),
    alternating trailer."""
    return ([(k + 1) % 2 for k in range(preamble)] + [(code >> (15 - k)) & 1 for k in range(16)]
            + [(k + 1) % 2 for k in range(trailer)])


def ook_pwl(bits, v0, vpp, t0):
    """PWL points of the OOK envelope: zeros at v0, ones at v0 + vpp, edges EDGE_S. v0 may be a
    parameter name (the deck's baseline, set from the operating point)."""
    def lvl(b):
        if isinstance(v0, str):
            return f"{{{v0}+{b * vpp:.7g}}}"
        return f"{v0 + b * vpp:.7g}"
    pts, level = [(0.0, lvl(0))], 0
    for k, b in enumerate(bits):
        if b != level:
            t = t0 + k * BIT_S
            pts += [(t, lvl(level)), (t + EDGE_S, lvl(b))]
            level = b
    return " ".join(f"{t:.7g} {v}" for t, v in pts)


# The input's baseline: the node the first stage's idle bank plates park on (kuwen_pga's buffered
# VCM, vcmb), read from the operating point, as an AC-coupled front end biased from that node
# presents it. A gain change moves Delta-n unit plates between VIN and vcmb; with VIN's baseline
# elsewhere it moves the charge Delta-n Cu (V_VIN - V_vcmb) onto the summing node, which the
# pseudo-resistor holds for seconds: the stage's output steps by Delta-n / 2 (V_VIN - V_vcmb) and the
# second stage multiplies it. The stage's OUT (and its filtered VCM, vcmf, the amplifier's INP) is
# not that node: vcmb sits 1.9 mV below them at tt 27 C (the VCM buffer's systematic offset). With
# the baseline at OUT1 the reset from code 0 to the top entry stepped OUT2's zeros 0.5 V above REF
# (28 x 9.5 x 1.9 mV), the detector read that as signal, and the AGC held 2 mVpp at -4.5 dB and
# 6.3 mVpp at -2.0 dB (make cosim of 2026-12-16, README). Stage 2's input is OUT1, so its own code
# changes still step OUT2 by Delta-n2 / 2 x 1.9 mV (at most 18 mV on the ladder): that part is the
# stage's (kuwen_pga), and stays in the runs.
BASELINE_PARAM = "vbase"


def baseline_node(netlist, instance):
    """The hierarchical name of the gain stage's idle-plate node (vcmb) under `instance`, in the
    schematic or the extracted stage (where extresist splits it into vcmb.nN pieces)."""
    import re
    from . import chain
    if chain.tile_of(netlist):
        return f"{chain.stage_path(netlist, instance)}.vcmb"   # the flat tile keeps the label
    text = Path(chain.block_netlist(netlist, "kuwen_pga")).read_text()
    m = re.search(r"(?<=\s)(vcmb(?:\.[tn]\d+)?)(?=\s)", text, re.I)
    if not m:
        raise RuntimeError(f"no node vcmb in the gain stage's netlist of {netlist}")
    return f"{instance}.{m.group(1).lower()}"


def baseline_control(node):
    """Control lines: operating point, the baseline set to v(node), reset before the transient."""
    return ["op", f"let vb_op = v({node})", f"alterparam {BASELINE_PARAM} = $&vb_op", "reset"]


def clock_file(tstop) -> Path:
    """The d_source stimulus of the logic's clock and reset (columns clk, rst_n): clk rises at odd
    multiples of half a period from 0, rst_n rises at RESET_S. Purely digital: as an analog pulse
    through an adc_bridge every 1 ns clock edge was an analog breakpoint (64 a millisecond, each
    followed by a dozen time steps); as events the analog solver never stops for them."""
    half = 0.5 / CLK_HZ
    f = BUILD / "agc" / "stim" / f"clkrst_{tstop * 1e6:.0f}us.txt"
    if f.is_file():
        return f
    lines, k, rst = ["0 0s 0s"], 1, False
    while k * half <= tstop + 2 * half:
        t = k * half
        if not rst and t > RESET_S:
            lines.append(f"{RESET_S:.9g} {(k + 1) % 2}s 1s")
            rst = True
        lines.append(f"{t:.9g} {k % 2}s {1 if rst else 0}s")
        k += 1
    f.parent.mkdir(parents=True, exist_ok=True)
    tmp = f.with_name(f.name + f".tmp{os.getpid()}")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.rename(f)
    return f


def digital_bench(so, vdd, ins, outs, tstop, analog=None, model=None):
    """d_cosim instance, clock, reset and the bridges. ins: the logic's inputs in port order
    (clk rst_n slice lvl_hi lvl_lo wake_thr[4:0] wake_code[15:0]) as digital node names; outs:
    digital node names of the outputs in port order. Returns the lines; the outputs in `analog`
    (default: every one) also appear as analog nodes <name>_a; the others stay event nodes, read
    with eprvcd (a bridge's output edge is an analog breakpoint: bit_stb and bit_val through
    bridges cost a chain deck about a tenth of its time steps). The clock and reset are a digital
    source (clock_file). model: the logic's .model line (model_line), the RTL library's by default."""
    bridged = [o for o in outs if analog is None or o in analog]
    L = [model or f".model agc_lib d_cosim simulation=\"{so}\"",
         f".model to_d adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1n fall_delay=1n",
         f".model to_a dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=20n t_fall=20n",
         f".model clkrst_src d_source(input_file=\"{clock_file(tstop)}\")",
         "a_clkrst [clk rst_n] clkrst_src",
         f"vone one_a 0 {vdd}", "vzero zero_a 0 0",
         "abr_in [one_a zero_a] [d_one d_zero] to_d",
         f"a_agc [{' '.join(ins)}] [{' '.join(outs)}] agc_lib",
         f"abr_out [{' '.join(bridged)}] [{' '.join(o + '_a' for o in bridged)}] to_a"]
    return L


def read_vcd(path):
    """{signal: [(time s, value 0/1), ...]} of a one-bit eprvcd dump (timescale read from it)."""
    ids, out, scale, t = {}, {}, 1e-9, 0.0
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("$timescale"):
            num, unit = line.split()[1], line.split()[2]
            scale = float(num) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit]
        elif line.startswith("$var"):
            f = line.split()
            ids[f[3]] = f[4]
            out[f[4]] = []
        elif line.startswith("#"):
            t = int(line[1:]) * scale
        elif line and line[0] in "01xzXZ" and line[1:] in ids:
            out[ids[line[1:]]].append((t, 1 if line[0] == "1" else 0))
    return out


def decisions_vcd(path):
    """(times, bits) of the logic's bit decisions: bit_val where bit_stb rises (both registered at
    the same clock edge)."""
    v = read_vcd(path)
    val = v["bit_val"]
    ts, bs = [], []
    for t, x in v["bit_stb"]:
        if x == 1:
            b = 0
            for tv, xv in val:
                if tv <= t:
                    b = xv
                else:
                    break
            ts.append(t)
            bs.append(b)
    return np.array(ts), np.array(bs, int)


def const_bits(value, width):
    return ["d_one" if (value >> k) & 1 else "d_zero" for k in reversed(range(width))]


def output_nodes(code_w):
    return (["comp_clk"] + [f"g1_{k}" for k in reversed(range(code_w))]
            + [f"g2_{k}" for k in reversed(range(code_w))]
            + ["det_rst", "wake"] + [f"idx_{k}" for k in reversed(range(IDX_W))] + ["bit_stb", "bit_val"])


def input_nodes(slice_, hi, lo, thr=WAKE_THR, code=WAKE_CODE):
    return ["clk", "rst_n", slice_, hi, lo] + const_bits(thr, 5) + const_bits(code, 16)


# ---- measurements from the waveform ----------------------------------------------------------
def code_of(d, prefix, width, vdd):
    return sum(((d[f"v({prefix}_{k}_a)"] > vdd / 2).astype(int) << k) for k in range(width))


def levels_per_bit(t, v, bits, t0, at=0.75):
    """The output at `at` of every bit (after the edge and the stage's settling, before the next)."""
    tk = t0 + (np.arange(len(bits)) + at) * BIT_S
    return np.interp(tk, t, v)


def vpp_over(t, v, bits, t0, first, last):
    """Peak-to-peak of the OOK at the output over bits [first, last): mean level of the ones'
    middles minus mean of the zeros' (sign dropped: each stage inverts)."""
    lv = levels_per_bit(t, v, bits, t0)
    b = np.array(bits)
    sel = np.zeros(len(bits), bool)
    sel[first:last] = True
    ones, zeros = lv[sel & (b == 1)], lv[sel & (b == 0)]
    if len(ones) == 0 or len(zeros) == 0:
        return float("nan")
    return float(abs(ones.mean() - zeros.mean()))
