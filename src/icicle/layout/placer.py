"""Common-centroid placer of matched unit arrays (MOS units and MIM capacitor units).

Matching constraints are data (:class:`Match`): a group name, its members with unit counts and
the pattern wanted:

* ``cc1d``           - one row, ABBA / BAAB;
* ``cc2d``           - rows x cols: even counts in point-symmetric pairs of cells, the
  members of odd count around a centred cyclic Latin square (:func:`pattern`);
* ``cc2d_ring``      - ``cc2d`` inside a ring of dummy units (capacitor arrays);
* ``symmetric``      - the fallback for a group that has no common centroid (members of one
  unit): mirror symmetric about the vertical axis, x centroids equal, y not (the centroid
  check fails it; a generator asks for it last).

Each of cc1d, cc2d and cc2d_ring puts every member's centroid at the grid's centre in x and
in y.

:func:`pattern` turns a group into a grid (rows of member names, ``DUMMY`` for dummies). Pairs
of symmetric cells are handed out by weighted round robin (the member with the largest share of
its units still to place first) so that units of each member are spread over the array; the
members of odd count share the centred core. Cells left over are dummies. Gate orientation is uniform: every unit of an array is
the same cell, placed without rotation or mirroring. Groups are placed relative to each other
on one vertical symmetry axis (x = 0): differential halves are mirror images.

MOS arrays get real dummy transistor units at both ends of every row (``dummies='ends'``;
DUMMY cells inside a grid are drawn as dummies too): gate and body on the off rail, source and
drain copied from the nearest member unit of the row, one device line each in the generated
subcircuit. (Dummies with every terminal on the rail are not used for rows with members: the
IHP kit's own KLayout deck purges devices whose terminals are all on one net from the layout
netlist only - ``purge_devices`` in its rfmos mapping - while its netgen flow keeps them, so
no schematic can match both.)

Differential nets are mirrored in x (spines at -x / +x) but their trunks are one track apart in
y, not at the same y: in every pattern that matches (cc1d, cc2d)
each member has units on both sides of the axis, so the trunk of INP must reach units right of
the axis and the trunk of INN units left of it - both cross the axis in the same channel and
cannot share one y. And the unit is never mirrored (uniform gate orientation), so its pin
columns (S left, D right) are not mirror images either. Same-y mirrored trunks would need
each half on its own side (no common centroid) or mirrored units (broken orientation rule).

Blocks (demonstrations, one per kit): ``cmp`` (comparator pair ABBA BAAB over pmos
loads ABBA), ``mir12`` (1:2 mirror, BABBAB), ``cap4`` (2 x 2 cc2d MIM core
in a dummy ring, 4 x 4), ``ota`` (diff pair 2x4 cc2d + 1:1 pmos mirror 2x4,
routed), ``mirror`` (nmos mirror 1:2:4, 2x7 cc2d), ``caps`` (Cs:Ci = 1:4 as 5 + 20 units,
cc2d in a dummy ring, 7x7) and ``dac`` (1:2:4 binary caps, 4x4 cc2d in a dummy ring, 6x6). Each block yields GDS, its generated subcircuit and tags that the
centroid check (:mod:`icicle.layout.centroid`) reads back from the drawn layout.

CLI: ``python3 -m icicle.layout.placer --kit K --out build/<kit>/placer/`` (add ``--check`` for
centroid + DRC + LVS, ``--png docs/layout`` for pictures).
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import primitives as P
from .router import Router
from .tech import Tech
from .units import Unit, cap_unit, mos_unit, space, _even

DUMMY = "~"
TAG_KEY = 1                      # GDS property attribute carrying the unit tag
PATTERNS = ("cc1d", "cc2d", "cc2d_ring", "symmetric")


@dataclass
class Match:
    """A matching constraint: `members` {name: unit count}, `pattern` one of PATTERNS."""
    name: str
    members: dict
    pattern: str = "cc2d"
    rows: int | None = None
    cols: int | None = None

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise ValueError(f"group {self.name}: pattern {self.pattern} not in {PATTERNS}")
        if any(n <= 0 for n in self.members.values()):
            raise ValueError(f"group {self.name}: unit counts must be positive")


# ------------------------------------------------------------------------------------------
def _weighted(order_items, need: dict) -> list:
    """Hand out len(order_items) slots to members by weighted round robin."""
    left = dict(need)
    out = []
    for _ in order_items:
        cand = [m for m in left if left[m] > 0]
        if not cand:
            out.append(DUMMY)
            continue
        m = max(cand, key=lambda m: (left[m] / need[m], need[m], -list(need).index(m)))
        left[m] -= 1
        out.append(m)
    return out


def _core(s: int, symbols: list) -> list[list[str]]:
    """s x s cyclic Latin square (row 0 bottom): cell (i, j) holds symbols[(j - i) mod s].
    Every symbol sits once in each row and each column, so each one's centroid is the
    square's centre in x and in y; symbols[0] fills the diagonal (a point-symmetric set) and
    the mirror of symbol a is symbol -a."""
    return [[symbols[(j - i) % s] for j in range(s)] for i in range(s)]


def pattern(g: Match) -> list[list[str]]:
    """Grid (row 0 = bottom) of member names for the group, DUMMY where a dummy goes.

    Every member's centroid is the grid's centre in x and in y. Even counts go in
    point-symmetric pairs of cells ((r, c) and (R-1-r, C-1-c)). The k members of odd count
    share a centred core of s x s cells, s = k (k odd) or k + 1 (k even, the extra symbol a
    dummy on the diagonal): a cyclic Latin square, each of them once per row and column of it
    (:func:`_core`); each keeps its other units in pairs. One odd member: the centre cell
    (s = 1). Two: A B / B A rows cannot hold their centroids together in y, the 3 x 3 core
    can. The grid then needs an odd number of rows and columns, at least s of each."""
    mem = dict(g.members)
    n = sum(mem.values())
    rows = g.rows or (1 if g.pattern == "cc1d" else (2 if n <= 16 else int(round(math.sqrt(n)))))
    if g.pattern == "symmetric":
        return _mirror(g, rows)
    odd = [m for m, k in mem.items() if k % 2]
    s = 0 if not odd else (len(odd) if len(odd) % 2 else len(odd) + 1)
    # the core's dummies (k even) take cells too
    cols = g.cols or math.ceil((n + (s if odd and len(odd) % 2 == 0 else 0)) / rows)
    if odd:
        short = [m for m in odd if mem[m] < s]
        if short:
            raise ValueError(f"group {g.name}: members {short} have fewer than {s} units: "
                             f"{len(odd)} members of odd count share a common centroid only "
                             f"with {s} units each or more")
        if cols % 2 == 0 and not g.cols and rows % 2 == 1:
            cols += 1                       # one more column for a centred core
        if rows % 2 == 0 or cols % 2 == 0 or rows < s or cols < s:
            raise ValueError(f"group {g.name}: members {odd} have odd unit counts; their "
                             f"common centroid needs an odd x odd grid of at least {s} x {s} "
                             f"(a centred core), not {rows} x {cols}")
    grid = [[None] * cols for _ in range(rows)]
    if s:
        r0, c0 = (rows - s) // 2, (cols - s) // 2
        core = _core(s, ([] if len(odd) % 2 else [DUMMY]) + odd)
        for i in range(s):
            for j in range(s):
                grid[r0 + i][c0 + j] = core[i][j]
    pairs, seen = [], set()
    for r in range(rows):
        for c in range(cols):
            q = (rows - 1 - r, cols - 1 - c)
            if grid[r][c] is not None or (r, c) in seen:
                continue
            if q == (r, c):                 # the centre cell of no odd member: a dummy
                grid[r][c] = DUMMY
                continue
            seen |= {(r, c), q}
            pairs.append(((r, c), q))
    need = {m: (k - (s if m in odd else 0)) // 2 for m, k in mem.items()}
    need = {m: v for m, v in need.items() if v}
    if sum(need.values()) > len(pairs):
        raise ValueError(f"group {g.name}: {n} units do not fit {rows} x {cols}")
    for ((r, c), q), m in zip(pairs, _weighted(pairs, need) if need else [DUMMY] * len(pairs)):
        grid[r][c] = m
        grid[q[0]][q[1]] = m
    if g.pattern == "cc2d_ring":
        C = cols + 2
        grid = [[DUMMY] * C] + [[DUMMY] + row + [DUMMY] for row in grid] + [[DUMMY] * C]
    return grid


def _mirror(g: Match, rows: int) -> list[list[str]]:
    """The fallback for a group with no common centroid (members of a single unit): every
    member mirror symmetric about the vertical axis, pairs (r, c) and (r, C-1-c), a member of
    odd count on the centre column (two centre cells take a pair where the mirrored cells run
    out). Its x centroids coincide, its y centroids do not where members sit in other rows:
    the centroid check fails it."""
    mem = dict(g.members)
    n = sum(mem.values())
    cols = g.cols or math.ceil(n / rows)
    odd = [m for m, k in mem.items() if k % 2]
    centre = cols % 2 == 1
    cells = [(r, c) for r in range(rows) for c in range((cols + 1) // 2)]
    pairs = [((r, c), (r, cols - 1 - c)) for r, c in cells]
    if len(odd) > (rows if centre else 0):
        raise ValueError(f"group {g.name}: odd unit counts {odd} need centre-column cells")
    grid = [[DUMMY] * cols for _ in range(rows)]
    single = [p for p in pairs if p[0] == p[1]]
    double = [p for p in pairs if p[0] != p[1]]
    need = {m: k // 2 for m, k in mem.items() if k // 2}
    for m in odd:
        (r, c), _ = single.pop(0)
        grid[r][c] = m
    short = sum(need.values()) - len(double)
    if short > 0 and 2 * short <= len(single):
        for _ in range(short):
            m = max(need, key=lambda k: (need[k], -list(need).index(k)))
            need[m] -= 1
            for _ in range(2):
                (r, c), _ = single.pop(0)
                grid[r][c] = m
    if sum(need.values()) > len(double):
        raise ValueError(f"group {g.name}: {n} units do not fit {rows} x {cols}")
    for ((r, c), q), m in zip(double, _weighted(double, need)):
        grid[r][c] = m
        grid[q[0]][q[1]] = m
    return grid


# ------------------------------------------------------------------------------------------
@dataclass
class Array:
    match: Match
    unit: Unit
    grid: list
    nets: dict                      # member -> {pin: net}
    body: str | None = None         # body net (MOS), tied by the guard ring
    dummy: str = "none"             # dummy scheme: ends (column at each row end) | ring | none
    insts: list = field(default_factory=list)   # (instance, member, index)
    bbox: kdb.Box | None = None


class Block:
    """A cell of matched arrays stacked on the symmetry axis x = 0, routed by one Router."""

    def __init__(self, tech: Tech, name: str, hlayer: str, vlayer: str):
        self.t = tech
        self.ly = kdb.Layout()
        self.ly.dbu = tech.dbu
        self.name = name
        self.cell = self.ly.create_cell(name)
        self.router = Router(tech, hlayer, vlayer)
        self.arrays: list[Array] = []
        self.lines: list[str] = []
        self.y = 0
        self.sheets: list = []

    # --- MOS arrays -----------------------------------------------------------------------
    def mos_array(self, g: Match, unit: Unit, nets: dict, body: str, gap_y: float = 0.0,
                  dummies: str = "ends"):
        """MOS array of group `g`. dummies: 'ends' adds a dummy unit at both ends of every row
        ('cc2d_ring' patterns bring their own ring); every DUMMY cell of the grid is drawn as
        a real transistor unit with gate, source and drain on the body net (as in the
        schematic: one device line per dummy)."""
        t, ly = self.t, self.ly
        grid = pattern(g)
        if g.pattern == "cc2d_ring":
            dummies = "ring"
        elif dummies == "ends":
            grid = [[DUMMY] + row + [DUMMY] for row in grid]
        elif dummies != "none":
            raise ValueError(f"group {g.name}: dummies '{dummies}' not in ends | none")
        arr = Array(g, unit, grid, nets, body, dummies)
        R, C = len(grid), len(grid[0])
        # dummy nets: gate (and body) on the off rail, source and drain copied from the
        # nearest member unit of the row - electrically the dummy finger a shared diffusion
        # would give; the pattern's symmetry balances the load over the members. (A dummy
        # with every terminal on one net is dropped from the layout netlist by some kit LVS
        # decks but not from the schematic, so that form is used only for rows without
        # members.)
        dcell = {}
        for r, row in enumerate(grid):
            for c, m in enumerate(row):
                if m != DUMMY:
                    continue
                near = sorted((abs(c2 - c), c2) for c2, m2 in enumerate(row) if m2 != DUMMY)
                d = {p: body for p in unit.pins}
                if near:
                    nb = nets[row[near[0][1]]]
                    d.update({p: nb[p] for p in ("S", "D") if p in nb})
                dcell[r, c] = d

        def nof(m, r=None, c=None):
            return dcell[r, c] if m == DUMMY else nets[m]
        gx = _even(t, max(space(t, r) for r in ("diff", "poly", "metal1", "metal2")
                          + (("li",) if t.has("li") else ())))
        ub = unit.bbox
        px = ub.width() + gx
        # nets per channel: channel k lies below row k (k = R: above the top row)
        chn = [set() for _ in range(R + 1)]
        for r, row in enumerate(grid):
            for c, m in enumerate(row):
                for p, pi in unit.pins.items():
                    if "dir" in pi:
                        chn[r + (1 if pi["dir"] == "up" else 0)].add(nof(m, r, c)[p])
        chn[0].add(body)
        self.y += t.du(gap_y)
        # ring geometry needs a margin around the units
        dev = t.devices[unit.kind]
        marg = _even(t, 4 * t.r("diff", "space") + 2 * t.r("poly", "space"))
        ring = P.guard_ring(t, ly, "p" if dev["well"] is None else "n", 1.0, 1.0)  # size probe
        rb = ring.cell.bbox()
        tw = -rb.left                                  # ring width outside its inner edge
        ring.cell.delete()
        y = self.y + tw + marg
        chan_y = []
        rows_y = []
        hch = max(self.router.channel_need(c) for c in chn)   # uniform row pitch
        for r in range(R + 1):
            h = hch
            chan_y.append((y, y + h))
            y += h
            if r < R:
                rows_y.append(y)
                y += ub.height()
        x0 = -t.dsnap((C * px - gx) // 2)
        cellnets = {}
        for r, row in enumerate(grid):
            for c, m in enumerate(row):
                ox, oy = x0 + c * px - ub.left, rows_y[r] - ub.bottom
                inst = self.cell.insert(kdb.CellInstArray(unit.cell.cell_index(),
                                                          kdb.Trans(ox, oy)))
                idx = sum(1 for _, mm, _ in arr.insts if mm == m)
                arr.insts.append((inst, m, idx))
                cellnets[inst.trans.disp.x, inst.trans.disp.y] = nof(m, r, c)
                dnm = f"M{g.name}_{'dum' if m == DUMMY else m}_{idx}"
                self.lines.append(unit.spice(t, dnm, nof(m, r, c), body))
        chans = [self.router.channel(a, b) for a, b in chan_y]
        core = kdb.Box(x0, chan_y[0][0], x0 + C * px - gx, chan_y[-1][1])
        inner = core.enlarged(marg, marg)
        kind = "p" if dev["well"] is None else "n"
        ring = P.guard_ring(t, ly, kind, inner.width() * t.dbu, inner.height() * t.dbu,
                            name=f"ring_{g.name}")
        self.cell.insert(kdb.CellInstArray(ring.cell.cell_index(),
                                           kdb.Trans(inner.left, inner.bottom)))
        # implant / well cover over the units (merges the per-unit shapes)
        ubx = kdb.Box()
        for inst, _, _ in arr.insts:
            ubx += inst.bbox()
        imp = dev["implant"]
        if imp and t.has(imp):
            cov = kdb.Region()
            for inst, _, _ in arr.insts:
                cov += kdb.Region(inst.cell.begin_shapes_rec(ly.layer(*t.layer(imp))))\
                    .transformed(inst.trans)
            self.cell.shapes(ly.layer(*t.layer(imp))).insert(cov.bbox())
        # pins -> router
        rn = self.router
        for inst, m, idx in arr.insts:
            r = next(i for i, yy in enumerate(rows_y) if inst.trans.disp.y + ub.bottom == yy)
            for p, pi in unit.pins.items():
                if "dir" not in pi:
                    continue
                net = cellnets[inst.trans.disp.x, inst.trans.disp.y][p]
                x = inst.trans.disp.x + pi["col"]
                yy = inst.trans.disp.y + t.dsnap(pi["box"].center().y)
                rn.pin(net, pi["layer"], x, yy, chans[r + (1 if pi["dir"] == "up" else 0)])
        # body: the ring's west side crossed by the body trunk in channel 0
        m1 = "metal1"
        rr = kdb.Region(ring.cell.begin_shapes_rec(ly.layer(*t.layer(m1)))).merged()
        rr.move(inner.left, inner.bottom)
        west = kdb.Box(rr.bbox().left, inner.bottom, rr.bbox().left + tw, inner.top)
        rn.tap(body, m1, west, chans[0])
        arr.bbox = self.cell.bbox()
        self.y = self.cell.bbox().top
        self.arrays.append(arr)
        return arr

    # --- capacitor arrays -----------------------------------------------------------------
    def cap_array(self, g: Match, unit: Unit, nets: dict, top: str, dummy_net: str):
        t, ly = self.t, self.ly
        grid = pattern(g)
        arr = Array(g, unit, grid, nets, dummy="ring" if g.pattern == "cc2d_ring" else "none")
        R, C = len(grid), len(grid[0])
        bot = t.mim["bottom"]
        gx = _even(t, max(t.r("mim_top", "bottom_space"), space(t, bot)))
        ub = unit.bbox
        px = ub.width() + gx
        chn = [set() for _ in range(R)]
        for r, row in enumerate(grid):
            for m in row:
                chn[r].add(dummy_net if m == DUMMY else nets[m]["B"])
        y = self.y
        rows_y, chans = [], []
        hch = max(max(self.router.channel_need(c) for c in chn), gx)   # uniform row pitch
        for r in range(R):
            h = hch
            chans.append(self.router.channel(y, y + h))
            y += h
            rows_y.append(y)
            y += ub.height()
        x0 = -t.dsnap((C * px - gx) // 2)
        cnt = {}
        sheet = kdb.Box()
        for r, row in enumerate(grid):
            for c, m in enumerate(row):
                ox, oy = x0 + c * px - ub.left, rows_y[r] - ub.bottom
                inst = self.cell.insert(kdb.CellInstArray(unit.cell.cell_index(),
                                                          kdb.Trans(ox, oy)))
                idx = cnt[m] = cnt.get(m, -1) + 1
                arr.insts.append((inst, m, idx))
                bnet = dummy_net if m == DUMMY else nets[m]["B"]
                nm = f"C{g.name}_{'dum' if m == DUMMY else m}_{idx}"
                self.lines.append(unit.spice(t, nm, {"T": top, "B": bnet}))
                pb = unit.pins["B"]
                self.router.pin(bnet, pb["layer"], ox + pb["col"], oy + pb["y"], chans[r])
                tb = unit.pins["T"]["box"]
                sheet += tb.moved(ox, oy)
        tm = t.mim["top_metal"]
        self.cell.shapes(ly.layer(*t.layer(tm))).insert(sheet)
        P.pin(t, self.cell, tm, [v * t.dbu for v in (sheet.left, sheet.bottom, sheet.right,
                                                     sheet.top)], top)
        self.sheets.append(top)
        arr.bbox = self.cell.bbox()
        self.y = self.cell.bbox().top
        self.arrays.append(arr)
        return arr

    # --- finish ---------------------------------------------------------------------------
    def route(self):
        bb = self.cell.bbox()
        self.router.route(self.cell, bb.left, bb.right)

    def ports(self) -> list[str]:
        return sorted(set(self.router.nets) | set(self.sheets))

    def spice(self) -> str:
        return (f".subckt {self.name} {' '.join(self.ports())}\n" + "\n".join(self.lines)
                + f"\n.ends {self.name}\n")

    def flatten(self):
        """Flatten the block; the tag shape of every unit gets the unit's tag property."""
        t, ly, top = self.t, self.ly, self.cell
        tagged = {}
        for arr in self.arrays:
            for inst, m, idx in arr.insts:
                tagged[inst.dcplx_trans.to_s() + inst.cell.name] = (arr, m, idx)
        for inst in list(top.each_inst()):
            key = inst.dcplx_trans.to_s() + inst.cell.name
            tag = tagged.get(key)
            for li in ly.layer_indexes():
                it = inst.cell.begin_shapes_rec(li)
                info = ly.get_info(li)
                while not it.at_end():
                    sh = it.shape()
                    if sh.is_text():            # unit pin labels would join nets by name
                        it.next()
                        continue
                    tr = kdb.ICplxTrans(inst.trans) * it.trans()
                    new = top.shapes(li).insert(sh, tr)
                    if tag and (info.layer, info.datatype) == tag[0].unit.tag_layer \
                            and not sh.is_text():
                        arr, m, idx = tag
                        s = (f"icicle_unit group={arr.match.name} "
                             f"member={'dummy' if m == DUMMY else m} index={idx} "
                             f"pattern={arr.match.pattern} kind={arr.unit.kind} "
                             f"dummy={arr.dummy}")
                        new.prop_id = ly.properties_id([[TAG_KEY, s]])
                    it.next()
            inst.delete()
        for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
            if ly.is_valid_cell_index(ci):
                ly.delete_cell(ci)
        self.arrays_flat = True

    def write(self, out: Path) -> tuple[Path, Path]:
        out.mkdir(parents=True, exist_ok=True)
        gds, sp = out / f"{self.name}.gds", out / f"{self.name}.spice"
        self.ly.write(str(gds))
        sp.write_text(self.spice())
        return gds, sp


