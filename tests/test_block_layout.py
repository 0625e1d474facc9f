"""Block layouts (issue 7, stable blocks): per kit and block DRC 0 with the kit's full decks,
LVS clean against the block's own generated subcircuit (flat form; the blocks drawn as more
fingers than their schematic says fail the finger census and stand on the unmet list by cell,
entry lvs-fingers-first-<kit>), centroid check in x and y for the matched groups: the groups of this (first) design that have no common centroid
(single-unit members, the integrator arrays' p and n rows) fail it and stand on the unmet
list by block and group (entry centroid-first-<kit>); any other failure fails here; ports
labelled once, on metal3 at the block's left / right edge.

All blocks of a kit are grouped in one GDS for a single DRC run (as test_signoff does for the
primitive matrix); LVS runs per block, two at a time. The OTAs and the bias block come from
the modulator's own subcircuits, the cap arrays from its cap devices (one budget run per
kit, ~25 s). Run time on 2 cores: ~2.5 min
for both kits.
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle import unmet
from icicle.layout import blocks as B
from icicle.layout.blocks.signoff import build_kit, signoff_kit
from icicle.layout.tech import Tech

KITS = kitmod.available()
BUILD = ROOT / "build" / "test_block_layout"
_RES: dict = {}


def _signed(kit):
    if kit not in _RES:
        kitmod.load(kit).pdk_path           # a missing kit is a failure, not a skip
        out = BUILD / kit
        built = build_kit(kit, out, list(B.BLOCKS))
        _RES[kit] = signoff_kit(kit, out, built, jobs=2)
    return _RES[kit]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", list(B.BLOCKS))
def test_block_signoff(kit, blk):
    r = _signed(kit)[blk]
    d = r["drc_report"]
    assert r["drc"], f"{blk}: {r['drc_errors']} DRC errors {sorted(r['drc_rules'])}\n" \
        + d.summary()
    # a block drawn as more fingers than its schematic says stands on the unmet list
    # (lvs-fingers-first-<kit>, by cell): its finger census alone may fail, nothing else
    listed = unmet.lvs_sizes_listed(kit)
    v = r["lvs_report"]
    assert r["lvs"] or unmet.lvs_known(v, listed), v.summary()
    assert r["lvs"] == (r["cell"] not in listed), v.summary()
    rep = r["centroid_report"]
    failing = sorted(g.name for g in rep.groups if not g.passed)
    # a group without a common centroid in x and y stands on the unmet list (its entry names
    # block and group), nothing else fails; a block without matched groups has none to check
    assert failing == sorted(_listed(kit).get(blk, [])), rep.summary()
    assert r["centroid"] or (failing and not rep.problems), rep.summary()
    for g in rep.groups:
        if not g.passed:
            assert all("differ in y" in p for p in g.problems), g.summary()


def _listed(kit) -> dict:
    """{block: [group]} of the unmet list's entry for the first design's centroids."""
    from icicle import unmet
    e = [x for x in unmet.load() if x["id"] == f"centroid-first-{kit}"]
    assert len(e) == 1, "the unmet list has no entry centroid-first-" + kit
    return e[0]["groups"]


@pytest.mark.parametrize("kit", KITS)
def test_matched_groups_checked(kit):
    """The comparator's input pair and latch pairs are tagged and pass the centroid check."""
    r = _signed(kit)["comparator"]
    names = {g.name for g in r["centroid_report"].groups}
    assert {"pair", "latn", "latp"} <= names
    assert all(g.passed for g in r["centroid_report"].groups)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", ["ota1", "ota2"])
def test_ota_matched_groups(kit, blk):
    """The OTA's input pair, loads, CS and sink pairs and its CMFB and Miller caps are tagged
    and checked; those that fail are the unmet list's (test_block_signoff)."""
    r = _signed(kit)[blk]
    names = {g.name for g in r["centroid_report"].groups}
    assert {"in", "load", "cs", "sink", "ota_cc", "ota_co_c", "ota_c1_c"} <= names, names
    bad = {g.name for g in r["centroid_report"].groups if not g.passed}
    assert bad == set(_listed(kit).get(blk, [])), r["centroid_report"].summary()


