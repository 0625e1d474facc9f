"""Unit cells and small drawing helpers for the matched-array placer and the router.

* :func:`via_pads` - cuts and conductor pads from one conductor to another at a point, each pad
  oriented along its layer's preferred direction (enclosure `enc` across, `enc_end` along) and
  grown to the layer's minimum area (intermediate pads only).
* :func:`wire_width` - width of a routing wire on a layer: the layer minimum, widened so a via
  from the neighbouring levels fits inside across the wire.
* :func:`mos_unit` - one matched MOS unit: the :func:`~icicle.layout.primitives.mosfet`
  primitive without a body tie (the array gets a common guard ring) plus where a vertical
  branch may leave each pin (column x in um).
* :func:`cap_unit` - one MIM unit drawn here (own bottom plate per unit, so units of
  different members can be wired separately below the plates): bottom plate with a landing tab,
  top plate, plate cuts and top metal.

All coordinates in database units inside, um at the API where stated.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import primitives as P
from .tech import Tech


def _even(t: Tech, v: int) -> int:
    g2 = 2 * t.g
    return int(math.ceil(v / g2 - 1e-9)) * g2


def _r(t: Tech, role: str, what: str) -> int:
    return t.r(role, what)


def space(t: Tech, role: str) -> int:
    """Spacing of a conductor in dbu, wide-metal spacing included where the kit has it."""
    s = t.r(role, "space")
    if t.has_rule(role, "space_wide"):
        s = max(s, t.r(role, "space_wide"))
    return s


def _cut_between(t: Tech, lower: str, upper: str) -> str:
    assert t.level(upper) == t.level(lower) + 1, (lower, upper)
    return t.cut_below(upper)


def _dir(t: Tech, role: str) -> str:
    return t.routing.get(role, {}).get("dir", "h")


def pad_size(t: Tech, cond: str, below: str | None, above: str | None):
    """(across, along) of a pad on conductor `cond` for the cut `below` (cond is its upper
    metal) and/or the cut `above` (cond is its lower metal), dbu, even grid steps."""
    acr = [t.r(cond, "width")]
    alo = [t.r(cond, "width")]
    if below:
        s = t.r(below, "size")
        acr.append(s + 2 * t.r(below, "enc_hi"))
        alo.append(s + 2 * t.r(below, "enc_hi_end"))
    if above:
        s = t.r(above, "size")
        acr.append(s + 2 * t.r(above, "enc_lo"))
        alo.append(s + 2 * t.r(above, "enc_lo_end"))
    return _even(t, max(acr)), _even(t, max(alo))


def wire_width(t: Tech, cond: str, factor: float = 1.0, other: str | None = None) -> int:
    """Wire width (dbu) on conductor `cond`: a via to the neighbour conductor `other` (or to
    both neighbours when None) fits across."""
    k = t.level(cond)
    below = t.cut_below(cond) if k > 0 else None
    above = t.stack[k + 1][0] if k + 1 < len(t.stack) else None
    if other is not None:
        if t.level(other) > k:
            below = None
        else:
            above = None
    a, _ = pad_size(t, cond, below, above)
    return _even(t, int(max(a, t.r(cond, "width") * factor)))


def via_pads(t: Tech, cell: kdb.Cell | None, lower: str, upper: str, x: int, y: int,
             skip_pad=()) -> dict:
    """Draw the cuts from conductor `lower` to conductor `upper` (either order) centred at
    (x, y) dbu, with a pad on every conductor in between and on both ends (except those in
    `skip_pad`). Returns {conductor: pad box}."""
    ly = cell.layout() if cell is not None else None
    a, b = sorted((lower, upper), key=t.level)
    ka, kb = t.level(a), t.level(b)
    out = {}
    for k in range(ka, kb + 1):
        cond = t.conductors[k]
        below = t.stack[k][0] if k > ka else None
        above = t.stack[k + 1][0] if k < kb else None
        acr, alo = pad_size(t, cond, below, above)
        if ka < k < kb:                                  # intermediate pad: min area
            ar = t.area(cond)
            while acr * alo * t.dbu ** 2 < ar - 1e-12:
                acr += 2 * t.g
                alo += 2 * t.g
        if _dir(t, cond) == "h":
            w, h = alo, acr
        else:
            w, h = acr, alo
        bx = kdb.Box(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
        if cond not in skip_pad and cell is not None:
            cell.shapes(ly.layer(*t.layer(cond))).insert(bx)
        out[cond] = bx
        if above and cell is not None:
            s = t.r(above, "size")
            cell.shapes(ly.layer(*t.layer(above))).insert(
                kdb.Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2))
    return out


# ------------------------------------------------------------------------------------------
_CACHE: dict = {}          # (id(layout), cell name) -> (layout, Unit); the layout is kept so
                           # its id is not reused while cached


@dataclass
class Unit:
    """A unit cell of a matched array."""
    kind: str                  # nmos | pmos | cap
    cell: kdb.Cell
    bbox: kdb.Box              # dbu, of everything drawn
    pins: dict                 # pin -> {layer, box (dbu), col (x dbu), dir 'up'|'down'}
    tag_layer: tuple           # (layer, datatype) of the shape that carries the unit tag
    params: dict = field(default_factory=dict)

    def spice(self, t: Tech, name: str, nets: dict, body: str | None = None) -> str:
        p = self.params
        if self.kind == "cap":
            return t.kit.cap(name, nets["T"], nets["B"], w=t.snap(p["w"]), l=t.snap(p["l"]))
        return t.kit.mos(name, self.kind, nets["D"], nets["G"], nets["S"], body,
                         w=t.snap(p["w"] * p["nf"]), l=t.snap(p["l"]), nf=p["nf"])


def _box_dbu(t: Tech, b):
    return kdb.Box(*(int(round(v / t.dbu)) for v in b))


def mos_unit(t: Tech, ly: kdb.Layout, kind: str, w: float, l: float, nf: int = 4,
             dummies: bool = True) -> Unit:
    """Matched MOS unit: mosfet() primitive (body tie left to the array's guard ring), gate
    strap on top, drains on metal2. Branch columns: G (left end of the gate bar, leaves
    upwards), D (rightmost drain strip, upwards), S (leftmost source strip, downwards)."""
    name = f"u{kind}_w{P._tag(w)}_l{P._tag(l)}_nf{nf}"
    if _CACHE.get((id(ly), name), (None,))[0] is ly:
        return _CACHE[id(ly), name][1]
    if nf % 2:
        raise ValueError("MOS unit needs an even finger count (drain column inside)")
    prim = P.mosfet(t, ly, kind, w, l, nf, body="none", dummies=dummies, name=name)
    pins = {k: dict(v) for k, v in prim.info["pins"].items()}
    for v in pins.values():
        v["box"] = _box_dbu(t, v["box"])
    # columns: strip centres from the drawn contacts of the S/D regions
    dev = t.devices[kind]
    li = ly.layer(*t.layer("contact"))
    diff = kdb.Region(prim.cell.shapes(ly.layer(*t.layer(dev["diff"]))))
    cts = kdb.Region(prim.cell.shapes(li)) & diff
    xs = sorted({b.center().x for b in (p.bbox() for p in cts.each())})
    dbar, gbar, sbar = pins["D"]["box"], pins["G"]["box"], pins["S"]["box"]
    dcol = max(x for x in xs if dbar.left <= x <= dbar.right)
    scol = min(x for x in xs if sbar.left <= x <= sbar.right)
    m1 = pins["G"]["layer"]
    acr, alo = pad_size(t, m1, None, t.stack[t.level(m1) + 1][0])
    gcol = t.dsnap(gbar.left + max(acr, alo) // 2 + t.g)
    pins["G"].update(col=gcol, dir="up")
    pins["D"].update(col=dcol, dir="up")
    pins["S"].update(col=scol, dir="down")
    u = Unit(kind, prim.cell, prim.cell.bbox(), pins, t.layer(dev["diff"]),
             dict(w=w, l=l, nf=nf))
    _CACHE[id(ly), name] = (ly, u)
    return u


def cap_unit(t: Tech, ly: kdb.Layout, w: float, l: float) -> Unit:
    """MIM unit, top plate w x l um, with its own bottom plate. Pins: T (top metal over the
    plate) and B (bottom-plate tab below the plate, branch leaves downwards)."""
    name = f"ucap_w{P._tag(w)}_l{P._tag(l)}"
    if _CACHE.get((id(ly), name), (None,))[0] is ly:
        return _CACHE[id(ly), name][1]
    m = t.mim
    top, bot, via, tm = m["top"], m["bottom"], m["via"], m["top_metal"]
    cell = ly.create_cell(name)

    def box(role, x0, y0, x1, y1):
        b = kdb.Box(x0, y0, x1, y1)
        cell.shapes(ly.layer(*t.layer(role))).insert(b)
        return b

    W, L = t.du(w), t.du(l)
    box(top, 0, 0, W, L)
    ev, vs, vsp = t.r(top, "enc_via"), t.r(top, "via_size"), t.r(top, "via_space")
    d = P._Draw.__new__(P._Draw)
    d.t = t
    xs = P._fill(d, ev, W - ev, vs, vsp)
    ys = P._fill(d, ev, L - ev, vs, vsp)
    for x in xs:
        for y in ys:
            box(via, x, y, x + vs, y + vs)
    et = t.r(top, "top_enc_via")
    tb = kdb.Box(xs[0] - et, ys[0] - et, xs[-1] + vs + et, ys[-1] + vs + et)
    mw = t.r(tm, "width")
    if tb.width() < mw or tb.height() < mw:
        tb = tb.enlarged(_even(t, max(0, mw - tb.width())) // 2,
                         _even(t, max(0, mw - tb.height())) // 2)
    box(tm, tb.left, tb.bottom, tb.right, tb.top)
    eb = t.r(top, "bottom_enc")
    plate = box(bot, -eb, -eb, W + eb, L + eb)
    # landing tab below the plate for the cut down to the routing layer
    k = t.level(bot)
    cut = t.cut_below(bot)
    lower = t.conductors[k - 1]
    acr, alo = pad_size(t, bot, cut, None)
    tabh = _even(t, max(acr, alo) + 2 * t.g)
    tab = box(bot, plate.left, plate.bottom - tabh, plate.right, plate.bottom)
    col = t.dsnap(W // 2)
    pins = {"T": {"layer": tm, "box": tb, "col": col, "dir": "sheet"},
            "B": {"layer": bot, "box": tab, "col": col, "dir": "down",
                  "y": t.dsnap(tab.center().y)}}
    u = Unit("cap", cell, cell.bbox(), pins, t.layer(top), dict(w=w, l=l, lower=lower))
    _CACHE[id(ly), name] = (ly, u)
    return u
