"""Compact block layout: rows of devices in shared tap rings, routed over the devices by a
gridded maze router on metal2 (vertical) / metal3 (horizontal).

* every device is one unit (the kit-independent mosfet primitive, no body tie) with its gate
  bar and source bar brought to one pin column left of the diffusion; the pin columns lie on
  the routing grid (pitch ``p``: the larger via pad of metal2 / metal3 plus its spacing, so
  any two different nets on neighbouring grid nodes keep the spacing, wires, pads and vias
  included); units abut in rows at the device spacing, rows are stacked at the device
  spacing, no routing channels;
* units of one kind and body net share one tap ring (the substrate / well tie, within
  latch-up distance: rows at most ROW_MAX wide); the identical devices of a matched group
  (same kind, W, L, body) are an array of split units in their region: common centroid
  (cc1d ABBA, cc2d; odd counts around a centred Latin core), rows at most
  ARRAY_MAX wide, tagged for the centroid check;
* pins: a via from the pin's bar to metal2 and a short metal2 stub to the nearest free grid
  node; every drawn metal2 / metal3 shape reserves the grid nodes a different net may not use
  (shape grown by half a pad plus spacing);
* nets are routed one by one by A* from the net's tree to the next terminal, with
  negotiated congestion (after the first pass only the nets on shared nodes are ripped up); metal2 moves only vertically, metal3 only horizontally,
  via2 between them; a port net also reaches the left or right grid column, where its pin
  (metal3, labelled) sits on the block boundary;
* MIM capacitors in bands above, each with a bottom-plate tab and a top-metal strip brought
  down to metal3 on a grid node; the plates of a matched group (same plate) are an array
  (cc2d, uniform pitch, tagged), arrays side by side;
* opt-in for nets whose capacitance matters (a high-impedance output, a plate's switched
  node): the devices on them in small rings between the others and the plates beside
  (near_caps), and the other nets kept off their neighbour tracks (short_nets).

Correct by construction (node pitch), then signed off by the kit decks.
"""
from __future__ import annotations

import heapq
import math

import klayout.db as kdb

from .. import primitives as P
from ..placer import DUMMY, Array, Block, Match, pattern, mos_layers
from ..tech import Tech
from ..units import Unit, _even, pad_size, space, via_pads
from ...circuits.subckt import Device

M2, M3 = "metal2", "metal3"
ROW_MAX = 20.0


class RouteFail(RuntimeError):
    pass


def negotiate(terms: dict, route_net, extra: dict | None = None, iters: int = 60,
              cost: dict | None = None):
    """Negotiated congestion (PathFinder) over the node grid, for the blocks and the top.

    terms: net -> list of terminal node sets; extra: net -> one more terminal set (a boundary
    edge for a port); route_net(net, terminal sets, occ, hist, pres) -> (nodes, edges) or None;
    cost: node -> extra price of its history from the start.
    Nets may share a node at a price that grows with every iteration until none is shared;
    small nets first, supplies last. Returns ({net: (nodes, edges)}, iterations)."""
    extra = extra or {}
    order = sorted(terms, key=lambda n: (n in ("vdd", "vss"), len(terms[n])))
    occ: dict = {}
    hist: dict = dict(cost or {})
    paths: dict = {}
    pres, best, over = 0.5, (1 << 30, 0), None
    for it in range(iters):
        for net in order:
            if over is not None and not any(n in over for n in paths[net][0]):
                continue            # only nets on shared nodes are ripped up
            if net in paths:
                for n in paths[net][0]:
                    occ[n] -= 1
            ts = list(terms[net]) + ([extra[net]] if net in extra else [])
            r = route_net(net, ts, occ, hist, pres)
            if r is None:
                raise RouteFail(f"net '{net}' unroutable (blocked)")
            paths[net] = r
            for n in r[0]:
                occ[n] = occ.get(n, 0) + 1
        over = {n for n, c in occ.items() if c > 1}
        if not over:
            return paths, it + 1
        if len(over) < best[0]:
            best = (len(over), it)
        elif it - best[1] >= (10 if best[0] > 8 else 25):   # a few left: be patient
            raise RouteFail(f"congestion: {len(over)} nodes shared, no progress")
        for n in over:
            hist[n] = hist.get(n, 0.0) + 1.0
        pres *= 1.6
    raise RouteFail(f"congestion: {len(over)} nodes shared after {iters} iterations")



def _pad(t: Tech, cond: str, below, above) -> tuple[int, int]:
    """(w, h) of a pad on cond, grown to the minimum area (vertical layer: tall)."""
    acr, alo = pad_size(t, cond, below, above)
    ar = t.area(cond)
    while acr * alo * t.dbu ** 2 < ar - 1e-12:
        alo += 2 * t.g
    v = t.routing.get(cond, {}).get("dir") == "v"
    return (acr, alo) if v else (alo, acr)


class Grid:
    def __init__(self, t: Tech):
        self.t = t
        k2 = t.level(M2)
        b2, a2 = t.stack[k2][0], t.stack[k2 + 1][0]
        self.pad = {M2: _pad(t, M2, b2, a2), M3: _pad(t, M3, a2, None)}
        self.sp = {M2: space(t, M2), M3: space(t, M3)}
        self.p = _even(t, max(max(self.pad[L]) + self.sp[L] for L in (M2, M3)))
        self.claims: dict = {}          # (layer idx, i, j) -> net
        self.term: dict = {}            # terminal node -> net

    # node coordinates
    def x(self, i):
        return i * self.p

    def y(self, j):
        return j * self.p

    def setup(self, box: kdb.Box, extra: int = 1):
        p = self.p
        self.i0 = math.floor(box.left / p) - extra
        self.i1 = math.ceil(box.right / p) + extra
        self.j0 = math.floor(box.bottom / p) - extra
        self.j1 = math.ceil(box.top / p) + extra

    def claim_shape(self, li: int, box: kdb.Box, net: str, what: str = ""):
        """Nodes of layer li (0 m2, 1 m3) too close to `box` for another net: owned by net,
        or blocked for every net where two nets' shapes are near; a terminal node of another
        net in the zone is a conflict (RouteFail)."""
        L = (M2, M3)[li]
        w, h = self.pad[L]
        e = self.sp[L]
        gx = gy = max(w, h) // 2 + e          # wires may run either way on a layer
        p = self.p
        zone = [(li, i, j)
                for i in range(math.ceil((box.left - gx + 1) / p), math.floor((box.right + gx - 1) / p) + 1)
                for j in range(math.ceil((box.bottom - gy + 1) / p),
                               math.floor((box.top + gy - 1) / p) + 1)]
        for n in zone:
            o = self.term.get(n)
            if o is not None and o != net:
                raise RouteFail(f"{what}: terminal node {n} of '{o}' next to '{net}'")
        for n in zone:
            o = self.claims.get(n)
            self.claims[n] = net if o in (None, net) else "#blocked"


