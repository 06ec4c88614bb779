"""kuwen_tile: the receiver's analog tile laid out whole, filled and signed off (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import bias_layout, faults, layout

BLOCK = Block(
    name="kuwen_tile",
    folder=Path(__file__).parent,
    netlist=layout.write_netlist,
    benches={},
    layouts=(bias_layout, layout),
    faults=faults.faults,
    symbol_only=True,
    uses=("kuwen_agc", "kuwen_pga", "kuwen_envdet", "kuwen_comp", "kuwen_ptat", "kuwen_amp"),
)
