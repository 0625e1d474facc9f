"""Build and sign off the blocks of one kit: GDS + spice per block, one grouped GDS (all
blocks side by side under one top cell) for a single DRC run whose violations are mapped back
to their block by location, LVS per block (in parallel), centroid check per block."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import BLOCKS, _entry, build, flatten, subckt
from .core import grid_check
from ..tech import Tech

GROUP_CELL = "ICICLE_BLOCKS"
GAP_UM = 20.0


def build_kit(kit: str, out: Path, names=None, png: str | None = None) -> dict:
    """Draw the named blocks (default: BLOCKS) into `out`. Every block's sizes are held to
    the kit's grid first (:func:`.core.grid_check`, ValueError): a size off it fails before
    anything is drawn or written."""
    out = Path(out)
    t = Tech(kit)
    subs = {name: subckt(t.kit, name) for name in names or list(BLOCKS)}
    for s in subs.values():
        grid_check(s)
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    lyg = kdb.Layout()
    lyg.dbu = t.dbu
    top = lyg.create_cell(GROUP_CELL)
    x = 0.0
    for name, s in subs.items():
        t0 = time.monotonic()
        b, spice = build(Tech(kit), s, **_entry(name)[1])
        dt = time.monotonic() - t0
        gds, sp = out / f"{s.name}.gds", out / f"{s.name}.spice"
        b.ly.write(str(gds))
        sp.write_text(spice)
        (out / f"{s.name}.hier.spice").write_text(s.spice())
        bb = b.cell.dbbox()
        c = lyg.create_cell(s.name)
        c.copy_tree(b.cell)
        tr = kdb.DTrans(kdb.DVector(x - bb.left, -bb.bottom))
        top.insert(kdb.DCellInstArray(c.cell_index(), tr))
        res[name] = {"cell": s.name, "gds": gds, "spice": sp, "ports": list(s.ports),
                     "build_s": round(dt, 2),
                     "area_um2": round(bb.width() * bb.height(), 1),
                     "size_um": (round(bb.width(), 2), round(bb.height(), 2)),
                     "group_box": bb.transformed(tr), "matched": len(b.arrays),
                     "devices": sum(d.m for d in flatten(s) if d.kind != "sub")}
        x += bb.width() + GAP_UM
        if png:
            from ..primitives import render_png
            render_png(gds, Path(png) / f"{kit}-blk-{name}.png", t, size=(480, 600))
    grp = out / "blocks_all.gds"
    lyg.write(str(grp))
    for r in res.values():
        r["group_gds"] = grp
    return res


def signoff_kit(kit: str, out: Path, built: dict, jobs: int = 2) -> dict:
    from ...signoff import antenna, drc, lvs
    from ..centroid import check as ccheck
    out = Path(out)
    t = Tech(kit)
    grp = next(iter(built.values()))["group_gds"]
    t0 = time.monotonic()
    d = drc(kit, grp, GROUP_CELL, out / "signoff" / "drc")
    t_drc = time.monotonic() - t0
    for r in built.values():
        r["drc_errors"] = 0
        r["drc_rules"] = set()
    unplaced = 0
    for v in d.violations:
        locs = v.locations or []
        for loc in locs:
            c = kdb.DPoint((loc[0] + loc[2]) / 2, (loc[1] + loc[3]) / 2)
            hit = [r for r in built.values() if r["group_box"].enlarged(1.0, 1.0).contains(c)]
            for r in hit:
                r["drc_errors"] += 1
                r["drc_rules"].add(f"{v.deck}:{v.rule}")
            if not hit:
                unplaced += 1
        if v.count > len(locs):         # locations beyond the kept ones: charge the blocks seen
            for r in built.values():
                if any(f"{v.deck}:{v.rule}" == x for x in r["drc_rules"]):
                    r["drc_errors"] += v.count - len(locs)
                    break
    for r in built.values():
        r["drc"] = d.passed or (r["drc_errors"] == 0 and unplaced == 0)
        r["drc_s"] = round(t_drc, 1)
        r["drc_report"] = d

    def one(item):
        name, r = item
        t1 = time.monotonic()
        v = lvs(kit, r["gds"], r["cell"], r["spice"], out / "signoff" / r["cell"] / "lvs",
                ports=r["ports"])
        return name, v, time.monotonic() - t1
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for name, v, dt in ex.map(one, list(built.items())):
            r = built[name]
            r["lvs"], r["lvs_s"], r["lvs_report"] = v.passed, round(dt, 1), v
    def ant(item):                  # the kit's antenna check, per block
        name, r = item
        return name, antenna(kit, r["gds"], r["cell"], out / "signoff" / r["cell"] / "antenna")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for name, v in ex.map(ant, list(built.items())):
            r = built[name]
            r["antenna"], r["antenna_s"], r["antenna_report"] = v.passed, round(v.seconds, 1), v
    for r in built.values():
        c = ccheck(t, r["gds"], r["cell"])
        # a block without matched groups has no tagged units: nothing to check
        r["centroid"] = c.passed or (not r.get("matched") and not c.groups)
        r["centroid_report"] = c
        r["groups"] = sorted(g.name for g in c.groups)
    return built


def table(kit: str, res: dict, timing: bool = True, title: str = "blocks") -> str:
    """Summary: cell, devices (every parallel copy counted), area, size, DRC errors, antenna
    violations (ANT), LVS, centroid with the matched groups checked; timing: the seconds of
    each step too (left out of a committed summary, whose text then changes only with the
    layout)."""
    lines = [f"{title} sign-off, kit {kit}",
             f"{'cell':14s} {'devices':>7s} {'area um2':>10s} {'size um':>16s} {'DRC':>5s} "
             f"{'ANT':>5s} {'LVS':>5s}  centroid (matched groups)"
             + (f"  {'build s':>8s} {'DRC s*':>7s} {'ANT s':>6s} {'LVS s':>6s}"
                if timing else "")]
    for r in res.values():
        cen = ("pass" if r["centroid"] else "FAIL") + (
            ": " + " ".join(r["groups"]) if r["groups"] else " (no matched group)")
        lines.append(f"{r['cell']:14s} {r['devices']:7d} {r['area_um2']:10.1f} "
                     f"{str(r['size_um']):>16s} "
                     f"{('0' if r['drc'] else str(r['drc_errors'])):>5s} "
                     f"{r['antenna_report'].errors:5d} "
                     f"{'pass' if r['lvs'] else 'FAIL':>5s}  {cen}"
                     + (f"  {r['build_s']:8.2f} {r['drc_s']:7.1f} {r['antenna_s']:6.1f} "
                        f"{r['lvs_s']:6.1f}" if timing else ""))
    lines.append(f"DRC: the kit's decks, one run over all blocks grouped in one GDS (cell "
                 f"{GROUP_CELL}){'*' if timing else ''}; ANT: the kit's antenna check per "
                 "block, violations; LVS: the kit's flows (netgen with W and L exact per "
                 "device), the finger census and the port order; centroid: the matched groups "
                 "read back from the layout")
    lines.append("centroid offsets (largest between two members' centroids, each axis judged "
                 "on its own against the tolerance, grid / (2 x the most units of a member)):")
    for r in res.values():
        for g in r["centroid_report"].groups:
            lines.append(f"  {r['cell']:14s} {g.name:10s} {g.pattern:10s} x {g.offset_x:9.5f} "
                         f"um  y {g.offset_y:9.5f} um  tolerance {g.tol:.5f} um  "
                         f"{'pass' if g.passed else 'FAIL'}")
    d = next(iter(res.values()))["drc_report"]
    if not d.passed:
        lines.append(d.summary())
    for r in res.values():
        if not r["antenna"]:
            lines.append(r["antenna_report"].summary())
        if not r["lvs"]:
            lines.append(r["lvs_report"].summary())
        if not r["centroid"]:
            lines.append(r["centroid_report"].summary())
    return "\n".join(lines)