def cunit(t: Tech, ly: kdb.Layout, kind: str, w: float, l: float, nf: int, p: int,
          series: bool = False) -> Unit:
    """Device unit: gate and source bars stretched left to a pin column xl; the drain pin at
    the drain strip column dcol; dcol - xl a multiple of the grid pitch p. series: nf
    devices of W = w in series (:func:`primitives.mosfet`), source left, drain right."""
    name = f"c{kind[0]}_w{P._tag(w)}_l{P._tag(l)}_{'ns' if series else 'nf'}{nf}"
    c = ly.cell(name)
    key = ("_cu", name)
    if c is not None and key in ly.__dict__.get("_icicle", {}):
        return ly._icicle[key]
    prim = P.mosfet(t, ly, kind, w if series else round(w / nf, 6), l, nf, body="none",
                    name=name, series=series)
    pins = {k: dict(v) for k, v in prim.info["pins"].items()}
    for v in pins.values():
        v["box"] = kdb.Box(*(int(round(x / t.dbu)) for x in v["box"]))
    dev = t.devices[kind]
    cts = kdb.Region(prim.cell.shapes(ly.layer(*t.layer("contact")))) & \
        kdb.Region(prim.cell.shapes(ly.layer(*t.layer(dev["diff"]))))
    xs = sorted({b.center().x for b in (q.bbox() for q in cts.each())})
    dbar, gbar, sbar = pins["D"]["box"], pins["G"]["box"], pins["S"]["box"]
    dcol = max(x for x in xs if dbar.left <= x <= dbar.right)
    m1w, _ = pad_size(t, "metal1", None, t.stack[t.level("metal1") + 1][0])
    lim = xs[0] - p - t.g * 4 - m1w // 2
    k = math.ceil((dcol - lim) / p)
    xl = dcol - k * p
    li = ly.layer(*t.layer("metal1"))
    x0 = xl - _even(t, max(pad_size(t, "metal1", None, "via1"))) // 2 - t.g
    prim.cell.shapes(li).insert(kdb.Box(x0, gbar.bottom, gbar.left + t.g, gbar.top))
    prim.cell.shapes(li).insert(kdb.Box(x0, sbar.bottom, sbar.left + t.g, sbar.top))
    pins["G"].update(col=xl, y=t.dsnap(gbar.center().y), dir="up")
    pins["S"].update(col=xl, y=t.dsnap(sbar.center().y), dir="down")
    pins["D"].update(col=dcol, y=t.dsnap(dbar.center().y), dir="up")
    pins.pop("B", None)
    m2 = kdb.Region(prim.cell.shapes(ly.layer(*t.layer(M2)))).merged()
    u = Unit(kind, prim.cell, prim.cell.bbox(), pins, t.layer(dev["diff"]),
             dict(w=w / nf, l=l, nf=nf, m2=[b for b in (q.bbox() for q in m2.each())]))
    if not hasattr(ly, "_icicle"):
        ly._icicle = {}
    ly._icicle[key] = u
    return u


def _col(u: Unit) -> int:
    """The unit's pin column the placer puts on the routing grid: the gate / source column
    of a device, the one pin of a diode."""
    return u.pins["G"]["col"] if "G" in u.pins else next(iter(u.pins.values()))["col"]


def dunit(t: Tech, ly: kdb.Layout, w: float, l: float) -> Unit:
    """Antenna protection diode unit (:func:`primitives.diode`): its pin C (the protected
    net) on metal1 at the centre of its contacts, on a grid column of the placer."""
    name = f"cd_w{P._tag(w)}_l{P._tag(l)}"
    key = ("_cu", name)
    if key in ly.__dict__.get("_icicle", {}):
        return ly._icicle[key]
    prim = P.diode(t, ly, w, l, name=name)
    cb = kdb.Box(*(int(round(x / t.dbu)) for x in prim.info["pins"]["C"]["box"]))
    pins = {"C": {"layer": "metal1", "box": cb, "col": t.dsnap(cb.center().x),
                  "y": t.dsnap(cb.center().y), "dir": "up"}}
    u = Unit("diode", prim.cell, prim.cell.bbox(), pins,
             t.layer(t.devices[t.kit.diode_region]["diff"]),
             dict(w=prim.info["w"], l=prim.info["l"], nf=1, m2=[]))
    if not hasattr(ly, "_icicle"):
        ly._icicle = {}
    ly._icicle[key] = u
    return u


