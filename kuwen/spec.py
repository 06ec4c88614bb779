"""Spec files (spec/<block>.yaml): loading, validation and the pass/fail of one figure."""
import math
from pathlib import Path

import yaml

from kuwen import ROOT

REQUIRED = ("name", "brief", "limit", "unit", "bench", "corners")


class SpecError(ValueError):
    pass


def _bound(row, key):
    b = row.get(key)
    if not isinstance(b, dict) or not b or set(b) - {"min", "max"}:
        raise SpecError(f"row {row.get('name')!r}: {key} must be a mapping with min and/or max")
    for k, v in b.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise SpecError(f"row {row.get('name')!r}: {key}.{k} must be a number, got {v!r}")
    return b


def load(block: str = "kuwen_amp", path: Path | None = None) -> dict:
    path = path or ROOT / "spec" / f"{block}.yaml"
    if not path.is_file():
        raise SpecError(f"no spec file {path}")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise SpecError(f"{path}: needs a non-empty 'rows' list")
    names = set()
    for row in doc["rows"]:
        if not isinstance(row, dict):
            raise SpecError(f"{path}: every row must be a mapping, got {row!r}")
        missing = [k for k in REQUIRED if k not in row]
        if missing:
            raise SpecError(f"{path}: row {row.get('name')!r} lacks {', '.join(missing)}")
        if row["name"] in names:
            raise SpecError(f"{path}: row {row['name']!r} appears twice")
        names.add(row["name"])
        lim = _bound(row, "limit")
        brf = None if row["brief"] is None else _bound(row, "brief")   # None: a row the brief lacks
        if lim != brf and not str(row.get("reason", "")).strip():
            raise SpecError(f"{path}: row {row['name']!r} differs from the brief without a reason")
    return doc


def rows(doc) -> dict:
    return {r["name"]: r for r in doc["rows"]}


def judge(row: dict, value: float):
    """(pass, margin): margin > 0 is room left; in the row's unit."""
    if value is None or not math.isfinite(value):
        return False, float("nan")
    lim = row["limit"]
    margins = []
    if "min" in lim:
        margins.append(value - lim["min"])
    if "max" in lim:
        margins.append(lim["max"] - value)
    m = min(margins)
    return m >= 0, m


def fmt_bound(b) -> str:
    if not b:
        return "-"
    return " and ".join(f"{'>=' if k == 'min' else '<='} {v:g}" for k, v in sorted(b.items(), reverse=True))
