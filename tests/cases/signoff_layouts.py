"""The sign-off harness's own test layouts, drawn with klayout.db from signoff_rules.yaml.

A single-metal MOSFET (n or p) with nf fingers, a substrate/well tap and met1 pins D G S B,
plus planted faults:
  spacing  a met1 island one grid step closer than the met1 spacing rule
  width    drawn W differs from the schematic (schematic written with the nominal W)
  open     the source rail cut between fingers (needs nf >= 2)
  short    source rail tied to the bulk tap
Layout:  poly gate bar above the diffusion, gate contact left of it; drains go up to a top
met1 rail, sources down to a bottom rail, the tap row below that.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db
import yaml

RULES = yaml.safe_load((Path(__file__).with_name("signoff_rules.yaml")).read_text())


class Drawer:
    def __init__(self, kit_name: str, cell: str):
        self.r = RULES[kit_name]
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(cell)
        self.g = self.r["grid"]

    def snap(self, x: float) -> float:
        return round(x / self.g) * self.g

    def box(self, layer, x0, y0, x1, y1):
        if layer is None:
            return
        li = self.ly.layer(*layer)
        s = self.snap
        self.cell.shapes(li).insert(db.DBox(s(x0), s(y0), s(x1), s(y1)))

    def pin(self, name, x0, y0, x1, y1):
        L = self.r["layers"]
        self.box(L["met1_pin"], x0, y0, x1, y1)
        li = self.ly.layer(*L["met1_label"])
        self.cell.shapes(li).insert(db.DText(name, db.DTrans(db.DVector(self.snap((x0 + x1) / 2),
                                                                       self.snap((y0 + y1) / 2)))))

    def cuts(self, x0, y0, x1, y1, st):
        """Centered array of cuts of stack level st fitting in [x0,x1]x[y0,y1]; returns bbox."""
        a, sp = st["size"], st["space"]
        nx = max(1, int(math.floor((x1 - x0 + sp) / (a + sp) + 1e-9)))
        ny = max(1, int(math.floor((y1 - y0 + sp) / (a + sp) + 1e-9)))
        wx, wy = nx * a + (nx - 1) * sp, ny * a + (ny - 1) * sp
        cx, cy = self.snap((x0 + x1 - wx) / 2), self.snap((y0 + y1 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                xa, ya = cx + i * (a + sp), cy + j * (a + sp)
                self.box(st["cut"], xa, ya, xa + a, ya + a)
        return cx, cy, cx + wx, cy + wy

    def stack(self, x0, y0, x1, y1, vertical=True, pad=False):
        """Contacts + metals up to met1 over region of the first cut layer; returns met1 box.
        Each upper level's cuts sit inside the metal below."""
        box = (x0, y0, x1, y1)
        m = None
        for st in self.r["stack"]:
            cb = self.cuts(*box, st)
            box = cb            # upper cuts stacked over the first level's array
            ex, ey = st["enc"] if vertical else st["enc"][::-1]
            if pad:
                ex = ey = max(st["enc"])
            m = (cb[0] - ex, cb[1] - ey, cb[2] + ex, cb[3] + ey)
            self.box(st["metal"], *m)
        return m



PORTS = ("D", "G", "S", "B")     # the test cell's declared pin order