# ------------------------------------------------------------------------------------------
def mos_layers(t: Tech):
    """(H, V) routing layers over MOS units: first vertical metal above the units' metal2,
    trunks on the horizontal metal just below it."""
    k2 = t.level("metal2")
    for k in range(k2 + 2, len(t.conductors)):
        v = t.conductors[k]
        if t.routing.get(v, {}).get("dir") == "v" and \
                t.routing.get(t.conductors[k - 1], {}).get("dir") == "h":
            return t.conductors[k - 1], v
    raise ValueError("no routing layer pair above metal2")


def cap_layers(t: Tech):
    """(H, V) routing layers under capacitor bottom plates."""
    k = t.level(t.mim["bottom"])
    v, h = t.conductors[k - 1], t.conductors[k - 2]
    if t.routing.get(v, {}).get("dir") != "v" or t.routing.get(h, {}).get("dir") != "h":
        raise ValueError("cap routing layers under the bottom plate are not v over h")
    return h, v


def demo_ota(t: Tech, name="pl_ota") -> Block:
    """Diff pair (2 x 4 units, cc2d) over a 1:1 pmos mirror (2 x 4, cc2d), routed."""
    H, V = mos_layers(t)
    b = Block(t, name, H, V)
    lmin = t.kit.lmin
    r = b.router
    r.pair("INP", "INN", "sensitive")
    r.pair("X1", "X2", "signal")
    r.net("TAIL", "bias")
    r.net("VDD", "supply", "r")
    r.net("VSS", "supply", "l")
    nu = mos_unit(t, b.ly, "nmos", 1.0, round(2 * lmin, 4), 4)
    pu = mos_unit(t, b.ly, "pmos", 1.0, round(2 * lmin, 4), 4)
    b.mos_array(Match("dp", {"A": 4, "B": 4}, "cc2d", rows=2), nu,
                {"A": {"D": "X1", "G": "INP", "S": "TAIL"},
                 "B": {"D": "X2", "G": "INN", "S": "TAIL"}}, "VSS")
    b.mos_array(Match("mir", {"A": 4, "B": 4}, "cc2d", rows=2), pu,
                {"A": {"D": "X1", "G": "X1", "S": "VDD"},
                 "B": {"D": "X2", "G": "X1", "S": "VDD"}}, "VDD", gap_y=1.0)
    b.route()
    return b


