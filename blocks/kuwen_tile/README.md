# kuwen_tile: the receiver tile, laid out whole

The baseband of the wake-up receiver as one layout: the co-simulation chain `kuwen_agc_chain`
(`blocks/kuwen_agc/chain.py`) and the AGC/correlator logic, placed, routed, filled and signed off
(issue 19).

(results table below is written from the runs listed under "How it was measured")
