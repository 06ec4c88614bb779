"""kuwen_comp: the clocked StrongARM comparator of the receiver's slicer and AGC (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import benches, compref_layout, faults, generator, layout

BLOCK = Block(
    name="kuwen_comp",
    folder=Path(__file__).parent,
    netlist=generator.write_netlist,
    benches=benches.BENCHES,
    mc=benches.MC,
    layouts=(layout, compref_layout),
    faults=faults.faults,
)
