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
PREAMBLE = 18                   # alternating bits, 1 first: covers the AGC's settling bound (16)
TRAILER = 2


def rtl_marker(rtl_dir: Path) -> str:
    """The line of a DUT netlist naming the RTL its co-simulation builds (faults point at a copy)."""
    return f"* kuwen_agc rtl: {Path(rtl_dir).resolve()}"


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


# The input's baseline: the first stage's own VCM, read from the operating point (its OUT, which the
# pseudo-resistor holds at VCM), as an AC-coupled front end presents it. A baseline elsewhere (the
# benches' 0.9 V against the stage's 0.921 V at tt 27 C) moves the stage's output by the switched
# bank times the difference at every gain change (31/2 x 21 mV = 0.33 V at the top code), a step
# the pseudo-resistor takes seconds to remove: not the AGC's behaviour but the bench's.
BASELINE_PARAM = "vbase"


def baseline_control(node):
    """Control lines: operating point, the baseline set to v(node), reset before the transient."""
    return ["op", f"let vb_op = v({node})", f"alterparam {BASELINE_PARAM} = $&vb_op", "reset"]


def digital_bench(so, vdd, ins, outs):
    """d_cosim instance, clock, reset and the bridges. ins: the logic's inputs in port order
    (clk rst_n slice lvl_hi lvl_lo wake_thr[4:0] wake_code[15:0]) as digital node names; outs:
    digital node names of the outputs in port order. Returns the lines; every output also appears
    as an analog node <name>_a."""
    half = 0.5 / CLK_HZ
    L = [f".model agc_lib d_cosim simulation=\"{so}\"",
         f".model to_d adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1n fall_delay=1n",
         f".model to_a dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=20n t_fall=20n",
         f"vclk clk_a 0 pulse(0 {vdd} {half:.6g} 1n 1n {half - 1e-9:.6g} {2 * half:.6g})",
         f"vrst rst_a 0 pwl(0 0 {RESET_S:.6g} 0 {RESET_S + 1e-9:.6g} {vdd})",
         f"vone one_a 0 {vdd}", "vzero zero_a 0 0",
         "abr_in [clk_a rst_a one_a zero_a] [clk rst_n d_one d_zero] to_d",
         f"a_agc [{' '.join(ins)}] [{' '.join(outs)}] agc_lib",
         f"abr_out [{' '.join(outs)}] [{' '.join(o + '_a' for o in outs)}] to_a"]
    return L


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
