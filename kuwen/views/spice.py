"""Read a SPICE netlist (Hdl21's or xschem's) into subcircuits of kit-device and subcircuit
instances, so that views can be drawn from, and compared with, the netlist the flow signs off."""
import shlex
from dataclasses import dataclass, field


@dataclass
class Inst:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    insts: list = field(default_factory=list)


def _lines(text):
    """Logical lines: continuation lines joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str) -> dict:
    """{subckt name: Subckt}; only X instances (the flow's netlists hold nothing else)."""
    subs, cur = {}, None
    for line in _lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            t = line.split()
            cur = Subckt(t[1], [p for p in t[2:] if "=" not in p])
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low.startswith("x"):
            toks = shlex.split(line)
            pos = [t for t in toks[1:] if "=" not in t]
            params = {}
            for t in toks[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            cur.insts.append(Inst(toks[0], pos[:-1], pos[-1], params))
        elif cur is not None and not low.startswith("."):
            raise ValueError(f"{cur.name}: element {line.split()[0]} is not a subcircuit instance")
    return subs


def number(v: str) -> float:
    return float(str(v).strip("'\""))