@pytest.mark.parametrize("kit", KITS)
def test_one_source(kit):
    """The spice returned with the layout is the flat form of the block's Subckt: same
    devices (W, L, nf, m), same ports."""
    t = Tech(kit)
    s = B.subckt(t.kit, "bsw")
    cell, spice = B.layout(t, s)
    devs = B.flatten(s)
    lines = [ln for ln in spice.splitlines() if ln[:1].upper() in "XMC" and ln.strip()]
    assert len(lines) == len(devs) == len([d for d in s.devices])
    assert f".subckt {s.name} {' '.join(s.ports)}" in spice
    for d in devs:
        assert s.line(d) in spice


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", ["comparator", "dac"])
def test_ports_on_edge(kit, blk):
    """Every port labelled exactly once, on a routing metal, near the left / right edge."""
    r = _signed(kit)[blk]
    ly = kdb.Layout()
    ly.read(str(r["gds"]))
    c = ly.cell(r["cell"])
    bb = c.dbbox()
    labels = {}
    for li in ly.layer_indexes():
        for sh in c.shapes(li).each(kdb.Shapes.STexts):
            labels.setdefault(sh.text_string, []).append(sh.text_dpos if hasattr(sh, "text_dpos")
                                                         else sh.dtext.position())
    s = B.subckt(kit, blk)
    assert set(labels) == set(s.ports)
    for p, pos in labels.items():
        assert len(pos) == 1, p
        x = pos[0].x
        assert min(x - bb.left, bb.right - x) < 0.3 * bb.width(), (p, x, bb)


@pytest.mark.parametrize("kit", KITS)
def test_planted_missize_fails_lvs(kit):
    """Not vacuous: the switch drawn 20 % wider than its netlist says fails LVS (a property
    or device mismatch naming the main device's width)."""
    from icicle.circuits.switches import bootstrap
    from icicle.signoff import lvs
    kitmod.load(kit).pdk_path
    t = Tech(kit)
    nominal = B.subckt(t.kit, "bsw")
    cell, _ = B.layout(t, bootstrap(t.kit, "bsw", w=1.2))
    out = BUILD / kit / "fault_missize"
    out.mkdir(parents=True, exist_ok=True)
    gds, sp = out / "bsw.gds", out / "bsw.spice"
    cell.layout().write(str(gds))
    sp.write_text(B.flat_spice(nominal, B.flatten(nominal)))
    v = lvs(kit, gds, "bsw", sp, out / "lvs", ports=nominal.ports)
    assert not v.passed
    txt = " ".join(v.problems)
    assert "property" in txt or "W=1.2" in txt or "mismatch" in txt, v.summary()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", ["int1_caps", "int2_caps"])
def test_cap_arrays_centroid(kit, blk):
    """The integrator cap arrays: every member of both sides tagged, in a ring of dummy
    plates; the p and n rows apart, so the group has x centroids alike and fails in y alone
    (the unmet list's centroid-first entry)."""
    r = _signed(kit)[blk]
    rep = r["centroid_report"]
    want = {c for row in B.caparray.grid(blk) for c in row if c != "~"}
    assert len(rep.groups) == 1 and set(rep.groups[0].members) == want, rep.summary()
    g = rep.groups[0]
    assert g.offset_x <= g.tol and g.offset_y > g.tol, rep.summary()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("swap,why", [(((1, 3), (1, 2)), "differ in x"),    # Cs1p <-> Ci1p
                                      (((0, 2), (1, 2)), "on the dummy ring")])
def test_planted_swap_fails_centroid(kit, swap, why):
    """Not vacuous: integrator 1's array built from a copy of its options with two cells of
    the grid swapped (edited here) fails the centroid check, read back from the drawn layout."""
    import copy
    from icicle.layout.blocks import caparray
    from icicle.layout.centroid import check
    kitmod.load(kit).pdk_path
    t = Tech(kit)
    s = B.subckt(t.kit, "int1_caps")
    opts = copy.deepcopy(caparray.options("int1_caps"))
    g = opts["cap_grids"][caparray.GROUP["int1_caps"]][1]
    (r0, c0), (r1, c1) = swap
    g[r0][c0], g[r1][c1] = g[r1][c1], g[r0][c0]
    assert opts != caparray.options("int1_caps")
    b, _ = B.build(t, s, **opts)
    rep = check(t, b.ly, s.name)
    assert not rep.passed, rep.summary()
    assert why in rep.summary(), rep.summary()
