"""Layout primitives drawn with klayout.db from kit rules asked by role (no kit PCells).

Every primitive is a function of typed parameters returning a :class:`Prim` with
``.cell`` (klayout.db.Cell in the given Layout), ``.spice`` (its subcircuit, built from the kit's
own instance lines so netlist and layout cannot drift) and ``.info`` (W, L, nf, C, pins with
layer role and box in um). Coordinates are computed in database units on the kit grid.

Primitives: mosfet, mim_cap, mim_array, via_stack, tap, guard_ring, plus pin/label helpers.

Self check: ``python3 -m icicle.layout.primitives --kit sky130 --out build/sky130/prims``
writes a GDS per primitive of a small matrix and PNGs to docs/layout/<kit>-<prim>.png.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tech import Tech


# ----------------------------------------------------------------------------------------------
@dataclass
class Prim:
    cell: kdb.Cell
    spice: str
    info: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.cell.name


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


class _Draw:
    """Drawing context: one cell, one tech; all numbers in database units."""

    def __init__(self, tech: Tech, layout: kdb.Layout, name: str):
        self.t = tech
        self.ly = layout
        if layout.dbu != tech.dbu:
            layout.dbu = tech.dbu
        base, k = name, 1
        while layout.has_cell(name):
            k += 1
            name = f"{base}_{k}"
        self.cell = layout.create_cell(name)
        self.pins: dict = {}
        self.shapes: dict = {}          # role -> list of boxes (dbu), for bounding boxes

    def li(self, role, purpose="drawing"):
        l, d = self.t.layer(role, purpose)
        return self.ly.layer(l, d)

    def box(self, role, x0, y0, x1, y1, purpose="drawing"):
        if role is None:
            return None
        b = kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        g = self.t.g
        assert all(v % g == 0 for v in (b.left, b.bottom, b.right, b.top)), (role, b)
        self.cell.shapes(self.li(role, purpose)).insert(b)
        if purpose == "drawing":
            self.shapes.setdefault(role, []).append(b)
        return b

    def bbox(self, role):
        bs = self.shapes.get(role, [])
        if not bs:
            return None
        r = kdb.Box()
        for b in bs:
            r += b
        return r

    def pin(self, role, b: kdb.Box, name: str):
        """Pin shape (pin purpose) + label text (label purpose) at its centre."""
        t = self.t
        if t.has(role, "pin"):
            self.cell.shapes(self.li(role, "pin")).insert(b)
        g = t.g
        c = kdb.Point(b.center().x // g * g, b.center().y // g * g)
        lab = "label" if t.has(role, "label") else "pin"
        if t.has(role, lab):
            self.cell.shapes(self.li(role, lab)).insert(kdb.Text(name, kdb.Trans(c)))
        self.pins[name] = {"layer": role, "box": [round(v * t.dbu, 4) for v in
                                                   (b.left, b.bottom, b.right, b.top)]}

    # --- rule helpers (dbu) -------------------------------------------------------------------
    def r(self, role, what):
        if what == "space" and self.t.has_rule(role, "space_wide"):
            return max(self.t.r(role, "space"), self.t.r(role, "space_wide"))
        return self.t.r(role, what)

    def even(self, v):
        """Round v up to an even number of grid steps (so a centred box stays on grid)."""
        g2 = 2 * self.t.g
        return int(math.ceil(v / g2 - 1e-9)) * g2

    def up(self, v):
        g = self.t.g
        return int(math.ceil(v / g - 1e-9)) * g

    def down(self, v):
        g = self.t.g
        return int(math.floor(v / g + 1e-9)) * g

    def area_len(self, role, other):
        """Length needed so a box of width `other` meets the role's minimum area."""
        a = self.t.area(role)
        if a <= 0:
            return 0
        return self.even(a / (self.t.dbu ** 2) / other)


def _cut_rules(d: _Draw, cut: str, lower: str):
    """size, space, lower enclosure (across, end), upper enclosure (across, end)."""
    t = d.t
    if lower in ("diff", "tap", "poly"):
        lo, lo_e = d.r(cut, f"enc_{lower}"), d.r(cut, f"enc_{lower}_end")
    else:
        lo, lo_e = d.r(cut, "enc_lo"), d.r(cut, "enc_lo_end")
    return (d.r(cut, "size"), d.r(cut, "space"), lo, lo_e, d.r(cut, "enc_hi"),
            d.r(cut, "enc_hi_end"))


