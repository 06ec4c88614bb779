"""Spec files (blocks/<block>/spec.yaml): loading, validation and the pass/fail of one figure."""
import math
from pathlib import Path

import yaml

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


def load(block: str | None = None, path: Path | None = None, benches=None) -> dict:
    """A block's spec by name (through the registry, which also checks the benches), or a spec file
    by path. benches: the bench names a row may give; a row naming another is an error here, at
    load time, not when the flow finds nothing to run."""
    if path is None:
        if block is None:
            raise SpecError("name a block or a spec file")
        from kuwen import block as registry
        return registry.get(block).spec()
    if not path.is_file():
        raise SpecError(f"no spec file {path}")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise SpecError(f"{path}: needs a non-empty 'rows' list")
    pins = doc.get("pins")
    if not isinstance(pins, dict) or not pins or any(
            not isinstance(v, list) or len(v) != 3 or v[1] not in ("input", "output", "inout")
            for v in pins.values()):
        raise SpecError(f"{path}: needs 'pins', a mapping of pin name to [type, direction, description] "
                        "in the subcircuit's order")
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
        if benches is not None and row["bench"] not in benches:
            raise SpecError(f"{path}: row {row['name']!r} names bench {row['bench']!r}, which the block "
                            f"does not have (it has {', '.join(sorted(benches))})")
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
