"""LEF abstract (icicle.views.lef) read back with OpenROAD (read_lef of the kit's tech LEF, then
the macro) and compared with the GDS it was written from.

The GDS side is measured here with KLayout directly (not with lef.extract), in the cell's own
(absolute) coordinates, no offset subtracted: cell size from the boundary layer (else the
bounding box), pin names from the top cell's own labels on the conductors' pin/label layers,
each pin's extent and shapes from the pin shapes under its label.  The OpenROAD side is what
its database holds after read_lef.  Exact comparison at 1 nm (the LEF writes um with up to 4
decimals, the kit grid is 5 nm).  The demo cell is moved to the origin before its GDS is
written (the LEF writer refuses a cell whose boundary's lower-left corner is not (0, 0)).

Placement: the macro placed at an offset as a DEF component would be (absolute LEF shape = LEF
RECT + ORIGIN + placement point; absolute GDS shape = GDS shape + placement point + FOREIGN
point): every pin shape of the LEF covers exactly the GDS pin shapes of that pin and layer.

Planted faults: on a copy of the LEF text, one PIN removed and SIZE widened by one grid step
(the OpenROAD comparison must name them), ORIGIN or FOREIGN moved by one grid step (the
placement comparison must fail); the GDS moved by one grid step makes the writer raise
LefError.  Just inside: the unmodified LEF passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from icicle.layout import placer
from icicle.layout.tech import Tech
from icicle.views import lef

KITS = ["sky130", "sg13g2"]
TOL = 0.001  # um


def gds_facts(tech: Tech, gds: Path, cell: str) -> dict:
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    names = lef.layer_map(tech)["names"]
    bnd = None
    if tech.has("boundary"):
        li = ly.find_layer(*tech.layer("boundary"))
        if li is not None and not c.bbox_per_layer(li).empty():
            bnd = c.bbox_per_layer(li)
    bnd = bnd or c.bbox()
    pins = {}
    metals = set()
    for role in tech.conductors:
        li = ly.find_layer(*tech.layer(role))
        if li is not None and not kdb.Region(c.begin_shapes_rec(li)).is_empty():
            metals.add(names[role])
        if not tech.has(role, "pin"):
            continue
        lp = ly.find_layer(*tech.layer(role, "pin"))
        if lp is None:
            continue
        shapes = kdb.Region(c.shapes(lp)).merged()
        for purpose in ("label", "pin"):
            if not tech.has(role, purpose):
                continue
            ll = ly.find_layer(*tech.layer(role, purpose))
            if ll is None:
                continue
            for s in c.shapes(ll).each():
                if not s.is_text():
                    continue
                p = kdb.Point(s.text.x, s.text.y)
                hit = [q for q in shapes.each() if q.inside(p)]
                if not hit:
                    continue
                e = pins.setdefault(s.text.string, {"layers": set(), "bbox": kdb.Box(),
                                                    "shapes": {}})
                e["layers"].add(names[role])
                for q in hit:
                    e["bbox"] += q.bbox()
                    e["shapes"].setdefault(names[role], kdb.Region()).insert(q)
    d = ly.dbu
    return {"size": (bnd.width() * d, bnd.height() * d), "metals": metals, "dbu": d,
            "lower_left": (bnd.left * d, bnd.bottom * d),
            "pins": {n: {"layers": v["layers"],
                         "bbox": tuple(x * d for x in (v["bbox"].left, v["bbox"].bottom,
                                                       v["bbox"].right, v["bbox"].top)),
                         "shapes": {l: r.merged() for l, r in v["shapes"].items()}}
                     for n, v in pins.items()}}


def placed_mismatch(g: dict, text: str, at=(37.005, 12.34)) -> list[str]:
    """The macro of LEF `text` placed at `at` (um, orientation N) as a DEF component is, and
    the GDS cell placed the same way: differences between each pin's LEF shapes (RECT +
    ORIGIN + placement point) and its GDS pin shapes (shape + placement point + FOREIGN
    point), per pin and layer, exact in database units (1 nm)."""
    m = lef.parse(text)
    d = g["dbu"]
    du = lambda v: int(round(v / d))
    ox, oy = m["origin"]
    _, fx, fy = m["foreign"]
    px, py = at
    err = []
    if set(m["pins"]) != set(g["pins"]):
        err.append(f"pins LEF {sorted(m['pins'])} != GDS {sorted(g['pins'])}")
    for n in sorted(set(m["pins"]) & set(g["pins"])):
        lef_abs: dict = {}
        for layer, x0, y0, x1, y1 in m["pins"][n]:
            lef_abs.setdefault(layer, kdb.Region()).insert(kdb.Box(
                du(x0 + ox + px), du(y0 + oy + py), du(x1 + ox + px), du(y1 + oy + py)))
        gds_abs = {l: r.moved(du(px + fx), du(py + fy))
                   for l, r in g["pins"][n]["shapes"].items()}
        for layer in sorted(set(lef_abs) | set(gds_abs)):
            a = lef_abs.get(layer, kdb.Region()).merged()
            b = gds_abs.get(layer, kdb.Region()).merged()
            x = a ^ b
            if not x.is_empty():
                err.append(f"pin {n} on {layer}: LEF {a.bbox().to_dtype(d)} vs GDS "
                           f"{b.bbox().to_dtype(d)} placed at {at}: {x.count()} "
                           f"piece(s) differ, area {x.area() * d * d:.6g} um2")
    return err


def compare(g: dict, rb: dict, cell: str) -> list[str]:
    """Differences between the GDS facts and OpenROAD's reading of the LEF."""
    m = rb["masters"].get(cell)
    if m is None:
        return [f"macro {cell} not in the OpenROAD database"]
    err = []
    if m["type"] != "BLOCK":
        err.append(f"class {m['type']} != BLOCK")
    for i, ax in enumerate("WH"):
        if abs(m["size"][i] - g["size"][i]) > TOL:
            err.append(f"size {ax}: LEF {m['size'][i]} != GDS {g['size'][i]:.4f}")
    for n in sorted(set(g["pins"]) - set(m["pins"])):
        err.append(f"pin {n} missing from the LEF")
    for n in sorted(set(m["pins"]) - set(g["pins"])):
        err.append(f"pin {n} in the LEF but not in the GDS")
    for n in sorted(set(g["pins"]) & set(m["pins"])):
        gp, lp = g["pins"][n], m["pins"][n]
        if gp["layers"] != lp["layers"]:
            err.append(f"pin {n}: layers LEF {sorted(lp['layers'])} != GDS {sorted(gp['layers'])}")
        bx = [min(b[1] for b in lp["boxes"]), min(b[2] for b in lp["boxes"]),
              max(b[3] for b in lp["boxes"]), max(b[4] for b in lp["boxes"])]
        if any(abs(a - b) > TOL for a, b in zip(bx, gp["bbox"])):
            err.append(f"pin {n}: extent LEF {bx} != GDS {gp['bbox']}")
        for b in lp["boxes"]:
            if b[1] < -TOL or b[2] < -TOL or b[3] > m["size"][0] + TOL or \
                    b[4] > m["size"][1] + TOL:
                err.append(f"pin {n}: shape {b} outside the macro")
    if not g["metals"] <= set(m["obs"]) | {l for p in m["pins"].values() for l in p["layers"]}:
        err.append(f"metal layers {sorted(g['metals'] - set(m['obs']))} neither OBS nor pin")
    return err