def _fill(d: _Draw, lo: int, hi: int, size: int, space: int, *, exact_one=False):
    """Positions (start coords) of cuts of `size` fitted in [lo, hi], centred."""
    n = max(1, (hi - lo + space) // (size + space))
    if exact_one:
        n = 1
    tot = n * size + (n - 1) * space
    if tot > hi - lo:
        raise ValueError(f"no room for a cut of {size} in [{lo}, {hi}]")
    x = lo + d.down((hi - lo - tot) // 2)
    return [x + i * (size + space) for i in range(n)]


def _cut_array(d: _Draw, cut, x0, y0, x1, y1):
    """2-D array of cuts; wider spacing for big arrays where the kit has such a rule."""
    s, sp = d.r(cut, "size"), d.r(cut, "space")
    xs, ys = _fill(d, x0, x1, s, sp), _fill(d, y0, y1, s, sp)
    if d.t.has_rule(cut, "space_array"):
        n = int(d.t.rule(cut, "array_n"))
        if len(xs) > n and len(ys) > n:
            sp = d.r(cut, "space_array")
            xs, ys = _fill(d, x0, x1, s, sp), _fill(d, y0, y1, s, sp)
    out = []
    for x in xs:
        for y in ys:
            out.append(d.box(cut, x, y, x + s, y + s))
    return out


def _levels_to(t: Tech, top: str):
    """Stack entries (cut, conductor) from the contact up to conductor `top` inclusive."""
    k = t.level(top)
    return t.stack[: k + 1]


# ----------------------------------------------------------------------------------------------
# via stack
def via_stack(tech: Tech, layout: kdb.Layout, bottom: str, top: str, w: float = 0.0,
              h: float = 0.0, name: str | None = None, pin: str | None = None) -> Prim:
    """Stack of cut arrays from `bottom` (a conductor, or 'poly') to conductor `top`.

    w, h: size (um) of the conductors; grown to fit one cut of every level with its end
    enclosure and each conductor's width and area. Centred on (0, 0).
    """
    t = tech
    ents = t.stack[: t.level(top) + 1]
    if bottom != "poly":
        ents = ents[t.level(bottom) + 1:]
    d = _Draw(t, layout, name or f"via_{bottom}_{top}_{_tag(w)}x{_tag(h)}")
    W, H = d.even(t.du(w)), d.even(t.du(h))
    lower = bottom
    for cut, cond in ents:
        s, sp, lo, lo_e, hi, hi_e = _cut_rules(d, cut, lower)
        need = d.even(s + 2 * max(lo, lo_e, hi, hi_e))
        W, H = max(W, need, d.even(d.r(cond, "width"))), max(H, need, d.even(d.r(cond, "width")))
        lower = cond
    for role in [bottom] + [c for _, c in ents]:
        if role != "poly":
            while W * H * t.dbu ** 2 < t.area(role) - 1e-12:
                W += 2 * t.g
                H += 2 * t.g
    if bottom == "poly":
        W, H = max(W, H), max(W, H)
    x0, y0, x1, y1 = -W // 2, -H // 2, W // 2, H // 2
    lower = bottom
    d.box(bottom, x0, y0, x1, y1)
    for cut, cond in ents:
        s, sp, lo, lo_e, hi, hi_e = _cut_rules(d, cut, lower)
        e = max(lo, lo_e, hi, hi_e)
        cuts = _cut_array(d, cut, x0 + e, y0 + e, x1 - e, y1 - e)
        if lower == "poly" and t.has("npc"):
            bb = kdb.Box()
            for c in cuts:
                bb += c
            en = d.r("npc", "enc_contact")
            d.box("npc", bb.left - en, bb.bottom - en, bb.right + en, bb.top + en)
        d.box(cond, x0, y0, x1, y1)
        lower = cond
    if pin:
        d.pin(top, kdb.Box(x0, y0, x1, y1), pin)
    info = {"bottom": bottom, "top": top, "w": W * t.dbu, "h": H * t.dbu, "pins": d.pins}
    return Prim(d.cell, "", info)


# ----------------------------------------------------------------------------------------------
# taps and guard rings
def _tap_widths(d: _Draw, top: str):
    """Tap width and the width of each conductor over a tap line (centred on the tap)."""
    t = d.t
    s = d.r("contact", "size")
    tw = d.even(max(d.r("tap", "width"), s + 2 * d.r("contact", "enc_tap")))
    widths = {}
    ents = _levels_to(t, top)
    for i, (cut, cond) in enumerate(ents):
        w = max(d.r(cond, "width"), d.r(cut, "size") + 2 * d.r(cut, "enc_hi"))
        if i + 1 < len(ents):
            nc = ents[i + 1][0]
            w = max(w, d.r(nc, "size") + 2 * d.r(nc, "enc_lo"))
        widths[cond] = d.even(w)
    return tw, widths


def _tap_line(d: _Draw, horizontal: bool, a0: int, a1: int, c: int, top: str, ca0=None,
              ca1=None):
    """One straight tap line from a0 to a1 along its axis, centred at c across; cuts only in
    [ca0, ca1] along the axis (defaults: the line minus its end enclosures)."""
    t = d.t
    tw, widths = _tap_widths(d, top)

    def rect(role, lo, hi, half):
        if horizontal:
            return d.box(role, lo, c - half, hi, c + half)
        return d.box(role, c - half, lo, c + half, hi)

    rect("tap", a0, a1, tw // 2)
    lower = "tap"
    ca0 = a0 if ca0 is None else ca0
    ca1 = a1 if ca1 is None else ca1
    for cut, cond in _levels_to(t, top):
        s, sp, lo, lo_e, hi, hi_e = _cut_rules(d, cut, lower)
        e = max(lo_e, hi_e)
        for p in _fill(d, ca0 + e, ca1 - e, s, sp):
            if horizontal:
                d.box(cut, p, c - s // 2, p + s, c + s // 2)
            else:
                d.box(cut, c - s // 2, p, c + s // 2, p + s)
        rect(cond, a0, a1, widths[cond] // 2)
        lower = cond
    return tw


def _ring(d: _Draw, kind: str, inner: kdb.Box, top: str = "metal1", sides: str = "nsew",
          pin: str | None = "B"):
    """Tap ring (or some sides of it) whose tap inner edge is `inner`. kind: 'n' or 'p' body
    (the type of the well/substrate it ties: 'p' = substrate tie, 'n' = n-well tie)."""
    t = d.t
    dev = t.devices["nmos" if kind == "p" else "pmos"]
    tw, widths = _tap_widths(d, top)
    x0, y0, x1, y1 = inner.left - tw, inner.bottom - tw, inner.right + tw, inner.top + tw
    sp = max(d.r(c, "space") for c, _ in _levels_to(t, top))
    first = None
    if "s" in sides:
        first = kdb.Box(x0, y0, x1, y0 + tw)
        _tap_line(d, True, x0, x1, y0 + tw // 2, top)
    if "n" in sides:
        _tap_line(d, True, x0, x1, y1 - tw // 2, top)
        first = first or kdb.Box(x0, y1 - tw, x1, y1)
    for side, cx in (("w", x0 + tw // 2), ("e", x1 - tw // 2)):
        if side in sides:
            a0 = inner.bottom + sp if "s" in sides else y0
            a1 = inner.top - sp if "n" in sides else y1
            _tap_line(d, False, y0, y1, cx, top, a0, a1)
            first = first or kdb.Box(cx - tw // 2, a0, cx + tw // 2, a1)
    # implant around the tap lines, the well when the tie is an n-well tie
    imp = dev["tap_implant"]
    if t.has(imp):
        e = d.r(imp, "enc_tap")
        for b in _ring_boxes(x0, y0, x1, y1, tw, sides, inner):
            d.box(imp, b.left - e, b.bottom - e, b.right + e, b.top + e)
    if pin:
        # pin on the top conductor of the first side drawn
        w = widths[top]
        c = first.center()
        if first.width() >= first.height():
            pb = kdb.Box(first.left, c.y - w // 2, first.right, c.y + w // 2)
        else:
            pb = kdb.Box(c.x - w // 2, first.bottom, c.x + w // 2, first.top)
        d.pin(top, pb, pin)
    return kdb.Box(x0, y0, x1, y1)


def _ring_boxes(x0, y0, x1, y1, tw, sides, inner):
    out = []
    if "s" in sides:
        out.append(kdb.Box(x0, y0, x1, y0 + tw))
    if "n" in sides:
        out.append(kdb.Box(x0, y1 - tw, x1, y1))
    a0 = inner.bottom if "s" in sides else y0
    a1 = inner.top if "n" in sides else y1
    if "w" in sides:
        out.append(kdb.Box(x0, a0, x0 + tw, a1))
    if "e" in sides:
        out.append(kdb.Box(x1 - tw, a0, x1, a1))
    return out


def _well_around(d: _Draw, kind: str, core: kdb.Box | None, ring: kdb.Box | None):
    """n-well for a p-device (core = p+ diff bbox) and/or an n-well tie ring."""
    t = d.t
    well = t.devices["pmos"]["well"]
    if not t.has(well):
        return
    b = kdb.Box()
    if core is not None:
        b += core.enlarged(d.r(well, "enc_pdiff"), d.r(well, "enc_pdiff"))
    if ring is not None:
        b += ring.enlarged(d.r(well, "enc_ntap"), d.r(well, "enc_ntap"))
    w = d.r(well, "width")
    if b.width() < w or b.height() < w:
        b = b.enlarged(d.even(max(0, w - b.width())) // 2, d.even(max(0, w - b.height())) // 2)
    d.box(well, b.left, b.bottom, b.right, b.top)


def tap(tech: Tech, layout: kdb.Layout, kind: str = "p", length: float = 2.0,
        horizontal: bool = True, top: str = "metal1", name: str | None = None,
        pin: str = "B") -> Prim:
    """Straight body tap line of `length` um: kind 'p' = substrate tie (p+ tap), 'n' = n-well tie
    (n+ tap inside its n-well)."""
    t = tech
    d = _Draw(t, layout, name or f"tap{kind}_{_tag(length)}")
    L = d.even(t.du(length))
    tw, widths = _tap_widths(d, top)
    for role, w in widths.items():
        L = max(L, d.area_len(role, w))
    L = max(L, d.area_len("diff", tw))
    inner = kdb.Box(0, tw, L, tw + 10 * t.g) if horizontal else kdb.Box(tw, 0, tw + 10 * t.g, L)
    # draw as a ring with one side
    ringbox = _ring(d, kind, kdb.Box(0, tw, L, tw + 10 * t.g) if horizontal else
                    kdb.Box(tw, 0, tw + 10 * t.g, L), top, "s" if horizontal else "w", pin)
    if kind == "n":
        _well_around(d, kind, None, d.bbox("tap"))
    info = {"kind": kind, "length": L * t.dbu, "pins": d.pins}
    return Prim(d.cell, "", info)


def guard_ring(tech: Tech, layout: kdb.Layout, kind: str, inner_w: float, inner_h: float,
               top: str = "metal1", name: str | None = None, pin: str = "B") -> Prim:
    """Closed tap ring whose tap inner edge is a box inner_w x inner_h um at the origin."""
    t = tech
    d = _Draw(t, layout, name or f"ring{kind}_{_tag(inner_w)}x{_tag(inner_h)}")
    inner = kdb.Box(0, 0, d.even(t.du(inner_w)), d.even(t.du(inner_h)))
    rb = _ring(d, kind, inner, top, "nsew", pin)
    if kind == "n":
        _well_around(d, kind, None, rb)
    return Prim(d.cell, "", {"kind": kind, "inner": [inner_w, inner_h], "pins": d.pins})


# ----------------------------------------------------------------------------------------------
# MOSFET
def mosfet(tech: Tech, layout: kdb.Layout, kind: str, w: float, l: float, nf: int = 1, *,
           gate: str = "top", body: str = "ring", sd_metal: str = "metal2",
           dummies: bool = False, name: str | None = None, series: bool = False) -> Prim:
    """MOSFET of `nf` fingers, each `w` um wide (total W = w * nf), length `l` um.

    kind: 'nmos' | 'pmos'. Fingers share source/drain; source regions are the even ones.
    series: the nf gates in series instead (nf devices of W = w, one diffusion, gates at the
    poly spacing, no contact between them): source at the left end, drain at the right.
    gate: 'top' | 'bottom' - side of the poly strap joining all gates and its contact head.
    body: 'ring' (closed tap ring, pin B), 'strip' (one tap line on the source side),
          'none' (no tie; B is then a floating port).
    Straps: sources joined by a metal1 bar on the side opposite the gate strap; drains joined by
    a bar on `sd_metal` across the fingers; gate bar on metal1 over the poly strap.
    dummies: a field-poly line (no transistor) beyond each diffusion end.
    Pins: D (sd_metal), G (metal1), S (metal1), B (metal1).
    """
    t = tech
    if kind not in t.devices:
        raise KeyError(f"kit {t.name}: no device '{kind}'")
    if gate not in ("top", "bottom"):
        raise ValueError("gate must be 'top' or 'bottom'")
    if body not in ("ring", "strip", "none"):
        raise ValueError("body must be 'ring', 'strip' or 'none'")
    dev = t.devices[kind]
    m1 = "metal1"
    if t.level(sd_metal) <= t.level(m1):
        raise ValueError("sd_metal must be above metal1")
    nm = name or (f"{kind}_w{_tag(w)}_l{_tag(l)}_{'ns' if series else 'nf'}{nf}_{body}"
                  + ("_dum" if dummies else "")
                  + ("_gbot" if gate == "bottom" else "")
                  + (f"_{sd_metal}" if sd_metal != "metal2" else ""))
    d = _Draw(t, layout, nm)
    g = t.g
    Wf, L = t.du(w), t.du(l)
    if Wf < d.r("diff", "width_fet") or L < d.r("poly", "width"):
        raise ValueError(f"w={w} or l={l} below the kit minimum")
    sc = d.r("contact", "size")
    gs = d.r("contact", "space_gate")
    ce = d.r("contact", "enc_diff_end")
    # narrower than a contacted diffusion: dogbone (the S/D regions widened to Wc around
    # their contacts, at the field-poly spacing from the gates; the channel stays Wf wide)
    Wc = max(Wf, d.even(sc + 2 * ce))
    if Wc > Wf:
        gs = max(gs, ce + d.r("poly", "space_diff"))
    sd = d.r("poly", "space") if series else sc + 2 * gs
    ext = max(d.r("diff", "ext_over_gate"), gs + sc + ce)
    xtot = 2 * ext + nf * L + (nf - 1) * sd
    ents = _levels_to(t, m1)                       # contact..metal1
    # diff, gates
    d.box(dev["diff"], 0, 0, xtot, Wf)
    gx = [ext + i * (L + sd) for i in range(nf)]
    # contact column x0 of the S/D regions (in series: the two ends only)
    cols = [gx[0] - gs - sc] + [x + L + gs for x in (gx[-1:] if series else gx)]
    if Wc > Wf:
        for c0 in cols:
            d.box(dev["diff"], c0 - ce, 0, c0 + sc + ce, Wc)
        li = d.ly.layer(*t.layer(dev["diff"]))       # one diffusion polygon (unit tags)
        rg = kdb.Region(d.cell.shapes(li)).merged()
        d.cell.shapes(li).clear()
        d.cell.shapes(li).insert(rg)
    # S/D contact columns and strips up to metal1
    ys0, ys1 = ce, Wc - ce
    hi_e = d.r("contact", "enc_hi_end")
    sy0, sy1 = min(0, ys0 - hi_e), max(Wc, ys1 + hi_e)       # strip y range (all levels)
    # strip width per level (uniform over all strips)
    sw = {}
    for i, (cut, cond) in enumerate(ents):
        v = max(d.r(cond, "width"), d.r(cut, "size") + 2 * d.r(cut, "enc_hi"))
        if i + 1 < len(ents):
            nc = ents[i + 1][0]
            v = max(v, d.r(nc, "size") + 2 * d.r(nc, "enc_lo"))
        sw[cond] = d.even(v)
    up1 = t.stack[t.level(m1) + 1][0]              # via above metal1
    sw[m1] = d.even(max(sw[m1], d.r(up1, "size") + 2 * d.r(up1, "enc_lo")))
    for cond in sw:                                # strips must meet min area
        while sw[cond] * (sy1 - sy0) * t.dbu ** 2 < t.area(cond) - 1e-12:
            sy0 -= g
            sy1 += g
    cx = [c + sc // 2 for c in cols]
    for j, c0 in enumerate(cols):
        for y in _fill(d, ys0, ys1, sc, d.r("contact", "space")):
            d.box("contact", c0, y, c0 + sc, y + sc)
        lower = "contact"
        for i, (cut, cond) in enumerate(ents):
            if i > 0:
                s, sp, lo, lo_e, hi, hi_e2 = _cut_rules(d, cut, ents[i - 1][1])
                e = max(lo_e, hi_e2)
                for y in _fill(d, sy0 + e, sy1 - e, s, sp):
                    d.box(cut, cx[j] - s // 2, y, cx[j] + s // 2, y + s)
            d.box(cond, cx[j] - sw[cond] // 2, sy0, cx[j] + sw[cond] // 2, sy1)
    # source bar (metal1) below the strips
    sp1 = d.r(m1, "space")
    bh = d.even(2 * d.r(m1, "width"))
    src = [j for j in range(len(cols)) if j % 2 == 0]
    drn = [j for j in range(len(cols)) if j % 2 == 1]
    sb1 = sy0 - sp1
    sb0 = sb1 - bh
    bx0, bx1 = cx[src[0]] - sw[m1] // 2, cx[src[-1]] + sw[m1] // 2
    for j in src:
        d.box(m1, cx[j] - sw[m1] // 2, sb0, cx[j] + sw[m1] // 2, sy0)
    sbar = d.box(m1, bx0, sb0, bx1, sb1)
    # drain bar on sd_metal at mid height, via stack from each drain strip
    yc = d.down(Wc // 2)
    lv0, lv1 = t.level(m1), t.level(sd_metal)
    bar_h = 0
    for k in range(lv0 + 1, lv1 + 1):
        cut, cond = t.stack[k]
        s = d.r(cut, "size")
        pad = d.even(max(d.r(cond, "width"), s + 2 * d.r(cut, "enc_hi_end")))
        if k + 1 <= lv1:
            nc = t.stack[k + 1][0]
            pad = max(pad, d.even(d.r(nc, "size") + 2 * d.r(nc, "enc_lo_end")))
        for j in drn:
            d.box(cut, cx[j] - s // 2, yc - s // 2, cx[j] + s // 2, yc + s // 2)
            if k < lv1:
                p = max(pad, d.even(math.sqrt(t.area(cond)) / t.dbu))
                d.box(cond, cx[j] - p // 2, yc - p // 2, cx[j] + p // 2, yc + p // 2)
        if k == lv1:
            bar_h = d.even(max(d.r(cond, "width"), s + 2 * d.r(cut, "enc_hi")))
            ex = d.even(s + 2 * d.r(cut, "enc_hi_end")) // 2
            dx0, dx1 = cx[drn[0]] - ex, cx[drn[-1]] + ex
            need = d.area_len(cond, bar_h)
            if dx1 - dx0 < need:
                grow = d.even(need - (dx1 - dx0)) // 2
                dx0, dx1 = dx0 - grow, dx1 + grow
            dbar = d.box(cond, dx0, yc - bar_h // 2, dx1, yc + bar_h // 2)
    # gate strap + contact row + gate bar (metal1) above the diff
    pe = d.r("contact", "enc_poly_end")
    endcap = d.r("poly", "ext_over_diff")
    psd = max(d.r("contact", "poly_space_diff"), d.r("contact", "poly_space_tap"))
    strap_y0 = Wc + max(endcap, psd - pe,
                        d.r("poly", "space_diff"))
    cyc = strap_y0 + pe + sc // 2                  # centre of the poly contact row
    gw = {}
    lower = "poly"
    for i, (cut, cond) in enumerate(ents):
        s, sp, lo, lo_e, hi, hi_e2 = _cut_rules(d, cut, lower)
        v = max(d.r(cond, "width"), s + 2 * hi)
        if i + 1 < len(ents):
            nc = ents[i + 1][0]
            v = max(v, d.r(nc, "size") + 2 * d.r(nc, "enc_lo"))
        gw[cond] = d.even(v)
        cyc = max(cyc, sy1 + d.r(cond, "space") + gw[cond] // 2)
        lower = cond
    cyc = d.up(cyc)
    gx0, gx1 = gx[0], gx[-1] + L
    need = d.even(sc + 2 * pe)
    if gx1 - gx0 < need:
        grow = d.even(need - (gx1 - gx0)) // 2
        gx0, gx1 = gx0 - grow, gx1 + grow
    strap = d.box("poly", gx0, cyc - sc // 2 - pe, gx1, cyc + sc // 2 + pe)
    for x in gx:
        d.box("poly", x, -endcap, x + L, strap.top)
    # contact row on the strap, then upper cuts, conductors
    lower = "poly"
    bars = {}
    bx0g, bx1g = gx0, gx1
    for i, (cut, cond) in enumerate(ents):
        s, sp, lo, lo_e, hi, hi_e2 = _cut_rules(d, cut, lower)
        e = max(lo_e, hi_e2) if i > 0 else pe
        row = [d.box(cut, x, cyc - s // 2, x + s, cyc + s // 2)
               for x in _fill(d, gx0 + e, gx1 - e, s, sp)]
        if i == 0:
            pcb = kdb.Box(row[0].left, row[0].bottom, row[-1].right, row[-1].top)
        if i == 0 and t.has("npc"):
            en = d.r("npc", "enc_contact")
            d.box("npc", row[0].left - en, cyc - s // 2 - en, row[-1].right + en,
                  cyc + s // 2 + en)
        ee = d.r(cut, "enc_hi_end")
        x0c, x1c = min(gx0, row[0].left - ee), max(gx1, row[-1].right + ee)
        need = d.area_len(cond, gw[cond])
        if x1c - x0c < need:
            grow = d.even(need - (x1c - x0c)) // 2
            x0c, x1c = x0c - grow, x1c + grow
        bars[cond] = d.box(cond, x0c, cyc - gw[cond] // 2, x1c, cyc + gw[cond] // 2)
        lower = cond
    # dummies: field poly beyond each diffusion end
    if dummies:
        sdp = max(d.r("poly", "space_diff"), d.r("poly", "space") - ext)
        y0d, y1d = -endcap, Wc + endcap
        while L * (y1d - y0d) * t.dbu ** 2 < t.area("poly") - 1e-12:
            y0d -= g
        for x in (-sdp - L, xtot + sdp):
            d.box("poly", x, y0d, x + L, y1d)
    # device implant
    imp = dev["implant"]
    if t.has(imp):
        e = d.r(imp, "enc_diff")
        d.box(imp, -e, -e, xtot + e, Wc + e)
    # body tie
    bkind = "p" if dev["well"] is None else "n"
    ringbox = None
    if body != "none":
        timp = dev["tap_implant"]
        gap = d.r("diff", "space")
        if t.has(imp) and t.has(timp):
            gap = max(gap, d.r(imp, "enc_diff") + d.r(timp, "enc_tap"))
        elif t.has(imp):
            gap = max(gap, d.r(imp, "enc_diff") + d.r(imp, "space_opp"))
        elif t.has(timp):
            gap = max(gap, d.r(timp, "space_gate") + d.r(timp, "enc_tap"))
        tw, widths = _tap_widths(d, m1)
        core = kdb.Box(0, 0, xtot, Wc)
        inner = core.enlarged(gap, gap)
        cons = [(d.bbox("poly"), d.r("poly", "space_diff"), tw),
                (pcb, d.r("contact", "poly_space_tap"), tw)]
        for cond, wc in widths.items():
            cons.append((d.bbox(cond), d.r(cond, "space"), wc))
        l_, b_, r_, t_ = inner.left, inner.bottom, inner.right, inner.top
        for bb, spc, wc in cons:
            inset = (tw - wc) // 2                 # conductor edge inside the tap edge
            l_ = min(l_, bb.left - spc + inset)
            b_ = min(b_, bb.bottom - spc + inset)
            r_ = max(r_, bb.right + spc - inset)
            t_ = max(t_, bb.top + spc - inset)
        inner = kdb.Box(d.down(l_), d.down(b_), d.up(r_), d.up(t_))
        ringbox = _ring(d, bkind, inner, m1, "nsew" if body == "ring" else "s", "B")
    if dev["well"] is not None:
        _well_around(d, "n", kdb.Box(0, 0, xtot, Wc),
                     ringbox if body == "ring" else (d.bbox("tap") if body == "strip" else None))
    # pins
    d.pin(m1, sbar, "S")
    d.pin(sd_metal, dbar, "D")
    d.pin(m1, bars[m1], "G")
    if gate == "bottom":
        _mirror(d)
    W = w if series else w * nf
    sub = d.cell.name
    if series:                                     # drain end to source end
        nodes = ["D"] + [f"n{i}" for i in range(1, nf)] + ["S"]
        inst = "\n".join(t.kit.mos(f"M{i + 1}", kind, nodes[i], "G", nodes[i + 1], "B",
                                   w=t.snap(w), l=t.snap(l)) for i in range(nf))
    else:
        inst = t.kit.mos("M1", kind, "D", "G", "S", "B", w=t.snap(W), l=t.snap(l), nf=nf)
    spice = f".subckt {sub} D G S B\n{inst}\n.ends {sub}\n"
    dv = t.kit.data["devices"][kind]
    info = {"kind": kind, "model": dv["model"], "W": round(W, 6), "w_finger": w, "L": l,
            "nf": nf, "series": series, "body": body, "gate": gate, "sd_metal": sd_metal,
            "dummies": dummies, "pins": d.pins, "bbox": _bbox_um(d)}
    return Prim(d.cell, spice, info)


def _mirror(d: _Draw):
    """Mirror the cell about the x axis (gate strap to the bottom)."""
    tr = kdb.Trans(kdb.Trans.M0)
    for li in d.ly.layer_indexes():
        d.cell.shapes(li).transform(tr)
    for p in d.pins.values():
        x0, y0, x1, y1 = p["box"]
        p["box"] = [x0, round(-y1, 4), x1, round(-y0, 4)]


def _bbox_um(d: _Draw):
    b = d.cell.bbox()
    return [round(v * d.t.dbu, 4) for v in (b.left, b.bottom, b.right, b.top)]


# ----------------------------------------------------------------------------------------------
# MIM capacitor
def _mim_unit(d: _Draw, ox: int, oy: int, W: int, Lc: int, top_pin: str | None):
    """Top plate, cuts and top metal of one MIM unit at (ox, oy); returns top-metal box."""
    t = d.t
    m = t.mim
    top, via, tm = m["top"], m["via"], m["top_metal"]
    d.box(top, ox, oy, ox + W, oy + Lc)
    ev = d.r(top, "enc_via")
    vs, vsp = d.r(top, "via_size"), d.r(top, "via_space")
    vias = []
    for x in _fill(d, ox + ev, ox + W - ev, vs, vsp):
        for y in _fill(d, oy + ev, oy + Lc - ev, vs, vsp):
            vias.append(d.box(via, x, y, x + vs, y + vs))
    bb = kdb.Box()
    for v in vias:
        bb += v
    et = d.r(top, "top_enc_via")
    tb = bb.enlarged(et, et)
    mw = d.r(tm, "width")
    if tb.width() < mw or tb.height() < mw:
        tb = tb.enlarged(d.even(max(0, mw - tb.width())) // 2,
                         d.even(max(0, mw - tb.height())) // 2)
    tb = d.box(tm, tb.left, tb.bottom, tb.right, tb.top)
    if top_pin:
        d.pin(tm, tb, top_pin)
    return tb


def mim_array(tech: Tech, layout: kdb.Layout, w: float, l: float, rows: int = 1, cols: int = 1,
              name: str | None = None) -> Prim:
    """rows x cols MIM units (top plate w x l um each) on one common bottom plate.

    Pins: B (bottom plate, on the bottom-plate metal tab at the left) and T (single unit) or
    T<r>_<c> (array) on the top metal of each unit. SPICE: one kit capacitor per unit.
    """
    t = tech
    m = t.mim
    top, bot, tm = m["top"], m["bottom"], m["top_metal"]
    single = rows == 1 and cols == 1
    d = _Draw(t, layout, name or (f"mim_w{_tag(w)}_l{_tag(l)}" if single else
                                  f"mim_{rows}x{cols}_w{_tag(w)}_l{_tag(l)}"))
    W, Lc = t.du(w), t.du(l)
    if W < d.r(top, "width") or Lc < d.r(top, "width"):
        raise ValueError("MIM plate below the minimum width")
    # spacing between units: plate spacing and top-metal spacing. The top metal overhangs the
    # plate by its via enclosure beyond the plate's, or, on a plate narrower than the top
    # metal's minimum width (SG13G2: 1.145 um plates, 1.64 um TopMetal1), by half the shortfall
    ev, et, mw = d.r(top, "enc_via"), d.r(top, "top_enc_via"), d.r(tm, "width")

    def gap(size: int) -> int:
        over = max(0, et - ev, d.even(max(0, mw - size)) // 2)
        return d.even(max(d.r(top, "space"), d.r(tm, "space") + 2 * over))
    gx, gy = gap(W), gap(Lc)
    pins = {}
    lines = []
    for r in range(rows):
        for c in range(cols):
            pn = "T" if single else f"T{r}_{c}"
            _mim_unit(d, c * (W + gx), r * (Lc + gy), W, Lc, pn)
            cname = "C1" if single else f"C{r}_{c}"
            lines.append(t.kit.cap(cname, pn, "B", w=t.snap(w), l=t.snap(l)))
    eb = d.r(top, "bottom_enc")
    X1, Y1 = cols * (W + gx) - gx, rows * (Lc + gy) - gy
    d.box(bot, -eb, -eb, X1 + eb, Y1 + eb)
    # bottom-plate tab for the pin, left of the plate, clear of the top metal
    tabw = d.even(max(4 * d.r(bot, "width"), d.r(tm, "space")))
    tab = d.box(bot, -eb - tabw, -eb, -eb, Y1 + eb)
    d.pin(bot, tab, "B")
    sub = d.cell.name
    ports = " ".join([p for p in d.pins if p != "B"] + ["B"])
    spice = f".subckt {sub} {ports}\n" + "\n".join(lines) + f"\n.ends {sub}\n"
    cu = t.kit.cap_value(t.snap(w), t.snap(l))
    info = {"w": w, "l": l, "rows": rows, "cols": cols, "C_unit": cu, "C": cu * rows * cols,
            "model": t.kit.data["capacitor"]["model"], "pins": d.pins, "bbox": _bbox_um(d)}
    return Prim(d.cell, spice, info)


def mim_cap(tech: Tech, layout: kdb.Layout, w: float, l: float, name: str | None = None) -> Prim:
    """One MIM capacitor, top plate w x l um; pins T (top) and B (bottom)."""
    return mim_array(tech, layout, w, l, 1, 1, name)


# ----------------------------------------------------------------------------------------------
# antenna protection diode
def diode(tech: Tech, layout: kdb.Layout, w: float = 0.0, l: float = 0.0,
          name: str | None = None, well: bool = False) -> Prim:
    """Antenna protection diode of the kit (layout.yaml `diode:` role, kit.yaml `devices:
    diode`): a diffusion w x l um of the kit's diode region kind (Kit.diode_region: the
    nmos' n+ in the substrate, or the pmos' p+ in the n-well; its diffusion and implant, no
    gate), contacts up to metal1 over it, and the kit's diode marker layer around it (its
    enclosure from the kit), which makes the kit's decks extract it as the diode device and
    its antenna decks count it as a tie-down. w, l below the kit's minimum side are raised to
    it. Pin C (the protected net) on metal1; the other terminal is the body of the region
    the diode is placed in (the substrate, or the n-well and its tap). well: draw the kind's
    well around it too (a diode standing alone; in a block the region's ring has it)."""
    t = tech
    kind = t.kit.diode_region
    dev = t.devices[kind]
    dmin = t.rule("diode", "min_side")
    W, L = t.du(max(w, dmin)), t.du(max(l, dmin))
    d = _Draw(t, layout, name or f"diode_w{_tag(W * t.dbu)}_l{_tag(L * t.dbu)}")
    d.box(dev["diff"], 0, 0, W, L)
    imp = dev["implant"]
    if t.has(imp):
        e = d.r(imp, "enc_diff")
        d.box(imp, -e, -e, W + e, L + e)
    me = t.du(t.rule("diode", "marker_enc")) if t.rule("diode", "marker_enc") > 0 else 0
    d.box("diode", -me, -me, W + me, L + me)
    if well and dev.get("well") and t.has(dev["well"]):
        ew = d.r(dev["well"], "enc_pdiff")
        d.box(dev["well"], -ew, -ew, W + ew, L + ew)
    lo = kdb.Box(0, 0, W, L)
    lower = "diff"
    for cut, cond in _levels_to(t, "metal1"):
        s, sp, elo, elo_e, ehi, ehi_e = _cut_rules(d, cut, lower)
        e = max(elo, elo_e)
        cuts = _cut_array(d, cut, lo.left + e, lo.bottom + e, lo.right - e, lo.top - e)
        bb = kdb.Box()
        for c in cuts:
            bb += c
        eh = max(ehi, ehi_e)
        cb = bb.enlarged(eh, eh)
        wmin = d.r(cond, "width")
        if cb.width() < wmin or cb.height() < wmin:
            cb = cb.enlarged(d.even(max(0, wmin - cb.width())) // 2,
                             d.even(max(0, wmin - cb.height())) // 2)
        while cb.width() * cb.height() * t.dbu ** 2 < t.area(cond) - 1e-12:
            cb = cb.enlarged(t.g, t.g)
        lo = d.box(cond, cb.left, cb.bottom, cb.right, cb.top)
        lower = cond
    d.pin("metal1", lo, "C")
    ws, ls = round(W * t.dbu, 6), round(L * t.dbu, 6)
    inst = t.kit.diode("D1", "B", "C", w=ws, l=ls)
    spice = f".subckt {d.cell.name} C B\n{inst}\n.ends {d.cell.name}\n"
    info = {"kind": "diode", "model": t.kit.data["devices"]["diode"]["model"], "w": ws, "l": ls,
            "area": round(ws * ls, 8), "perim": round(2 * (ws + ls), 6), "pins": d.pins,
            "bbox": _bbox_um(d)}
    return Prim(d.cell, spice, info)


# ----------------------------------------------------------------------------------------------
# labels
def label(tech: Tech, cell: kdb.Cell, role: str, x: float, y: float, text: str):
    """A label text on the role's label purpose at (x, y) um (snapped to grid)."""
    ly = cell.layout()
    lab = "label" if tech.has(role, "label") else "pin"
    l, dt = tech.layer(role, lab)
    cell.shapes(ly.layer(l, dt)).insert(
        kdb.Text(text, kdb.Trans(kdb.Point(tech.du(tech.snap(x)), tech.du(tech.snap(y))))))


def pin(tech: Tech, cell: kdb.Cell, role: str, box_um, text: str):
    """Pin shape (pin purpose) of box_um (x0, y0, x1, y1 um) with its label text."""
    d = _Draw.__new__(_Draw)
    d.t, d.ly, d.cell, d.pins, d.shapes = tech, cell.layout(), cell, {}, {}
    x0, y0, x1, y1 = (tech.du(tech.snap(v)) if v >= 0 else -tech.du(tech.snap(-v))
                      for v in box_um)
    d.pin(role, kdb.Box(x0, y0, x1, y1), text)
    return d.pins[text]


# ----------------------------------------------------------------------------------------------
# self check
def matrix(tech: Tech, full: bool = False):
    """A small matrix of primitive parameter sets: (kind, label, kwargs). full: the sign-off
    sweep (n/p x W 0.5/1/5 x L 1/2/4 Lmin x nf 1/3/8 x ring/strip) instead of MOSFET samples."""
    lmin = tech.kit.lmin
    out = []
    if full:
        for kind in ("nmos", "pmos"):
            for w in (0.5, 1.0, 5.0):
                for lm in (1, 2, 4):
                    for nf in (1, 3, 8):
                        for body in ("ring", "strip"):
                            out.append(("mosfet", "", dict(kind=kind, w=w, l=round(lm * lmin, 4),
                                                           nf=nf, body=body)))
        return out
    for kind in ("nmos", "pmos"):
        for w, lm, nf, body in ((0.5, 1, 1, "ring"), (1.0, 2, 2, "ring"), (2.0, 1, 4, "ring"),
                                (5.0, 4, 8, "ring"), (1.0, 1, 3, "strip"), (0.5, 1, 2, "strip")):
            out.append(("mosfet", f"{kind}_w{_tag(w)}_l{lm}x_nf{nf}_{body}",
                        dict(kind=kind, w=w, l=round(lm * lmin, 4), nf=nf, body=body)))
        out.append(("mosfet", f"{kind}_dummies_bottom",
                    dict(kind=kind, w=1.0, l=lmin, nf=2, body="ring", dummies=True,
                         gate="bottom", sd_metal="metal3")))
    cmin = tech.kit.plate_sides()[0]
    for s in (cmin, 2 * cmin):
        out.append(("mim", f"mim_{_tag(s)}", dict(w=s, l=s)))
    out.append(("mim", f"mim_2x2_{_tag(cmin)}", dict(w=cmin, l=cmin, rows=2, cols=2)))
    out.append(("via", "via_stack", dict(bottom="poly", top=tech.metals[-2])))
    out.append(("tap", "tap_p", dict(kind="p", length=2.0)))
    out.append(("tap", "tap_n", dict(kind="n", length=2.0)))
    out.append(("ring", "ring_p", dict(kind="p", inner_w=3.0, inner_h=2.0)))
    return out


def build(tech: Tech, layout: kdb.Layout, what: str, kw: dict) -> Prim:
    if what == "mosfet":
        return mosfet(tech, layout, **kw)
    if what == "mim":
        return mim_array(tech, layout, **kw)
    if what == "via":
        return via_stack(tech, layout, **kw)
    if what == "tap":
        return tap(tech, layout, **kw)
    if what == "ring":
        return guard_ring(tech, layout, **kw)
    raise ValueError(what)


def render_png(gds: Path, png: Path, tech: Tech, size=(480, 360)):
    from klayout import lay
    lv = lay.LayoutView()
    lv.load_layout(str(gds), True)
    lyp = _lyp(tech)
    if lyp:
        lv.load_layer_props(str(lyp))
    lv.max_hier()
    lv.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(png), *size)


def _lyp(tech: Tech):
    base = tech.kit.pdk_path / "libs.tech" / "klayout"
    for p in sorted(base.rglob("*.lyp")):
        return p
    return None


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.kit)
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default="docs/layout", help="PNG folder ('' to skip)")
    ap.add_argument("--full", action="store_true", help="the full MOSFET sign-off sweep")
    a = ap.parse_args(argv)
    tech = Tech(a.kit)
    out = Path(a.out or f"build/{a.kit}/prims")
    out.mkdir(parents=True, exist_ok=True)
    # one picture per primitive kind: the matrix entry named here
    pics = {"nmos_dummies_bottom": "nmos", "pmos_w2_l1x_nf4_ring": "pmos", "mim_2x2_": "mim",
            "via_stack": "via", "tap_n": "tap", "ring_p": "ring"}
    for what, lab, kw in matrix(tech, a.full):
        ly = kdb.Layout()
        ly.dbu = tech.dbu
        p = build(tech, ly, what, kw)
        gds = out / f"{p.name}.gds"
        ly.write(str(gds))
        (out / f"{p.name}.spice").write_text(p.spice)
        print(f"{gds}  {p.info.get('W', p.info.get('C', ''))}")
        pic = next((v for k, v in pics.items() if lab.startswith(k)), None)
        if a.png and pic:
            render_png(gds, Path(a.png) / f"{a.kit}-{pic}.png", tech)


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