def demo_mirror(t: Tech, name="pl_mirror") -> Block:
    """nmos current mirror 1:2:4 (2, 4, 8 units; 2 x 7 cc2d), routed."""
    H, V = mos_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    for n in ("IREF", "I2", "I4"):
        r.net(n, "bias")
    r.net("VSS", "supply")
    u = mos_unit(t, b.ly, "nmos", 1.0, round(4 * t.kit.lmin, 4), 4)
    b.mos_array(Match("m124", {"A": 2, "B": 4, "C": 8}, "cc2d", rows=2), u,
                {"A": {"D": "IREF", "G": "IREF", "S": "VSS"},
                 "B": {"D": "I2", "G": "IREF", "S": "VSS"},
                 "C": {"D": "I4", "G": "IREF", "S": "VSS"}}, "VSS")
    b.route()
    return b


def demo_caps(t: Tech, name="pl_caps") -> Block:
    """Cs:Ci = 1:4 (5 + 20 units, 5 x 5 cc2d) in a ring of dummy units (7 x 7)."""
    H, V = cap_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    r.net("BS", "sensitive", "l")
    r.net("BI", "sensitive", "r")
    r.net("DUM", "supply", "l")
    s = t.kit.plate_sides()[0]
    u = cap_unit(t, b.ly, s, s)
    b.cap_array(Match("cint", {"S": 5, "I": 20}, "cc2d_ring", rows=5, cols=5), u,
                {"S": {"B": "BS"}, "I": {"B": "BI"}}, "TOP", "DUM")
    b.route()
    return b


