"""What every block's ngspice decks share: the deck header (model library, corner, temperature,
solver options), the 20 pF hold capacitor built from cap_mim_m3_1 squares, and the bench
conventions (VCM, the OOK noise band).

Benches drive the DUT from ideal sources only (supplies, inputs, bias reference): ideal elements
live here, never inside a block.
"""
import math
import re
from pathlib import Path

from kuwen import pdk

VCM = 0.9                      # V, the input common mode of the benches
CL = 20e-12                    # F, the hold capacitor of the brief
CL_UNITS = 16                  # the 20 pF hold capacitor: 16 squares of 1.25 pF
NOISE_BAND = (100.0, 10e3)     # Hz, the OOK baseband over which noise is integrated


def mim_side(c):
    """Side (um) of a cap_mim_m3_1 square of capacitance c, from the kit's 2 fF/um^2 area and
    0.15 fF/um perimeter terms."""
    a, b = 2.0e-15, 4 * 0.150e-15
    return round((-b + math.sqrt(b * b + 4 * a * c)) / (2 * a), 2)


CL_SIDE = mim_side(CL / CL_UNITS)


def bottom_plate_cap(side):
    """Met3 bottom-plate capacitance to substrate of one MiM square, from the kit's area and
    fringe coefficients (libs.tech/ngspice/parameters/typical.spice, cm3f and cm3fsw)."""
    txt = (pdk.pdk_root() / "libs.tech" / "ngspice" / "parameters" / "typical.spice").read_text()
    ca = float(re.search(r"\bcm3f\s*=\s*([0-9.eE+-]+)", txt).group(1))      # F/m^2
    cf = float(re.search(r"\bcm3fsw\s*=\s*([0-9.eE+-]+)", txt).group(1))    # F/m
    s = (side + 2 * 0.2) * 1e-6            # met3 bottom plate encloses capm by ~0.2 um
    return ca * s * s + cf * 4 * s


def hold_cap(tag, top, bottom="0", bottom_parasitic=True):
    """The 20 pF hold capacitor on `top`: CL_UNITS kit MiM squares, bottom plates on `bottom`
    through a 0 V probe source, with their substrate capacitance (the kit's MiM model has none)."""
    L = [f"xcl_{tag}_{i} {top} cb_{tag} sky130_fd_pr__cap_mim_m3_1 w={CL_SIDE} l={CL_SIDE}"
         for i in range(CL_UNITS)]
    L.append(f"vcb_{tag} cb_{tag} {bottom} dc 0")
    if bottom_parasitic:
        L.append(f"cbp_{tag} cb_{tag} 0 {bottom_plate_cap(CL_SIDE) * CL_UNITS:.4e}")
    return L


def mim_units(name, a, b, units, side):
    """`units` kit MiM squares of one side between a (top plate) and b."""
    return [f"x{name}_{i} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" for i in range(units)]


def header(title, case, netlist: Path, seed=None, klu=True, source_stepping=False):
    """The first lines of a deck: title, model library at the case's MOS corner and resistor/MiM
    corner (kuwen/pdk.py lib_lines), temperature, solver options, the DUT's netlist, and the Monte
    Carlo seed."""
    # KLU for extracted netlists only: with thousands of parasitic nodes it is 2.7x faster than the
    # default sparse solver (one swing bench: 27 s against 74 s). Schematic benches keep the sparse
    # solver: under KLU the gain stage's step bench at tt -20 C stopped at its falling edge
    # (timestep too small at the PTAT core), and converged with the sparse solver.
    # ngspice 45 has no noise analysis under KLU, so benches with .noise keep the sparse solver too.
    lines = [f"* {title} {case.key}", *pdk.lib_lines(case.corner, case.rc, case.models), f".temp {case.temp:g}"]
    # Source stepping alone (gminsteps=0) for benches of circuits biased through res_xhigh_po. With
    # ngspice's default gmin stepping the gain stage at tt -20 C landed on a non-physical root of the
    # res_xhigh_po model: its body resistance grows with |V| through the voltage coefficient, so its
    # current saturates, and the PTAT core's e2 sat at -1.9e8 V with the core off. 200 spice3 gmin
    # steps found the running core but left a leak on every node in the transient after it (OUT of
    # the extracted amplifier's THD bench ramped to the rail within 2 ms). Source stepping finds the
    # running core at every corner and temperature; the bias rows fail if it ever does not.
    # Extracted netlists keep ngspice's default: after source stepping, the extracted stage's THD
    # bench ramped OUT to the rail in the transient (the same leak), and with the default it finds
    # the running operating point (no res_xhigh_po root there at the CI cases).
    rcx = ".rcx" in Path(netlist).name
    lines += [".option gminsteps=0"] if source_stepping and not rcx else []
    lines += [".options klu"] if klu and rcx else []
    lines.append(f".include {netlist}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def supply(tag, case, vdd_ac=0, vss_ac=0):
    """A DUT copy's own VDD and VSS sources (AC sources for the PSRR benches)."""
    return [f"vdd_{tag} vdd_{tag} 0 dc {case.vdd} ac {vdd_ac}", f"vss_{tag} vss_{tag} 0 dc 0 ac {vss_ac}"]


def deck(lines, control) -> str:
    """Deck text: the circuit lines, then the control block (wrdata options first)."""
    from kuwen.ngspice import WRDATA_OPTS
    return "\n".join(list(lines) + [".control", WRDATA_OPTS.strip()] + list(control) + [".endc", ".end"]) + "\n"
