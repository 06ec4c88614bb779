"""kuwen_amp: three-stage SMFFC amplifier into the 20 pF cap_mim_m3_1 hold capacitor (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import benches, faults, generator, hold_cap, layout, report

BLOCK = Block(
    name="kuwen_amp",
    folder=Path(__file__).parent,
    netlist=lambda: generator.write_netlists()["kuwen_amp"],
    benches=benches.BENCHES,
    mc=benches.MC,
    layouts=(hold_cap, layout),
    faults=faults.faults,
    report=report.extras,
    plots=report.plots,
    hand=report.hand,
)