def demo_dac(t: Tech, name="pl_dac") -> Block:
    """Binary DAC caps 1:2:4 (2, 4, 8 units + 2 dummies, 4 x 4 cc2d) in a dummy ring (6 x 6)."""
    H, V = cap_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    for n, side in (("B1", "l"), ("B2", "r"), ("B4", "l")):
        r.net(n, "signal", side)
    r.net("DUM", "supply", "r")
    s = t.kit.plate_sides()[0]
    u = cap_unit(t, b.ly, s, s)
    b.cap_array(Match("dac", {"A": 2, "B": 4, "C": 8}, "cc2d_ring", rows=4, cols=4), u,
                {"A": {"B": "B1"}, "B": {"B": "B2"}, "C": {"B": "B4"}}, "TOP", "DUM")
    b.route()
    return b


def demo_cmp(t: Tech, name="pl_cmp") -> Block:
    """Comparator input pair (4 + 4 units in one row, ABBABAAB, dummy at each end) over pmos
    loads (2 + 2 units, ABBA), routed."""
    H, V = mos_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    r.pair("INP", "INN", "sensitive")
    r.pair("OUTN", "OUTP", "signal")
    r.net("TAIL", "bias")
    r.net("VDD", "supply", "r")
    r.net("VSS", "supply", "l")
    nu = mos_unit(t, b.ly, "nmos", 1.0, round(2 * t.kit.lmin, 4), 4)
    pu = mos_unit(t, b.ly, "pmos", 1.0, round(2 * t.kit.lmin, 4), 4)
    b.mos_array(Match("cin", {"A": 4, "B": 4}, "cc1d"), nu,
                {"A": {"D": "OUTN", "G": "INP", "S": "TAIL"},
                 "B": {"D": "OUTP", "G": "INN", "S": "TAIL"}}, "VSS")
    b.mos_array(Match("cld", {"A": 2, "B": 2}, "cc1d"), pu,
                {"A": {"D": "OUTN", "G": "OUTP", "S": "VDD"},
                 "B": {"D": "OUTP", "G": "OUTN", "S": "VDD"}}, "VDD", gap_y=1.0)
    b.route()
    return b


