"""The test block's schematic: one kit resistor."""
from kuwen import BUILD
from kuwen.hdl import ModuleBuilder, check_kit_only, netlist

PORTS = ("A", "B", "VSS")
W, L = 0.35, 8.5        # centres the kit's -15/+15 % R corners in the spec window


def module():
    b = ModuleBuilder("kuwen_rtest", PORTS)
    b.res("R0", "A", "B", W, L)
    return b.m


def write_netlist(path=BUILD / "netlist" / "kuwen_rtest.spice"):
    check_kit_only(netlist(module(), path), path)
    return path
