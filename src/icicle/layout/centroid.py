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
centroid). The verdict, whatever pattern the tag names:

* every member's centroid coincides with every other's in x and in y, each axis judged on
  its own: ``|dx| <= tol`` and ``|dy| <= tol``. Units are drawn on the kit's grid, so a
  common centroid drawn as planned is exact; one unit of a member with n units moved by one
  grid step g moves that member's centroid by g / n. The tolerance is half that for the
  largest member: ``tol = g / (2 n_max)``: any drawn displacement fails, float rounding
  passes. (Two members of a single unit each cannot share a centroid: such a group
  fails.)
* the units of a group have one gate / plate shape and orientation;
* dummies (member ``dummy``) lie point symmetric about the members' centre; the tag's
  ``dummy=ends`` scheme needs a dummy at both ends of every row, ``dummy=ring`` (or the
  pattern ``cc2d_ring``) an outer ring of dummies.

A tag that cannot be parsed, a tag on the wrong geometry, a GDS that cannot be read or a
cell without any tagged unit fails the check (never a pass).

CLI: ``python3 -m icicle.layout.centroid --kit K --gds G --cell C`` (exit 1 on FAIL).
"""
from __future__ import annotations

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
    offset_x: float = 0.0                         # largest centroid offset in x (um)
    offset_y: float = 0.0                         # largest centroid offset in y (um)
    tol: float = 0.0                              # tolerance per axis: grid / (2 n_max)
    pitch: tuple = (0.0, 0.0)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def offset(self) -> float:
        """The larger of the two axes' offsets (each is judged against tol on its own)."""
        return max(self.offset_x, self.offset_y)

    @property
    def limit(self) -> float:
        return self.tol

    def summary(self) -> str:
        s = (f"group {self.name} ({self.pattern}): {'PASS' if self.passed else 'FAIL'} "
             f"offset x {self.offset_x:.5f} um, y {self.offset_y:.5f} um, tolerance "
             f"{self.tol:.5f} um each (pitch {self.pitch[0]:.3f} x {self.pitch[1]:.3f} um)")
        for m, (x, y, sp, n) in sorted(self.members.items()):
            s += f"\n    {m}: {n} units, centroid ({x:.4f}, {y:.4f}) um, spread {sp:.3f} um"
        for p in self.problems:
            s += f"\n    {p}"
        return s


@dataclass
class CentroidReport:
    cell: str
    groups: list = field(default_factory=list)
    problems: list = field(default_factory=list)  # tag / geometry / input problems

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


class TagError(ValueError):
    pass


def _parse(tag):
    """The tag's fields, None for a property that is not a unit tag; TagError for a unit tag
    that cannot be read (a field without '=', a missing group / member / index)."""
    if not isinstance(tag, str) or not tag.startswith("icicle_unit"):
        return None
    out = {}
    for kv in tag.split()[1:]:
        if "=" not in kv:
            raise TagError(f"unparsed tag field '{kv}' in '{tag}'")
        k, v = kv.split("=", 1)
        out[k] = v
    miss = [k for k in ("group", "member", "index") if k not in out]
    if miss:
        raise TagError(f"tag '{tag}' lacks {', '.join(miss)}")
    try:
        int(out["index"])
    except ValueError:
        raise TagError(f"tag '{tag}': index is not a number") from None
    return out


def _pitch(vals, tolu):
    v = sorted(vals)
    d = [b - a for a, b in zip(v, v[1:]) if b - a > tolu]
    return min(d) if d else 0.0


