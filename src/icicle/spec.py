"""The specification table: spec/spec.yaml, checked against the brief's figures (spec/brief.yaml).

Each row holds a limit with the brief's figure beside it. A limit may be weaker than the brief
only with a written engineering reason and a `revised` tag (milestone 1, once); rows are never
removed, so every brief figure must have its row.

    python3 -m icicle.spec --kit sky130        # print the table for a kit
    python3 -m icicle.spec --check             # fail on a missing brief row / unjustified limit
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

from . import ROOT

SPEC = ROOT / "spec" / "spec.yaml"
BRIEF = ROOT / "spec" / "brief.yaml"


FIELDS = {"id", "figure", "unit", "kind", "brief", "limit", "kit", "conditions", "corners",
          "from", "budget", "scale", "revised", "setting", "moved", "capped"}
SETTINGS = {"osr", "band_khz", "supply"}      # rows whose value is a setting (unmet.settings)


class SpecError(RuntimeError):
    pass


def load(path: Path = SPEC) -> list[dict]:
    return yaml.safe_load(path.read_text())["rows"]


def setup(path: Path = SPEC) -> dict:
    """The spec's conditions: fs, OSR, band, the 90 % supply factor, corner temperatures."""
    return yaml.safe_load(path.read_text())["setup"]


def load_brief(path: Path = BRIEF) -> dict:
    return yaml.safe_load(path.read_text())


def weaker(kind: str, limit: float, brief: float) -> bool:
    if kind == "min":
        return limit < brief
    if kind == "max":
        return limit > brief
    return limit != brief


def check(rows: list[dict], brief: dict) -> list[str]:
    """Problems with the table; empty when it is sound."""
    errs = []
    seen = {}
    for r in rows:
        extra = set(r) - FIELDS
        if extra:   # e.g. an unquoted comma in a YAML flow mapping splits a value into a key
            errs.append(f"row {r.get('id', '?')}: unknown field(s) {sorted(map(str, extra))}")
        for key in ("id", "figure", "unit", "kind", "limit", "kit", "conditions"):
            if key not in r:
                errs.append(f"row {r.get('id', '?')}: no '{key}'")
        if r.get("kind") not in ("min", "max", "eq", "range"):
            errs.append(f"row {r.get('id')}: kind must be min, max, eq or range")
        mv = r.get("moved")
        if mv is not None:
            if not isinstance(mv, dict) or not str(mv.get("reason", "")).strip() or \
                    not isinstance(mv.get("from"), (int, float)):
                errs.append(f"row {r.get('id')}: 'moved' needs the former limit and a reason")
            elif isinstance(r.get("limit"), (int, float)) and mv["from"] and \
                    not 0.5 - 1e-9 <= float(r["limit"]) / float(mv["from"]) <= 2 + 1e-9:
                errs.append(f"row {r.get('id')} ({r.get('kit')}): limit {r['limit']} moved by "
                            f"more than 2x from {mv['from']}")
        if r.get("capped") and mv is None:
            errs.append(f"row {r.get('id')}: 'capped' without 'moved'")
        if r.get("setting") is not None and r["setting"] not in SETTINGS:
            errs.append(f"row {r.get('id')}: unknown setting '{r['setting']}' (have "
                        f"{sorted(SETTINGS)})")
        seen.setdefault(r.get("id"), []).append(r)
        rev = r.get("revised")
        if rev is not None:
            if not isinstance(rev, dict) or not str(rev.get("reason", "")).strip():
                errs.append(f"row {r['id']}: 'revised' needs a written reason")
            elif rev.get("milestone") != 1:
                errs.append(f"row {r['id']}: limits may be revised only at milestone 1")
    for bid, b in brief.items():
        for kit in b["kits"]:
            rs = [r for r in seen.get(bid, []) if r.get("kit") in (kit, "all")]
            if not rs:
                errs.append(f"brief row '{bid}' ({b['figure']}) missing for kit {kit}")
                continue
            for r in rs:
                if r.get("brief") != b["value"]:
                    errs.append(f"row {bid} ({kit}): brief figure {r.get('brief')} differs from "
                                f"the brief's {b['value']}")
                if weaker(b["kind"], float(r["limit"]), float(b["value"])) and not (
                        r.get("revised") and str(r["revised"].get("reason", "")).strip()):
                    errs.append(f"row {bid} ({kit}): limit {r['limit']} is weaker than the "
                                f"brief's {b['value']} without a written reason")
    return errs


def rows_for(rows: list[dict], kit: str) -> list[dict]:
    return [r for r in rows if r["kit"] in (kit, "all")]


SYM = {"min": ">=", "max": "<=", "eq": "=", "range": "in"}


def limit_str(r: dict) -> str:
    """A row's limit as written in the tables: '>= 72', '1 .. 10'."""
    lim = r["limit"]
    return f"{lim[0]} .. {lim[1]}" if isinstance(lim, list) else f"{SYM[r['kind']]} {lim}"


def brief_str(r: dict) -> str:
    return "" if r.get("brief") is None else f"{SYM[r['kind']]} {r['brief']}"


def table_md(rows: list[dict], kit: str) -> str:
    out = [f"| id | figure | brief | limit | unit | conditions | corners | reason for revision |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows_for(rows, kit):
        brief, lim = brief_str(r), limit_str(r)
        reason = (r.get("revised") or {}).get("reason", "")
        out.append(f"| {r['id']} | {r['figure']} | {brief} | {lim} | {r['unit']} | "
                   f"{r['conditions']} | {', '.join(map(str, r.get('corners', [])))} | {reason} |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    rows = load()
    errs = check(rows, load_brief())
    if a.kit:
        print(table_md(rows, a.kit))
    if errs:
        print("SPEC CHECK FAILED:\n  " + "\n  ".join(errs), file=sys.stderr)
        return 1
    if a.check:
        print(f"spec check: {len(rows)} rows, every brief figure present, no unjustified limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
