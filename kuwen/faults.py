"""Planted faults: real edits to a copy of the design in build/faults/<fault>/, each of which the
named check must catch.  `make faults` prints fault, expected check, caught or not, and exits
non-zero if any fault slips through.
"""
import copy
import sys
from dataclasses import dataclass
from typing import Callable

import yaml

from kuwen import BUILD, benches, check, design, flow, sizing, spec
from kuwen.gen import amp
from kuwen.gmid.lut import LUT


@dataclass
class Fault:
    name: str
    rows: tuple            # spec rows of which at least one must fail
    edit: Callable         # params dict -> None (edits in place)
    benches: tuple = ("ac",)
    what: str = ""


def _cm_quarter_bound(p):
    d = design.DEFAULT
    bound = sizing.predict(d, LUT.load())["cm_min"]
    units = p["cm"]["units"]
    p["cm"]["w"] = sizing.mim_square(bound / 4 / units)


def _ml_quarter(p):
    p["devices"]["ML"]["w"] = round(p["devices"]["ML"]["w"] / 4, 2)


FAULTS = [
    Fault("cm_quarter_bound", ("phase_margin",), _cm_quarter_bound,
          what="Cm at a quarter of 4 gm1 CL / Gmeff"),
    Fault("gmL_width_quartered", ("phase_margin", "gbw"), _ml_quarter,
          what="output pull-up ML at a quarter of its width"),
]


def apply(fault: Fault):
    """Write the faulty params and netlist into build/faults/<name>/; return the netlist path."""
    base = amp.load_params("smffc")
    p = copy.deepcopy(base)
    fault.edit(p)
    if p == base:
        raise RuntimeError(f"fault {fault.name} changed nothing")
    d = BUILD / "faults" / fault.name
    d.mkdir(parents=True, exist_ok=True)
    (d / "params.yaml").write_text(yaml.safe_dump({"smffc": p}, sort_keys=False))
    net = d / "kuwen_amp.spice"
    amp.netlist(amp.amp(p), net)
    return net


def run(names=None):
    doc = spec.load("kuwen_amp")
    out = []
    for f in FAULTS:
        if names and f.name not in names:
            continue
        net = apply(f)
        vals = flow.run_cases(net, "kuwen_amp", (benches.Case(),), "short", f"fault_{f.name}",
                              f.benches)
        recs = check.records(doc, {"cases": vals})
        # rows of benches this fault did not run have no value: only measured rows count
        failed = sorted({r["row"] for r in recs if r["passed"] is False and r["value"] is not None})
        caught = any(r in failed for r in f.rows)
        out.append(dict(fault=f.name, what=f.what, expect=" or ".join(f.rows), failed=failed, caught=caught))
    return out


def run_pga_16x():
    """The gain stage's 16x bank group cut in the schematic netlist: the gain-step row must fail."""
    import json
    from kuwen import bias, pga_benches, pga_signoff
    net = bias.write_netlist()
    faulty = BUILD / "faults" / "pga_open_16x" / "kuwen_pga.spice"
    faulty.parent.mkdir(parents=True, exist_ok=True)
    faulty.write_text(pga_benches.open_16x(net.read_text()))
    pga_signoff.main(["--cases", "tt", "--mc", "0", "--netlist", str(faulty), "--view", "fault_open_16x"])
    recs = [r for r in json.loads((BUILD / "spec" / "kuwen_pga.json").read_text())
            if r["view"] == "fault_open_16x"]
    failed = sorted({r["row"] for r in recs if r["pass"] is False})
    return dict(fault="pga_open_16x", what="16x bank group cut from the summing node (schematic)",
                expect="gain_step_error", failed=failed, caught="gain_step_error" in failed)


def run_bank_16x_layout():
    """The 16x group opened in the bank's layout (its units' bottom-plate vias removed), extracted,
    and put in the gain stage with the extracted amplifier: the gain-step row must fail."""
    from kuwen import ngspice as ng
    from kuwen import pga_benches, pga_partial
    from kuwen.layout import flow as layout_flow
    from kuwen.layout import cap_bank, pex
    text = next(t for name, cell, chk, t in layout_flow._fault_cases() if "16x" in name and cell == cap_bank.CELL)
    wd = BUILD / "faults" / "bank_open_16x"
    gds = cap_bank.build(text, wd)["gds"]
    bank = pex.run(gds, cap_bank.CELL, cap_bank.PINS, tag="fault_bank_open_16x")["netlist"]
    amp = BUILD / "pex" / "kuwen_amp.rcx.spice"
    if not amp.is_file():
        from kuwen.layout import amp_layout
        amp = pex.run(amp_layout.build()["gds"], amp_layout.CELL, amp_layout.PINS)["netlist"]
    net = pga_partial.write(wd / "kuwen_pga.spice", amp=amp, bank=bank)
    jobs = pga_benches.jobs_for(benches.Case(), net, "short", "fault_bank_open_16x", which=("pga_ac",))
    vals = pga_benches.measure(ng.run_all(jobs)[0])
    row = spec.rows(spec.load("kuwen_pga"))["gain_step_error"]
    ok, _ = spec.judge(row, vals["gain_step_error"])
    return dict(fault="bank_open_16x_layout",
                what=f"16x group opened in the bank layout, extracted (gain step error {vals['gain_step_error']:.2f} dB)",
                expect="gain_step_error", failed=[] if ok else ["gain_step_error"], caught=not ok)


def main():
    """Every planted fault of the release: the amplifier's (spec rows), the gain stage's (spec rows)
    and the layouts' (DRC, LVS, layout rules), in one table."""
    from kuwen.layout import flow as layout_flow
    res = run(sys.argv[1:] or None) + [run_pga_16x(), run_bank_16x_layout()]
    rows = [(r["fault"] + ": " + r["what"], "spec: " + r["expect"],
             ", ".join(r["failed"]) or "-", r["caught"]) for r in res]
    rows += [(name, check, "-", caught) for name, check, caught in layout_flow.faults()]
    w = max(len(r[0]) for r in rows)
    print(f"{'fault':{w}s}  {'check expected to catch it':34s} {'caught':12s} spec rows that failed")
    for name, check_, failed, caught in rows:
        print(f"{name:{w}s}  {check_:34s} {'yes' if caught else 'NO (missed)':12s} {failed}")
    missed = [r for r in rows if not r[3]]
    print(f"{len(rows) - len(missed)} of {len(rows)} planted faults caught")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