def demo_mir12(t: Tech, name="pl_mir12") -> Block:
    """nmos current mirror 1:2 (2 + 4 units, one row, BABBAB, dummy at each end), routed."""
    H, V = mos_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    r.net("IREF", "bias")
    r.net("IOUT", "bias")
    r.net("VSS", "supply")
    u = mos_unit(t, b.ly, "nmos", 1.0, round(4 * t.kit.lmin, 4), 4)
    b.mos_array(Match("m12", {"A": 2, "B": 4}, "cc1d"), u,
                {"A": {"D": "IREF", "G": "IREF", "S": "VSS"},
                 "B": {"D": "IOUT", "G": "IREF", "S": "VSS"}}, "VSS")
    b.route()
    return b


def demo_cap4(t: Tech, name="pl_cap4") -> Block:
    """4 x 4 MIM array: 2 x 2 common-centroid core (A, B: 2 units each, diagonal) inside a ring
    of 12 dummy units."""
    H, V = cap_layers(t)
    b = Block(t, name, H, V)
    r = b.router
    r.net("BA", "sensitive", "l")
    r.net("BB", "sensitive", "r")
    r.net("DUM", "supply", "l")
    s = t.kit.plate_sides()[0]
    u = cap_unit(t, b.ly, s, s)
    b.cap_array(Match("c22", {"A": 2, "B": 2}, "cc2d_ring", rows=2, cols=2), u,
                {"A": {"B": "BA"}, "B": {"B": "BB"}}, "TOP", "DUM")
    b.route()
    return b


