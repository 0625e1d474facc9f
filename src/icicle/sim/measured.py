"""Measured figures: the benches record what they measured; the check and the datasheet read it.

The records are committed (records/<kit>/), so a measured figure outlives build/ and `make
clean`, and the datasheet regenerates from the repository alone:

    records/<kit>/figures/<bench>.json   figures of spec rows, one file per bench driver
    records/<kit>/faults/<bench>.json    figures of planted-fault runs (each must FAIL its row)
    records/<kit>/bitstreams/<tag>.bits|.json  modulator runs the datasheet cites (bits, one
                                               per line, and their conditions)
    records/<kit>/<name>.json            other cited results (netlist, current split, ...)

A figure record is one figure of one spec row at one condition:
    {id, corner, temp, supply, value, unit, form, [view, ota, what, noise, fault, design], kit,
     bench, command, netlist}
`command` re-makes it; `netlist` is the sha256 (16 hex) of the netlist text it simulated or
signed off. `design` names the circuit the figure belongs to when several designs answer the
same spec rows (e.g. "lean"); a record without it belongs to the first design (DEFAULT_DESIGN),
and the unmet list holds each design's figures separately (icicle/unmet.py). `view` names what
was simulated: the schematic (DEFAULT_VIEW, also a record without it) or a netlist extracted
from the layout (e.g. "extracted"); the unmet list holds each view's figures separately too. A
re-run replaces the records of its own conditions (KEY, which holds the design and the view) and
never drops another's, so a partial run (one corner, one kit, one design, one view) cannot lose
a figure measured before.

Tests write nowhere in records/: tests/conftest.py points ICICLE_RECORDS at a temporary folder.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
from pathlib import Path

from .. import ROOT

COMMITTED = ROOT / "records"
# what makes two records "the same condition" (a re-run replaces it)
KEY = ("id", "corner", "temp", "supply", "view", "form", "ota", "what", "noise", "fault",
       "design")
# the design a record without a `design` field belongs to
DEFAULT_DESIGN = "first"
# the view a record without a `view` field was measured on
DEFAULT_VIEW = "schematic"


def design_of(rec: dict) -> str:
    """The design a record (or an unmet-list entry) belongs to: its `design`, else the first."""
    return rec.get("design") or DEFAULT_DESIGN


def view_of(rec: dict) -> str:
    """The view a record (or an unmet-list entry) was measured on: its `view`, else the
    schematic."""
    return rec.get("view") or DEFAULT_VIEW


def root() -> Path:
    return Path(os.environ.get("ICICLE_RECORDS") or COMMITTED)


def kit_dir(kit: str, base: Path | None = None) -> Path:
    return (base or root()) / kit


def folder(kit: str, base: Path | None = None) -> Path:
    return kit_dir(kit, base) / "figures"


def planted_folder(kit: str, base: Path | None = None) -> Path:
    return kit_dir(kit, base) / "faults"


def bits_dir(kit: str, base: Path | None = None) -> Path:
    return kit_dir(kit, base) / "bitstreams"


def scratch(kit: str) -> Path:
    """By-products of the benches that no datasheet cites (per-block currents, info)."""
    return ROOT / "build" / kit / "measured"


def netlist_hash(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def key(r: dict) -> tuple:
    return tuple(round(float(r[k]), 4) if k == "supply" else
                 design_of(r) if k == "design" else view_of(r) if k == "view" else r.get(k)
                 for k in KEY)


def dumps(obj) -> str:
    """JSON as committed: sorted keys, one space indent, newline at the end (stable diffs)."""
    return json.dumps(obj, indent=1, sort_keys=True) + "\n"


def _sort(recs: list[dict]) -> list[dict]:
    return sorted(recs, key=lambda r: tuple(str(x) for x in key(r)))


def write(kit: str, bench: str, records: list[dict], *, command: str, netlist: str,
          planted: bool = False, base: Path | None = None) -> Path:
    """Merge records into <bench>.json: same-condition records are replaced, others kept."""
    if not command or not isinstance(command, str):
        raise ValueError(f"{bench}: a record needs the command that re-makes it")
    if not netlist:
        raise ValueError(f"{bench}: a record needs the netlist text it was measured on")
    h = netlist_hash(netlist)
    new = []
    for r in records:
        for k in ("id", "corner", "temp", "supply", "value", "unit"):
            if k not in r:
                raise ValueError(f"{bench}: record {r} has no '{k}'")
        if not isinstance(r["value"], (int, float)) or not math.isfinite(r["value"]):
            raise ValueError(f"{bench}: {r['id']} value {r['value']!r} is not a finite number")
        if "design" in r and not (isinstance(r["design"], str) and r["design"]):
            raise ValueError(f"{bench}: {r['id']} design {r['design']!r} is not a name")
        if planted and not r.get("fault"):
            raise ValueError(f"{bench}: a fault record names its fault")
        if not planted and r.get("fault"):
            raise ValueError(f"{bench}: {r['id']} is a planted-fault figure: write it with "
                             "planted=True (records/<kit>/faults), never among the design's")
        rec = dict(r, kit=kit, command=command, netlist=h)
        rec.setdefault("bench", bench)        # the deck's name where the driver gives it
        new.append(rec)
    keys = [key(r) for r in new]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{bench}: two records of one condition in one run: "
                         f"{[k for k in keys if keys.count(k) > 1][:2]}")
    p = (planted_folder if planted else folder)(kit, base) / f"{bench}.json"
    old = json.loads(p.read_text()) if p.is_file() else []
    mine = set(keys)
    merged = _sort([r for r in old if key(r) not in mine] + new)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(dumps(merged))
    return p


def read(kit: str, base: Path | None = None, planted: bool = False) -> list[dict]:
    out = []
    d = (planted_folder if planted else folder)(kit, base)
    for p in sorted(d.glob("*.json")):
        out += json.loads(p.read_text())
    return out


def write_doc(kit: str, name: str, obj: dict, base: Path | None = None) -> Path:
    """A cited result other than figures (records/<kit>/<name>.json), e.g. the netlist facts."""
    p = kit_dir(kit, base) / f"{name}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(dumps(obj))
    return p


def read_doc(kit: str, name: str, base: Path | None = None) -> dict | None:
    p = kit_dir(kit, base) / f"{name}.json"
    return json.loads(p.read_text()) if p.is_file() else None


def write_run(kit: str, tag: str, bits, info: dict, base: Path | None = None) -> Path:
    """A modulator run the datasheet cites: its bitstream (one 0/1 per line) and conditions."""
    d = bits_dir(kit, base)
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{tag}.bits").write_text("\n".join(str(int(b)) for b in bits) + "\n")
    (d / f"{tag}.json").write_text(dumps(info))
    return d / f"{tag}.json"


def runs(kit: str, base: Path | None = None) -> list[dict]:
    out = []
    for f in sorted(bits_dir(kit, base).glob("*.json")):
        d = json.loads(f.read_text())
        if (f.with_suffix(".bits")).is_file():
            d["_bits"] = f.with_suffix(".bits")
            out.append(d)
    return out


def reproduce(kit: str, fresh: list[dict], netlist_text: str, benches: tuple,
              rel: float = 1e-3) -> list[str]:
    """Committed records of `benches` (their 'bench' field) and of the views measured now
    against figures measured now at the same conditions: the netlist must be the one simulated
    now and every value must reproduce within `rel`. Empty when the records are current."""
    views = {view_of(r) for r in fresh}
    com = [r for r in read(kit, COMMITTED) if r["bench"] in benches and view_of(r) in views]
    out = []
    h = netlist_hash(netlist_text)
    stale = sorted({r["netlist"] for r in com} - {h})
    if stale:
        out.append(f"{kit} {'/'.join(benches)}: committed records of netlist {stale}, "
                   f"simulated now {h}: re-run the bench (records/{kit}/figures)")
    byk = {key(r): r for r in com}
    n = 0
    for r in fresh:
        c = byk.get(key(dict(r, form=r.get("form", "short"))))
        if c is None:
            continue
        n += 1
        if abs(c["value"] - r["value"]) > rel * max(abs(r["value"]), 1e-12):
            out.append(f"{kit} {r['id']} {r['corner']} {r['temp']:g}C {r['supply']:g}V: "
                       f"committed {c['value']:.6g}, measured now {r['value']:.6g}")
    if n == 0:
        out.append(f"{kit} {'/'.join(benches)}: no committed record at the conditions "
                   "measured now")
    return out
