"""Antenna ratios of a drawn block, estimated from its own geometry against the kit's antenna
rules (kits/<kit>/layout.yaml `antenna:`, each value taken from the kit's sign-off deck or
technology file). The layout engine asks it which nets need a protection diode
(:func:`needs_diode`); the sign-off itself is the kit's own check (icicle.signoff.antenna).

What is modelled, as the kits' checks do it:

* the gate of a net is its poly over diffusion; its tie-down the diffusion that is no gate
  (source / drain / tap / diode), connected through the contacts;
* the interconnect above the contact (the stack of kits/<kit>/layout.yaml) is checked layer by
  layer, bottom up: at each layer the net is the part connected through the layers up to it
  (the wafer as it is while that layer is etched); a layer's figure is its area (`area`) or
  its sidewall (`sidewall`: the perimeter of the layer's merged shapes times the layer's
  thickness; Magic sums its tiles' perimeters, a little more: the kit's `margin`) over the
  gate area of that part;
* `model: cumulative` sums a group's figures over its layers up to each layer (SG13G2
  antenna.drc, Ant.b/e, Ant.d/f); `partial` checks each layer on its own (Magic `model
  partial`, SKY130);
* `tiedown_scope: net`: a tie-down anywhere on the finished net counts (the SG13G2 deck's
  has_diode, area above `tiedown_area`); `level`: only one connected at that layer (Magic);
* with a tie-down, a group's limit is `ratio_diode` where the kit gives one, else `ratio`
  plus the smaller of the kit's diode terms (`diode: [a, b]`; Magic raises the limit by b +
  a x diode area: this is a lower bound), else (`diode: none`) no limit.

The poly and contact ratios (the devices' own geometry, no diode helps) are left to the kit's
check.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import Tech


@dataclass
class LayerFigure:
    layer: str
    group: str
    value: float            # the group's figure at this layer (summed over the group's layers
                            # up to it in the cumulative model)
    limit: float | None     # None: no limit (tie-down present, the kit states none)
    tied: bool = False      # the limit is the one with a tie-down (diode) on the net

    @property
    def violated(self) -> bool:
        return self.limit is not None and self.value >= self.limit


@dataclass
class NetAntenna:
    net: str                         # the net's name (from the engine's pins), or a gate place
    gate_area: float                 # um2, gate area of the finished net
    tiedown_area: float              # um2, tie-down diffusion of the finished net
    figures: list = field(default_factory=list)     # LayerFigure, worst gate of the net

    @property
    def violations(self) -> list:
        return [f for f in self.figures if f.violated]

    @property
    def worst(self) -> LayerFigure | None:
        lim = [f for f in self.figures if f.limit]
        return max(lim, key=lambda f: f.value / f.limit) if lim else None


def config(t: Tech) -> dict:
    """The kit's antenna section of layout.yaml (KeyError if it has none)."""
    a = t.data.get("antenna")
    if not a:
        raise KeyError(f"kit {t.name}: layout.yaml has no antenna section")
    return a


def _sidewall_perimeter(r: kdb.Region) -> int:
    """Perimeter (dbu) of the merged shapes of a layer (the sidewall's length)."""
    return r.merged().perimeter()


def _diffusion_layers(t: Tech) -> list:
    out = []
    for role in ("diff", "tap"):
        if t.has(role) and t.layer(role) not in out:
            out.append(t.layer(role))
    return out


def _netlist(t: Tech, cell: kdb.Cell, top_level: int):
    """LayoutToNetlist of `cell` with the interconnect up to stack level top_level (index
    into t.stack); returns (l2n, regions by role, gate region, tie-down region)."""
    ly = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    regs = {}

    def mk(role):
        if role not in regs:
            regs[role] = l2n.make_layer(ly.layer(*t.layer(role)), role)
        return regs[role]
    poly = mk("poly")
    diff = kdb.Region()
    for i, (l, d) in enumerate(_diffusion_layers(t)):
        diff += l2n.make_layer(ly.layer(l, d), f"diff{i}")
    gate = diff & poly
    sd = diff - poly
    fpoly = poly - diff
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.register(fpoly, "fpoly")
    l2n.connect(gate)
    l2n.connect(gate, fpoly)
    cont = mk(t.stack[0][0])
    l2n.connect(fpoly, cont)
    l2n.connect(sd, cont)
    l2n.connect(cont)
    l2n.connect(sd)
    mim = t.mim or {}
    prev = None
    for k, (cut, cond) in enumerate(t.stack[: top_level + 1]):
        c = mk(cond)
        l2n.connect(c)
        if k == 0:
            l2n.connect(cont, c)
        else:
            v = mk(cut)
            on_plate = None
            if mim.get("via") == cut and t.has(mim.get("top")):
                top = mk(mim["top"])
                on_plate = v & top
                v = v - top
                l2n.register(on_plate, f"{cut}_plate")
                l2n.register(v, f"{cut}_off")
                l2n.connect(on_plate, top)
                l2n.connect(on_plate, c)
                regs[cut] = v
            l2n.connect(prev, v)
            l2n.connect(v, c)
        prev = c
    l2n.extract_netlist()
    return l2n, regs, gate, sd


def _rules(t: Tech):
    """[(layer role, group name, measure, ratio, ratio_diode or None, thickness)] bottom up,
    from layout.yaml's antenna groups (only layers of the kit's stack)."""
    a = config(t)
    out = []
    thick = a.get("thickness") or {}
    for g in a["groups"]:
        for lay in g["layers"]:
            if lay == "poly" or lay == t.stack[0][0]:
                continue
            if g.get("ratio_diode") is not None:
                rd = float(g["ratio_diode"])
            elif g.get("diode") in (None, "none"):
                rd = None
            else:
                rd = float(g["ratio"]) + min(float(x) for x in g["diode"])
            out.append((lay, g["name"], g["measure"], float(g["ratio"]), rd,
                        float(thick.get(lay, 0.0))))
    return out


