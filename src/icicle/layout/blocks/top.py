"""The modulator laid out whole: top cell 'modulator' from blocks.modulator_top(kit).

Every child of the modulator's Subckt is one of the signed-off blocks, built by the same
engine (:func:`.core.build`) from the very child Subckt the simulations instantiate, and
placed as a sub-cell; the top cell's own capacitors are the blocks int1_caps / int2_caps
(integrator plates in their dummy rings, dummy top plates 'dmy' tied to vss) and dcm_caps
(the two 16-unit reservoirs Cdcm1 / Cdcm2 on vcmi1 / vcmi2).

Floorplan (y up), analog below, digital above a wider gap:

    [ dac1 ]  [ clockgen ] [ comparator ]  [ dac2 ]              digital band
    ----------------------- separation gap --------------------
    [ s1 switches p | n ]  [ dcm_caps ]  [ s2 switches p | n ]
    [   int1_caps       ]  [          ]  [   int2_caps       ]   analog
    [   ota1            ]  [ bias     ]  [   ota2            ]

Each integrator is one column about its own axis: OTA, its capacitor array (p plates left of
/ below n, mirror symmetric as drawn by caparray) and its switches, p switches left of the
axis, the n switches the mirror image (instances mirrored about the axis), the shared
bottom-plate shorts on the axis. The DAC of each integrator sits above its switches (short
b1p/b1n, d2p/d2n); clock generator and comparator between them, the comparator above
ota2's column side. Bias and the reservoir caps sit between the integrators: short bias
and vcmi lines to both OTAs and to the common-mode switches.

Routing: the blocks' own gridded maze router (:mod:`.compact`: metal2 vertical / metal3
horizontal, node pitch = via pad + spacing, A* with negotiated congestion), here over the
whole floorplan with every block a full obstacle on both layers, so inter-block wiring runs
in the channels between blocks and never over a block's own metal. Block pins are the
blocks' labelled metal3 port pads on their grid's edge column; placements are multiples of
the node pitch, so they land on the top grid. Top-level ports get a labelled metal3 pin on
the boundary side PORT_SIDE gives them. Supplies: a 2 um vdd strap (metal3 north + metal2
west) and vss strap (metal3 south + metal2 east) in the margin, pins at their west ends; each
block's supply pins are routed (minimum-width grid wires) to the nearest strap node.

Sign-off: kit DRC on the hierarchical GDS (full decks, density / fill excepted as for the
blocks); LVS flat against the modulator's own netlist (:func:`reference`: child instances
expanded, sizes as simulated, plus the arrays' dummy plates, vss to vss).

Origin: the finished cell is moved (a whole number of grid steps) so its boundary's lower-left
corner is (0, 0), the origin of its LEF abstract (``make lef``).

CLI: ``python3 -m icicle.layout.blocks.top --kit K [--out build/<kit>/top] [--png docs/layout]``
(``make KIT=K top``).
"""
from __future__ import annotations

import math
import time
from dataclasses import replace
from functools import partial
from types import SimpleNamespace

import klayout.db as kdb

from .. import primitives as P
from ..tech import Tech
from . import MODULATOR_BLOCKS, BLOCKS, caparray, modulator_top
from .compact import M2, M3, Compact, Grid, RouteFail, negotiate
from .core import build, flatten, flat_spice
from ...circuits.modulator import PORTS as MOD_PORTS
from ...circuits.subckt import Subckt

TOP = "modulator"
GAP_UM = 12.0          # routing channel between blocks (~15 tracks at the sky130 pitch)
DIG_GAP_UM = 24.0      # analog / digital separation (clock edges away from the caps)
# integrator outputs: labelled in the top so the extracted netlist keeps the names the
# modulator bench probes (states of the loop), as in the schematic
PROBE_NETS = ("y1p", "y1n", "y2p", "y2n")
MARGIN_UM = 10.0       # ring of routing space around all blocks (boundary pins, supplies)

# top port -> boundary side (analog inputs and references where their blocks are)
PORT_SIDE = {"inp": "l", "inn": "l", "vcm": "l", "iref": "b", "vrefp": "t", "vrefn": "t",
             "clk": "t", "bit": "r", "bitb": "r"}
