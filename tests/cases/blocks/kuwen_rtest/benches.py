"""The test block's bench: 0.1 V across the resistor, R = V / I."""
from kuwen.bench import deck, header
from kuwen.block import Bench


def deck_dc(case, netlist, form="short"):
    lines = header("rtest dc", case, netlist) + ["va a 0 0.1", "xr a 0 0 kuwen_rtest"]
    return deck(lines, ["op", "let r = 0.1 / (-i(va))", "wrdata r.dat r"]), ["r.dat"]


def measure_dc(res):
    return {"resistance": float(res["r.dat"]["r"][0]) / 1e3}


BENCHES = {"dc": Bench(deck_dc, measure_dc)}
