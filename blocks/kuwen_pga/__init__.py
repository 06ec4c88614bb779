"""kuwen_pga: closed-loop capacitive gain stage around kuwen_amp with its PTAT bias (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import bank_layout, benches, faults, generator, layout, report, vcm_layout

BLOCK = Block(
    name="kuwen_pga",
    folder=Path(__file__).parent,
    netlist=generator.write_netlist,
    benches=benches.BENCHES,
    mc=benches.MC,
    layouts=(bank_layout, vcm_layout, layout),
    faults=faults.faults,
    report=report.extras,
    plots=report.plots,
    uses=("kuwen_amp", "kuwen_ptat"),
)