def mos(kit, kind: str = "nmos", w: float = 1.0, l: float | None = None, nf: int = 1,
        fault: str | None = None, cell: str = "DUT", w_schematic: float | None = None):
    """Draw a MOSFET test cell. Returns (klayout Layout, cell name, schematic SPICE text).
    w is the TOTAL drawn width; the schematic uses w_schematic (default w)."""
    d = Drawer(kit.name, cell)
    r, L = d.r, d.r["layers"]
    l = l if l is not None else kit.lmin
    wf = d.snap(w / nf)
    st0 = r["stack"][0]
    a = st0["size"]
    sd = r["cont_gate"] + a + r["diff_enc_cont"]           # end source/drain length
    sdi = 2 * r["cont_gate"] + a                            # shared source/drain between gates
    pitch = l + sdi
    gx = [sd + i * pitch for i in range(nf)]                # gate left edges
    dx1 = gx[-1] + l + sd
    well_type = "pimp" if kind == "pmos" else "nimp"        # implant of the channel diffusion
    tap_type = "nimp" if kind == "pmos" else "pimp"
    # diffusion, implant
    d.box(L["diff"], 0, 0, dx1, wf)
    ie = r["imp_enc"]
    d.box(L[well_type], -ie, -ie, dx1 + ie, wf + ie)
    # gates + poly bar above, gate contact to the left
    pe, pec = r["poly_ext"], r["poly_enc_cont"]
    bar_y0 = wf + pe
    bar_y1 = bar_y0 + a + 2 * pec
    for x in gx:
        d.box(L["poly"], x, -pe, x + l, bar_y1)
    gc_x1 = -r["cont_poly_diff"]
    gc_x0 = gc_x1 - a
    d.box(L["poly"], gc_x0 - pec, bar_y0, gx[-1] + l, bar_y1)
    cy0 = bar_y0 + pec
    if L["npc"] is not None:
        n = r["npc_enc_cont"]
        d.box(L["npc"], gc_x0 - n, cy0 - n, gc_x1 + n, cy0 + a + n)
    gm = d.stack(gc_x0, cy0, gc_x1, cy0 + a, pad=True)
    # gate pin: met1 pad extended to the left to meet the area rule
    gx0 = gm[0] - 0.4
    d.box(L["met1"], gx0, gm[1], gm[2], gm[3])
    d.pin("G", gx0, gm[1], gx0 + 0.2, gm[3])
    # source/drain columns
    cols = [0.0] + [x + l for x in gx]
    col_x = []
    for i, c in enumerate(cols):
        xa = r["diff_enc_cont"] if i == 0 else c + r["cont_gate"]
        col_x.append(xa)
    dc = r["diff_enc_cont"]
    strips = [d.stack(xa, dc, xa + a, wf - dc) for xa in col_x]
    s1 = r["met1_space"] + 0.02
    top_y0 = max(bar_y1, gm[3]) + s1
    rail_h = 0.3
    bot_y1 = -max(r["tap_gap"], s1)
    bot_y0 = bot_y1 - rail_h
    src, drn = strips[0::2], strips[1::2]
    for m in src:
        d.box(L["met1"], m[0], bot_y0, m[2], m[3])
    for m in drn:
        d.box(L["met1"], m[0], m[1], m[2], top_y0 + rail_h)
    # rails
    if fault == "open" and len(src) >= 2:
        # cut the source rail between the first two sources: S splits in two nets
        d.box(L["met1"], src[0][0], bot_y0, src[0][2], bot_y1)
        d.box(L["met1"], src[1][0], bot_y0, src[-1][2], bot_y1)
    else:
        d.box(L["met1"], src[0][0], bot_y0, src[-1][2], bot_y1)
    d.box(L["met1"], drn[0][0], top_y0, drn[-1][2], top_y0 + rail_h)
    d.pin("D", drn[0][0], top_y0, drn[0][2], top_y0 + rail_h)
    d.pin("S", src[0][0], bot_y0, src[0][2], bot_y1)
    # tap row below the source rail
    th = a + 2 * r["tap_enc_cont"]
    ty1 = bot_y0 - r["tap_gap"]
    ty0 = ty1 - th
    tx0, tx1 = 0.0, max(dx1, 1.0)
    d.box(L["tap"], tx0, ty0, tx1, ty1)
    d.box(L[tap_type], tx0 - ie, ty0 - ie, tx1 + ie, ty1 + ie)
    te = r["tap_enc_cont"]
    tm = d.stack(tx0 + te, ty0 + te, tx1 - te, ty1 - te, vertical=False)
    tm = (min(tm[0], tx0), tm[1], max(tm[2], tx1), tm[3])
    d.box(L["met1"], *tm)
    d.pin("B", tm[0], tm[1], tm[0] + 0.2, tm[3])
    if fault == "short":
        d.box(L["met1"], src[0][0], tm[1], src[0][2], bot_y1)    # source rail onto the tap
    if kind == "pmos":
        ne = r["nwell_enc"]
        d.box(L["nwell"], -ne + min(0, gx0 + ne), ty0 - ne, tx1 + ne, wf + ne)
    if fault == "spacing":
        # met1 island right of the source rail, one grid step closer than the rule
        x0 = src[-1][2] + r["met1_space"] - r["grid"]
        d.box(L["met1"], x0, bot_y0, x0 + 0.6, bot_y1)
    ws = w if w_schematic is None else w_schematic
    sch = (f".subckt {cell} {' '.join(PORTS)}\n"
           + kit.mos("1", kind, "D", "G", "S", "B", ws, l, nf=nf) + "\n.ends\n")
    return d.ly, cell, sch


def write(kit, path_dir: Path, **kw):
    """Write the test cell's GDS and schematic into path_dir; returns (gds, cell, spice)."""
    ly, cell, sch = mos(kit, **kw)
    path_dir = Path(path_dir)
    path_dir.mkdir(parents=True, exist_ok=True)
    gds = path_dir / f"{cell}.gds"
    ly.write(str(gds))
    sp = path_dir / f"{cell}.spice"
    sp.write_text(sch)
    return gds, cell, sp
