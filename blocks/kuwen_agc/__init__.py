"""kuwen_agc: the AGC and wake-code correlator (Verilog), co-simulated with the chain (README.md)."""
from pathlib import Path

from kuwen.block import Block

from . import benches, chain, faults

BLOCK = Block(
    name="kuwen_agc",
    folder=Path(__file__).parent,
    netlist=chain.write,
    benches=benches.BENCHES,
    faults=faults.faults,
    report=benches.report,
    plots=benches.plots,
    uses=("kuwen_pga",),
)
