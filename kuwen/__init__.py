"""Kuwen: SKY130 baseband gain stage and AGC of a sub-microwatt OOK wake-up receiver."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
REFS = ROOT.parent / "shared" / "refs"


def write_atomic(path: Path, text: str) -> Path:
    """Write text so that a reader sees the old file or the new one, never half of one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")     # two writers never share a temp file
    tmp.write_text(text)
    tmp.replace(path)
    return path
