"""The specification table: spec/spec.yaml, checked against the statement of work's figures
(spec/required.yaml).

Each row holds a limit with the required figure beside it. Limits are the specification's and
never change (tests/test_spec.py holds each to tests/cases/spec_limits.yaml). No limit is weaker
than its required figure; rows are never removed, so every required figure has its row. Each
row's `from` gives the origin of its limit.

The plan (icicle.analysis.lean) may need more or less than a derived limit. The analysis report
prints the plan's need beside each limit (table_md's `needs`). Where the plan needs more, the
design is sized to the plan: a limit is a floor, not a target.

    python3 -m icicle.spec --kit sky130        # print the table for a kit
    python3 -m icicle.spec --check             # fail on a missing required row / a weaker limit
"""
from __future__ import annotations

import sys
from pathlib import Path

import yaml

from . import ROOT

SPEC = ROOT / "spec" / "spec.yaml"
REQUIRED = ROOT / "spec" / "required.yaml"


FIELDS = {"id", "figure", "unit", "kind", "required", "limit", "kit", "conditions", "corners",
          "from", "budget", "scale", "setting"}
SETTINGS = {"osr", "band_khz", "supply"}      # rows whose value is a setting (unmet.settings)


class SpecError(RuntimeError):
    pass


def load(path: Path = SPEC) -> list[dict]:
    return yaml.safe_load(path.read_text())["rows"]


def setup(path: Path = SPEC) -> dict:
    """The spec's conditions: fs, OSR, band, the 90 % supply factor, corner temperatures."""
    return yaml.safe_load(path.read_text())["setup"]


def load_required(path: Path = REQUIRED) -> dict:
    return yaml.safe_load(path.read_text())


def weaker(kind: str, limit: float, required: float) -> bool:
    if kind == "min":
        return limit < required
    if kind == "max":
        return limit > required
    return limit != required


def check(rows: list[dict], required: dict) -> list[str]:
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
        if r.get("setting") is not None and r["setting"] not in SETTINGS:
            errs.append(f"row {r.get('id')}: unknown setting '{r['setting']}' (have "
                        f"{sorted(SETTINGS)})")
        seen.setdefault(r.get("id"), []).append(r)
    for bid, b in required.items():
        for kit in b["kits"]:
            rs = [r for r in seen.get(bid, []) if r.get("kit") in (kit, "all")]
            if not rs:
                errs.append(f"required row '{bid}' ({b['figure']}) missing for kit {kit}")
                continue
            for r in rs:
                if r.get("required") != b["value"]:
                    errs.append(f"row {bid} ({kit}): required figure {r.get('required')} differs "
                                f"from the statement of work's {b['value']}")
                if weaker(b["kind"], float(r["limit"]), float(b["value"])):
                    errs.append(f"row {bid} ({kit}): limit {r['limit']} is weaker than the "
                                f"required {b['value']}")
    return errs


def rows_for(rows: list[dict], kit: str) -> list[dict]:
    return [r for r in rows if r["kit"] in (kit, "all")]


SYM = {"min": ">=", "max": "<=", "eq": "=", "range": "in"}


def limit_str(r: dict) -> str:
    """A row's limit as written in the tables: '>= 72', '1 .. 10'."""
    lim = r["limit"]
    return f"{lim[0]} .. {lim[1]}" if isinstance(lim, list) else f"{SYM[r['kind']]} {lim}"


def required_str(r: dict) -> str:
    return "" if r.get("required") is None else f"{SYM[r['kind']]} {r['required']}"


def fmt(v: float) -> str:
    """A plan figure as the tables print it (4 significant digits)."""
    return f"{v:.4g}"


def needs_more(kind: str, limit, need: float) -> bool:
    """True where the plan needs more than the limit: a higher minimum, a lower maximum."""
    if isinstance(limit, list) or kind not in ("min", "max"):
        return False
    return need > float(limit) if kind == "min" else need < float(limit)


SIZED = "sized to the plan"


def need_str(r: dict, need: float | None) -> str:
    """The plan's need as the table prints it: '>= 12.3', with the marker where it exceeds
    the limit."""
    if need is None:
        return ""
    s = f"{SYM[r['kind']]} {fmt(need)}"
    return f"{s} ({SIZED})" if needs_more(r["kind"], r["limit"], need) else s


def table_md(rows: list[dict], kit: str, needs: dict | None = None) -> str:
    """The kit's rows as a Markdown table. needs: {row id: the plan's need in the row's unit}
    (the analysis report computes it from the lean plan); without it the column stays empty."""
    needs = needs or {}
    out = ["| id | figure | required | limit | plan needs | unit | conditions | corners |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows_for(rows, kit):
        req, lim = required_str(r), limit_str(r)
        need = need_str(r, needs.get(r["id"]))
        out.append(f"| {r['id']} | {r['figure']} | {req} | {lim} | {need} | {r['unit']} | "
                   f"{r['conditions']} | {', '.join(map(str, r.get('corners', [])))} |")
    return "\n".join(out)


def main(argv=None):
    from . import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", type=cli.kit)
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    rows = load()
    errs = check(rows, load_required())
    if a.kit:
        print(table_md(rows, a.kit))
    if errs:
        print("SPEC CHECK FAILED:\n  " + "\n  ".join(errs), file=sys.stderr)
        return 1
    if a.check:
        print(f"spec check: {len(rows)} rows, every required figure present, no weaker limit")
    return 0


if __name__ == "__main__":
    import sys
    from . import cli
    sys.exit(cli.run(main))
