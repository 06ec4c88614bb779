"""kuwen_cl20p: the 20 pF hold capacitor that the amplifier drives, pins TOP (the amplifier's OUT)
and BOT (VSS): 16 squares of cap_mim_m3_1 in a 4 x 4 array (kuwen/layout/mim_array.py), square
side from the same source as the benches (kuwen/bench.py: CL_SIDE, 1.25 pF each)."""
import math

from kuwen import bench
from kuwen.layout import mim_array

CELL = "kuwen_cl20p"
PINS = mim_array.PINS


def params():
    n = math.isqrt(bench.CL_UNITS)
    if n * n != bench.CL_UNITS:
        raise ValueError(f"CL_UNITS = {bench.CL_UNITS} is not a square array")
    return dict(side=bench.CL_SIDE, nx=n, ny=n, cell=CELL)


def tcl() -> str:
    return mim_array.tcl(params())


def build(script=None, wd=None) -> dict:
    return mim_array.build(params(), script, wd)


def schematic_netlist() -> str:
    return mim_array.schematic_netlist(params())
