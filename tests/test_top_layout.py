"""The modulator laid out whole (issue 7): top cell 'modulator' of the signed-off blocks,
placed and routed by the project's own router; kit DRC 0 (full decks, density/fill excepted)
and LVS clean (flat, sizes compared) against the generator's modulator netlist; every top
port pinned once on metal3 at the boundary; every child instance of the netlist placed; the
cell's boundary lower-left corner at (0, 0), so its LEF abstract (ORIGIN 0 0, FOREIGN 0 0)
puts every pin exactly on the GDS pin shapes; the committed area row is the drawing's
boundary and area exactly (a stale row, one grid step off, fails).

Run time per kit (2 cores): sky130 ~1.5 min (build 65 s, DRC 17 s, LVS 11 s), sg13g2 ~3 min
(build 100 s, DRC 56 s, LVS 24 s); both kits run in CI.
"""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle import unmet
from icicle.layout.blocks import top as T
from icicle.sim import measured

BUILD = ROOT / "build" / "test_top_layout"
_RES: dict = {}


def _signed(kit):
    if kit not in _RES:
        kitmod.load(kit).pdk_path           # a missing kit is a failure, not a skip
        _RES[kit] = T.signoff_top(kit, BUILD / kit)
    return _RES[kit]


KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_top_signoff(kit):
    r = _signed(kit)
    assert r["drc"].passed, r["drc"].summary()
    # the first design's devices drawn as more fingers than its schematic says stand on the
    # unmet list (lvs-fingers-first-<kit>): the finger census alone may fail, nothing else
    listed = unmet.lvs_sizes_listed(kit)
    assert r["lvs"].passed or unmet.lvs_known(r["lvs"], listed), r["lvs"].summary()
    assert r["lvs"].passed == (T.TOP not in listed), r["lvs"].summary()


@pytest.mark.parametrize("kit", KITS)
def test_top_pins_and_instances(kit):
    r = _signed(kit)
    ly = kdb.Layout()
    ly.read(str(r["gds"]))
    c = ly.cell(T.TOP)
    bb = c.bbox()
    labels = {}
    for li in ly.layer_indexes():
        for s in c.shapes(li).each(kdb.Shapes.STexts):
            labels.setdefault(s.text.string, []).append(s.text)
    top = T.modulator_top(kitmod.load(kit))
    # the probed internal nets carry a label (names kept by extraction), never a pin
    probes = {n: labels.pop(n) for n in T.PROBE_NETS}
    assert all(len(v) == 1 for v in probes.values()), probes
    assert sorted(labels) == sorted(top.ports)
    tol = 2000                                  # dbu: pin pad half-width, strap half-width
    for name, ts in labels.items():
        assert len(ts) == 1, name
        x, y = ts[0].x, ts[0].y
        assert min(x - bb.left, bb.right - x, y - bb.bottom, bb.top - y) <= tol, name
    subs = [d for d in top.devices if d.kind == "sub"]
    # every child instance plus the three capacitor blocks (int1, int2, reservoirs)
    assert sum(1 for _ in c.each_inst()) == len(subs) + 3


@pytest.mark.parametrize("kit", KITS)
def test_top_lef_reads_back(kit):
    """The top cell's LEF abstract (make lef) read back with OpenROAD: size and every pin
    (layer, geometry) equal the GDS's; the supplies are POWER/GROUND; a pin removed from the
    LEF text is named by the comparison (planted fault)."""
    import re
    from icicle.layout.tech import Tech
    from icicle.views import lef
    from test_lef import compare, gds_facts
    r = _signed(kit)
    d = BUILD / kit / "lef"
    d.mkdir(parents=True, exist_ok=True)
    t = Tech(kit)
    out = d / "modulator.lef"
    text, _ = lef.gds_to_lef(kit, r["gds"], T.TOP, out)
    g = gds_facts(t, r["gds"], T.TOP)
    assert sorted(g["pins"]) == sorted(T.modulator_top(kitmod.load(kit)).ports)
    rb = lef.read_back(t, out, d / "rb")
    err = compare(g, rb, T.TOP)
    assert not err, "\n".join(err)
    m = rb["masters"][T.TOP]
    assert m["pins"]["vdd"]["use"] == "POWER" and m["pins"]["vss"]["use"] == "GROUND"
    bad = re.sub(r"  PIN iref\n.*?  END iref\n", "", text, flags=re.S)
    assert bad != text
    (d / "fault.lef").write_text(bad)
    err = compare(g, lef.read_back(t, d / "fault.lef", d / "rb_fault"), T.TOP)
    assert any("pin iref missing" in e for e in err), err


