"""Simulation cases: a kit corner section, a temperature and a supply; the named sets of them."""
from dataclasses import dataclass

import yaml

from kuwen import ROOT, pdk

VDD = 1.8
LABELS = ROOT / "kuwen" / "corner_labels.yaml"     # written by `make gmid`


@dataclass(frozen=True)
class Case:
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = VDD
    models: str | None = None

    @property
    def key(self):
        v = "" if abs(self.vdd - VDD) < 1e-9 else f"_{self.vdd:g}V"
        return f"{self.corner}_{self.temp:g}{v}"

    @property
    def supply_case(self):
        return abs(self.vdd - VDD) > 1e-9


TT = (Case("tt", 27),)
CI = (Case("tt", 27), Case("ss", 85), Case("ff", -20))
FULL = tuple(Case(c, t) for c in pdk.CORNERS for t in (-20.0, 27.0, 85.0)) + (
    Case("tt", 27, 1.71), Case("tt", 27, 1.89))
SETS = {"tt": TT, "ci": CI, "full": FULL}


def parse(spec: str) -> tuple:
    """'tt', 'ci', 'full' or 'corner_temp[,corner_temp...]' (e.g. 'ss_85,ff_-20')."""
    if spec in SETS:
        return SETS[spec]
    cases = []
    for item in spec.split(","):
        corner, _, temp = item.partition("_")
        pdk.check_corner(corner)
        cases.append(Case(corner, float(temp or 27)))
    return tuple(cases)


def is_supply_key(key: str) -> bool:
    return key.endswith("V")


def label(key: str) -> str:
    """'sf_27' -> 'sf_27 (nfps)': corners named by what they measure (make gmid)."""
    if LABELS.is_file():
        lab = yaml.safe_load(LABELS.read_text())
        c = key.split("_")[0]
        if c in lab and lab[c] not in ("typ",):
            return f"{key} ({lab[c]})"
    return key
