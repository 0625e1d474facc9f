"""python3 -m icicle.layout.blocks --kit K [--design first|lean] --out build/<kit>/blocks/
[--png docs/layout] [--blocks a,b] [--no-check] [--doc F]: GDS + spice per block, one grouped
DRC run, the kit's antenna check, LVS and centroid check per block, summary table (cell,
devices, area um2, size, DRC, antenna violations, LVS, centroid with the matched groups and
their x / y offsets); a centroid failure the unmet list names by kit, block and group is
printed with its entry and does not fail the run. The lean design's summary (without
timings) also goes to docs/layout/<kit>-lean-blocks.txt unless --doc says otherwise ('' for
none)."""
from __future__ import annotations

from pathlib import Path

import yaml

from ... import ROOT
from . import DESIGNS
from .signoff import build_kit, signoff_kit, table

DOC = {"lean": "docs/layout/{kit}-lean-blocks.txt"}     # design -> committed summary


def main(argv=None):
    from ... import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--design", choices=sorted(DESIGNS), default="first",
                    help="which design's blocks (first: BLOCKS, lean: LEAN_BLOCKS)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default=None, help="folder for <kit>-blk-<block>.png")
    ap.add_argument("--blocks", default=None,
                    help="comma list of blocks (default: all of the design)")
    ap.add_argument("--no-check", action="store_true", help="build only, no sign-off")
    ap.add_argument("--jobs", type=int, default=2, help="parallel LVS runs")
    ap.add_argument("--doc", default=None,
                    help="summary file without timings (default: the design's, if any)")
    a = ap.parse_args(argv)
    out = Path(a.out or f"build/{a.kit}/blocks" + ("" if a.design == "first" else f"-{a.design}"))
    names = [b for b in (a.blocks or ",".join(DESIGNS[a.design])).split(",") if b]
    try:
        built = build_kit(a.kit, out, names, png=a.png)
    except ValueError as e:          # a size off the grid, a device the generator cannot draw
        ap.error(f"kit {a.kit}: {e}")
    if a.no_check:
        for r in built.values():
            print(f"{r['cell']:14s} {r['area_um2']:10.1f} um2  {r['gds']}")
        return 0
    res = signoff_kit(a.kit, out, built, jobs=a.jobs)
    txt = table(a.kit, res)
    print(txt)
    (out / "summary.txt").write_text(txt + "\n")
    doc = a.doc if a.doc is not None else DOC.get(a.design, "")
    if doc:
        f = ROOT / doc.format(kit=a.kit)
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(table(a.kit, res, timing=False, title=f"{a.design} design blocks") + "\n")
        print(f"summary: {f}")
    # a centroid failure on the unmet list (an entry naming the kit, block and group) is
    # printed with its entry and does not stop the main job; any other failure does
    entries = yaml.safe_load((ROOT / "spec" / "unmet.yaml").read_text())["entries"]
    listed = {(blk, g): e["id"] for e in entries if e.get("kit") == a.kit
              for blk, gs in (e.get("groups") or {}).items() for g in gs}
    ok_cen = True
    for name, r in res.items():
        bad = [g.name for g in r["centroid_report"].groups if not g.passed]
        if r["centroid"]:
            continue
        unl = [g for g in bad if (name, g) not in listed] + r["centroid_report"].problems
        if unl or not bad:
            ok_cen = False
        else:
            print(f"{name}: centroid FAIL in groups {', '.join(bad)}: on the unmet list "
                  f"({', '.join(sorted({listed[(name, g)] for g in bad}))})")
    # an LVS that fails only in its finger census, on a cell the unmet list names for it
    # (lvs_sizes), is printed with its entry; any other LVS failure fails the run
    from ... import unmet
    lvs_listed = unmet.lvs_sizes_listed(a.kit)
    ok_lvs = True
    for name, r in res.items():
        known = None if r["lvs"] else unmet.lvs_known(r["lvs_report"], lvs_listed)
        if known:
            print(f"{name}: LVS finger census differs: on the unmet list ({known})")
        ok_lvs &= bool(r["lvs"] or known)
    # an antenna violation fails the run, in either design
    return 0 if ok_cen and ok_lvs and all(r["drc"] and r["antenna"]
                                          for r in res.values()) else 1


if __name__ == "__main__":
    import sys
    from ... import cli
    sys.exit(cli.run(main))