# supplies: straps round the core (see TopLayout._straps), pins at their west ends
STRAP_UM = 2.0         # 0.2 mA in 2 um: 0.1 mA/um, a tenth or less of the lower metals'
                       # DC current-density limits in either kit
STRAP_IN = 3           # strap axis this many node pitches inside the routing boundary


def dcm_caps(k, top: Subckt) -> Subckt:
    """The two reservoir caps (top devices Cdcm1 / Cdcm2) as one block: a matched pair so the
    planner packs their 32 plates as one compact array (uniform neighbourhood)."""
    devs = [d for d in top.devices if d.kind == "cap" and d.name in ("Cdcm1", "Cdcm2")]
    s = Subckt(k, "dcm_caps", ["vcmi1", "vcmi2", "vss"],
               comment="reservoir caps of the switched-capacitor CM loops (vcmi1, vcmi2)")
    for d in devs:
        s.cap(d.name, *d.nodes, d.m, (d.w, d.l), match="dcm", role=d.role)
    return s


# child subcircuit -> the options its signed-off block is built with
_OPTS = {"ota1_cl": "ota1", "ota2_cl": "ota2", "bias": "bias", "clockgen": "clockgen",
         "comparator": "comparator", "dac": "dac", "bsw": "bsw", "tgin": "tg", "tgsw": "tg"}


def _opts(name):
    key = _OPTS.get(name, name)
    for tab in (MODULATOR_BLOCKS, BLOCKS):
        if key in tab:
            return tab[key][1]
    return {}


def block_cells(t: Tech, top: Subckt) -> dict:
    """Block name -> (Subckt, layout options): every cell the top instantiates (its child
    subcircuits as the simulations use them, the capacitor arrays)."""
    k = t.kit
    out = {c.name: (c, _opts(c.name)) for c in top.children}
    out["int1_caps"] = (caparray.subckt(k, top, "int1_caps"), caparray.options("int1_caps"))
    out["int2_caps"] = (caparray.subckt(k, top, "int2_caps"), caparray.options("int2_caps"))
    out["dcm_caps"] = (dcm_caps(k, top), {})
    return out


def _labels(cell: kdb.Cell) -> dict:
    """Port name -> pin point (dbu) from the block's labels."""
    ly = cell.layout()
    out = {}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each(kdb.Shapes.STexts):
            tx = s.text
            out[tx.string] = (tx.x, tx.y)
    return out


