"""python3 -m icicle.layout.blocks --kit K --out build/<kit>/blocks/ [--png docs/layout]
[--blocks a,b] [--no-check]: GDS + spice per block, one grouped DRC run, LVS and centroid
check per block, summary table (cell, area um2, DRC, LVS, centroid, seconds)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import BLOCKS
from .signoff import build_kit, signoff_kit, table


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default=None, help="folder for <kit>-blk-<block>.png")
    ap.add_argument("--blocks", default=",".join(BLOCKS),
                    help="comma list of blocks (default: all)")
    ap.add_argument("--no-check", action="store_true", help="build only, no sign-off")
    ap.add_argument("--jobs", type=int, default=2, help="parallel LVS runs")
    a = ap.parse_args(argv)
    out = Path(a.out or f"build/{a.kit}/blocks")
    names = [b for b in a.blocks.split(",") if b]
    try:
        built = build_kit(a.kit, out, names, png=a.png)
    except ValueError as e:          # a device the generator cannot draw as sized
        print(f"kit {a.kit}: {e}", file=sys.stderr)
        return 2
    if a.no_check:
        for r in built.values():
            print(f"{r['cell']:12s} {r['area_um2']:10.1f} um2  {r['gds']}")
        return 0
    res = signoff_kit(a.kit, out, built, jobs=a.jobs)
    txt = table(a.kit, res)
    print(txt)
    (out / "summary.txt").write_text(txt + "\n")
    return 0 if all(r["drc"] and r["lvs"] and r["centroid"] for r in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
