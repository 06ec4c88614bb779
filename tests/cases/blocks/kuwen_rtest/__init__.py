"""kuwen_rtest: the smallest block the flow takes, one kit resistor with its spec, bench and layout.
tests/test_blocks.py copies this folder into a temporary block folder (KUWEN_BLOCKS) and runs it
through the flow: adding a block is a folder of its own files and nothing else."""
from pathlib import Path

from kuwen.block import Block

from . import benches, generator, layout

BLOCK = Block(name="kuwen_rtest", folder=Path(__file__).parent, netlist=generator.write_netlist,
              benches=benches.BENCHES, layouts=(layout,))
