"""Fast checks of the layout primitives (no sign-off here: DRC/LVS live in the signoff tests)."""
import re

import klayout.db as kdb
import pytest

from icicle import kit as kitmod
from icicle.layout import primitives as P
from icicle.layout.tech import Tech

KITS = kitmod.available()


@pytest.fixture(params=KITS, scope="module")
def tech(request):
    return Tech(request.param)


def _all_on_grid(cell: kdb.Cell, g: int):
    ly = cell.layout()
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text():
                p = sh.text.trans.disp
                pts = [p]
            else:
                pts = list(sh.polygon.each_point_hull())
            for p in pts:
                assert p.x % g == 0 and p.y % g == 0, (cell.name, ly.get_info(li), p)


def _region(tech, cell, role, purpose="drawing"):
    ly = cell.layout()
    l, d = tech.layer(role, purpose)
    return kdb.Region(cell.begin_shapes_rec(ly.layer(l, d)))


def _texts(tech, cell, role):
    ly = cell.layout()
    lab = "label" if tech.has(role, "label") else "pin"
    l, d = tech.layer(role, lab)
    return {s.text.string for s in cell.shapes(ly.layer(l, d)).each() if s.is_text()}


def test_tech_lookup(tech):
    assert tech.grid > 0
    assert tech.rule("contact", "space") > 0
    assert tech.rule("poly", "ext_over_diff") > 0
    assert tech.layer("metal1", "pin") != tech.layer("metal1")
    assert tech.snap(0.1234) == pytest.approx(round(0.1234 / tech.grid) * tech.grid)
    with pytest.raises(KeyError, match="nosuchrole"):
        tech.rule("nosuchrole", "space")
    with pytest.raises(KeyError, match="metal1"):
        tech.rule("metal1", "nosuchwhat")
    # every role the stack names has a layer and its rules
    for cut, cond in tech.stack:
        tech.layer(cut), tech.layer(cond)
        assert tech.rule(cut, "size") > 0 and tech.rule(cond, "width") > 0


MOS = [("nmos", 0.5, 1, 1, "ring"), ("pmos", 1.0, 2, 3, "strip"), ("nmos", 2.0, 4, 8, "ring"),
       ("pmos", 0.5, 1, 2, "ring")]


@pytest.mark.parametrize("kind,w,lm,nf,body", MOS)
def test_mosfet(tech, kind, w, lm, nf, body):
    ly = kdb.Layout()
    l = round(lm * tech.kit.lmin, 4)
    p = P.mosfet(tech, ly, kind, w, l, nf, body=body, dummies=(nf == 2))
    _all_on_grid(p.cell, tech.g)
    # pins: shapes on pin purpose and label texts
    for name in "DGSB":
        assert name in p.info["pins"], name
        role = p.info["pins"][name]["layer"]
        assert name in _texts(tech, p.cell, role)
        if tech.has(role, "pin"):
            assert not _region(tech, p.cell, role, "pin").is_empty()
    # drawn gates: nf regions poly AND diff, each L x w
    gates = (_region(tech, p.cell, "poly") & _region(tech, p.cell, tech.devices[kind]["diff"]))
    gates = gates.merged().each()
    boxes = [g.bbox() for g in gates]
    assert len(boxes) == nf
    for b in boxes:
        assert b.width() * ly.dbu == pytest.approx(l)
        assert b.height() * ly.dbu == pytest.approx(w)
    # SPICE carries the same W (total), L, nf; built by the kit's own instance line
    assert p.info["W"] == pytest.approx(w * nf) and p.info["nf"] == nf
    inst = tech.kit.mos("M1", kind, "D", "G", "S", "B", w=w * nf, l=l, nf=nf)
    assert inst in p.spice
    model = tech.kit.data["devices"][kind]["model"]
    line = [x for x in p.spice.splitlines() if model in x][0]
    nums = dict((k.lower(), v) for k, v in re.findall(r"(\w+)=([\d.]+)", line))
    assert float(nums["w"]) == pytest.approx(w * nf)
    assert float(nums["l"]) == pytest.approx(l)
    assert int(nums.get("nf", nums.get("ng"))) == nf
    # well only for the device that needs one
    well = tech.devices[kind]["well"]
    if well:
        assert not _region(tech, p.cell, well).is_empty()


def test_mosfet_bottom_gate(tech):
    ly = kdb.Layout()
    p = P.mosfet(tech, ly, "nmos", 1.0, tech.kit.lmin, 2, gate="bottom", sd_metal="metal3")
    _all_on_grid(p.cell, tech.g)
    assert p.info["pins"]["G"]["box"][1] < 0 < p.info["pins"]["S"]["box"][1]
    assert p.info["pins"]["D"]["layer"] == "metal3"


@pytest.mark.parametrize("rows,cols,scale", [(1, 1, 1), (1, 1, 2), (2, 2, 1)])
def test_mim(tech, rows, cols, scale):
    ly = kdb.Layout()
    s = tech.kit.plate_sides()[0] * scale
    p = P.mim_array(tech, ly, s, s, rows, cols)
    _all_on_grid(p.cell, tech.g)
    n = rows * cols
    assert p.info["C"] == pytest.approx(n * tech.kit.cap_value(s, s))
    top = _region(tech, p.cell, tech.mim["top"]).merged()
    assert top.count() == n
    assert top.area() * ly.dbu ** 2 == pytest.approx(n * s * s)
    assert "B" in p.info["pins"] and len(p.info["pins"]) == n + 1
    assert p.spice.count(tech.kit.data["capacitor"]["model"]) == n
    for name, pin in p.info["pins"].items():
        assert name in _texts(tech, p.cell, pin["layer"])


def test_via_tap_ring(tech):
    ly = kdb.Layout()
    top = tech.metals[-1]
    v = P.via_stack(tech, ly, "metal1", top, 1.0, 1.0, pin="X")
    _all_on_grid(v.cell, tech.g)
    for cut, cond in tech.stack[tech.level("metal1") + 1: tech.level(top) + 1]:
        assert not _region(tech, v.cell, cut).is_empty(), cut
    vp = P.via_stack(tech, ly, "poly", "metal2")
    _all_on_grid(vp.cell, tech.g)
    assert not _region(tech, vp.cell, "contact").is_empty()
    if "li" in tech.conductors:           # kits with local interconnect: li under metal1
        assert not _region(tech, vp.cell, "li").is_empty()
    for k in ("p", "n"):
        t = P.tap(tech, ly, k, 2.0)
        _all_on_grid(t.cell, tech.g)
        assert "B" in t.info["pins"]
    r = P.guard_ring(tech, ly, "p", 3.0, 2.0)
    _all_on_grid(r.cell, tech.g)
    assert _region(tech, r.cell, "tap").merged().count() == 1
