"""Block layout engine: a circuit block's Subckt -> (klayout cell, flat spice), one source.

The block's subcircuit is flattened (instances of child subcircuits expanded, internal nets
prefixed by the instance name); every device of it is drawn once:

* matched groups (``Device.match``) go to the placer's :meth:`Block.mos_array` (common
  centroid ABBA rows, guard ring, unit tags for the centroid check); a device of W is split
  into k units of nf fingers with k * nf * w_finger = W exactly on the grid;
* every other device is one :func:`het_unit`: the mosfet primitive (nf as in the netlist, no
  body tie) with its gate bar and source bar stretched left to a common pin column, so the
  gate (up), source (down) and drain (up) branches of the router never clash. Units of one
  kind and body net are packed in rows inside one guard ring (a *region*): nmos on vss,
  pmos on vdd, and a separate n-well region per other pmos body net (e.g. the bootstrap's
  ct well); the ring is the substrate / well tie within latch-up distance of every device;
* MIM capacitors sit in a row on top, outside the routing layers' channels.

All nets are routed by the project's channel router (trunks in the channels between rows,
spines left and right of the block); only the subcircuit's ports are labelled, on the spines
(the vertical routing metal at the block edge, reachable from a top level).

The returned spice is the flat form of the same Subckt (device lines from the kit, same W, L,
nf, m), so layout and netlist are generated from one source and cannot drift.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import klayout.db as kdb

from .. import primitives as P
from ..placer import Array, Block, Match, mos_layers
from ..tech import Tech
from ..units import Unit, _even, mos_unit, pad_size, space, via_pads, wire_width
from ...circuits.subckt import Device, Subckt

SUPPLY = ("vdd", "vss")


# ------------------------------------------------------------------------------ netlist
def flatten(s: Subckt, prefix: str = "", nodes: dict | None = None) -> list[Device]:
    """Devices of `s` with child instances expanded; nets mapped to the top level."""
    nodes = nodes or {p: p for p in s.ports}
    out = []

    def net(n):
        return nodes.get(n) or f"{prefix}{n}"
    for d in s.devices:
        if d.kind == "sub":
            ch = next(c for c in s.children if c.name == d.role)
            m = {p: net(n) for p, n in zip(ch.ports, d.nodes)}
            out += flatten(ch, f"{prefix}{d.name}_", m)
        else:
            out.append(replace(d, name=f"{prefix}{d.name}", nodes=tuple(net(n) for n in d.nodes),
                               match=(f"{prefix}{d.match}" if d.match else None)))
    return out


def flat_spice(s: Subckt, devs: list[Device]) -> str:
    lines = [f"* {s.name}: flat form of the generated subcircuit (layout source)",
             f".subckt {s.name} {' '.join(s.ports)}"]
    for d in devs:
        lines.append(s.line(d))
    lines += [f".ends {s.name}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------ units
_UC: dict = {}


def het_unit(t: Tech, ly: kdb.Layout, kind: str, w: float, l: float, nf: int = 1) -> Unit:
    """One device (mosfet primitive, no body tie) with the gate bar and source bar stretched
    left to a pin column one routing pitch left of the source strip. Pins: G (up) and S (down)
    share that column; D (up) at the drain strip (nf odd: the rightmost strip)."""
    key = (id(ly), kind, w, l, nf)
    if key in _UC and _UC[key][0] is ly:
        return _UC[key][1]
    name = f"d{kind[0]}_w{P._tag(w)}_l{P._tag(l)}_nf{nf}"
    prim = P.mosfet(t, ly, kind, round(w / nf, 6), l, nf, body="none", name=name)
    pins = {k: dict(v) for k, v in prim.info["pins"].items()}
    for v in pins.values():
        v["box"] = kdb.Box(*(int(round(x / t.dbu)) for x in v["box"]))
    dev = t.devices[kind]
    cts = kdb.Region(prim.cell.shapes(ly.layer(*t.layer("contact")))) & \
        kdb.Region(prim.cell.shapes(ly.layer(*t.layer(dev["diff"]))))
    xs = sorted({b.center().x for b in (p.bbox() for p in cts.each())})
    V = mos_layers(t)[1]
    m1 = "metal1"
    via1 = t.stack[t.level(m1) + 1][0]
    pv = col_pitch(t)
    acr, alo = pad_size(t, m1, None, via1)
    xl = t.dsnap(xs[0] - pv - t.g * 4)
    dbar, gbar, sbar = pins["D"]["box"], pins["G"]["box"], pins["S"]["box"]
    dcol = max(x for x in xs if dbar.left <= x <= dbar.right)
    li = ly.layer(*t.layer(m1))
    x0 = xl - _even(t, alo) // 2
    prim.cell.shapes(li).insert(kdb.Box(x0, gbar.bottom, gbar.left + 1 * t.g, gbar.top))
    prim.cell.shapes(li).insert(kdb.Box(x0, sbar.bottom, sbar.left + 1 * t.g, sbar.top))
    pins["G"].update(col=xl, dir="up", y=t.dsnap(gbar.center().y))
    pins["S"].update(col=xl, dir="down", y=t.dsnap(sbar.center().y))
    pins["D"].update(col=dcol, dir="up", y=t.dsnap(dbar.center().y))
    pins.pop("B", None)
    u = Unit(kind, prim.cell, prim.cell.bbox(), pins, t.layer(dev["diff"]),
             dict(w=w / nf, l=l, nf=nf))
    _UC[key] = (ly, u)
    return u


def col_pitch(t: Tech) -> int:
    """Least distance (dbu) of two branch columns of different nets: the pin via pads (grown
    to minimum area) on H and the wide wire on V, each with its spacing."""
    H, V = mos_layers(t)
    pads = via_pads(t, None, "metal1", V, 0, 0)
    ph = max(pads[H].width(), pads[H].height()) + space(t, H)
    pvv = max(pads[V].width(), wire_width(t, V, 2.0, H)) + space(t, V)
    p2 = max(pads["metal2"].width(), pads["metal2"].height()) + space(t, "metal2")
    return _even(t, max(ph, pvv, p2))


def split(t: Tech, ly, kind: str, W: float, l: float, nfs=(4, 6, 8, 2), ks=(2, 4, 6, 8)):
    """(k units per member, nf, w_finger, unit) with k*nf*w_finger == W on the grid and the
    unit's gate and drain branch columns a column pitch apart."""
    g = t.grid
    for k in ks:
        for nf in nfs:
            wf = W / (k * nf)
            if abs(wf / g - round(wf / g)) > 1e-6 or wf < max(t.kit.wmin, 0.4) - 1e-9:
                continue
            u = mos_unit(t, ly, kind, round(wf, 4), l, nf)
            if abs(u.pins["D"]["col"] - u.pins["G"]["col"]) >= col_pitch(t):
                return k, nf, round(wf, 4), u
    for k in ks:                 # the het unit: gate and source column left of the device
        for nf in nfs:
            wf = W / (k * nf)
            if abs(wf / g - round(wf / g)) > 1e-6 or wf < max(t.kit.wmin, 0.4) - 1e-9:
                continue
            return k, nf, round(wf, 4), het_unit(t, ly, kind, round(wf * nf, 4), l, nf)
    raise ValueError(f"no unit split of W={W} um on the grid")


