"""Measured figures: benches record what they measured; the spec check reads them back.

Each record is one figure of one spec row at one condition:
    {id, kit, corner, temp, supply, value, unit, bench, form}
stored in build/<kit>/measured/<bench>.json (one file per bench, rewritten on each run), so a
re-run of one bench replaces only its own figures.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import ROOT


def folder(kit: str) -> Path:
    return ROOT / "build" / kit / "measured"


def write(kit: str, bench: str, records: list[dict]) -> Path:
    for r in records:
        for k in ("id", "corner", "temp", "supply", "value"):
            if k not in r:
                raise ValueError(f"{bench}: record {r} has no '{k}'")
        if not isinstance(r["value"], (int, float)) or not math.isfinite(r["value"]):
            raise ValueError(f"{bench}: {r['id']} value {r['value']!r} is not a finite number")
        r.setdefault("kit", kit)
        r.setdefault("bench", bench)
    p = folder(kit) / f"{bench}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(records, indent=1))
    return p


def read(kit: str) -> list[dict]:
    out = []
    for p in sorted(folder(kit).glob("*.json")):
        out += json.loads(p.read_text())
    return out