def estimate(t: Tech, cell: kdb.Cell, pins=()) -> dict:
    """{net: NetAntenna} of every net of `cell` with a gate. pins: (net, layer role, x, y dbu)
    points on the nets (the engine's pins) that name them; an unnamed net is named by the
    place of one of its gates."""
    a = config(t)
    cumulative = a["model"] == "cumulative"
    scope = a.get("tiedown_scope", "level")
    tmin = float(a.get("tiedown_area", 0.0))
    dbu2 = t.dbu ** 2
    rules = _rules(t)
    level_of = {}
    for k, (cut, cond) in enumerate(t.stack):
        level_of[cond] = k
        level_of[cut] = k
    top = max(level_of[r[0]] for r in rules)
    # the finished net: names, gates, tie-downs
    l2n, regs, gate, sd = _netlist(t, cell, top)
    gates = [p for p in gate.merged().each()]
    full: dict = {}
    for p in gates:
        n = l2n.probe_net(gate, p.bbox().center())
        if n is not None:
            full.setdefault(n.cluster_id, []).append(p)
    names = {}
    for net, role, x, y in pins:
        if role not in regs:
            continue
        n = l2n.probe_net(regs[role], kdb.Point(x, y))
        if n is not None and n.cluster_id in full:
            names.setdefault(n.cluster_id, net)
    out: dict = {}
    key_of = {}
    for cid, ps in full.items():
        net = l2n.probe_net(gate, ps[0].bbox().center())
        ga = l2n.shapes_of_net(net, gate, True).area() * dbu2
        ta = l2n.shapes_of_net(net, sd, True).area() * dbu2
        b = ps[0].bbox().center()
        name = names.get(cid) or f"gate@({b.x * t.dbu:.3f},{b.y * t.dbu:.3f})"
        out[name] = NetAntenna(name, ga, ta)
        for p in ps:
            key_of[(p.bbox().left, p.bbox().bottom)] = name
    # layer by layer: the part of each gate's net connected up to that layer
    sums: dict = {}                 # (net name, gate key, group) -> running sum
    worst: dict = {}                # (net name, layer) -> LayerFigure
    nets_at: dict = {top: (l2n, regs, gate, sd)}       # one extraction per stack level
    for lay, grp, measure, ratio, rdiode, th in rules:
        lv = level_of[lay]
        if lv not in nets_at:
            nets_at[lv] = _netlist(t, cell, lv)
        n2, regs2, gate2, sd2 = nets_at[lv]
        circ = n2.netlist().circuit_by_name(n2.internal_top_cell().name)
        seen: dict = {}
        for p in gates:
            gk = (p.bbox().left, p.bbox().bottom)
            name = key_of.get(gk)
            if name is None:
                continue
            net = n2.probe_net(gate2, p.bbox().center())
            if net is None:
                continue
            if net.cluster_id not in seen:
                g = n2.shapes_of_net(net, gate2, True).area() * dbu2
                r = n2.shapes_of_net(net, regs2[lay], True)
                if measure == "sidewall":
                    m = _sidewall_perimeter(r) * t.dbu * th
                else:
                    m = r.merged().area() * dbu2
                tie = n2.shapes_of_net(net, sd2, True).area() * dbu2
                seen[net.cluster_id] = (m / g if g > 0 else 0.0, tie)
            val, tie = seen[net.cluster_id]
            na = out[name]
            if cumulative:
                val = sums[(name, gk, grp)] = sums.get((name, gk, grp), 0.0) + val
            tied = (na.tiedown_area > tmin) if scope == "net" else (tie > tmin)
            f = LayerFigure(lay, grp, val, rdiode if tied else ratio, tied)
            old = worst.get((name, lay))
            if old is None or _sev(f) > _sev(old):
                worst[(name, lay)] = f
    for (name, lay), f in worst.items():
        out[name].figures.append(f)
    return out


def _sev(f: LayerFigure) -> float:
    return f.value / f.limit if f.limit else 0.0


def needs_diode(t: Tech, cell: kdb.Cell, pins=(), margin: float = 1.0,
                est: dict | None = None) -> dict:
    """{net: NetAntenna} of the nets with no tie-down whose estimate reaches `margin` x a
    limit of the kit (a protection diode raises the limit: the kit's limit with a tie-down).
    est: an :func:`estimate` of the cell already made."""
    out = {}
    for name, na in (est if est is not None else estimate(t, cell, pins)).items():
        if any(not f.tied and f.limit is not None and f.value >= margin * f.limit
               for f in na.figures):
            out[name] = na
    return out


def label_pins(t: Tech, cell: kdb.Cell) -> list:
    """(net, layer role, x, y dbu) of the label texts of `cell` (top level) on the conductors'
    label / pin purposes: names for :func:`estimate` of a block read back from its GDS."""
    ly = cell.layout()
    out = []
    for role in t.conductors:
        for purpose in ("label", "pin"):
            if not t.has(role, purpose):
                continue
            li = ly.find_layer(*t.layer(role, purpose))
            if li is None:
                continue
            for sh in cell.shapes(li).each(kdb.Shapes.STexts):
                out.append((sh.text_string, role, sh.text.x, sh.text.y))
    return out
