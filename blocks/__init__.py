"""Kuwen's blocks, one folder each (spec, parameters, generator, benches, layout, faults, README).
The flow finds them by their folders (kuwen/block.py); nothing else lists them."""