@pytest.fixture(scope="module", params=KITS)
def built(request, tmp_path_factory):
    kit = request.param
    t = Tech(kit)
    d = tmp_path_factory.mktemp(f"lef_{kit}")
    b = placer.demo_ota(t)
    # the demo is drawn about its own origin: move it so its boundary's lower-left corner is
    # (0, 0) (a whole number of grid steps), as the LEF writer requires
    bb = lef.boundary(t, b.ly, b.cell)
    assert bb.left % t.g == 0 and bb.bottom % t.g == 0, bb
    b.cell.transform(kdb.Trans(-bb.left, -bb.bottom))
    gds, _ = b.write(d)
    out = d / f"{b.name}.lef"
    text, ab = lef.gds_to_lef(kit, gds, b.name, out)
    return {"kit": kit, "tech": t, "gds": gds, "cell": b.name, "lef": out, "text": text,
            "dir": d, "facts": gds_facts(t, gds, b.name)}


def test_layer_map_pairs_stack(built):
    t = built["tech"]
    lm = lef.layer_map(t)
    names = lm["names"]
    assert all(c in names for c in t.conductors), (lm, t.conductors)
    assert len(set(names.values())) == len(names)
    layers = dict(lef.lef_layers(lef.tech_lef(t)))
    for role, n in names.items():
        assert layers.get(n) == ("CUT" if role not in t.conductors else "ROUTING"), (role, n)


