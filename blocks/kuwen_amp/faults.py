"""The amplifier's planted faults: two sizing faults that its spec rows must catch, and layout
faults of kuwen_amp and the hold capacitor that DRC, LVS or the rule script must catch."""
import copy
import re

import yaml

from kuwen.faults import LayoutFault, SpecFault, edit

from . import design, generator, hold_cap, layout, sizing


def _sized(edit_params):
    """A netlister of the amplifier with edit_params applied to a copy of its sizes."""
    def write(folder):
        base = generator.load_params("smffc")
        p = copy.deepcopy(base)
        edit_params(p)
        if p == base:
            raise RuntimeError("the fault changed nothing")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "params.yaml").write_text(yaml.safe_dump({"smffc": p}, sort_keys=False))
        net = folder / "kuwen_amp.spice"
        generator.netlist(generator.amp(p), net)
        return net
    return write


def _cm_quarter_bound(p):
    """The stage's Cm (the squares on node 1 with CMFULL low) at a quarter of the stability bound
    with the stage's feedback factor, Cm >= 4 beta gm1 CL/Gmeff (blocks/kuwen_amp/hand/loop.py)."""
    from blocks.kuwen_amp.hand import loop
    from kuwen.gmid.lut import LUT
    pred = sizing.predict(design.DEFAULT, LUT.load())
    beta = loop.feedback_factor(pred["sized"]["M1"].cgg)
    bound = 4 * beta * pred["ss"]["gm1"] * design.DEFAULT.cl / pred["gmeff"]
    p["cm"]["stage_w"] = sizing.mim_square(bound / 4 / p["cm"]["stage_units"])


def _ml_quarter(p):
    p["devices"]["ML"]["w"] = round(p["devices"]["ML"]["w"] / 4, 2)


def _cap_faults():
    cap = hold_cap.tcl()
    c = hold_cap.CELL
    return [
        # a square of the array overlapping its neighbour's spacing: capm spacing rules
        LayoutFault("hold cap: MiM spacing cut (a square's capm widened into the gap to its neighbour)", c, "drc",
                    lambda: edit(cap, "select top cell\nwriteall",
                                 "load sky130_fd_pr__cap_mim_m3_1_4B4HLL\nbox -5700i -10000i -5422i -5000i\n"
                                 f"paint mimcap\nload {c}\nselect top cell\nwriteall")),
        LayoutFault("hold cap: net opened (top-plate bar removed)", c, "lvs",
                    lambda: edit(cap, "box [lindex $bb 0]i [expr {[lindex $bb 3] + 300}]i [lindex $bb 2]i "
                                      "[expr {[lindex $bb 3] + 700}]i\npaint metal4\n", "")),
        LayoutFault("hold cap: nets shorted (metal4 bar across the plates' lines)", c, "lvs",
                    lambda: edit(cap, "select top cell\nwriteall", "box [lindex $bb 0]i ${cy}i [lindex $bb 2]i "
                                      "[expr {$cy + 200}]i\npaint metal4\nselect top cell\nwriteall")),
    ]


def _amp_faults():
    amp = layout.tcl()
    ring = re.search(r"# guard ring begin\n.*?# guard ring end\n", amp, re.S).group(0)
    m5 = re.search(r"magic::gencell sky130::sky130_fd_pr__(\S+) M5A_0 w (\S+) l (\S+) ", amp)
    ibias = re.search(r"# trunk IBIAS\nbox [^\n]+\npaint metal4\n", amp).group(0)
    inp = re.search(r"box (\d+)i \d+i \d+i (\d+)i\nlabel INP", amp)
    inn = re.search(r"box (\d+)i \d+i \d+i (\d+)i\nlabel INN", amp)
    x0, x1 = sorted((int(inp.group(1)), int(inn.group(1))))
    y = int(inp.group(2))
    c = layout.CELL
    return [
        LayoutFault("amp: guard ring around the first stage removed", c, "rules", lambda: edit(amp, ring, "")),
        # small enough that every contact still lands on its riser: only the size is wrong
        LayoutFault("amp: second-stage device M5A drawn 0.1 um longer", c, "lvs-size",
                    lambda: edit(amp, m5.group(0), m5.group(0).replace(f" l {m5.group(3)} ",
                                                                        f" l {float(m5.group(3)) + 0.1:g} "))),
        LayoutFault("amp: nets shorted (INP and INN trunks joined at the top)", c, "lvs",
                    lambda: edit(amp, "select top cell\nwriteall",
                                 f"box {x0}i {y - 40}i {x1 + 80}i {y + 40}i\npaint metal4\nselect top cell\nwriteall")),
        LayoutFault("amp: net opened (the IBIAS trunk removed)", c, "lvs", lambda: edit(amp, ibias, "")),
    ]


def faults():
    return [
        SpecFault("cm_quarter_bound", "stage Cm (CMFULL low) at a quarter of 4 beta gm1 CL / Gmeff",
                  ("phase_margin_stage",),
                  _sized(_cm_quarter_bound)),
        SpecFault("gmL_width_quartered", "output pull-up ML at a quarter of its width", ("phase_margin", "gbw"),
                  _sized(_ml_quarter)),
    ] + _cap_faults() + _amp_faults()
