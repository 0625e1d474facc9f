"""Hold every measured figure against the specification table.

    python3 -m icicle.check --kit sky130 [--require]
One line per (row, condition): kit, corner, temp, supply, measured, limit, required, margin,
PASS/FAIL; the worst margin per row is summarised. Exits non-zero on any FAIL, and with
--require also when a spec row has no measurement for the kit.
"""
from __future__ import annotations

import sys

from . import spec
from .sim import measured


def margin(row: dict, value: float) -> float:
    """Positive = inside the limit, in the row's unit."""
    lim = row["limit"]
    k = row["kind"]
    if k == "min":
        return value - float(lim)
    if k == "max":
        return float(lim) - value
    if k == "range":
        return min(value - float(lim[0]), float(lim[1]) - value)
    return -abs(value - float(lim))          # eq: exact (within float noise)


def evaluate(kit: str, rows=None, recs=None) -> list[dict]:
    rows = spec.rows_for(rows if rows is not None else spec.load(), kit)
    recs = recs if recs is not None else measured.read(kit)
    byid = {r["id"]: r for r in rows}
    out = []
    for m in recs:
        row = byid.get(m["id"])
        if row is None:
            raise KeyError(f"measured figure '{m['id']}' ({m.get('bench')}) has no spec row "
                           f"for kit {kit}")
        mg = margin(row, m["value"])
        ok = mg >= -1e-9 * max(1.0, abs(m["value"]))
        out.append(dict(m, limit=row["limit"], kind=row["kind"], required=row.get("required"),
                        unit=row["unit"], margin=mg, ok=ok))
    return out


def worst(res: list[dict]) -> dict:
    """Per spec row id: the evaluated figure with the smallest margin."""
    out: dict = {}
    for r in res:
        if r["id"] not in out or r["margin"] < out[r["id"]]["margin"]:
            out[r["id"]] = r
    return out


def fmt(r: dict) -> str:
    lim = r["limit"]
    lim = f"{lim[0]}..{lim[1]}" if isinstance(lim, list) else f"{ {'min': '>=', 'max': '<=', 'eq': '=='}[r['kind']]} {lim}"
    req = "" if r["required"] is None else f"required {r['required']}"
    return (f"{r['kit']:7s} {r['id']:16s} {r['corner']:>3s} {r['temp']:>5g}C "
            f"{r['supply']:5.3g}V  meas {r['value']:10.4g} {r['unit']:6s} limit {lim:>9s} "
            f"{req:14s} margin {r['margin']:+10.4g}  {'PASS' if r['ok'] else 'FAIL'}  "
            f"{r.get('view', '-'):14s} [{r['bench']}]")


def main(argv=None):
    from . import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.kit)
    ap.add_argument("--require", action="store_true",
                    help="fail when a spec row has no measurement")
    a = ap.parse_args(argv)
    res = evaluate(a.kit)
    # the same condition's schematic and post-layout figures print on adjacent lines
    for r in sorted(res, key=lambda r: (r["id"], str(r["corner"]), float(r["temp"]),
                                        float(r["supply"]), r.get("view", "-"))):
        print(fmt(r))
    worst_ = worst(res)
    print(f"\nworst margin per row ({a.kit}):")
    for i, r in sorted(worst_.items()):
        print(f"  {i:16s} {r['margin']:+.4g} {r['unit']} at {r['corner']} {r['temp']:g}C "
              f"{r['supply']:.3g}V  {'PASS' if r['ok'] else 'FAIL'}")
    fails = [r for r in res if not r["ok"]]
    missing = [r["id"] for r in spec.rows_for(spec.load(), a.kit) if r["id"] not in worst_]
    if missing:
        print(f"\nno measurement yet for: {', '.join(sorted(set(missing)))}")
    if fails or (a.require and missing):
        print(f"\nSPEC CHECK FAILED ({len(fails)} failing figures"
              f"{', missing rows' if a.require and missing else ''})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys
    from . import cli
    sys.exit(cli.run(main))