@pytest.mark.parametrize("kit", KITS)
def test_top_at_origin_lef_pins_placed(kit):
    """The signed-off top GDS: boundary lower-left corner exactly (0, 0) (on the kit grid);
    the LEF written from it (lef.gds_to_lef) says ORIGIN 0 0 / FOREIGN modulator 0 0, and
    placed as a DEF component (at the origin and at an offset) every pin shape of the LEF
    equals the GDS pin shapes in absolute coordinates (1 nm); the same LEF with ORIGIN one
    grid step off fails that comparison (planted)."""
    from icicle.layout.tech import Tech
    from icicle.views import lef
    from test_lef import gds_facts, placed_mismatch
    r = _signed(kit)
    t = Tech(kit)
    ly = kdb.Layout()
    ly.read(str(r["gds"]))
    c = ly.cell(T.TOP)
    bnd = lef.boundary(t, ly, c)
    assert (bnd.left, bnd.bottom) == (0, 0), bnd
    assert bnd == c.bbox(), (bnd, c.bbox())          # nothing outside the boundary
    g = gds_facts(t, r["gds"], T.TOP)
    assert g["lower_left"] == (0, 0)
    assert sorted(g["pins"]) == sorted(T.modulator_top(kitmod.load(kit)).ports)
    d = BUILD / kit / "lef"
    d.mkdir(parents=True, exist_ok=True)
    text, ab = lef.gds_to_lef(kit, r["gds"], T.TOP, d / "modulator_placed.lef")
    m = lef.parse(text)
    assert m["origin"] == (0, 0) and m["foreign"] == (T.TOP, 0, 0), m
    assert abs(m["size"][0] - g["size"][0]) < 1e-6 and abs(m["size"][1] - g["size"][1]) < 1e-6
    for at in ((0.0, 0.0), (37.005, 12.34)):
        err = placed_mismatch(g, text, at)
        assert not err, "\n".join(err)
    bad = text.replace("ORIGIN 0 0 ;", f"ORIGIN {t.grid:g} 0 ;")
    assert bad != text
    err = placed_mismatch(g, bad, (37.005, 12.34))
    assert {e.split()[1] for e in err} == set(g["pins"]), err     # every pin is off


# ------------------------------------------------------------------------------ the record
_BOUNDARY = re.compile(r"\bboundary (\d+(?:\.\d+)?) x (\d+(?:\.\d+)?) um\b")


def record_problems(kit: str, r: dict, records: list) -> list[str]:
    """The committed area row of the top cell (its bench layout_top) against a fresh drawing
    `r` (signoff_top's size and area): the boundary its note states and the area, exactly on
    the kit's grid. A row missing, doubled or whose note states no boundary is a problem."""
    recs = [x for x in records if x.get("bench") == "layout_top" and x.get("id") == "area"]
    if len(recs) != 1:
        return [f"{kit}: {len(recs)} committed area rows of the top cell (one expected)"]
    rec = recs[0]
    m = _BOUNDARY.search(str(rec.get("note", "")))
    if not m:
        return [f"{kit}: the committed area row's note states no boundary: {rec.get('note')!r}"]
    g = kitmod.load(kit).grid
    out = []
    (w, h), (fw, fh) = (float(m.group(1)), float(m.group(2))), r["size"]
    if abs(w - fw) > g / 2 or abs(h - fh) > g / 2:
        out.append(f"{kit}: committed boundary {w} x {h} um, drawn {fw} x {fh} um "
                   f"(make KIT={kit} top records it)")
    if rec.get("value") != r["area_mm2"]:
        out.append(f"{kit}: committed area {rec.get('value')} mm2, drawn {r['area_mm2']} mm2 "
                   f"(make KIT={kit} top records it)")
    return out


@pytest.mark.parametrize("kit", KITS)
def test_committed_area_record_is_the_drawing(kit):
    """The committed area row (records/<kit>/figures/layout_top.json) is the top cell drawn
    here: its boundary and area exactly (a record written before a layout change fails)."""
    r = _signed(kit)
    assert record_problems(kit, r, measured.read(kit, measured.COMMITTED)) == []


@pytest.mark.parametrize("kit", KITS)
def test_stale_area_record_fails(kit):
    """Planted copies of the committed row: the boundary one grid step wider or taller (the
    area as that boundary gives it) fails; the row removed, doubled or its note garbled fails;
    the row as committed passes."""
    r = _signed(kit)
    rec = next(x for x in measured.read(kit, measured.COMMITTED)
               if x.get("bench") == "layout_top")
    g = kitmod.load(kit).grid
    w, h = r["size"]
    assert record_problems(kit, r, [rec]) == []
    for dw, dh in ((g, 0.0), (0.0, g), (-g, 0.0), (0.0, -g)):
        ww, hh = round(w + dw, 6), round(h + dh, 6)
        stale = dict(rec, note=_BOUNDARY.sub(f"boundary {ww} x {hh} um", rec["note"]),
                     value=round(ww * hh * 1e-6, 4))
        p = record_problems(kit, r, [stale])
        assert p and "boundary" in p[0], (dw, dh, p)
    assert record_problems(kit, r, [dict(rec, value=round(rec["value"] + 1e-4, 4))])
    assert record_problems(kit, r, [])
    assert record_problems(kit, r, [rec, rec])
    assert "states no boundary" in record_problems(kit, r, [dict(rec, note="DRC 0")])[0]