# ------------------------------------------------------------------------------ block
@dataclass
class Region:
    kind: str
    body: str
    devs: list = field(default_factory=list)


class BlockLayout(Block):
    """A placer Block that also takes rows of unmatched devices and MIM capacitors."""

    def __init__(self, t: Tech, name: str):
        H, V = mos_layers(t)
        super().__init__(t, name, H, V)
        self.het: list = []          # (inst, device)
        self.gap = t.du(2.0)         # between regions (rings, wells of other potential)

    def _margin(self):
        t = self.t
        return _even(t, 4 * t.r("diff", "space") + 2 * t.r("poly", "space"))

    def region(self, reg: Region, row_width: float):
        """Rows of het units inside one guard ring (tie of reg.body)."""
        t, ly = self.t, self.ly
        units = [(d, het_unit(t, ly, d.kind, d.w, d.l, d.nf)) for d in reg.devs
                 for _ in range(d.m)]
        gx = max(_even(t, max(space(t, r) for r in ("diff", "poly", "metal1", "metal2")
                             + (("li",) if t.has("li") else ()))), col_pitch(t))
        # rows: pack greedily up to row_width
        rows, cur, wcur = [], [], 0
        lim = t.du(row_width)
        for d, u in units:
            if cur and wcur + u.bbox.width() > lim:
                rows.append(cur)
                cur, wcur = [], 0
            cur.append((d, u))
            wcur += u.bbox.width() + gx
        if cur:
            rows.append(cur)
        R = len(rows)
        chn = [set() for _ in range(R + 1)]
        for r, row in enumerate(rows):
            for d, u in row:
                nd = dict(zip("DGS", d.nodes[:3]))
                for p, pi in u.pins.items():
                    chn[r + (1 if pi["dir"] == "up" else 0)].add(nd[p])
        chn[0].add(reg.body)
        marg = self._margin()
        probe = P.guard_ring(t, ly, "p" if reg.kind == "nmos" else "n", 1.0, 1.0)
        tw = -probe.cell.bbox().left
        probe.cell.delete()
        y = self.y + (self.gap if self.y else 0) + tw + marg
        chan_y, rows_y = [], []
        hch = max(self.router.channel_need(c) for c in chn)
        for r in range(R + 1):
            chan_y.append((y, y + hch))
            y += hch
            if r < R:
                rows_y.append(y)
                y += max(u.bbox.height() for _, u in rows[r])
        widths = [sum(u.bbox.width() for _, u in row) + gx * (len(row) - 1) for row in rows]
        wmax = max(widths)
        x0 = -t.dsnap(wmax // 2)
        chans = [self.router.channel(a, b) for a, b in chan_y]
        insts = []
        rn = self.router
        for r, row in enumerate(rows):
            x = x0
            for d, u in row:
                ox, oy = t.dsnap(x - u.bbox.left), rows_y[r] - u.bbox.bottom
                oy = t.dsnap(oy)
                inst = self.cell.insert(kdb.CellInstArray(u.cell.cell_index(), kdb.Trans(ox, oy)))
                insts.append(inst)
                self.het.append((inst, d))
                nd = dict(zip("DGS", d.nodes[:3]))
                for p, pi in u.pins.items():
                    rn.pin(nd[p], pi["layer"], ox + pi["col"], oy + pi["y"],
                           chans[r + (1 if pi["dir"] == "up" else 0)])
                x += u.bbox.width() + gx
        core = kdb.Box(x0, chan_y[0][0], x0 + wmax, chan_y[-1][1])
        inner = core.enlarged(marg, marg)
        ring = P.guard_ring(t, ly, "p" if reg.kind == "nmos" else "n", inner.width() * t.dbu,
                            inner.height() * t.dbu, name=f"ring_{reg.kind}_{reg.body}")
        self.cell.insert(kdb.CellInstArray(ring.cell.cell_index(),
                                           kdb.Trans(inner.left, inner.bottom)))
        dev = t.devices[reg.kind]
        for lay in (dev["implant"], dev["well"]):
            if lay and t.has(lay):
                cov = kdb.Region()
                for inst in insts:
                    cov += kdb.Region(inst.cell.begin_shapes_rec(ly.layer(*t.layer(lay))))\
                        .transformed(inst.trans)
                if not cov.is_empty():
                    self.cell.shapes(ly.layer(*t.layer(lay))).insert(cov.bbox())
        m1 = "metal1"
        rr = kdb.Region(ring.cell.begin_shapes_rec(ly.layer(*t.layer(m1)))).merged()
        rr.move(inner.left, inner.bottom)
        west = kdb.Box(rr.bbox().left, inner.bottom, rr.bbox().left + tw, inner.top)
        rn.tap(reg.body, m1, west, chans[0])
        self.y = self.cell.bbox().top

    def matched(self, name: str, devs: list[Device], body: str):
        """A matched group (2 devices, same W/L/kind): ABBA rows of split units in a guard
        ring (the placer's mos_array)."""
        t = self.t
        a, b = devs
        k, nf, wf, u = split(t, self.ly, a.kind, a.w, a.l)
        kb, nfb, wfb, _ = split(t, self.ly, b.kind, b.w, b.l)
        if (nf, wf, a.l, a.kind) != (nfb, wfb, b.l, b.kind):
            raise ValueError(f"group {name}: members need the same unit ({a.w} vs {b.w} um)")
        nets = {m: dict(zip("DGS", d.nodes[:3])) for m, d in (("A", a), ("B", b))}
        self.y += self.gap if self.y else 0
        arr = self.mos_array(Match(name, {"A": k, "B": kb}, "cc1d"), u, nets, body,
                             dummies="none")
        return arr

    def caps(self, devs: list[Device]):
        """MIM capacitors in a row above everything, with a channel below them."""
        t, ly = self.t, self.ly
        if not devs:
            return
        tm, bot = t.mim["top_metal"], t.mim["bottom"]
        prims = []
        for d in devs:
            for i in range(d.m):
                p = P.mim_cap(t, ly, d.w, d.l)
                prims.append((d, p))
        # top-metal strip from each top plate down, past the bottom plate, for the T branch
        sw = wire_width(t, tm, 1.0)
        V = self.router.V
        pads = via_pads(t, None, tm, V, 0, 0) if tm != V else {}
        pmax = max([max(b.width(), b.height()) for b in pads.values()] + [0])
        ext = _even(t, sw + pmax + 2 * space(t, bot) + t.du(0.5))
        nets_ch = set()
        for d, p in prims:
            nets_ch |= set(d.nodes)
        hch = self.router.channel_need(nets_ch)
        y0 = self.y + self.gap
        ch = self.router.channel(y0, y0 + hch)
        x = None
        items = []
        tot = 0
        for d, p in prims:
            tot += p.cell.bbox().width() + t.du(3.0)
        x = -t.dsnap(tot // 2)
        for d, p in prims:
            bb = p.cell.bbox()
            tb = kdb.Box(*(int(round(v / t.dbu)) for v in p.info["pins"]["T"]["box"]))
            cxp = t.dsnap(tb.center().x)
            strip = kdb.Box(cxp - sw // 2, bb.bottom - ext, cxp + sw // 2, tb.bottom + t.g)
            p.cell.shapes(ly.layer(*t.layer(tm))).insert(strip)
            bb = p.cell.bbox()
            ox = t.dsnap(x - bb.left)
            oy = t.dsnap(y0 + hch - bb.bottom)
            self.cell.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(ox, oy)))
            bt = kdb.Box(*(int(round(v / t.dbu)) for v in p.info["pins"]["B"]["box"]))
            pnet, nnet = d.nodes
            self.router.pin(nnet, bot, ox + t.dsnap(bt.center().x), oy + t.dsnap(bt.center().y),
                            ch)
            self.router.pin(pnet, tm, ox + cxp, oy + t.dsnap(strip.bottom + max(sw, pmax) // 2), ch)
            x += bb.width() + t.du(3.0)
        self.y = self.cell.bbox().top


def _strip_texts(cell: kdb.Cell):
    """Unit / ring pin labels inside the block would name internal nets: remove them."""
    ly = cell.layout()
    for c in ly.each_cell():
        if c.cell_index() == cell.cell_index():
            continue
        for li in ly.layer_indexes():
            for sh in list(c.shapes(li).each(kdb.Shapes.STexts)):
                c.shapes(li).erase(sh)


ROW_MAX = 20.0      # um: a row is at most this wide, so no device is more than ~11 um from the
                    # west / east side of its region's tap ring (latch-up distance: 15 um
                    # SKY130 LU.2/3, 20 um SG13G2 LU.b)


ANTENNA_ROUNDS = 4      # builds at most: each adds the diodes its estimate asks for


def compose(kit_or_tech, s: Subckt, row_width: float = 20.0, pairs=(),
            gap_rows=(0, 1, 2, 3), cap_grids: dict | None = None,
            antenna_diodes: bool = False, no_diode_nets=(), **opts):
    """The block of subcircuit `s` placed and routed, its units still instances (the unit
    tags go onto the geometry when :func:`finish` flattens it). Compact rows routed over the
    devices (:mod:`.compact`); the row gap (routing grid rows between device rows: the
    values of `gap_rows` in turn) grows until every net routes. cap_grids: given plate grids
    of capacitor groups (:func:`.compact._cap_blocks`); opts: the compact engine's layout
    options (:func:`.compact.build_compact`).

    antenna_diodes (opt-in): the drawn block's antenna ratios are estimated from its own
    geometry against the kit's rules (:mod:`..antenna`); a net whose estimate reaches the
    kit's limit (times its `margin`) gets the kit's protection diode (:func:`antenna_diode`,
    placed in the region of a gate on the net) and the block is drawn again, until no net
    asks for one (at most ANTENNA_ROUNDS builds). The diodes are `block.diodes` (Devices of
    kind 'diode', in the block's flat netlist: :func:`build`); `block.antenna` the last
    estimate. no_diode_nets: nets that never get one (a net among them over the limit is
    left to the sign-off, which then fails)."""
    from .compact import RouteFail, build_compact
    t = kit_or_tech if isinstance(kit_or_tech, Tech) else Tech(kit_or_tech)
    grid_check(s)
    # every size as the netlist line states it (the netlist rounds a size to its printed
    # digits: the layout draws what is simulated and what LVS compares)
    k = t.kit
    devs = [d if d.kind == "sub" else replace(d, w=k.as_written(d.w), l=k.as_written(d.l))
            for d in flatten(s)]

    def once(extra):
        err = None
        for gr in gap_rows:
            try:
                return build_compact(t, s, devs + extra, row_width, pairs, gr, cap_grids,
                                     **opts)
            except RouteFail as e:
                err = e
        raise err
    diodes: list = []
    for _ in range(ANTENNA_ROUNDS if antenna_diodes else 1):
        b = once(diodes)
        b.diodes, b.antenna = list(diodes), None
        if not antenna_diodes:
            return b
        from .. import antenna as ant
        pins = [(n, lay, x, y) for n, lay, x, y, _ in b.pins]
        b.antenna = ant.estimate(t, b.cell, pins)
        need = ant.needs_diode(t, b.cell, pins, ant.config(t).get("margin", 1.0),
                               est=b.antenna)
        have = {d.nodes[1] for d in diodes}
        new = [n for n in sorted(need) if n not in have and n not in no_diode_nets
               and not n.startswith("gate@")]
        if not new:
            return b
        diodes += [antenna_diode(t, n, devs) for n in new]
    return b


def antenna_diode(t: Tech, net: str, devs: list) -> Device:
    """The kit's protection diode (devices.diode, the kit's least side) on `net`, in a region
    of the kit's diode kind (Kit.diode_region): between the net and that region's body (the
    body of such a device whose gate is on the net, else of the block's first such device)."""
    dk = t.kit.diode_region
    body = next((d.nodes[3] for d in devs if d.kind == dk and d.nodes[1] == net),
                next((d.nodes[3] for d in devs if d.kind == dk), None))
    if body is None:
        raise ValueError(f"net {net}: no {dk} in the block, no region for its diode")
    side = t.rule("diode", "min_side")
    name = "ant_" + "".join(c if c.isalnum() else "_" for c in net)
    return Device(name, "diode", (body, net), side, side, role="antenna diode")


def finish(b):
    """Flatten a composed block (its top cell named as the subcircuit), unit tags on."""
    _strip_texts(b.cell)
    b.flatten()
    return b


def grid_check(s: Subckt) -> None:
    """ValueError (one line: the first device off the grid and the grid, how many more) where
    a size of `s` is off the kit's grid (:meth:`Subckt.off_grid`): before anything is
    drawn."""
    bad = s.off_grid()
    if bad:
        raise ValueError(bad[0] + (f" (and {len(bad) - 1} more sizes off the grid)"
                                   if len(bad) > 1 else ""))


def build(kit_or_tech, s: Subckt, **opts) -> tuple:
    """Layout of subcircuit `s` (:func:`compose`, then :func:`finish`): returns (block, flat
    spice). The block's top cell is block.cell (named s.name), flattened, with unit tags on
    matched groups; the flat spice holds the block's antenna diodes too (block.diodes)."""
    b = finish(compose(kit_or_tech, s, **opts))
    return b, flat_spice(s, flatten(s) + list(getattr(b, "diodes", [])))
