"""Kuwen: SKY130 baseband gain stage and AGC of a sub-microwatt OOK wake-up receiver."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
REFS = ROOT.parent / "shared" / "refs"
