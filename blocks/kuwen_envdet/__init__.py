"""kuwen_envdet: the envelope (level) detector of the AGC (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import benches, faults, generator, hand, layout, report

BLOCK = Block(
    name="kuwen_envdet",
    folder=Path(__file__).parent,
    netlist=generator.write_netlist,
    benches=benches.BENCHES,
    mc=benches.MC,
    layouts=(layout,),
    faults=faults.faults,
    hand=hand.hand,
    plots=report.plots,
)