DEMOS = {"ota": demo_ota, "mirror": demo_mirror, "caps": demo_caps, "dac": demo_dac,
         "cmp": demo_cmp, "mir12": demo_mir12, "cap4": demo_cap4}


def build_all(kit: str, out: Path, png: str | None = None, check: bool = False):
    t = Tech(kit)
    res = {}
    for key, fn in DEMOS.items():
        t0 = time.monotonic()
        b = fn(t)
        troute = time.monotonic() - t0
        b.flatten()
        gds, sp = b.write(out)
        bb = b.cell.dbbox()
        res[key] = {"gds": gds, "spice": sp, "cell": b.name, "route_s": round(troute, 2),
                    "area_um2": round(bb.width() * bb.height(), 1)}
        print(f"{gds}  {bb.width():.1f} x {bb.height():.1f} um  build {troute:.2f} s")
        if png:
            P.render_png(gds, Path(png) / f"{kit}-placer-{key}.png", t, size=(400, 400))
        if check:
            from .centroid import check as ccheck
            from ..signoff import drc, lvs
            rep = ccheck(t, gds, b.name)
            print(rep.summary())
            d = drc(kit, gds, b.name, out / "signoff" / b.name / "drc")
            print(d.summary())
            v = lvs(kit, gds, b.name, sp, out / "signoff" / b.name / "lvs", ports=b.ports())
            print(v.summary())
            res[key].update(centroid=rep.passed, drc=d.passed, lvs=v.passed)
    return res


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default=None, help="folder for PNG pictures (e.g. docs/layout)")
    ap.add_argument("--check", action="store_true", help="centroid check, DRC and LVS")
    a = ap.parse_args(argv)
    out = Path(a.out or f"build/{a.kit}/placer")
    build_all(a.kit, out, a.png, a.check)


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
