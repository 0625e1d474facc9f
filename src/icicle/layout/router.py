"""Channel router of its own on the kit's metal stack.

Model (correct by construction, then checked):

* two adjacent routing conductors taken from the kit layer description (``Tech.routing``): a
  horizontal layer H for *trunks* and a vertical layer V for *branches* and *spines*;
* horizontal *channels* (free bands between unit rows, given by the placer); every net that
  has pins next to a channel gets a dedicated track in it (one track per net and channel);
* a *pin* is a point on a conductor; a via stack (own cuts and pads, kit rules) lifts it to V
  and a V branch runs straight up or down into the channel to the net's track, where a V-H via
  joins the trunk;
* a *tap* pin is a vertical conductor (e.g. a guard-ring side) crossed by the net's trunk: a
  via stack from that conductor to H at the crossing;
* every net gets a *spine* on V left or right of all arrays, at its own column, joining all of
  its trunks (and carrying the net's pin label);
* net classes set wire width (x layer minimum) and spacing (x layer spacing): supply, bias,
  signal, sensitive; a differential pair (p, n) gets adjacent tracks in every channel and
  mirrored spines (left / right at the same distance from the symmetry axis x = 0), so with a
  mirror-symmetric placement the two nets' wiring is the mirror image of each other (up to the
  one-track offset in y).

Failures raise :class:`RouteError` naming the net and the place (channel full, two branches of
different nets too close, spacing found by the final self check), never an open.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import Tech
from .units import space, via_pads, wire_width

CLASSES = {                   # class -> (width factor, spacing factor)
    "supply": (2.0, 1.0),
    "bias": (1.0, 1.0),
    "signal": (1.0, 1.0),
    "sensitive": (1.0, 2.0),
}


class RouteError(RuntimeError):
    def __init__(self, net, where, why):
        self.net, self.where = net, where
        super().__init__(f"cannot route net '{net}' at {where}: {why}")


@dataclass
class Net:
    name: str
    cls: str = "signal"
    side: str = "l"
    pair: str | None = None
    label: bool = True
    pins: list = field(default_factory=list)     # (layer, x, y, channel, kind, ybox/xbox)


@dataclass
class Channel:
    y0: int
    y1: int
    tracks: dict = field(default_factory=dict)  # net -> y


class Router:
    def __init__(self, tech: Tech, hlayer: str, vlayer: str):
        t = tech
        self.t = t
        if abs(t.level(hlayer) - t.level(vlayer)) != 1:
            raise ValueError(f"{hlayer} and {vlayer} are not adjacent in the stack")
        for lay, d in ((hlayer, "h"), (vlayer, "v")):
            if t.routing.get(lay, {}).get("dir") != d:
                raise ValueError(f"{lay}: preferred direction is not '{d}'")
        self.H, self.V = hlayer, vlayer
        self.nets: dict[str, Net] = {}
        self.channels: list[Channel] = []
        self.shapes: dict = {}         # (layer, net) -> list of boxes
        self.spine_x: dict = {}
        self._spine: dict = {}         # net -> spine box

    # --- set-up ---------------------------------------------------------------------------
    def net(self, name, cls="signal", side="l", pair=None, label=True) -> Net:
        if cls not in CLASSES:
            raise ValueError(f"net {name}: unknown class {cls}")
        n = self.nets.get(name)
        if n is None:
            n = self.nets[name] = Net(name, cls, side, pair, label)
        return n

    def pair(self, p, n, cls="sensitive"):
        """Differential pair: adjacent tracks, mirrored spines (p left, n right)."""
        self.net(p, cls, "l", n)
        self.net(n, cls, "r", p)

    def width(self, layer, net) -> int:
        f = CLASSES[self.nets[net].cls][0]
        return wire_width(self.t, layer, f, self.V if layer == self.H else self.H)

    def spacing(self, layer, net) -> int:
        f = CLASSES[self.nets[net].cls][1]
        return self.t.dsnap(int(space(self.t, layer) * f)) if f != 1 else space(self.t, layer)

    def margin(self) -> int:
        """Clearance kept at the edges of a channel (pads of pin vias nearby)."""
        t = self.t
        k = t.level(self.H)
        lo, hi = t.conductors[k - 1], t.conductors[k + 1]
        pad = via_pads(t, None, lo, hi, 0, 0)[self.H]       # largest pad on H (min area)
        smax = max(CLASSES[c][1] for c in CLASSES)
        return t.dsnap(int(space(t, self.H) * smax)) + max(pad.width(), pad.height()) // 2 \
            + wire_width(t, self.H, 2.0, self.V) // 2

    def channel_need(self, nets) -> int:
        """Height (dbu) a channel needs for one track per net in `nets`."""
        h, prev = 0, 0
        for n in self._order(list(nets), {}):
            w, s = self.width(self.H, n), self.spacing(self.H, n)
            h += max(s, prev) if prev else 0
            h += w
            prev = s
        return h + 2 * self.margin()

    def channel(self, y0, y1) -> int:
        self.channels.append(Channel(int(y0), int(y1)))
        return len(self.channels) - 1

    def pin(self, net, layer, x, y, channel):
        """A point pin on `layer` at (x, y) dbu, joined by a V branch to `channel`."""
        self.nets[net].pins.append((layer, int(x), int(y), channel, "branch", None))

    def tap(self, net, layer, box: kdb.Box, channel):
        """A vertical conductor `box` on `layer` crossed by the net's trunk in `channel`."""
        self.nets[net].pins.append((layer, self.t.dsnap(box.center().x), None, channel, "tap",
                                    box))

    # --- routing --------------------------------------------------------------------------
    def _order(self, nets, dirs):
        """Track order bottom -> top: nets entering from below first, then both, then from
        above; a differential pair kept adjacent."""
        def key(n):
            d = dirs.get(n, set())
            k = 0 if d == {"up"} else (2 if d == {"down"} else 1)
            base = min(n, self.nets[n].pair) if self.nets[n].pair in nets else n
            return (k, base, n)
        return sorted(nets, key=key)

    def _add(self, layer, net, b: kdb.Box):
        self.shapes.setdefault((layer, net), []).append(b)

    def route(self, cell: kdb.Cell, xmin: int, xmax: int, label_nets=True):
        """Route all nets into `cell`. xmin, xmax: extent of everything placed (spines go
        outside, mirrored about x = 0)."""
        t = self.t
        H, V = self.H, self.V
        ly = cell.layout()
        # tracks per channel
        for ci, ch in enumerate(self.channels):
            dirs = {}
            for n in self.nets.values():
                for (lay, x, y, c, kind, box) in n.pins:
                    if c != ci:
                        continue
                    d = dirs.setdefault(n.name, set())
                    if kind == "branch":
                        d.add("up" if y < ch.y0 else "down")
            order = self._order(list(dirs), dirs)
            y, prev = ch.y0 + self.margin(), 0
            for n in order:
                w, s = self.width(H, n), self.spacing(H, n)
                y += (max(s, prev) if prev else 0)
                ch.tracks[n] = t.dsnap(y + w // 2)
                y += w
                prev = s
            if y > ch.y1 - self.margin() + 1:
                raise RouteError(order[-1], f"channel {ci} (y {ch.y0 * t.dbu:.3f}.."
                                 f"{ch.y1 * t.dbu:.3f} um)",
                                 f"channel full: {len(order)} tracks need "
                                 f"{(y - ch.y0 + self.margin()) * t.dbu:.3f} um, have "
                                 f"{(ch.y1 - ch.y0) * t.dbu:.3f} um")
        # spine columns, mirrored about x = 0
        edge = max(abs(xmin), abs(xmax)) + space(t, V) * 2 + wire_width(t, V, 2.0, H)
        cols = {"l": [], "r": []}
        for n in self.nets.values():
            if n.pair and n.side == "r" and n.pair in self.nets:
                continue
            if n.pair and n.pair in self.nets:
                cols["l"].append(n.name)
                cols["r"].append(n.pair)
            else:
                cols[n.side].append(n.name)
        # keep left/right column counts aligned for pairs: pad with None
        for side, sign in (("l", -1), ("r", 1)):
            x = edge
            prev = 0
            for i, n in enumerate(cols[side]):
                w, s = self.width(V, n), self.spacing(V, n)
                if self.nets[n].pair and self.nets[n].pair in self.nets:
                    # mirrored partner: same distance on the other side
                    other = self.nets[n].pair
                    w = max(w, self.width(V, other))
                    s = max(s, self.spacing(V, other))
                x += (max(s, prev) if prev else 0) + w // 2
                self.spine_x[n] = sign * t.dsnap(x)
                x += w - w // 2
                prev = s
        # pairs: force exact mirror positions
        for n in self.nets.values():
            if n.pair and n.side == "r" and n.pair in self.spine_x:
                self.spine_x[n.name] = -self.spine_x[n.pair]
        # draw
        for n in self.nets.values():
            self._route_net(cell, n)
        self._check()
        for (layer, net), boxes in self.shapes.items():
            li = ly.layer(*t.layer(layer))
            for b in boxes:
                cell.shapes(li).insert(b)
        # labels on the spines
        from .primitives import pin as _pin
        for n in self.nets.values():
            if not (label_nets and n.label):
                continue
            sp = self._spine.get(n.name)
            if sp is None:
                continue
            _pin(t, cell, V, [v * t.dbu for v in (sp.left, sp.bottom, sp.right, sp.top)],
                 n.name)

    def _route_net(self, cell, n: Net):
        t = self.t
        H, V = self.H, self.V
        wv, wh = self.width(V, n.name), self.width(H, n.name)
        xs_by_ch: dict = {}
        hv_cut = t.cut_below(H if t.level(H) > t.level(V) else V)
        cut_pitch = t.r(hv_cut, "size") + t.r(hv_cut, "space")
        track_cuts: dict = {}                    # channel -> x of V-H cuts on the track
        for (lay, x, y, ci, kind, box) in n.pins:
            ch = self.channels[ci]
            if n.name not in ch.tracks:
                raise RouteError(n.name, f"channel {ci}", "no track assigned")
            ty = ch.tracks[n.name]
            if kind == "branch":
                pads = via_pads(t, cell, lay, V, x, y) if lay != V else {}
                for cond, pb in pads.items():
                    if cond != lay:
                        self._add(cond, n.name, pb)
                # a same-net branch whose cut would sit closer than the cut spacing to one
                # already on this track shares that cut (the two V branches overlap)
                near = [x2 for x2 in track_cuts.get(ci, []) if abs(x2 - x) < cut_pitch]
                if near and abs(near[0] - x) >= wv:
                    raise RouteError(n.name, f"channel {ci} x {x * t.dbu:.3f} um",
                                     "two branches too close for separate cuts and too far "
                                     "apart to share one")
                vp = via_pads(t, None if near else cell, V, H, x, ty, skip_pad=(V, H))
                if not near:
                    track_cuts.setdefault(ci, []).append(x)
                e = max(vp[V].height(), pads.get(V, kdb.Box(0, 0, 0, 0)).height()) // 2
                y0, y1 = sorted((y, ty))
                b = kdb.Box(x - wv // 2, y0 - e, x + wv // 2, y1 + e)
                b = self._min_area(V, b, vertical=True, keep_end=ty)
                self._add(V, n.name, b)
                self._add(H, n.name, vp[H])
            else:   # tap: conductor crossing the trunk
                if not (box.bottom < ty < box.top):
                    raise RouteError(n.name, f"channel {ci}",
                                     f"tap conductor {lay} does not cross track y={ty * t.dbu}")
                for cond, pb in via_pads(t, cell, lay, H, x, ty).items():
                    if cond != lay:
                        self._add(cond, n.name, pb)
            xs_by_ch.setdefault(ci, []).append(x)
        # trunks to the spine
        sx = self.spine_x[n.name]
        ys = []
        for ci, xs in xs_by_ch.items():
            ty = self.channels[ci].tracks[n.name]
            ys.append(ty)
            vp = via_pads(t, cell, V, H, sx, ty, skip_pad=(V, H))
            ex = vp[H].width() // 2
            x0, x1 = min(xs + [sx]) - ex, max(xs + [sx]) + ex
            self._add(H, n.name, kdb.Box(x0, ty - wh // 2, x1, ty + wh // 2))
        if not ys:
            raise RouteError(n.name, "-", "net has no pins")
        vp = via_pads(t, None, V, H, 0, 0)                      # pad sizes only
        e = vp[V].height() // 2
        sp = kdb.Box(sx - wv // 2, min(ys) - e, sx + wv // 2, max(ys) + e)
        sp = self._min_area(V, sp, vertical=True)
        self._add(V, n.name, sp)
        self._spine[n.name] = sp

    def _min_area(self, layer, b: kdb.Box, vertical=True, keep_end=None):
        t = self.t
        a = t.area(layer)
        while b.width() * b.height() * t.dbu ** 2 < a - 1e-12:
            if keep_end is not None and keep_end >= b.center().y:
                b = kdb.Box(b.left, b.bottom - t.g, b.right, b.top)
            elif keep_end is not None:
                b = kdb.Box(b.left, b.bottom, b.right, b.top + t.g)
            else:
                b = kdb.Box(b.left, b.bottom - t.g, b.right, b.top + t.g)
        return b

    def _check(self):
        """Self check: shapes of different nets on one layer keep the layer spacing."""
        t = self.t
        by_layer: dict = {}
        for (layer, net), boxes in self.shapes.items():
            r = kdb.Region()
            for b in boxes:
                r.insert(b)
            by_layer.setdefault(layer, []).append((net, r.merged()))
        for layer, lst in by_layer.items():
            for i in range(len(lst)):
                for j in range(i + 1, len(lst)):
                    (na, ra), (nb, rb) = lst[i], lst[j]
                    s = max(self.spacing(layer, na), self.spacing(layer, nb))
                    hit = ra & rb
                    if not hit.is_empty():
                        b = hit.bbox()
                        raise RouteError(na, f"{layer} ({b.center().x * t.dbu:.3f}, "
                                         f"{b.center().y * t.dbu:.3f}) um",
                                         f"short with net '{nb}'")
                    ep = ra.separation_check(rb, s)
                    if not ep.is_empty():
                        b = ep.bbox()
                        raise RouteError(na, f"{layer} ({b.center().x * t.dbu:.3f}, "
                                         f"{b.center().y * t.dbu:.3f}) um",
                                         f"closer than {s * t.dbu:.3f} um to net '{nb}'")