class TopLayout:
    def __init__(self, t: Tech):
        self.t = t
        self.ly = kdb.Layout()
        self.ly.dbu = t.dbu
        self.cell = self.ly.create_cell(TOP)
        self.g = Grid(t)
        self.p = self.g.p
        self.masters: dict = {}         # block name -> (cell, ports, {port: (x, y)})
        self.insts: list = []           # (inst name, block, trans, {port: net})
        self.times: dict = {}
        self._plate_cache: dict = {}

    # ------------------------------------------------------------------ blocks
    def add_master(self, name: str, s: Subckt, opts: dict):
        t0 = time.monotonic()
        b, _ = build(self.t, s, **opts)
        c = self.ly.create_cell(s.name)
        c.copy_tree(b.cell)
        self.masters[name] = (c, list(s.ports), _labels(c))
        self.times[name] = round(time.monotonic() - t0, 1)

    def size(self, name):
        bb = self.masters[name][0].bbox()
        return bb.width(), bb.height()

    def place(self, iname, block, x, y, mirror=False, nets=None):
        """Block `block` with its bbox lower-left at (x, y) dbu (snapped down to the node
        pitch); mirror: about the block's vertical axis (the n side of a column)."""
        c, ports, _ = self.masters[block]
        bb = c.bbox()
        p = self.p
        if mirror:
            bb = bb.transformed(kdb.Trans(kdb.Trans.M90, kdb.Vector(0, 0)))
        dx = math.floor((x - bb.left) / p) * p
        dy = math.floor((y - bb.bottom) / p) * p
        tr = kdb.Trans(kdb.Trans.M90 if mirror else kdb.Trans.R0, kdb.Vector(dx, dy))
        self.cell.insert(kdb.CellInstArray(c.cell_index(), tr))
        self.insts.append((iname, block, tr, dict(zip(ports, nets or ports))))
        return c.bbox().transformed(tr)

    def _plates(self, block):
        """Bounding boxes of the MIM bottom plates of a block (bottom-plate metal under the
        MIM top layer)."""
        if block not in self._plate_cache:
            t, c = self.t, self.masters[block][0]
            ly = self.ly
            top = kdb.Region(c.begin_shapes_rec(ly.layer(*t.layer(t.mim["top"]))))
            bot = kdb.Region(c.begin_shapes_rec(ly.layer(*t.layer(t.mim["bottom"])))).merged()
            self._plate_cache[block] = [q.bbox() for q in bot.interacting(top).each()]
        return self._plate_cache[block]

    # ------------------------------------------------------------------ routing
    def route(self, port_side: dict, supply_tracks: int = 1):
        t, g, p = self.t, self.g, self.p
        core = self.cell.bbox()
        m = t.du(MARGIN_UM)
        g.setup(core.enlarged(m, m), extra=0)
        g.claims, g.term = {}, {}
        terms: dict = {}
        # every block: a full obstacle on both layers (nodes whose pad + spacing reaches
        # into its bbox), except its pin nodes
        boxes = []
        for iname, block, tr, nets in self.insts:
            c, ports, lab = self.masters[block]
            bb = c.bbox().transformed(tr)
            boxes.append(bb)
            for li, L in enumerate((M2, M3)):
                w, h = g.pad[L]
                gx = max(w, h) // 2 + g.sp[L]
                for i in range(math.ceil((bb.left - gx + 1) / p),
                               math.floor((bb.right + gx - 1) / p) + 1):
                    for j in range(math.ceil((bb.bottom - gx + 1) / p),
                                   math.floor((bb.top + gx - 1) / p) + 1):
                        g.claims[(li, i, j)] = "#blocked"
        # MIM bottom plates on a routing layer (sky130: met3): other metal of that layer
        # keeps the bottom-plate spacing (capm.2b; capm.11 from the top plate follows)
        bot = t.mim.get("bottom")
        if bot in (M2, M3) and t.has_rule("mim_top", "bottom_space"):
            li = (M2, M3).index(bot)
            w, h = g.pad[bot]
            gx = max(w, h) // 2 + t.r("mim_top", "bottom_space") + t.g
            for iname, block, tr, nets in self.insts:
                for pb in self._plates(block):
                    bb = pb.transformed(tr)
                    for i in range(math.ceil((bb.left - gx + 1) / p),
                                   math.floor((bb.right + gx - 1) / p) + 1):
                        for j in range(math.ceil((bb.bottom - gx + 1) / p),
                                       math.floor((bb.top + gx - 1) / p) + 1):
                            g.claims[(li, i, j)] = "#blocked"
        for iname, block, tr, nets in self.insts:
            c, ports, lab = self.masters[block]
            for port in ports:
                if port not in lab:
                    raise RouteFail(f"{iname}: block {block} has no pin '{port}'")
                pt = tr * kdb.Point(*lab[port])
                if pt.x % p or pt.y % p:
                    raise RouteFail(f"{iname}.{port}: pin off the node grid")
                n = (1, pt.x // p, pt.y // p)
                net = nets[port]
                if g.term.get(n, net) != net:
                    raise RouteFail(f"{iname}.{port}: pin node shared with '{g.term[n]}'")
                g.term[n] = net
                g.claims[n] = net
                terms.setdefault(net, []).append({n})
        self._straps(terms)
        self.terms = terms
        # top ports: any free node of their boundary side (metal3)
        edges = {}
        for net, side in port_side.items():
            if side in "lr":
                i = g.i0 if side == "l" else g.i1
                e = {(1, i, j) for j in range(g.j0 + 1, g.j1)}
            else:
                j = g.j0 if side == "b" else g.j1
                e = {(1, i, j) for i in range(g.i0 + 1, g.i1)}
            edges[net] = {n for n in e if g.claims.get(n) is None}
        t0 = time.monotonic()
        paths, self.iterations = negotiate(terms, partial(Compact._route_net, SimpleNamespace(g=g)),
                                           edges)
        self.times["route"] = round(time.monotonic() - t0, 1)
        self.paths = paths
        self._draw(paths, edges)

    def _straps(self, terms):
        """Supply straps in the margin, vdd at the top and west, vss at the bottom and east:
        a metal3 strap (horizontal) joined by a via array at its corner to a metal2 spine
        (vertical); the two nets cross only on different layers. Every node under a strap is
        a terminal of its net (block supply pins route to the nearest); nodes of the same
        layer within the wide-metal spacing are blocked."""
        t, g, p = self.t, self.g, self.p
        hw = t.du(STRAP_UM) // 2
        i0, i1, j0, j1, k = g.i0, g.i1, g.j0, g.j1, STRAP_IN
        spec = {  # net: (metal3 strap x0, x1, y), (metal2 spine x, y0, y1)
            "vdd": ((i0 * p, (i1 - 2 * k) * p, (j1 - k) * p), ((i0 + k) * p, (j0 + 2 * k) * p,
                                                               (j1 - k) * p)),
            "vss": ((i0 * p, (i1 - k) * p, (j0 + k) * p), ((i1 - k) * p, (j0 + k) * p,
                                                          (j1 - 2 * k) * p)),
        }
        self.straps = []
        ly = self.ly
        cut = t.cut_below(M3)
        cs = t.r(cut, "size")
        for net, ((x0, x1, y), (x, ya, yb)) in spec.items():
            enc = max(g.pad[M3]) // 2
            h3 = kdb.Box(x0, y - hw, x1 + enc, y + hw)
            v2 = kdb.Box(x - hw, ya - enc, x + hw, yb + hw)
            for li, bx in ((1, h3), (0, v2)):
                L = (M2, M3)[li]
                w, h = g.pad[L]
                sp = t.r(L, "space_wide") if t.has_rule(L, "space_wide") else g.sp[L]
                gx = max(w, h) // 2 + max(sp, g.sp[L]) + t.g
                inner = set()
                for i in range(math.ceil((bx.left - gx + 1) / p),
                               math.floor((bx.right + gx - 1) / p) + 1):
                    for j in range(math.ceil((bx.bottom - gx + 1) / p),
                                   math.floor((bx.top + gx - 1) / p) + 1):
                        n = (li, i, j)
                        if bx.left + w // 2 <= i * p <= bx.right - w // 2 and \
                                bx.bottom + h // 2 <= j * p <= bx.top - h // 2:
                            g.claims[n] = net
                            g.term[n] = net
                            inner.add(n)
                        elif g.claims.get(n) in (None, net):
                            g.claims[n] = "#blocked"
                terms.setdefault(net, []).append(inner)
                self.cell.shapes(ly.layer(*t.layer(L))).insert(bx)
            # corner via array (both straps enclose it)
            ov = h3 & v2
            cp = cs + max(t.r(cut, "space"), t.r(cut, "space_array")
                          if t.has_rule(cut, "space_array") else 0)
            n = max(1, (ov.width() - 2 * cs + cp - cs) // cp)
            for a in range(n):
                for b in range(n):
                    cx = ov.left + cs + a * cp + cs // 2
                    cy = ov.bottom + cs + b * cp + cs // 2
                    self.cell.shapes(ly.layer(*t.layer(cut))).insert(
                        kdb.Box(cx - cs // 2, cy - cs // 2, cx + cs // 2, cy + cs // 2))
            w, h = g.pad[M3]
            P.pin(t, self.cell, M3, [v * t.dbu for v in (x0, y - hw, x0 + w, y + hw)], net)
            self.straps.append((net, h3, v2))
        # the two straps of a net join through the corner: one terminal set
        for net in spec:
            a, b = terms[net][-2], terms[net][-1]
            terms[net][-2:] = [a | b]

    def to_origin(self):
        """Move the top cell (every shape and instance) so its boundary's lower-left corner
        is (0, 0): the cell's own coordinates are then the LEF abstract's (``ORIGIN 0 0``,
        ``FOREIGN modulator 0 0``, :mod:`icicle.views.lef`).  The move is a whole number of
        kit grid steps (the boundary is on the grid; checked).  The records of the build
        (instance transformations, straps) move with the cell; the routing grid ``g`` keeps
        the coordinates it routed in, ``shift`` (dbu) maps them to the cell's."""
        from ...views.lef import boundary
        t = self.t
        bb = boundary(t, self.ly, self.cell)
        if bb.empty():
            raise ValueError(f"top cell {TOP} is empty")
        dx, dy = -bb.left, -bb.bottom
        if dx % t.g or dy % t.g:
            raise ValueError(f"top cell {TOP}: boundary lower-left corner "
                             f"({bb.left * t.dbu:g}, {bb.bottom * t.dbu:g}) um off the "
                             f"{t.grid:g} um grid")
        sh = kdb.Trans(dx, dy)
        self.cell.transform(sh)
        self.insts = [(n, b, sh * tr, nets) for n, b, tr, nets in self.insts]
        if hasattr(self, "straps"):
            self.straps = [(n, h3.transformed(sh), v2.transformed(sh))
                           for n, h3, v2 in self.straps]
        prev = getattr(self, "shift", kdb.Vector(0, 0))
        self.shift = prev + kdb.Vector(dx, dy)
        return self.shift

    def _draw(self, paths, edges):
        t, g, p, ly = self.t, self.g, self.p, self.ly
        L2, L3 = ly.layer(*t.layer(M2)), ly.layer(*t.layer(M3))
        cut = t.cut_below(M3)
        cs = t.r(cut, "size")
        mine: dict = {}
        self.wire_len = {}
        for net, (nodes, es) in paths.items():
            for (li, i, j) in nodes:
                L = (M2, M3)[li]
                w, h = g.pad[L]
                bx = kdb.Box(i * p - w // 2, j * p - h // 2, i * p + w // 2, j * p + h // 2)
                self.cell.shapes((L2, L3)[li]).insert(bx)
                mine.setdefault((li, net), kdb.Region()).insert(bx)
            ln = 0
            for a, b in es:
                if a[0] != b[0]:
                    x, y = a[1] * p, a[2] * p
                    self.cell.shapes(ly.layer(*t.layer(cut))).insert(
                        kdb.Box(x - cs // 2, y - cs // 2, x + cs // 2, y + cs // 2))
                    continue
                li = a[0]
                w = min(g.pad[(M2, M3)[li]])
                (x0, y0), (x1, y1) = sorted(((a[1] * p, a[2] * p), (b[1] * p, b[2] * p)))
                bx = kdb.Box(x0 - w // 2, y0, x0 + w // 2, y1) if x0 == x1 else \
                    kdb.Box(x0, y0 - w // 2, x1, y0 + w // 2)
                ln += p
                self.cell.shapes((L2, L3)[li]).insert(bx)
                mine.setdefault((li, net), kdb.Region()).insert(bx)
            self.wire_len[net] = ln * t.dbu
            if net in PROBE_NETS:   # a name the extraction keeps (label only, no pin)
                li, i, j = next(n for n in nodes if n in g.term)
                P.label(t, self.cell, (M2, M3)[li], i * p * t.dbu, j * p * t.dbu, net)
            if net in edges:
                en = [n for n in nodes if n in edges[net]]
                n = en[0]
                w, h = g.pad[M3]
                x, y = n[1] * p, n[2] * p
                P.pin(t, self.cell, M3, [v * t.dbu for v in (x - w // 2, y - h // 2,
                                                              x + w // 2, y + h // 2)], net)
        # same-net notches (a wire passing near its own pad): fill, as the blocks do
        for (li, net), r in mine.items():
            L = (M2, M3)[li]
            for ep in r.merged().space_check(g.sp[L]).each():
                b, gg = ep.bbox(), t.g
                self.cell.shapes((L2, L3)[li]).insert(kdb.Box(
                    math.floor(b.left / gg) * gg, math.floor(b.bottom / gg) * gg,
                    math.ceil(b.right / gg) * gg, math.ceil(b.top / gg) * gg))


def floorplan(tl: TopLayout, top: Subckt):
    """Place every instance of the modulator (see the module doc)."""
    t = tl.t
    G, GD = t.du(GAP_UM), t.du(DIG_GAP_UM)
    W = {n: tl.size(n)[0] for n in tl.masters}
    H = {n: tl.size(n)[1] for n in tl.masters}
    inst = {d.name: d for d in top.devices if d.kind == "sub"}
    sw1 = [["s1inp", "s1cmp", "s1sump"], [], ["s1sumn", "s1cmn", "s1inn"]]
    sw2 = [["s2inp", "s2cmp", "s2sump"], ["s2sh", "sdsh"], ["s2sumn", "s2cmn", "s2inn"]]

    def sw_width(rows):
        ws = [W[inst[n].role] for r in rows for n in r]
        return sum(ws) + (len(ws) - 1) * G // 2
    swh = max(H[inst[n].role] for r in sw1 + sw2 for n in r)

    colA = max(W["ota1_cl"], W["int1_caps"], sw_width(sw1))
    colM = max(W["bias"], W["dcm_caps"])
    colB = max(W["ota2_cl"], W["int2_caps"], sw_width(sw2))
    xa = colA // 2
    xm = colA + G + colM // 2
    xb = colA + G + colM + G + colB // 2

    def put(name, block, xc, y, mirror=False):
        d = inst.get(name)
        nets = list(d.nodes) if d else None
        return tl.place(name, block, xc - W[block] // 2, y, mirror, nets)

    def caps(name, block, xc, y):
        c = tl.masters[block][0]
        ports = tl.masters[block][1]
        nets = [("vss" if pt == caparray.DUMMY_NET else pt) for pt in ports]
        return tl.place(name, block, xc - W[block] // 2, y, False, nets)

    y1a = put("ota1", "ota1_cl", xa, 0).top + G
    y1b = put("ota2", "ota2_cl", xb, 0).top + G
    ym = put("bias", "bias", xm, 0).top + G
    caps("dcm", "dcm_caps", xm, ym)
    y2a = caps("c1", "int1_caps", xa, y1a).top + G
    y2b = caps("c2", "int2_caps", xb, y1b).top + G
    ysw = max(y2a, y2b)

    def sw_row(rows, xc):
        # p switches left of the axis, n switches mirrored right of it, shared ones between
        x = xc - sw_width(rows) // 2
        for side, r in zip("pcn", rows):
            for name in r:
                blk = inst[name].role
                put(name, blk, x + W[blk] // 2, ysw, mirror=(side == "n"))
                x += W[blk] + G // 2
    sw_row(sw1, xa)
    sw_row(sw2, xb)
    yd = ysw + swh + GD
    put("dac1", "dac", xa, yd)
    put("dac2", "dac", xb, yd, mirror=True)
    # clock generator and comparator between the DACs
    mid = (xa + W["dac"] // 2 + G + xb - W["dac"] // 2 - G) // 2
    put("clkgen", "clockgen", mid - (W["comparator"] + G) // 2, yd)
    put("cmp", "comparator", mid + (W["clockgen"] + G) // 2, yd)


def reference(top: Subckt, tl: TopLayout) -> str:
    """Flat reference netlist: the modulator's devices (child instances expanded, same W, L,
    nf, m as the simulations) plus the dummy plates of the cap arrays, whose top plate
    (dmy) the top level ties to vss."""
    devs = flatten(top)
    k = top.kit
    for blk in ("int1_caps", "int2_caps"):
        s = caparray.subckt(k, top, blk)
        d = next(x for x in s.devices if x.name == caparray.DUMMY_DEV)
        devs.append(replace(d, name=f"{blk}_{d.name}", nodes=("vss", "vss")))
    return flat_spice(top, devs)


def build_top(kit: str, with_route: bool = True):
    t = Tech(kit)
    top = modulator_top(t.kit)
    tl = TopLayout(t)
    for name, (s, o) in block_cells(t, top).items():
        tl.add_master(name, s, o)
    floorplan(tl, top)
    if with_route:
        tl.route(PORT_SIDE)
    tl.to_origin()
    return tl, top


def signoff_top(kit: str, out, png: str | None = None,
                steps=("gds", "drc", "lvs")) -> dict:
    """Build the top cell, write GDS + reference netlist under `out` ('gds'), sign off (kit
    DRC, full deck less density/fill: 'drc'; LVS flat against the generator's netlist, sizes
    compared: 'lvs'). Without 'gds' the sign-off steps read the GDS a former build wrote."""
    from pathlib import Path
    from ...signoff import drc, lvs
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, sp = out / f"{TOP}.gds", out / f"{TOP}.spice"
    r = dict(kit=kit, gds=gds, drc=None, lvs=None)
    t0 = time.monotonic()
    if "gds" in steps:
        tl, top = build_top(kit)
        tl.ly.write(str(gds))
        sp.write_text(reference(top, tl))
        if png:
            P.render_png(gds, Path(png) / f"{kit}-top.png", tl.t, size=(640, 600))
        r.update(build_s=round(time.monotonic() - t0, 1), route_s=tl.times.get("route"),
                 iterations=tl.iterations, nets=len(tl.paths), insts=len(tl.insts))
    elif not gds.is_file() or not sp.is_file():
        raise FileNotFoundError(f"{gds} (or its netlist) missing: run 'make KIT={kit} gds' first")
    ly = kdb.Layout()
    ly.read(str(gds))
    bb = ly.cell(TOP).dbbox()
    r.update(size=(round(bb.width(), 2), round(bb.height(), 2)),
             area_mm2=round(bb.width() * bb.height() * 1e-6, 4))
    if "drc" in steps:
        t1 = time.monotonic()
        r["drc"] = drc(kit, gds, TOP, out / "signoff" / "drc")
        r["drc_s"] = round(time.monotonic() - t1, 1)
    if "lvs" in steps:
        t2 = time.monotonic()
        r["lvs"] = lvs(kit, gds, TOP, sp, out / "signoff" / "lvs",
                       ports=MOD_PORTS)
        r["lvs_s"] = round(time.monotonic() - t2, 1)
    return r


def table(r: dict) -> str:
    L = [f"top cell '{TOP}', kit {r['kit']}: {r['size'][0]} x {r['size'][1]} um = "
         f"{r['area_mm2']} mm2 (target 0.04 mm2)"]
    if "build_s" in r:
        L[0] += (f"; {r['insts']} block instances, {r['nets']} nets routed "
                 f"({r['iterations']} router passes, {r['route_s']} s), build {r['build_s']} s")
    for k in ("drc", "lvs"):
        if r[k] is not None:
            ok = r[k].passed
            L.append(f"{k.upper()} {('0 errors' if k == 'drc' else 'pass') if ok else 'FAIL'} "
                     f"({r[k + '_s']} s)")
            if not ok:
                L.append(r[k].summary())
    return "\n".join(L)


def main(argv=None):
    from ... import cli
    ap = cli.ArgumentParser(description="modulator top cell: build + DRC + LVS")
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default=None, help="folder for <kit>-top.png")
    ap.add_argument("--steps", default="gds,drc,lvs",
                    help="comma-separated subset of gds, drc, lvs (default all)")
    a = ap.parse_args(argv)
    from pathlib import Path
    out = Path(a.out or f"build/{a.kit}/top")
    steps = [x for x in a.steps.split(",") if x]
    bad = set(steps) - {"gds", "drc", "lvs"}
    if bad:
        ap.error(f"unknown step(s) {sorted(bad)}")
    r = signoff_top(a.kit, out, a.png, steps)
    txt = table(r)
    print(txt)
    with open(out / "summary.txt", "a" if "gds" not in steps else "w") as f:
        f.write(txt + "\n")
    # an LVS that fails only in its finger census, on a cell the unmet list names for it,
    # is printed with its entry and does not stop the main job; any other failure does
    from ... import unmet
    known = unmet.lvs_known(r["lvs"], unmet.lvs_sizes_listed(a.kit)) \
        if r["lvs"] is not None and not r["lvs"].passed else None
    if known:
        print(f"{TOP}: LVS finger census differs (on the unmet list: {known})")
    failed = (r["drc"] is not None and not r["drc"].passed) or \
        (r["lvs"] is not None and not r["lvs"].passed and not known)
    if r["drc"] is not None and r["lvs"] is not None and not failed:
        # the area row is measured on a signed-off boundary only
        from ...kit import load as load_kit
        from ...sim import measured
        lvs_note = "LVS pass" if r["lvs"].passed else \
            f"LVS pass but for the finger census (unmet {known})"
        measured.write(a.kit, "layout_top", [{
            "id": "area", "corner": "-", "temp": 27.0, "supply": load_kit(a.kit).supply,
            "value": r["area_mm2"], "unit": "mm2", "form": "layout",
            "note": f"boundary {r['size'][0]} x {r['size'][1]} um, DRC 0, {lvs_note}"}],
            command=f"make KIT={a.kit} top",
            netlist=(out / f"{TOP}.spice").read_text())      # the LVS reference netlist
    return 1 if failed else 0


if __name__ == "__main__":
    import sys
    from ... import cli
    sys.exit(cli.run(main))
