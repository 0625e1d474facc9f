"""Centroid check of matched groups, read back from the drawn layout (not the schematic).

Units are found by their tag, a GDS property (attribute 1: ``icicle_unit group=G member=M
index=I pattern=P kind=K``) the placer puts on the unit's own geometry: the diffusion of a MOS
unit, the MIM top plate of a capacitor unit. Each tag is verified against the geometry:

* MOS unit: the tagged shape lies on the device's diffusion layer and gates (poly AND
  diffusion) exist inside it; the unit's position is the area centroid of those gates, and
  the gate shapes (sizes, orientation) must be the same for every unit of a group;
* capacitor unit: the tagged shape lies on the MIM top-plate layer over the bottom-plate
  metal; position = centre of the plate AND bottom metal.

Per group: each member's centroid (mean unit position) and spread (rms distance from its
centroid). Tolerance (stated): ``tol = max(grid, 1 % of the smaller unit pitch)`` of the group.

* cc1d / cc2d / cc2d_ring: all member centroids within tol of the group centre, and every
  member point symmetric about it (each unit has a unit of the same member at the mirrored
  place, within tol); cc2d_ring also needs the outer ring of cells to be dummies;
* symmetric: x centroids within tol, every member mirror symmetric about the vertical axis;
* interdigitated: centroids within one unit pitch (plus tol) of each other;
* dummies (member ``dummy``): mirror symmetric like the pattern (about the vertical axis for
  symmetric / interdigitated, point symmetric otherwise); the tag's ``dummy=ends`` scheme needs
  a dummy at both ends of every row, ``dummy=ring`` (any pattern) an outer ring of dummies.

CLI: ``python3 -m icicle.layout.centroid --kit K --gds G --cell C`` (exit 1 on FAIL).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tech import Tech

TAG_KEY = 1


@dataclass
class GroupResult:
    name: str
    pattern: str
    members: dict = field(default_factory=dict)   # member -> (cx, cy, spread, n) um
    offset: float = 0.0                           # largest centroid offset (um)
    tol: float = 0.0                              # geometric tolerance (grid / 1 % pitch)
    limit: float = 0.0                            # offset limit applied (tol, + pitch if ABAB)
    pitch: tuple = (0.0, 0.0)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        s = (f"group {self.name} ({self.pattern}): {'PASS' if self.passed else 'FAIL'} "
             f"offset {self.offset:.4f} um, limit {self.limit:.4f} um "
             f"(pitch {self.pitch[0]:.3f} x {self.pitch[1]:.3f} um)")
        for m, (x, y, sp, n) in sorted(self.members.items()):
            s += f"\n    {m}: {n} units, centroid ({x:.4f}, {y:.4f}) um, spread {sp:.3f} um"
        for p in self.problems:
            s += f"\n    {p}"
        return s


@dataclass
class CentroidReport:
    cell: str
    groups: list = field(default_factory=list)
    problems: list = field(default_factory=list)  # tag / geometry problems

    @property
    def passed(self) -> bool:
        return bool(self.groups) and not self.problems and all(g.passed for g in self.groups)

    def group(self, name) -> GroupResult:
        return next(g for g in self.groups if g.name == name)

    def summary(self) -> str:
        lines = [f"CENTROID {self.cell}: {'PASS' if self.passed else 'FAIL'}"]
        lines += [f"  {p}" for p in self.problems]
        lines += ["  " + g.summary() for g in self.groups]
        return "\n".join(lines)


def _parse(tag: str):
    if not isinstance(tag, str) or not tag.startswith("icicle_unit"):
        return None
    return dict(kv.split("=", 1) for kv in tag.split()[1:])


def _pitch(vals, tolu):
    v = sorted(vals)
    d = [b - a for a, b in zip(v, v[1:]) if b - a > tolu]
    return min(d) if d else 0.0


def check(tech: Tech | str, layout, cell: str | None = None) -> CentroidReport:
    """Centroid check of every tagged group in `cell` of `layout` (GDS path or Layout)."""
    t = Tech(tech) if isinstance(tech, str) else tech
    if isinstance(layout, (str, Path)):
        ly = kdb.Layout()
        ly.read(str(layout))
    else:
        ly = layout
    top = ly.cell(cell) if cell else ly.top_cell()
    rep = CentroidReport(top.name)
    dbu = ly.dbu
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer("poly"))))
    mim_top = t.layer(t.mim["top"]) if t.mim else None
    mim_bot = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(t.mim["bottom"])))) \
        if t.mim else kdb.Region()
    units = {}      # group -> list of (member, index, x, y, signature, pattern)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.prop_id:
                tag = _parse(sh.property(TAG_KEY))
                if tag:
                    poly_ = sh.polygon.transformed(it.trans())
                    reg = kdb.Region(poly_)
                    where = f"{tag['group']}:{tag['member']}:{tag['index']} at " \
                            f"({reg.bbox().center().x * dbu:.3f}, " \
                            f"{reg.bbox().center().y * dbu:.3f})"
                    lay = (info.layer, info.datatype)
                    if tag.get("kind") == "cap":
                        if lay != mim_top:
                            rep.problems.append(f"unit {where}: tag not on the MIM top plate")
                            it.next()
                            continue
                        cap = reg & mim_bot
                        if cap.is_empty():
                            rep.problems.append(f"unit {where}: no capacitor (no bottom plate)")
                            it.next()
                            continue
                        c = cap.bbox().center()
                        sig = (cap.bbox().width(), cap.bbox().height())
                    else:
                        diff = t.layer(t.devices[tag.get("kind", "nmos")]["diff"])
                        if lay != diff:
                            rep.problems.append(f"unit {where}: tag not on diffusion")
                            it.next()
                            continue
                        gates = (reg & poly).merged()
                        if gates.is_empty():
                            rep.problems.append(f"unit {where}: no gate in the tagged "
                                                "diffusion")
                            it.next()
                            continue
                        a = sx = sy = 0.0
                        dims = []
                        for gp in gates.each():
                            ga = gp.area()
                            b = gp.bbox()
                            a += ga
                            sx += ga * b.center().x
                            sy += ga * b.center().y
                            dims.append((b.width(), b.height()))
                        c = kdb.DPoint(sx / a, sy / a)
                        sig = tuple(sorted(dims))
                    units.setdefault(tag["group"], []).append(
                        (tag["member"], int(tag["index"]), c.x * dbu, c.y * dbu, sig,
                         tag.get("pattern", "cc2d"), tag.get("dummy", "none")))
            it.next()
    for gname, us in sorted(units.items()):
        pat = us[0][5]
        g = GroupResult(gname, pat)
        grid = t.grid
        px = _pitch([u[2] for u in us], grid)
        py = _pitch([u[3] for u in us], grid)
        g.pitch = (px, py)
        pitches = [p for p in (px, py) if p > 0]
        g.tol = max(grid, 0.01 * min(pitches)) if pitches else grid
        tol = g.tol
        # ABAB leaves the members one pitch apart by construction: the limit says so
        g.limit = tol + (max(px, py) if pat == "interdigitated" else 0.0)
        sigs = {u[4] for u in us}
        if len(sigs) > 1:
            g.problems.append(f"units differ in gate/plate shape or orientation: {sorted(sigs)}")
        real = [u for u in us if u[0] != "dummy"]
        mem = {}
        for u in real:
            mem.setdefault(u[0], []).append((u[2], u[3]))
        cx_all = sum(u[2] for u in real) / len(real)
        cy_all = sum(u[3] for u in real) / len(real)
        for m, pts in mem.items():
            cx = sum(p[0] for p in pts) / len(pts)
            cy = sum(p[1] for p in pts) / len(pts)
            sp = math.sqrt(sum((p[0] - cx) ** 2 + (p[1] - cy) ** 2 for p in pts) / len(pts))
            g.members[m] = (cx, cy, sp, len(pts))
        names = sorted(mem)
        offs = []
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                ax, ay = g.members[a][:2]
                bx, by = g.members[b][:2]
                if pat == "symmetric":
                    offs.append((abs(ax - bx), a, b, ax - bx, 0.0))
                else:
                    offs.append((math.hypot(ax - bx, ay - by), a, b, ax - bx, ay - by))
        if offs:
            d, a, b, dx, dy = max(offs)
            g.offset = d
            lim = g.limit
            if d > lim:
                g.problems.append(f"centroids of {a} and {b} differ by {d:.4f} um "
                                  f"(dx {dx:.4f}, dy {dy:.4f}) > tolerance {lim:.4f} um")
        # symmetry of every member
        if pat in ("cc1d", "cc2d", "cc2d_ring", "symmetric"):
            for m, pts in mem.items():
                for (x, y) in pts:
                    mx, my = (2 * cx_all - x, y) if pat == "symmetric" else \
                        (2 * cx_all - x, 2 * cy_all - y)
                    if not any(abs(mx - p[0]) <= tol and abs(my - p[1]) <= tol for p in pts):
                        g.problems.append(f"pattern not symmetric: {m} unit at ({x:.3f}, "
                                          f"{y:.3f}) has no {m} unit at its mirror "
                                          f"({mx:.3f}, {my:.3f})")
                        break
        # dummies: placed symmetrically like the members, and where the scheme puts them
        dum = [(u[2], u[3]) for u in us if u[0] == "dummy"]
        xmirror = pat in ("symmetric", "interdigitated")
        for (x, y) in dum:
            mx, my = (2 * cx_all - x, y) if xmirror else (2 * cx_all - x, 2 * cy_all - y)
            if not any(abs(mx - p[0]) <= tol and abs(my - p[1]) <= tol for p in dum):
                g.problems.append(f"dummies not symmetric: dummy at ({x:.3f}, {y:.3f}) has "
                                  f"no dummy at its mirror ({mx:.3f}, {my:.3f})")
                break
        if us[0][6] == "ends":
            rows: dict = {}
            for u in us:
                key = next((k for k in rows if abs(k - u[3]) <= tol), u[3])
                rows.setdefault(key, []).append(u)
            for y, row in sorted(rows.items()):
                ends = (min(row, key=lambda u: u[2]), max(row, key=lambda u: u[2]))
                bad = [u for u in ends if u[0] != "dummy"]
                if bad:
                    g.problems.append(f"row at y {y:.3f} um: end unit {bad[0][0]}:"
                                      f"{bad[0][1]} at x {bad[0][2]:.3f} is not a dummy")
                    break
        if pat == "cc2d_ring" or us[0][6] == "ring":     # any pattern drawn in a ring
            xs = [u[2] for u in us]
            ys = [u[3] for u in us]
            for u in real:
                if min(abs(u[2] - min(xs)), abs(u[2] - max(xs)), abs(u[3] - min(ys)),
                       abs(u[3] - max(ys))) <= tol:
                    g.problems.append(f"unit {u[0]}:{u[1]} on the dummy ring")
                    break
        rep.groups.append(g)
    if not units:
        rep.problems.append("no tagged units found")
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    r = check(a.kit, a.gds, a.cell)
    print(r.summary())
    return 0 if r.passed else 1


if __name__ == "__main__":
    sys.exit(main())