class Compact(Block):
    def __init__(self, t: Tech, name: str, gap_rows: int = 0):
        H, V = mos_layers(t)
        super().__init__(t, name, H, V)
        self.g = Grid(t)
        self.pins: list = []          # (net, layer, x, y, pref 'up'|'down'|None)
        self.fixed: list = []         # (net, li, box): metal2/3 shapes drawn by units / caps
        self.terms: list = []         # (net, set of nodes) fixed terminals (caps)
        self.gap_rows = gap_rows
        self.caps_tight = False       # plate margins from the kit's MIM rules (cap_below)
        self.east = set()             # port nets whose pin is on the right side only
        self.short = set()            # nets whose neighbour nodes cost the other nets more
        s = [space(t, r) for r in ("diff", "poly", "metal1", "metal2")]
        if t.has("li"):
            s.append(space(t, "li"))
        self.gx = _even(t, max(s) + t.r("diff", "space"))

    # ------------------------------------------------------------------ placement
    def ring_margin(self) -> int:
        """Space (dbu) between a region's units and the inner edge of its tap ring."""
        t = self.t
        return _even(t, 4 * t.r("diff", "space") + 2 * t.r("poly", "space"))

    def _ring_probe(self, kind):
        t = self.t
        probe = P.guard_ring(t, self.ly, "p" if kind == "nmos" else "n", 1.0, 1.0)
        tw = -probe.cell.bbox().left
        probe.cell.delete()
        return tw

    def region_plan(self, kind, body, items, row_width):
        """items: list of (unit, nets{D,G,S}, tag) with tag (array, member, idx) or None, or
        ('row', [...]) forced rows (matched). Returns plan dict in local coordinates (x multiple
        of p at pin columns)."""
        t, p = self.t, self.g.p
        lim = t.du(row_width)
        rows, cur, wcur = [], [], 0
        forced = [it for it in items if it[0] == "row"]
        free = [it for it in items if it[0] != "row"]
        for it in free:
            u = it[0]
            wu = u.bbox.width() + self.gx
            if cur and wcur + wu > lim:
                rows.append(cur)
                cur, wcur = [], 0
            cur.append(it)
            wcur += wu
        if cur:
            rows.append(cur)
        rows = [it[1] for it in forced] + rows
        placed = []                 # (unit, ox, oy, nets, tag)
        y = 0
        gy = max(self.gx, p * (1 + self.gap_rows))
        for r, row in enumerate(rows):
            x = None
            pitch = None
            full = [it for it in row if it is not None]
            if full and full[0][2] is not None:      # matched row: uniform pitch, one column
                u = full[0][0]                       # per grid cell (None: empty cell)
                pitch = math.ceil((u.bbox.width() + self.gx) / p) * p
            h = max(u.bbox.height() for u, _, _ in full)
            for c, it in enumerate(row):
                if it is None:
                    continue
                u, nets, tag = it
                xl = _col(u)
                if pitch:
                    ox = c * pitch - xl
                elif x is None:
                    ox = -xl
                else:
                    need = x + prevr + self.gx - u.bbox.left   # leftmost allowed origin
                    ox = math.ceil((need + xl) / p) * p - xl
                placed.append((u, ox, y - u.bbox.bottom, nets, tag))
                x, prevr = ox, u.bbox.right
            y += h + gy
        bb = kdb.Box()
        for u, ox, oy, _, _ in placed:
            bb += u.bbox.moved(ox, oy)
        marg = self.ring_margin()
        tw = self._ring_probe(kind)
        inner = bb.enlarged(marg, marg)
        return dict(kind=kind, body=body, placed=placed, inner=inner,
                    outer=inner.enlarged(tw, tw), tw=tw)

    def region_commit(self, plan, dx, dy):
        t, ly = self.t, self.ly
        insts = []
        for u, ox, oy, nets, tag in plan["placed"]:
            X, Y = ox + dx, oy + dy
            inst = self.cell.insert(kdb.CellInstArray(u.cell.cell_index(), kdb.Trans(X, Y)))
            insts.append(inst)
            if tag is not None:
                arr, m, idx = tag
                arr.insts.append((inst, m, idx))
            for pn in [q for q in ("G", "S", "D") if q in u.pins] or list(u.pins):
                pi = u.pins[pn]
                self.pins.append((nets[pn], pi["layer"], X + pi["col"], Y + pi["y"], pi["dir"]))
            for b in u.params.get("m2", []):
                self.fixed.append((nets["D"], 0, b.moved(X, Y)))
        inner = plan["inner"].moved(dx, dy)
        kind = plan["kind"]
        ring = P.guard_ring(t, ly, "p" if kind == "nmos" else "n", inner.width() * t.dbu,
                            inner.height() * t.dbu, name=f"ring_{kind}_{plan['body']}{plan.get('tag', '')}")
        self.cell.insert(kdb.CellInstArray(ring.cell.cell_index(),
                                           kdb.Trans(inner.left, inner.bottom)))
        dev = t.devices[kind]
        for lay in (dev["implant"], dev["well"]):
            if lay and t.has(lay):
                cov = kdb.Region()
                for inst in insts:
                    cov += kdb.Region(inst.cell.begin_shapes_rec(ly.layer(*t.layer(lay))))\
                        .transformed(inst.trans)
                if not cov.is_empty():
                    self.cell.shapes(ly.layer(*t.layer(lay))).insert(cov.bbox())
        # ring contact: a via to metal2 on the bottom side, on a grid column
        tw, p = plan["tw"], self.g.p
        yb = inner.bottom - tw // 2
        xc = math.floor(inner.center().x / p) * p
        self.pins.append((plan["body"], "metal1", xc, t.dsnap(yb), "down"))

    # ------------------------------------------------------------------ caps
    def caps_plan(self, devs):
        t, ly = self.t, self.ly
        out = []
        for d in devs:
            for _ in range(d.m):
                out.append((d, P.mim_cap(t, ly, d.w, d.l)))
        return out

    def cap_pitch(self, pr) -> int:
        """Column pitch (dbu, a grid multiple) of a row of identical plates `pr`."""
        p = self.g.p
        return math.ceil((pr.cell.bbox().width() + self.t.du(5.0) + 2 * p) / p) * p

    def cap_extra(self) -> int:
        """Margin (dbu) of a plate's claim zone: 1 um beyond the kit's top-plate to
        bottom-metal spacing (own metal or via stacks near the plate)."""
        t = self.t
        return t.du(1.0) + (t.r("mim_top", "space_bottom_metal")
                            if t.has_rule("mim_top", "space_bottom_metal") else 0)

    def cap_clear(self) -> int:
        """Zone (dbu) around the top plate kept free of metal3 where the bottom plate is on
        metal3, the routing layer (claims then add half a pad and the metal3 spacing).
        Tight: the kit's bottom-plate spacing to other metal beyond the bottom plate's
        enclosure of the top plate, or the top plate's own spacing to bottom metal, the
        larger (SKY130 capm.3 + capm.2b_a, capm.11)."""
        t = self.t
        if self.caps_tight:
            return max(t.r("mim_top", "bottom_enc") + t.r("mim_top", "bottom_space"),
                       t.r("mim_top", "space_bottom_metal")) - self.g.sp[M3]
        return self.cap_extra() + t.du(1.4)

    def _cap_keep(self) -> int:
        """Distance (dbu) of a node from the clear zone: a metal3 pad (loose) or the claim
        growth of a zone, half a pad and the spacing (tight)."""
        g = self.g
        return max(g.pad[M3]) // 2 + g.sp[M3] if self.caps_tight else max(g.pad[M3])

    def cap_lead(self) -> int:
        """How far (dbu) a plate's claims reach left of the plate placed at x0 by
        :meth:`caps_commit`: the bottom plate's strap to a node beyond the clear zone where
        the plate is on the routing layer, else the claim margin."""
        t, g = self.t, self.g
        if t.level(t.mim["bottom"]) == t.level(M3):
            return self.cap_clear() + self._cap_keep() + max(g.pad[M3]) + g.sp[M3] + g.p
        return self.cap_extra() + g.p

    def _plate_boxes(self, pr):
        """(bottom metal, top plate, top metal) bounding boxes of a plate cell, in its
        coordinates."""
        t, ly = self.t, self.ly
        return tuple(kdb.Region(pr.cell.begin_shapes_rec(ly.layer(*t.layer(r)))).bbox()
                     for r in (t.mim["bottom"], t.mim["top"], t.mim["top_metal"]))

    def cap_below(self, pr) -> int:
        """Offset (dbu, on the grid) of a plate cell's origin above its top-plate node row.
        Loose: the T strip, pad, a 1 um claim margin and spacing below the cell. Tight: the
        T stack's pads at their metal's spacing from the plate's bottom and top metal, and
        (bottom plate on metal3) the node outside the clear zone (:meth:`cap_clear`)."""
        t, g = self.t, self.g
        bot = t.mim["bottom"]
        if not self.caps_tight:
            sw = max(g.pad[M3]) + 2 * space(t, bot)
            return t.dsnap(sw + self.cap_extra() + max(g.pad[M3]) + g.sp[M3]
                           - pr.cell.bbox().bottom)
        botb, capb, tmb = self._plate_boxes(pr)
        tm = t.mim["top_metal"]
        stack = via_pads(t, None, tm, M3, 0, 0)
        # the stack's pads at their metal's spacing from the plate's bottom metal and (a
        # notch of the top-plate strip) from the plate's top metal
        need = max(stack[bot].height() // 2 + space(t, bot) - botb.bottom,
                   stack[tm].height() // 2 + space(t, tm) - tmb.bottom)
        if t.level(bot) == t.level(M3):
            need = max(need, self.cap_clear() + self._cap_keep() - capb.bottom)
        return math.ceil(need / t.g) * t.g

    def cap_band(self, pr) -> int:
        """Row pitch (dbu, a grid multiple) of a band of plates like `pr`: the plate row and
        the next row's node. Loose: 4 um and a grid pitch above the cell; tight: the next
        node row as far above the plate as :meth:`cap_below` keeps it below, and the bottom
        plates at least their spacing apart."""
        t, g = self.t, self.g
        p = g.p
        if not self.caps_tight:
            sw = max(g.pad[M3]) + 2 * space(t, t.mim["bottom"])
            return math.ceil((sw + self.cap_extra() + max(g.pad[M3]) + g.sp[M3]
                              + pr.cell.bbox().height() + t.du(4.0) + p) / p) * p
        below = self.cap_below(pr)
        botb, capb, tmb = self._plate_boxes(pr)
        bot, tm = t.mim["bottom"], t.mim["top_metal"]
        stack = via_pads(t, None, tm, M3, 0, 0)
        top = max(botb.top + stack[bot].height() // 2 + space(t, bot),
                  tmb.top + stack[tm].height() // 2 + space(t, tm))
        if t.level(bot) == t.level(M3):
            top = max(top, capb.top + self.cap_clear() + self._cap_keep())
        band = max(below + top, botb.height() + t.r("mim_top", "bottom_space"))
        return math.ceil(band / p) * p

    def caps_commit(self, prims, y0, pitch: int | None = None, x0: int = 0):
        """Caps in a row from x = 0 upwards of y0 (the lowest T node row). pitch: plates at
        a uniform column pitch (a matched row; None in prims leaves a column empty).
        Returns [(instance, device)] of the placed plates."""
        t, ly, g = self.t, self.ly, self.g
        p = g.p
        tm, bot = t.mim["top_metal"], t.mim["bottom"]
        j0 = math.ceil(y0 / p)
        x = x0
        km3 = t.level(M3)
        placed = []
        for col, it in enumerate(prims):
            if it is None:
                continue
            d, pr = it
            bb = pr.cell.bbox()
            tab = kdb.Box(*(int(round(v / t.dbu)) for v in pr.info["pins"]["B"]["box"]))
            tb = kdb.Box(*(int(round(v / t.dbu)) for v in pr.info["pins"]["T"]["box"]))
            # origin: tab centre on a grid column
            if pitch:
                ox = x0 + col * pitch + math.ceil((-bb.left + tab.center().x) / p) * p \
                    - tab.center().x
            else:
                ox = math.ceil((x - bb.left + tab.center().x) / p) * p - tab.center().x
            # claim zone around the plate (own m3 metal or stacks)
            extra = self.cap_extra()
            ny = j0 * p
            oy = ny + self.cap_below(pr)
            inst = self.cell.insert(kdb.CellInstArray(pr.cell.cell_index(), kdb.Trans(ox, oy)))
            placed.append((inst, d))
            pnet, nnet = d.nodes
            # T: top-metal strip from the top plate down to node (xc, ny)
            xc = math.floor((tb.center().x + ox) / p) * p
            if xc - p // 2 < tb.left + ox:
                xc += p
            wst = t.r(tm, "width")
            pads = via_pads(t, self.cell, tm, M3, xc, ny)
            wst = max(wst, pads[tm].width())
            self.cell.shapes(ly.layer(*t.layer(tm))).insert(
                kdb.Box(xc - wst // 2, pads[tm].bottom, xc + wst // 2, tb.top + oy))
            self.fixed.append((pnet, 1, pads[M3]))
            self.terms.append((pnet, {(1, xc // p, j0)}))
            # B: on the tab, a stack down to metal3 (none if the plate is metal3)
            tabm = tab.moved(ox, oy)
            xb = tabm.center().x
            jb = math.floor(tabm.center().y / p)
            plate = bb.moved(ox, oy)
            topl = kdb.Region(pr.cell.begin_shapes_rec(ly.layer(*t.layer(t.mim["top"]))))
            for q in topl.merged().each():
                self.fixed.append(("#blocked", 0, q.bbox().moved(ox, oy).enlarged(extra, extra)))
            if t.level(bot) == km3:
                # the plate is on the routing layer: keep other metal3 clear of the MIM
                # (zone around the top plate) and leave the tab on the metal above, over a
                # strap to a node outside that zone
                clear = self.cap_clear()
                for q in topl.merged().each():
                    self.fixed.append(("#blocked", 1, q.bbox().moved(ox, oy).enlarged(clear,
                                                                                      clear)))
                # the bottom plate's own metal3 (its tab reaches beyond the top plate)
                botm = self._plate_boxes(pr)[0].moved(ox, oy)
                self.fixed.append(("#blocked", 1, botm))
                capl = topl.bbox().moved(ox, oy).left
                xn = math.floor((min(capl - clear, botm.left) - self._cap_keep()) / p) * p
                up = t.conductors[km3 + 1]
                yb = jb * p
                a = via_pads(t, self.cell, bot, up, xb, yb)
                c = via_pads(t, self.cell, up, M3, xn, yb)
                wu = max(a[up].height(), c[up].height())
                self.cell.shapes(ly.layer(*t.layer(up))).insert(
                    kdb.Box(xn - c[up].width() // 2, yb - wu // 2, xb + a[up].width() // 2,
                            yb + wu // 2))
                self.fixed.append((nnet, 1, c[M3]))
                xb = xn
            else:
                bp = via_pads(t, self.cell, bot, M3, xb, jb * p)
                self.fixed.append((nnet, 1, bp[M3]))
            self.terms.append((nnet, {(1, xb // p, jb)}))
            x = plate.right + t.du(5.0) + 2 * p
        return placed

    # ------------------------------------------------------------------ routing
    def route_all(self, ports):
        t, g, ly = self.t, self.g, self.ly
        p = g.p
        bb = self.cell.bbox()
        g.setup(bb, extra=1 + self.gap_rows)
        g.claims = {}
        g.term = {}
        for net, nodes in self.terms:
            for n in nodes:
                g.term[n] = net
        m2s = []
        for net, li, box in self.fixed:
            g.claim_shape(li, box, net, "fixed")
            if li == 0:
                m2s.append((net, box))
        # pins: via to metal2 and a stub to a grid node
        stubs = []
        terms: dict = {}
        w2, h2 = g.pad[M2]
        sp2 = g.sp[M2]
        k2 = t.level(M2)
        hs = pad_size(t, M2, t.stack[k2][0], None)[1] // 2
        for net, lay, x, y, pref in self.pins:
            assert x % p == 0, (net, x, p)
            i = x // p
            jn = y / p
            cands = sorted({math.floor(jn), math.ceil(jn), math.floor(jn) - 1, math.ceil(jn) + 1},
                           key=lambda j: abs(j * p - y) + (0.6 * p if (j * p < y) == (pref == "up")
                                                            else 0))
            ok = None
            for j in cands:
                n = (0, i, j)
                if g.claims.get(n) not in (None, net) or g.term.get(n) not in (None, net):
                    continue
                ny = j * p
                box = kdb.Box(x - w2 // 2, min(y - hs, ny - h2 // 2), x + w2 // 2,
                              max(y + hs, ny + h2 // 2))
                if lay != M2:           # cover the via pad (no notch between pad and stub)
                    box += via_pads(t, None, lay, M2, x, y)[M2]
                for o, bx in m2s:       # and the unit's own small metal2 pad it starts on
                    if o == net and bx.overlaps(box):
                        box += bx
                big = box.enlarged(sp2 - 1, sp2 - 1)
                if any(o != net and big.overlaps(bx) for o, bx in m2s):
                    continue
                save = dict(g.claims)
                try:
                    g.term[n] = net
                    g.claim_shape(0, box, net, f"pin {net}")
                    ok = (j, box)
                    break
                except RouteFail:
                    g.claims = save
                    del g.term[n]
            if ok is None:
                raise RouteFail(f"pin of '{net}' at ({x * t.dbu:.3f}, {y * t.dbu:.3f}) um: no free node")
            m2s.append((net, ok[1]))
            stubs.append((net, lay, x, y, ok[1]))
            terms.setdefault(net, []).append({(0, i, ok[0])})
        for net, nodes in self.terms:
            terms.setdefault(net, []).append(nodes)
        edge = {(1, i, j) for i in (g.i0, g.i1) for j in range(g.j0, g.j1 + 1)}
        east = {n for n in edge if n[1] == g.i1}
        extra = {n: east if n in self.east else edge for n in ports if n in terms}
        paths = self._route_spaced(terms, extra) if self.short else \
            negotiate(terms, self._route_net, extra)[0]
        # draw
        mine: dict = {}                  # (layer idx, net) -> Region of its metal
        for net, li, box in self.fixed:
            mine.setdefault((li, net), kdb.Region()).insert(box)
        for net, lay, x, y, box in stubs:
            if lay != M2:
                via_pads(t, self.cell, lay, M2, x, y)
            self.cell.shapes(ly.layer(*t.layer(M2))).insert(box)
            mine.setdefault((0, net), kdb.Region()).insert(box)
        L2, L3 = ly.layer(*t.layer(M2)), ly.layer(*t.layer(M3))
        cut = t.cut_below(M3)
        cs = t.r(cut, "size")
        for net, (nodes, edges) in paths.items():
            for (li, i, j) in nodes:
                L = (M2, M3)[li]
                w, h = g.pad[L]
                bx = kdb.Box(i * p - w // 2, j * p - h // 2, i * p + w // 2, j * p + h // 2)
                self.cell.shapes((L2, L3)[li]).insert(bx)
                mine.setdefault((li, net), kdb.Region()).insert(bx)
            for a, b in edges:
                if a[0] != b[0]:
                    x, y = a[1] * p, a[2] * p
                    self.cell.shapes(ly.layer(*t.layer(cut))).insert(
                        kdb.Box(x - cs // 2, y - cs // 2, x + cs // 2, y + cs // 2))
                    continue
                li = a[0]
                w = min(g.pad[(M2, M3)[li]])
                (x0, y0), (x1, y1) = sorted(((a[1] * p, a[2] * p), (b[1] * p, b[2] * p)))
                if x0 == x1:
                    bx = kdb.Box(x0 - w // 2, y0, x0 + w // 2, y1)
                else:
                    bx = kdb.Box(x0, y0 - w // 2, x1, y0 + w // 2)
                self.cell.shapes((L2, L3)[li]).insert(bx)
                mine.setdefault((li, net), kdb.Region()).insert(bx)
            if net in ports:
                en = [n for n in nodes if n in edge]
                n = en[0]
                w, h = g.pad[M3]
                x, y = n[1] * p, n[2] * p
                P.pin(t, self.cell, M3, [v * t.dbu for v in (x - w // 2, y - h // 2,
                                                              x + w // 2, y + h // 2)], net)

        # same-net notches (a route passing close to its own stub): fill the gap
        for (li, net), r in mine.items():
            if net.startswith("#"):
                continue
            L = (M2, M3)[li]
            for ep in r.merged().space_check(g.sp[L]).each():
                b, gg = ep.bbox(), t.g
                self.cell.shapes((L2, L3)[li]).insert(kdb.Box(
                    math.floor(b.left / gg) * gg, math.floor(b.bottom / gg) * gg,
                    math.ceil(b.right / gg) * gg, math.ceil(b.top / gg) * gg))

    def _route_spaced(self, terms: dict, extra: dict):
        """Every net routed, then routed again with each grid node next to a short net's
        path on the same layer 1 + NEAR_COST times dearer (a neighbour track only where a
        detour costs more: less coupling into the short nets; their own paths stay cheap).
        The first routing where the second does not route."""
        paths, _ = negotiate(terms, self._route_net, extra)
        mine = {n for net in self.short if net in paths for n in paths[net][0]}
        near = {m for net in self.short if net in paths for li, i, j in paths[net][0]
                for m in ((li, i + 1, j), (li, i - 1, j), (li, i, j + 1), (li, i, j - 1))}
        try:
            return negotiate(terms, self._route_net, extra,
                             cost={m: NEAR_COST for m in near - mine})[0]
        except RouteFail:
            return paths

    def _route_net(self, net, ts, occ, hist, pres):
        g = self.g
        claims = g.claims
        i0, i1, j0, j1 = g.i0, g.i1, g.j0, g.j1
        tree = set(ts[0])
        edges = []
        rest = [set(x) for x in ts[1:]]
        for n in tree:
            o = claims.get(n)
            if o is not None and o != net:
                return None
        while rest:
            targets = set().union(*rest)
            # A*: the Manhattan distance (in steps, every step costs >= 1) to the nearest
            # target box is a lower bound of the remaining cost
            boxes = []
            for x in rest:
                cols: dict = {}
                for (_, i, j) in x:
                    b = cols.setdefault(i, [j, j])
                    b[0], b[1] = min(b[0], j), max(b[1], j)
                if len(cols) <= 4:
                    boxes += [(i, i, b[0], b[1]) for i, b in cols.items()]
                else:
                    boxes.append((min(cols), max(cols), min(b[0] for b in cols.values()),
                                  max(b[1] for b in cols.values())))

            def h(i, j):
                return min((a0 - i if i < a0 else i - a1 if i > a1 else 0)
                           + (b0 - j if j < b0 else j - b1 if j > b1 else 0)
                           for a0, a1, b0, b1 in boxes)
            dist = {n: 0.0 for n in tree}
            prev = {}
            hq = [(h(n[1], n[2]), 0.0, n) for n in tree]
            heapq.heapify(hq)
            hit = None
            while hq:
                _, d, n = heapq.heappop(hq)
                if d > dist.get(n, 1e30):
                    continue
                if n in targets:
                    hit = n
                    break
                li, i, j = n
                if li == 0:
                    nb = (((1, i, j), 3.0), ((0, i, j - 1), 1.0), ((0, i, j + 1), 1.0),
                          ((0, i - 1, j), 2.0), ((0, i + 1, j), 2.0))
                else:
                    nb = (((0, i, j), 3.0), ((1, i - 1, j), 1.0), ((1, i + 1, j), 1.0),
                          ((1, i, j - 1), 2.0), ((1, i, j + 1), 2.0))
                for m, c in nb:
                    if not (i0 <= m[1] <= i1 and j0 <= m[2] <= j1):
                        continue
                    o = claims.get(m)
                    if o is not None and o != net:
                        continue
                    nd = d + c * (1.0 + hist.get(m, 0.0)) * (1.0 + pres * occ.get(m, 0))
                    if nd < dist.get(m, 1e30):
                        dist[m] = nd
                        prev[m] = n
                        heapq.heappush(hq, (nd + h(m[1], m[2]), nd, m))
            if hit is None:
                return None
            k = hit
            while k not in tree:
                pk = prev[k]
                edges.append((pk, k))
                tree.add(k)
                k = pk
            rest = [x for x in rest if hit not in x]
        return tree, edges


ROW_STEPS = 4              # dense: wider row widths tried up to the latch-up bound
REGION_GAP = 2.0           # um between the tap rings of two regions (and a region and the cap
                           # bands beside it)
ARRAY_MAX = 2 * ROW_MAX     # um: widest row of a matched array (a region's rows are short
                            # enough that no device is far from both ring sides)
NEAR_COST = 1.5             # short_nets: history price of a node next to one (higher prices
                            # sent the other nets, and the short nets, on longer detours)
ANTENNA_GROUP = "~antenna"  # region group of the antenna diodes (sorts last of the side column)
NEAR_ROW = 8.0              # um: row width of the near_caps regions (a narrow column)
CAP_ROW_MAX = 80.0          # um: widest row of MIM plates (no latch-up distance to keep)
# placer.pattern: a common centroid in x and y first; 'symmetric' (x only: the centroid check
# fails it) only for a group that has none (a member of a single unit)
PATTERN_ORDER = ("cc1d", "cc2d", "symmetric")


SPLIT_ERR = 0.002            # rounding errors of W below this count as equal (LVS
                             # tolerances are >= 1 % where a kit has one; 0 where not: such a
                             # kit needs sizes on its grid)


def _splits(t: Tech, W: float, nf0: int, whole: bool = False):
    """Unit splits (k units per device, nf fingers per unit, finger width) of one device of
    total width W, best first: the least rounding error of W (the extracted W of every unit
    is the finger width on the grid; errors below SPLIT_ERR are equal), then k = 2, 4, 1
    (whole: k = 1 first, for devices already drawn as m > 1 units)."""
    wmin = t.kit.wmin
    out = []
    ks = (1, 2, 4, 3) if whole else (2, 4, 3, 1)
    order = [(k, nf) for k in ks for nf in (1, 2, 4)]
    for n, (k, nf) in enumerate(order):
        if nf < nf0 or nf % nf0:
            continue
        wf = W / (k * nf)
        if wf < wmin - 1e-9 or (wf < max(wmin, 0.4) - 1e-9 and (k, nf) != (1, nf0)):
            continue
        wg = t.snap(wf)
        if wg < wmin - 1e-9:
            wg = t.snap_up(wf)
        err = abs(wg * k * nf - W) / W
        out.append((err > 1e-6, err >= SPLIT_ERR, n, err, k, nf, wg))
    out.sort()
    return [(k, nf, wg, err) for *_, err, k, nf, wg in out]


def _array_plan(name: str, counts: dict, upitch: int, t: Tech, patterns=PATTERN_ORDER,
                rpitch: int | None = None, wmax: float = ARRAY_MAX, lu: int | None = None):
    """(Match, grid) for members {name: units}: the first valid pattern of `patterns` whose
    rows fit wmax um (unit column pitch upitch, row pitch rpitch dbu), fewest empty cells
    first, then the squarest. lu (dbu): instead of the row width, the array's centre within
    lu of its nearest side (the latch-up distance to its ring, whatever its width), and the
    array of the shortest longer side first (the most compact, empty cells included)."""
    n = sum(counts.values())
    lim = t.du(wmax)
    rpitch = rpitch or upitch
    for pat in patterns:
        best = None
        rows_c = (1,) if pat == "cc1d" else range(1, n + 1)
        for rows in rows_c:
            m = Match(name, dict(counts), pat, rows=rows)
            try:
                grid = pattern(m)
            except ValueError:
                continue
            cols = len(grid[0])
            if lu is not None:
                if min(cols * upitch, len(grid) * rpitch) > 2 * lu:
                    continue
            elif cols * upitch > lim and cols > 1:
                continue
            empty = sum(row.count(DUMMY) for row in grid)
            key = (empty, abs(cols * upitch - len(grid) * rpitch)) if lu is None else \
                (max(cols * upitch, len(grid) * rpitch), empty)
            if best is None or key < best[0]:
                best = (key, m, grid)
        if best:
            return best[1], best[2]
    return None


def _split_array(t: Tech, b: "Compact", cell: str, nm: str, ds: list, gap_rows: int):
    """(unit, Match, grid) of a matched set: each device's m copies split into k units of
    nf fingers (:func:`_splits`); an exact split (W on the grid: LVS decks that compare W
    exactly) before any pattern; within a tier the best pattern first, then the best split.
    None if no pattern fits."""
    a, p = ds[0], b.g.p
    splits = _splits(t, a.w, a.nf, whole=all(d.m > 1 for d in ds))
    tiers = [[x for x in splits if x[3] <= 1e-6],
             [x for x in splits if 1e-6 < x[3] < SPLIT_ERR],
             [x for x in splits if x[3] >= SPLIT_ERR]]
    for pat, tier in [(pt, tr) for tr in tiers for pt in PATTERN_ORDER]:
        for k, nf, wf, _ in tier:
            try:
                u = cunit(t, b.ly, a.kind, round(wf * nf, 4), t.snap(a.l), nf, p)
            except ValueError as e:
                raise ValueError(f"{cell}.{a.name} (W={a.w} L={a.l} um, unit w={wf}): not "
                                 f"drawable: {e}") from None
            upitch = math.ceil((u.bbox.width() + b.gx) / p) * p
            mem = {d.name: d.m * k for d in ds}
            plan = _array_plan(nm, mem, upitch, t, (pat,),
                               rpitch=u.bbox.height() + max(b.gx, p * (1 + gap_rows)))
            if plan:
                return (u,) + plan
    return None


def _dense_array(t: Tech, b: "Compact", nm: str, ds: list, gap_rows: int):
    """(unit, Match, grid) for a matched set whose devices have parallel copies: the members'
    fingers, each as wide as the netlist's (W/nf: a copy drawn as the mirror legs' replica
    is), grouped into units of nf_u fingers, nf_u a divisor of every member's finger count.
    A common centroid in x and y (cc1d, cc2d: linear gradients cancel both ways; odd unit
    counts share a centred Latin core, placer.pattern), the most compact (the shortest longer
    side, then the fewest empty cells). None for single copies (the split search draws
    those) or where no finger grouping has a common centroid."""
    a, p = ds[0], b.g.p
    if all(d.m == 1 for d in ds):
        return None
    lim = _lu_limit(t)
    lu = t.du(lim) - b.ring_margin() if lim else None
    wf = t.snap(a.w / a.nf)
    fingers = {d.name: d.m * d.nf for d in ds}
    gcd = 0
    for f in fingers.values():
        gcd = math.gcd(gcd, f)
    best = None
    for nfu in (n for n in range(1, gcd + 1) if gcd % n == 0):
        try:
            u = cunit(t, b.ly, a.kind, round(wf * nfu, 4), t.snap(a.l), nfu, p)
        except ValueError:
            continue
        if u.bbox.width() > t.du(ARRAY_MAX):
            break                           # more fingers are only wider
        upitch = math.ceil((u.bbox.width() + b.gx) / p) * p
        rpitch = u.bbox.height() + max(b.gx, p * (1 + gap_rows))
        mem = {n: f // nfu for n, f in fingers.items()}
        for pat in ("cc1d", "cc2d"):
            plan = _array_plan(nm, mem, upitch, t, (pat,), rpitch=rpitch, lu=lu)
            if plan is None:
                continue
            grid = plan[1]
            key = (max(len(grid[0]) * upitch, len(grid) * rpitch),
                   sum(row.count(DUMMY) for row in grid))
            if best is None or key < best[0]:
                best = (key, (u,) + plan)
    return best[1] if best else None


def _chains(free: list, devs: list, ports: set) -> list:
    """Series chains among the free devices, each drawn as one diffusion with its gates in
    series (dense): devices of one kind, W, L, gate and body, single (nf = m = 1), each
    one's source the next one's drain on a node that nothing else touches and no port is."""
    use: dict = {}
    for d in devs:
        for n in (d.nodes if d.kind == "cap" else d.nodes[:4]):
            use[n] = use.get(n, 0) + 1
    single = [d for d in free if d.nf == 1 and d.m == 1]
    by_drain = {}
    for d in single:
        by_drain.setdefault(d.nodes[0], []).append(d)

    def nxt(d):
        n = d.nodes[2]
        cand = by_drain.get(n, [])
        if n in ports or use.get(n) != 2 or len(cand) != 1:
            return None
        e = cand[0]
        same = (e.kind, e.w, e.l, e.nodes[1], e.nodes[3]) == (d.kind, d.w, d.l, d.nodes[1],
                                                              d.nodes[3])
        return e if same and e is not d else None
    heads = {id(e) for d in single if (e := nxt(d))}
    out = []
    for d in single:
        if id(d) in heads:
            continue
        ch = [d]
        while (e := nxt(ch[-1])) and e not in ch:
            ch.append(e)
        if len(ch) > 1:
            out.append(ch)
    return out


def _free_units(t: Tech, b: "Compact", d: Device, rw: float) -> list:
    """Units of an unmatched device, dense: all its fingers (m copies x nf, each W/nf wide)
    in one unit, or in the fewest units of near-equal finger counts no wider than a row."""
    wf, p = t.snap(d.w / d.nf), b.g.p
    n = d.m * d.nf
    for q in range(1, n):
        sizes = [n // q + (1 if i < n % q else 0) for i in range(q)]
        us = [cunit(t, b.ly, d.kind, round(wf * f, 4), t.snap(d.l), f, p) for f in sizes]
        if max(u.bbox.width() for u in us) <= t.du(rw):
            return us
    return [cunit(t, b.ly, d.kind, wf, t.snap(d.l), 1, p)] * n


def build_compact(t: Tech, s, devs: list[Device], row_width: float = ROW_MAX, pairs=(),
                  gap_rows: int = 0, cap_grids: dict | None = None, dense: bool = False,
                  caps_beside: bool = False, caps_tight: bool = False, near_caps=(),
                  short_nets=()):
    """Matched groups (``Device.match``): devices of one group with the same kind, W, L, nf
    and body form a common-centroid array (members = devices, m x k units each; a group
    member with no identical partner is drawn as a plain device); MIM capacitors of one
    group and plate form an array of plates in the cap rows. Every array is tagged for the
    centroid check. cap_grids: {group: (pattern, grid, dummy device, dummy scheme)} a given
    plate grid
    (rows bottom up, device names, DUMMY for a unit of the dummy device) instead of a
    computed pattern (see :func:`_cap_blocks`).

    dense (opt-in per block): the parallel copies (m) of a device are fingers of shared
    units (one diffusion, one pin column per unit instead of per copy): a free device is one
    unit of all its fingers (split where wider than a row), a matched group takes the most
    compact array (:func:`_dense_array`); a chain of single devices in series is one
    diffusion with its gates in series (:func:`_chains`); rows as wide as latch-up allows
    and the regions on a skyline, the row width and packing of the least block.
    caps_beside (opt-in): the capacitor
    bands stand right of the device regions, from their bottom, instead of above them (a
    block whose plates would stand in a column taller than its devices). caps_tight (opt-in):
    the plates' margins from the kit's MIM rules alone (:meth:`Compact.cap_below`,
    :meth:`Compact.cap_band`) instead of the engine's 1 um and 4 um margins.
    near_caps (opt-in): roles of unmatched devices drawn in regions of their own beside the
    cap bands (:func:`column`), e.g. the switches of a plate and the devices on its node:
    those nets stay short. short_nets (opt-in): nets kept light (:meth:`Compact._route_spaced`: the
    other nets off their neighbour tracks; with caps_beside a port among them has its pin on
    the plates' side)."""
    from .core import SUPPLY  # noqa: F401
    b = Compact(t, s.name, gap_rows)
    b.caps_tight = caps_tight
    if caps_beside:              # a short net's port pin on the plates' side, past them
        b.east = set(short_nets) & set(s.ports)
    b.short = set(short_nets)
    p = b.g.p
    rw = min(row_width, ROW_MAX)
    # matched groups -> sets of identical devices
    groups: dict = {}
    for d in devs:
        if d.match and d.kind in ("nmos", "pmos"):
            key = (d.kind, t.snap(d.w), t.snap(d.l), d.nf, d.nodes[3])
            groups.setdefault(d.match, {}).setdefault(key, []).append(d)
    regions: dict = {}
    alone = set()

    def _near(d):                   # region group: the near_caps roles apart
        return "near" if d.role in near_caps else ""
    names: set = set()
    own = _match_names(s)
    for gname, sets in groups.items():
        # the group's name as the circuit gives it (flatten prefixes child groups with the
        # instance path): the shortest '_'-suffix that is a group name of the circuit
        parts = gname.split("_")
        short = next((x for x in ("_".join(parts[i:]) for i in range(len(parts) - 1, -1, -1))
                      if x in own), gname)
        for key, ds in sets.items():
            if len(ds) < 2:
                alone.update(d.name for d in ds)
                continue
            a = ds[0]
            nm = short
            i = 2
            while nm in names:
                nm, i = f"{short}{i}", i + 1
            names.add(nm)
            plan = (_dense_array(t, b, nm, ds, gap_rows) if dense else None) \
                or _split_array(t, b, s.name, nm, ds, gap_rows)
            if plan is None:
                raise ValueError(f"group {gname}: no matched arrangement of {len(ds)} devices")
            u, m, grid = plan
            arr = Array(m, u, grid, {}, a.nodes[3], "none")
            b.arrays.append(arr)
            nets = {d.name: dict(zip("DGS", d.nodes[:3])) for d in ds}
            cnt: dict = {}
            for gr in grid:
                row = []
                for mm in gr:
                    if mm == DUMMY:
                        row.append(None)
                        continue
                    idx = cnt[mm] = cnt.get(mm, -1) + 1
                    row.append((u, nets[mm], (arr, mm, idx)))
                regions.setdefault((a.kind, a.nodes[3], ""), []).append(("row", row, None))
    free = [d for d in devs if d.kind in ("nmos", "pmos")
            and not (d.match and d.name not in alone)]
    chains = _chains(free, devs, set(s.ports)) if dense else []
    inchain = {d.name for ch in chains for d in ch}
    for ch in chains:
        a = ch[0]
        while ch:                   # pieces no wider than a row (latch-up), the rest after
            for n in range(len(ch), 0, -1):
                try:
                    u = cunit(t, b.ly, a.kind, t.snap(a.w), t.snap(a.l), n, p, series=n > 1)
                except ValueError as e:
                    raise ValueError(f"{s.name}.{ch[0].name}..{ch[n - 1].name} (W={a.w} "
                                     f"L={a.l} um, {n} in series): not drawable: {e}") from None
                if n == 1 or u.bbox.width() <= t.du(rw):
                    break
            regions.setdefault((a.kind, a.nodes[3], _near(a)), []).append(
                (u, {"D": ch[0].nodes[0], "G": a.nodes[1], "S": ch[n - 1].nodes[2]}, None))
            ch = ch[n:]
    for d in free:
        if d.name in inchain:
            continue
        if d.kind == "nmos" and d.nodes[3] != "vss":
            raise ValueError(f"{d.name}: nmos body {d.nodes[3]} is not the substrate (vss)")
        try:
            us = _free_units(t, b, d, rw) if dense else [cunit(
                t, b.ly, d.kind, round(t.snap(d.w / d.nf) * d.nf, 4), t.snap(d.l), d.nf, p)
            ] * d.m
        except ValueError as e:
            raise ValueError(f"{s.name}.{d.name} (W={d.w} L={d.l} um): not drawable: {e}") \
                from None
        for u in us:
            regions.setdefault((d.kind, d.nodes[3], _near(d)), []).append(
                (u, dict(zip("DGS", d.nodes[:3])), None))
    # antenna protection diodes (kind 'diode', nodes: the body of their region, the net): in
    # a region of their own of the kit's diode kind (Kit.diode_region) on that body, the last
    # of the side column (ANTENNA_GROUP sorts after the near_caps group). Put among the
    # devices (SG13G2 OTA1's phi2 diode in the CMFB switches' or the main pmos region), it
    # re-routed the switch region: outp to phi2 coupling 0.2 -> 1.5 fF, the extracted
    # settling error 5e-6 -> 2e-3 (ota_lean_pex); in its own region 1.1e-5
    for d in devs:
        if d.kind != "diode":
            continue
        body, net = d.nodes
        key = (t.kit.diode_region, body, ANTENNA_GROUP)
        for _ in range(d.m):
            regions.setdefault(key, []).append((dunit(t, b.ly, d.w, d.l), {"C": net}, None))
    keys = sorted(regions, key=lambda k: (k[0] != "nmos", k[1] != "vdd", k[1], k[2]))
    side = [k for k in keys if k[2]]
    keys = [k for k in keys if not k[2]]
    gap = t.du(REGION_GAP)
    caps = [d for d in devs if d.kind == "cap"]
    cblocks = _cap_blocks(b, t, caps, cap_grids or {}, caps_beside) if caps else []
    cw, ch = _cap_size(b, cblocks) if cblocks else (0, 0)
    lead = gap + b.cap_lead() if cblocks else 0

    def area(pk):            # the block's box: the rings and the cap bands above / beside
        r = pk[1]
        if caps_beside:
            return (r.width() + lead + cw) * max(r.height(), ch)
        return max(r.width(), cw) * (r.height() + (ch + p if cblocks else 0))

    def column(pk):
        """The packing pk with the near_caps regions (rows NEAR_ROW um wide) side by side
        right of it, from its bottom, next to the cap bands beside: their nets to the plates
        short (nmos and pmos halves of a switch in rings abreast: rows level)."""
        out, bb = list(pk[0]), kdb.Box(pk[1])
        x, y = bb.right + gap, bb.bottom
        for k in side:
            for pl in _lu_plans(b, t, k[0], k[1], regions[k], NEAR_ROW):
                pl["tag"] = "_near" + pl["tag"]
                o = pl["outer"]
                dx = math.ceil((x - o.left) / p) * p
                dy = t.dsnap(y - o.bottom)
                out.append((pl, dx, dy))
                bb += o.moved(dx, dy)
                x = o.right + dx + gap
        return out, bb

    def packed(width):
        """Region plans of rows `width` um wide, packed: shelves of a width ~ the square
        root of the total area (dense: the width and order, kit order, tallest or widest
        first, of the least block on the skyline); the near_caps column (:func:`column`)
        beside. Every candidate, in the order tried."""
        plans = []
        for k in keys:
            plans += _lu_plans(b, t, k[0], k[1], regions[k], width)
        tot = sum((pl["outer"].width() + gap) * (pl["outer"].height() + gap) for pl in plans)
        W = max([pl["outer"].width() for pl in plans] + [int(math.sqrt(tot) * 1.1)])
        out = [column(_shelves(t, plans, W, gap, p))]
        if dense:
            wmin = max(pl["outer"].width() for pl in plans)
            orders = (plans, sorted(plans, key=lambda pl: -pl["outer"].height()),
                      sorted(plans, key=lambda pl: -pl["outer"].width()))
            for order in orders:
                for w in {sum(pl["outer"].width() + gap for pl in order[:i])
                          for i in range(len(order) + 1)} | {W}:
                    out.append(column(_skyline(t, order, max(w, wmin), gap, p)))
        return out

    lim = _lu_limit(t)
    widths = [rw]
    if dense and lim:
        # wider rows, up to a row's middle within the latch-up distance of its ring's sides:
        # the row width of the least block (a region too wide for latch-up is left out)
        top = 2 * (lim - b.ring_margin() * t.dbu)
        widths += [rw + (top - rw) * i / ROW_STEPS for i in range(1, ROW_STEPS + 1)]
    cands, err = [], None
    for w in widths:
        try:
            cands += packed(w)
        except ValueError as e:
            err = err or e
    if not cands:
        raise err
    packing = min(cands, key=area)
    for pl, dx, dy in packing[0]:
        b.region_commit(pl, dx, dy)
    if cblocks:
        _caps(b, t, cblocks, caps_beside)
    b.route_all(set(s.ports))
    return b


def _shelves(t: Tech, plans: list, W: int, gap: int, p: int):
    """Shelf packing of region plans in the given order, shelves at most W wide: ([(plan,
    dx, dy)], bounding box of the rings)."""
    x = y = shelf_h = 0
    out, bb = [], kdb.Box()
    for pl in plans:
        o = pl["outer"]
        if x and x + o.width() > W:
            x, y = 0, y + shelf_h + gap
            shelf_h = 0
        dx = math.ceil((x - o.left) / p) * p
        dy = t.dsnap(y - o.bottom)
        out.append((pl, dx, dy))
        bb += o.moved(dx, dy)
        x = o.right + dx + gap
        shelf_h = max(shelf_h, o.height())
    return out, bb


def _skyline(t: Tech, plans: list, W: int, gap: int, p: int):
    """Bottom-left packing of region plans in the given order within width W: each ring at
    the lowest place (then the leftmost) on the skyline of those before it. Same result form
    as :func:`_shelves`."""
    sky = [(0, W, 0)]                       # (x0, x1, top) segments, left to right
    out, bb = [], kdb.Box()
    for pl in plans:
        o = pl["outer"]
        best = None
        for x0, _, _ in sky:
            dx = math.ceil((x0 - o.left) / p) * p
            xa, xb = o.left + dx, o.right + dx + gap
            if xb > W + gap and x0 > 0:
                continue
            y = max(top for a, b2, top in sky if a < xb and b2 > xa)
            if best is None or (y, xa) < best[:2]:
                best = (y, xa, dx)
        y, xa, dx = best
        dy = t.dsnap(y - o.bottom)
        box = o.moved(dx, dy)
        out.append((pl, dx, dy))
        bb += box
        xb, top = box.right + gap, box.top + gap
        new = []
        for a, b2, h in sky:
            if b2 <= xa or a >= xb:
                new.append((a, b2, h))
                continue
            if a < xa:
                new.append((a, xa, h))
            if b2 > xb:
                new.append((xb, b2, h))
        new.append((xa, xb, top))
        sky = sorted(new)
    return out, bb


def _match_names(s) -> set:
    """Match group names of subcircuit s and of every child, as written in the circuits."""
    out = {d.match for d in s.devices if d.match}
    for c in s.children:
        out |= _match_names(c)
    return out


def _lu_limit(t: Tech) -> float | None:
    """Latch-up distance (um) a diffusion may lie from its tap ring: the kit's tap max_dist
    less 0.5 um of margin; None if the kit states none."""
    return t.rule("tap", "max_dist") - 0.5 if t.has_rule("tap", "max_dist") else None


def _lu_worst(t: Tech, plan) -> float:
    """Largest distance (um) from any diffusion of the region's units to its tap ring (the
    ring's tap inner edge is plan['inner']). Distance to the ring from a point p inside is
    min(gx(px), gy(py)) with tent functions gx, gy; over a unit's box [x0,x1] x [y0,y1] its
    maximum is min(max gx, max gy), each at the coordinate of the box nearest the centre."""
    I = plan["inner"]
    cx, cy = I.center().x, I.center().y
    worst = 0
    for u, ox, oy, _, _ in plan["placed"]:
        bx = u.params.setdefault("_diff", kdb.Region(u.cell.begin_shapes_rec(
            u.cell.layout().layer(*u.tag_layer))).bbox())
        bx = bx.moved(ox, oy)
        x = min(max(cx, bx.left), bx.right)
        y = min(max(cy, bx.bottom), bx.top)
        worst = max(worst, min(min(x - I.left, I.right - x), min(y - I.bottom, I.top - y)))
    return worst * t.dbu


def _lu_plans(b: "Compact", t: Tech, kind: str, body: str, items: list, rw: float) -> list:
    """Region plans of one kind and body: one tap ring if every diffusion in it is within
    the kit's latch-up distance of the ring (tap max_dist: SKY130 LU.2/LU.3 15 um, SG13G2
    LU.b 20 um), else split: the matched arrays apart from the free rows, then each array
    apart. (Wide array rows under a tall stack of free rows left the middle of the region
    > 15 um from every ring side: SKY130 LU.2 on the bias block.)"""
    lim = _lu_limit(t)
    forced = [it for it in items if it[0] == "row"]
    free = [it for it in items if it[0] != "row"]

    def arr_of(it):
        return next(c for c in it[1] if c is not None)[2][0]
    groups: list = []
    for it in forced:
        if groups and arr_of(groups[-1][0]) is arr_of(it):
            groups[-1].append(it)
        else:
            groups.append([it])
    splits = [[items]]
    if forced and free:
        splits.append([forced, free])
    if len(groups) > 1:
        splits.append(groups + ([free] if free else []))
    for parts in splits:
        plans = [b.region_plan(kind, body, part, rw) for part in parts]
        if lim is None or all(_lu_worst(t, pl) <= lim for pl in plans):
            for i, pl in enumerate(plans):
                pl["tag"] = f"_{i}" if len(plans) > 1 else ""
            return plans
    worst = max(_lu_worst(t, pl) for pl in plans)
    raise ValueError(f"region {kind}/{body}: a diffusion {worst:.1f} um from its tap ring "
                     f"(latch-up limit {lim + 0.5:.1f} um) however it is split")


def _cap_blocks(b: "Compact", t: Tech, caps: list[Device], grids: dict | None = None,
                beside: bool = False):
    """The cap bands, [(rows of (device, plate, member) | None, column pitch, array |
    None)], placed by :func:`_caps`: each matched group of one plate size is an array (rows
    of its pattern, uniform column pitch, tagged); arrays side by side, the unmatched plates
    in a block after them; each array's rows at its own uniform row pitch.

    grids {group: (pattern, grid, dummy, scheme)}: the group's plates in the given grid (a
    capacitor array block: arrangements the computed patterns cannot give, e.g. two 1-unit
    members in a dummy ring); `dummy` names the group's device whose units fill the DUMMY
    cells, tagged as dummies; `scheme` the dummy scheme the tags claim ('ring': the check
    verifies the outer ring is all dummies - stated by the caller, not read off the grid)."""
    grids = grids or {}
    p = b.g.p
    sets: dict = {}
    free = []
    for d in caps:
        if d.match:
            sets.setdefault((d.match, t.snap(d.w), t.snap(d.l)), []).append(d)
        else:
            free.append(d)
    blocks = []                 # (rows [[(d, prim, member) | None]], pitch, array | None)
    for (gname, w, l), ds in sets.items():
        if gname in grids:
            pat, grid, dname, scheme = grids[gname]
            pr = P.mim_cap(t, b.ly, w, l)
            dev = {d.name: d for d in ds}
            have = {}
            for gr in grid:
                for mm in gr:
                    have[mm] = have.get(mm, 0) + 1
            need = {d.name: d.m for d in ds if d.name != dname}
            need[DUMMY] = dev[dname].m
            if have != need:
                raise ValueError(f"cap group {gname}: grid units {have} != devices {need}")
            arr = Array(Match(gname, {k: v for k, v in need.items() if k != DUMMY}, pat),
                        Unit("cap", pr.cell, pr.cell.bbox(), {}, t.layer(t.mim["top"]),
                             dict(w=w, l=l)), grid, {}, None, scheme)
            b.arrays.append(arr)
            blocks.append(([[(dev[dname] if mm == DUMMY else dev[mm], pr, mm) for mm in gr]
                            for gr in grid], b.cap_pitch(pr), arr))
            continue
        if len(ds) < 2 and ds[0].m < 2:
            free += ds
            continue
        pr = P.mim_cap(t, b.ly, w, l)
        pitch = b.cap_pitch(pr)
        mem = {d.name: d.m for d in ds}
        plan = _array_plan(gname, mem, pitch, t, ("cc2d", "symmetric"),
                           rpitch=b.cap_band(pr), wmax=CAP_ROW_MAX)
        if plan is None:
            raise ValueError(f"cap group {gname}: no matched arrangement")
        m, grid = plan
        unit = Unit("cap", pr.cell, pr.cell.bbox(), {}, t.layer(t.mim["top"]), dict(w=w, l=l))
        arr = Array(m, unit, grid, {}, None, "none")
        b.arrays.append(arr)
        dev = {d.name: d for d in ds}
        blocks.append(([[None if mm == DUMMY else (dev[mm], pr, mm) for mm in gr]
                        for gr in grid], pitch, arr))
    if free:
        per = [(d, P.mim_cap(t, b.ly, d.w, d.l), None) for d in free for _ in range(d.m)]
        pitch = max(b.cap_pitch(it[1]) for it in per)
        # beside the devices: one column (the band stands as tall as the device rings)
        ncol = 1 if beside else max(1, min(len(per), t.du(CAP_ROW_MAX) // pitch))
        blocks.append(([per[i:i + ncol] for i in range(0, len(per), ncol)], pitch, None))
    return blocks


def _cap_size(b: "Compact", blocks: list) -> tuple[int, int]:
    """(width, height) dbu of the cap bands of :func:`_cap_blocks` side by side."""
    p = b.g.p
    w = sum(max(len(r) for r in rows) * pitch + 2 * p for rows, pitch, _ in blocks)
    h = max(len(rows) * max(b.cap_band(c[1]) for row in rows for c in row if c is not None)
            for rows, _, _ in blocks)
    return w, h


def _caps(b: "Compact", t: Tech, blocks: list, beside: bool = False):
    """Place the cap bands of :func:`_cap_blocks` above the devices, or beside them (right
    of the devices, from their bottom)."""
    p = b.g.p
    bb = b.cell.bbox()
    if beside:
        y0 = math.floor(bb.bottom / p) * p
        x0 = math.ceil((bb.right + t.du(REGION_GAP) + b.cap_lead()) / p) * p
    else:
        y0 = math.ceil((bb.top + t.du(1.0)) / p) * p
        x0 = 0
    cnt: dict = {}
    for rows, pitch, arr in blocks:
        band = max(b.cap_band(c[1]) for row in rows for c in row if c is not None)
        for r, cells in enumerate(rows):
            placed = b.caps_commit([None if c is None else (c[0], c[1]) for c in cells],
                                   y0 + r * band, pitch, x0)
            if arr is not None:
                mems = [c[2] for c in cells if c is not None]
                for (inst, d), mm in zip(placed, mems):
                    idx = cnt[arr.match.name, mm] = cnt.get((arr.match.name, mm), -1) + 1
                    arr.insts.append((inst, mm, idx))
        x0 += max(len(r) for r in rows) * pitch + 2 * p
