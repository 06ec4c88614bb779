"""Simulation cases: a kit MOS corner section, a resistor/capacitor corner, a temperature and a
supply; the named sets of them.

The MOS corners are the kit's five sections (tt, ss, ff, sf, fs; `_mm` adds mismatch). The
resistor/capacitor corners are the kit's: `nom` (what the five MOS sections load), and the R/C of
its ll, hh, hl and lh sections, named here by what they move: rlcl (res_xhigh_po -15 %, MiM low),
rhch (+15 %, MiM high), rhcl, rlch (kuwen/pdk.py RC_CORNERS). A case key names both:
`ss_85` (nominal R/C), `ff-rlcl_85` (fast MOS, low R, low C, 85 C), `tt_27_1.71V` (supply).
"""
from dataclasses import dataclass

import yaml

from kuwen import ROOT, pdk

VDD = 1.8
LABELS = ROOT / "kuwen" / "corner_labels.yaml"     # written by `make gmid`
TEMPS = (-20.0, 27.0, 85.0)
RC = tuple(pdk.RC_CORNERS)                          # the four R/C extremes (nominal is rc=None)


@dataclass(frozen=True)
class Case:
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = VDD
    models: str | None = None
    rc: str | None = None          # None: the kit's nominal R and C; else one of RC

    def __post_init__(self):
        object.__setattr__(self, "rc", pdk.check_rc(self.rc))

    @property
    def key(self):
        v = "" if abs(self.vdd - VDD) < 1e-9 else f"_{self.vdd:g}V"
        rc = f"-{self.rc}" if self.rc else ""
        return f"{self.corner}{rc}_{self.temp:g}{v}"

    @property
    def supply_case(self):
        return abs(self.vdd - VDD) > 1e-9


TT = (Case("tt", 27),)
# CI: typical, the two MOS extremes at their worst temperatures, and the slow R/C extreme: high
# res_xhigh_po (the PTAT current and every current copied from it fall 13 %) and high MiM (every
# load and compensation capacitor +14 %) at the slow, cold corner, where the bias current sits at
# its floor and the speed rows (GBW, slew, settling, band edge) have their least margin. The other
# extreme (low R at 85 C) holds supply-current rows that fail (OPEN.md, `make signoff-full`).
CI = (Case("tt", 27), Case("ss", 85), Case("ff", -20), Case("ss", -20, rc="rhch"))
# every MOS corner at every temperature with nominal R/C, the supply at +-5 %, and every MOS corner
# with every R/C extreme at every temperature
PVT = tuple(Case(c, t) for c in pdk.CORNERS for t in TEMPS) + (
    Case("tt", 27, 1.71), Case("tt", 27, 1.89))
RCX = tuple(Case(c, t, rc=r) for r in RC for c in pdk.CORNERS for t in TEMPS)
FULL = PVT + RCX
SETS = {"tt": TT, "ci": CI, "pvt": PVT, "rc": RCX, "full": FULL}


def parse(spec: str) -> tuple:
    """'tt', 'ci', 'pvt' (MOS x temperature x supply, nominal R/C), 'rc' (MOS x R/C extremes x
    temperature), 'full' (both), or 'corner[-rc]_temp[,...]' (e.g. 'ss_85,ff-rlcl_85')."""
    if spec in SETS:
        return SETS[spec]
    cases = []
    for item in spec.split(","):
        corner, _, temp = item.partition("_")
        corner, _, rc = corner.partition("-")
        pdk.check_corner(corner)
        cases.append(Case(corner, float(temp or 27), rc=rc or None))
    return tuple(cases)


def is_supply_key(key: str) -> bool:
    return key.endswith("V")


def label(key: str) -> str:
    """'sf_27' -> 'sf_27 (nfps)': corners named by what they measure (make gmid)."""
    if LABELS.is_file():
        lab = yaml.safe_load(LABELS.read_text())
        c = key.split("_")[0].split("-")[0]
        if c in lab and lab[c] not in ("typ",):
            return f"{key} ({lab[c]})"
    return key
