"""LEF abstract (icicle.views.lef) read back with OpenROAD (read_lef of the kit's tech LEF, then
the macro) and compared with the GDS it was written from.

The GDS side is measured here with KLayout directly (not with lef.extract): cell size from the
boundary layer (else the bounding box), pin names from the top cell's own labels on the
conductors' pin/label layers, each pin's extent from the pin shapes under its label.  The
OpenROAD side is what its database holds after read_lef.  Exact comparison at 1 nm (the LEF
writes um with up to 4 decimals, the kit grid is 5 nm).
Planted faults (on a copy of the LEF text): one PIN removed, SIZE widened by one grid step --
the comparison must name them.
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
                e = pins.setdefault(s.text.string, {"layers": set(), "bbox": kdb.Box()})
                e["layers"].add(names[role])
                for q in hit:
                    e["bbox"] += q.bbox().moved(-bnd.left, -bnd.bottom)
    d = ly.dbu
    return {"size": (bnd.width() * d, bnd.height() * d), "metals": metals,
            "pins": {n: {"layers": v["layers"],
                         "bbox": tuple(x * d for x in (v["bbox"].left, v["bbox"].bottom,
                                                       v["bbox"].right, v["bbox"].top))}
                     for n, v in pins.items()}}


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