def test_lef_reads_back(built):
    rb = lef.read_back(built["tech"], built["lef"], built["dir"] / "rb")
    g = built["facts"]
    assert len(g["pins"]) >= 5, g["pins"]          # the demo OTA has 7 top-level pins
    err = compare(g, rb, built["cell"])
    assert not err, "\n".join(err)
    m = rb["masters"][built["cell"]]
    assert m["pins"]["VDD"]["use"] == "POWER" and m["pins"]["VSS"]["use"] == "GROUND"
    assert not rb["warnings"], rb["warnings"]


def _planted(built, name, text):
    p = built["dir"] / f"fault_{name}.lef"
    p.write_text(text)
    rb = lef.read_back(built["tech"], p, built["dir"] / f"rb_{name}")
    return compare(built["facts"], rb, built["cell"])


def test_fault_missing_pin(built):
    victim = sorted(built["facts"]["pins"])[0]
    text = re.sub(rf"  PIN {victim}\n.*?  END {victim}\n", "", built["text"], flags=re.S)
    assert text != built["text"]
    err = _planted(built, "nopin", text)
    assert any(f"pin {victim} missing" in e for e in err), err


def test_fault_wrong_size(built):
    w, h = built["facts"]["size"]
    g = built["tech"].grid
    text = re.sub(r"SIZE \S+ BY", f"SIZE {w + g:.4f} BY", built["text"])
    assert text != built["text"]
    err = _planted(built, "size", text)
    assert any(e.startswith("size W") for e in err), err


def test_gds_at_origin(built):
    """The fixture's GDS: boundary lower-left (0, 0); the LEF says ORIGIN 0 0, FOREIGN 0 0."""
    assert built["facts"]["lower_left"] == (0, 0)
    m = lef.parse(built["text"])
    assert m["macro"] == built["cell"]
    assert m["origin"] == (0, 0) and m["foreign"] == (built["cell"], 0, 0), m
    assert all(abs(a - b) <= TOL for a, b in zip(m["size"], built["facts"]["size"]))


@pytest.mark.parametrize("at", [(0.0, 0.0), (37.005, 12.34)])
def test_placed_pins_match(built, at):
    """Just inside: the unmodified LEF placed like a DEF component: every pin shape equal to
    the GDS's at 1 nm."""
    g = built["facts"]
    assert len(g["pins"]) >= 5 and all(v["shapes"] for v in g["pins"].values()), g["pins"]
    err = placed_mismatch(g, built["text"], at)
    assert not err, "\n".join(err)


@pytest.mark.parametrize("what", ["ORIGIN x", "ORIGIN y", "FOREIGN x"])
def test_fault_origin_moved(built, what):
    """Planted: ORIGIN (or the FOREIGN point) moved by one grid step in the LEF text."""
    gs = built["tech"].grid
    key, ax = what.split()
    if key == "ORIGIN":
        new = f"ORIGIN {gs:g} 0 ;" if ax == "x" else f"ORIGIN 0 {gs:g} ;"
        text = built["text"].replace("ORIGIN 0 0 ;", new)
    else:
        text = built["text"].replace(f"FOREIGN {built['cell']} 0 0 ;",
                                     f"FOREIGN {built['cell']} {gs:g} 0 ;")
    assert text != built["text"]
    err = placed_mismatch(built["facts"], text, (37.005, 12.34))
    assert {e.split()[1] for e in err} == set(built["facts"]["pins"]), err     # every pin is off


def test_fault_gds_moved_refused(built):
    """Planted: the GDS moved by one grid step before the LEF is written: the writer refuses
    it (one line naming the cell and its lower-left corner), writing nothing."""
    t = built["tech"]
    ly = kdb.Layout()
    ly.read(str(built["gds"]))
    ly.cell(built["cell"]).transform(kdb.Trans(t.g, 0))
    gds = built["dir"] / "moved.gds"
    ly.write(str(gds))
    out = built["dir"] / "moved.lef"
    with pytest.raises(lef.LefError) as e:
        lef.gds_to_lef(built["kit"], gds, built["cell"], out)
    msg = str(e.value)
    assert "\n" not in msg and built["cell"] in msg and f"({t.grid:g}, 0)" in msg and \
        "origin" in msg, msg
    assert not out.exists()


def test_parse_reads_writer_output(built):
    """lef.parse gives back what write_lef wrote: pins and their rectangles, in file order."""
    m = lef.parse(built["text"])
    rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", built["text"])
    n = sum(len(v) for v in m["pins"].values()) + len(m["obs"])
    assert n == len(rects) > 0
    assert sorted(m["pins"]) == sorted(built["facts"]["pins"])