def judge(name: str, units: list, grid: float) -> GroupResult:
    """The verdict on one group (module doc) from its units, each (member, index, x, y,
    shape signature, pattern, dummy scheme), positions in um; grid the kit's grid (um)."""
    pat = units[0][5]
    g = GroupResult(name, pat)
    g.pitch = (_pitch([u[2] for u in units], grid), _pitch([u[3] for u in units], grid))
    sigs = {u[4] for u in units}
    if len(sigs) > 1:
        g.problems.append(f"units differ in gate/plate shape or orientation: {sorted(sigs)}")
    real = [u for u in units if u[0] != "dummy"]
    mem: dict = {}
    for u in real:
        mem.setdefault(u[0], []).append((u[2], u[3]))
    if not mem:
        g.tol = grid / 2
        g.problems.append("no member units (dummies only)")
        return g
    g.tol = tol = grid / (2 * max(len(p) for p in mem.values()))
    cx_all = sum(u[2] for u in real) / len(real)
    cy_all = sum(u[3] for u in real) / len(real)
    for m, pts in mem.items():
        cx = sum(p[0] for p in pts) / len(pts)
        cy = sum(p[1] for p in pts) / len(pts)
        sp = math.sqrt(sum((p[0] - cx) ** 2 + (p[1] - cy) ** 2 for p in pts) / len(pts))
        g.members[m] = (cx, cy, sp, len(pts))
    if len(mem) < 2:
        g.problems.append(f"one member only ({next(iter(mem))}): nothing to match")
    names = sorted(mem)
    for ax, k in (("x", 0), ("y", 1)):
        offs = [(abs(g.members[a][k] - g.members[b][k]), a, b, g.members[a][k] - g.members[b][k])
                for i, a in enumerate(names) for b in names[i + 1:]]
        if not offs:
            continue
        d, a, b, dd = max(offs)
        setattr(g, f"offset_{ax}", d)
        if d > tol:
            g.problems.append(f"group {name}: centroids of {a} and {b} differ in {ax} by "
                              f"{dd:+.5f} um (tolerance {tol:.5f} um)")
    # dummies: point symmetric about the members' centre, and where the scheme puts them
    dum = [(u[2], u[3]) for u in units if u[0] == "dummy"]
    for (x, y) in dum:
        mx, my = 2 * cx_all - x, 2 * cy_all - y
        if not any(abs(mx - p[0]) <= grid / 2 and abs(my - p[1]) <= grid / 2 for p in dum):
            g.problems.append(f"dummies not symmetric: dummy at ({x:.3f}, {y:.3f}) has "
                              f"no dummy at its mirror ({mx:.3f}, {my:.3f})")
            break
    if units[0][6] == "ends":
        rows: dict = {}
        for u in units:
            key = next((k for k in rows if abs(k - u[3]) <= grid / 2), u[3])
            rows.setdefault(key, []).append(u)
        for y, row in sorted(rows.items()):
            ends = (min(row, key=lambda u: u[2]), max(row, key=lambda u: u[2]))
            bad = [u for u in ends if u[0] != "dummy"]
            if bad:
                g.problems.append(f"row at y {y:.3f} um: end unit {bad[0][0]}:"
                                  f"{bad[0][1]} at x {bad[0][2]:.3f} is not a dummy")
                break
    if pat == "cc2d_ring" or units[0][6] == "ring":     # any pattern drawn in a ring
        xs = [u[2] for u in units]
        ys = [u[3] for u in units]
        for u in real:
            if min(abs(u[2] - min(xs)), abs(u[2] - max(xs)), abs(u[3] - min(ys)),
                   abs(u[3] - max(ys))) <= grid / 2:
                g.problems.append(f"unit {u[0]}:{u[1]} on the dummy ring")
                break
    return g


def check(tech: Tech | str, layout, cell: str | None = None) -> CentroidReport:
    """Centroid check of every tagged group in `cell` of `layout` (GDS path or Layout).
    An unreadable GDS, a missing cell or an unparsed tag is a FAIL with the reason."""
    t = Tech(tech) if isinstance(tech, str) else tech
    if isinstance(layout, (str, Path)):
        ly = kdb.Layout()
        try:
            if not Path(layout).is_file():
                raise OSError("no such file")
            ly.read(str(layout))
        except Exception as e:      # noqa: BLE001 - any reader error is the verdict
            rep = CentroidReport(cell or str(layout))
            rep.problems.append(f"cannot read {layout}: {str(e).splitlines()[0] if str(e) else e}")
            return rep
    else:
        ly = layout
    top = ly.cell(cell) if cell else (ly.top_cell() if ly.cells() else None)
    if top is None:
        rep = CentroidReport(cell or "?")
        rep.problems.append(f"no cell {cell}" if cell else "empty layout (no cell)")
        return rep
    rep = CentroidReport(top.name)
    dbu = ly.dbu
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer("poly"))))
    mim_top = t.layer(t.mim["top"]) if t.mim else None
    mim_bot = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(t.mim["bottom"])))) \
        if t.mim else kdb.Region()
    units = {}      # group -> list of (member, index, x, y, signature, pattern, dummy)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.prop_id:
                try:
                    tag = _parse(sh.property(TAG_KEY))
                except TagError as e:
                    rep.problems.append(str(e))
                    tag = None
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
                        kind = tag.get("kind", "nmos")
                        if kind not in t.devices:
                            rep.problems.append(f"unit {where}: unknown kind '{kind}'")
                            it.next()
                            continue
                        diff = t.layer(t.devices[kind]["diff"])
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
        rep.groups.append(judge(gname, us, t.grid))
    if not units:
        rep.problems.append("no tagged units found")
    return rep


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.kit)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    r = check(a.kit, a.gds, a.cell)
    print(r.summary())
    return 0 if r.passed else 1


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
