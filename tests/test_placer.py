"""Placer, router and centroid check: pattern unit tests (every member's centroid at the
grid's centre in x and y, odd counts around a Latin core), the check's verdict on given unit
positions (each axis at its tolerance passes, just past fails, in both orders of the members),
centroid check on the demo blocks, planted faults (a unit swapped / moved -> centroid FAIL
naming the group and the axis; an unroutable request -> RouteError naming the net) and the
demo blocks DRC / LVS clean with the kits' own decks (both kits): MOS dummy units at the row
ends (a removed dummy fails the pattern check), ABBA rows, a 4 x 4 MIM array with a dummy
ring; an interdigitated ABAB row and a mirror-symmetric column fail the check.
Run time on 2 cores: ~2 min (sign-off of 7 blocks per kit).
"""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle.layout import centroid as CC
from icicle.layout import placer as PL
from icicle.layout.placer import DUMMY, Block, Match, pattern
from icicle.layout.router import RouteError, Router
from icicle.layout.tech import Tech

KITS = kitmod.available()
BUILD = ROOT / "build" / "test_placer"


# ------------------------------------------------------------------------------ patterns
def _cells(grid, m):
    return [(r, c) for r, row in enumerate(grid) for c, x in enumerate(row) if x == m]


def _point_symmetric(grid):
    R, C = len(grid), len(grid[0])
    return all(grid[r][c] == grid[R - 1 - r][C - 1 - c] for r in range(R) for c in range(C))


def test_cc1d_abba():
    assert pattern(Match("g", {"A": 2, "B": 2}, "cc1d")) == [["A", "B", "B", "A"]]
    assert pattern(Match("g", {"A": 2, "B": 4}, "cc1d")) == [["B", "A", "B", "B", "A", "B"]]


def _centre(grid, m):
    pts = _cells(grid, m)
    return (sum(r for r, _ in pts) / len(pts), sum(c for _, c in pts) / len(pts))


@pytest.mark.parametrize("members,rows", [({"a": 17, "b": 17}, 3), ({"a": 17, "b": 17}, 5),
                                          ({"A": 3, "B": 3}, 3), ({"A": 3, "B": 3, "C": 3}, 3),
                                          ({"A": 5, "B": 3, "C": 2}, 3),
                                          ({"A": 9, "B": 9, "C": 4}, 5)])
def test_odd_members_latin_core(members, rows):
    """Members of odd count share a centred cyclic Latin square: every member's centroid is
    the grid's centre in x and in y exactly, the dummies point symmetric."""
    g = pattern(Match("g", members, "cc2d", rows=rows))
    R, C = len(g), len(g[0])
    for m, n in members.items():
        assert len(_cells(g, m)) == n
        assert _centre(g, m) == ((R - 1) / 2, (C - 1) / 2), (m, g)
    d = set(_cells(g, DUMMY))
    assert d == {(R - 1 - r, C - 1 - c) for r, c in d}


def test_two_odd_members_core():
    """3 + 3 units: the 3 x 3 core, A and B once in each row and column, dummies on the
    diagonal; A B / B A rows (two rows) cannot hold the y centroids together."""
    assert pattern(Match("g", {"A": 3, "B": 3}, "cc2d", rows=3)) == [
        ["~", "A", "B"], ["B", "~", "A"], ["A", "B", "~"]]
    with pytest.raises(ValueError, match="fewer than 3 units"):
        pattern(Match("g", {"A": 1, "B": 1}, "cc2d", rows=3))


@pytest.mark.parametrize("members,rows", [({"A": 4, "B": 4}, 2), ({"A": 2, "B": 4}, 2),
                                          ({"A": 2, "B": 4, "C": 8}, 2),
                                          ({"A": 1, "B": 2, "C": 4}, 1),
                                          ({"A": 8, "B": 8}, 4), ({"S": 5, "I": 20}, 5)])
def test_cc2d_point_symmetric(members, rows):
    g = pattern(Match("g", members, "cc2d", rows=rows))
    assert _point_symmetric(g)
    for m, n in members.items():
        assert len(_cells(g, m)) == n
    # every row holds units of more than one member where possible (spread, not blocks)
    if all(n >= 2 for n in members.values()) and len(g[0]) >= len(members):
        assert all(len({x for x in row if x != DUMMY}) > 1 for row in g)


def test_cc2d_ring_dummies():
    g = pattern(Match("c", {"S": 5, "I": 20}, "cc2d_ring", rows=5, cols=5))
    assert len(g) == 7 and len(g[0]) == 7
    ring = [g[0], g[-1], [r[0] for r in g], [r[-1] for r in g]]
    assert all(x == DUMMY for side in ring for x in side)
    assert _point_symmetric(g)
    assert g[3][3] == "S"


def test_symmetric_pattern():
    """The fallback for groups without a common centroid: mirror symmetric rows."""
    g = pattern(Match("s", {"A": 4, "B": 4}, "symmetric", rows=2, cols=4))
    assert all(row == row[::-1] for row in g)


def test_symmetric_centre_column_takes_pairs():
    """Two odd members (17 + 17 units) in 7 rows of 5: the mirrored cells hold 28 units, so
    two pairs go to the centre column (each cell its own mirror): every member stays mirror
    symmetric, one cell is left empty; with 6 rows of 5 they cannot fit."""
    g = pattern(Match("y", {"a": 17, "b": 17}, "symmetric", rows=7))
    assert len(g) == 7 and len(g[0]) == 5
    assert all(row == row[::-1] for row in g)
    cells = [x for row in g for x in row]
    assert cells.count("a") == 17 and cells.count("b") == 17 and cells.count(DUMMY) == 1
    with pytest.raises(ValueError, match="do not fit"):
        pattern(Match("y", {"a": 17, "b": 17}, "symmetric", rows=6, cols=5))


def test_odd_counts_rejected():
    with pytest.raises(ValueError, match="odd"):
        pattern(Match("g", {"A": 3, "B": 3}, "cc2d", rows=2))


# ------------------------------------------------------------------------------ router faults
@pytest.fixture(params=KITS, scope="module")
def tech(request):
    return Tech(request.param)


def _router(t):
    return Router(t, *PL.mos_layers(t))


def test_router_channel_full(tech):
    r = _router(tech)
    for n in ("NA", "NB", "NC"):
        r.net(n)
    ch = r.channel(0, r.channel_need(["NA"]))          # room for one track, three asked
    for i, n in enumerate(("NA", "NB", "NC")):
        r.pin(n, "metal1", 5000 * (i + 1), -2000, ch)
    ly = kdb.Layout()
    ly.dbu = tech.dbu
    with pytest.raises(RouteError, match=r"net '(NA|NB|NC)'.*channel 0.*full"):
        r.route(ly.create_cell("T"), 0, 20000)


def test_router_branch_clash(tech):
    r = _router(tech)
    r.net("NA")
    r.net("NB")
    ch = r.channel(0, r.channel_need(["NA", "NB"]))
    r.pin("NA", "metal1", 4000, -2000, ch)
    r.pin("NB", "metal1", 4000 + tech.g * 4, -3000, ch)     # same column: cannot pass
    ly = kdb.Layout()
    ly.dbu = tech.dbu
    with pytest.raises(RouteError, match=r"net '(NA|NB)'.*(short|closer)"):
        r.route(ly.create_cell("T"), 0, 8000)


# ------------------------------------------------------------------------------ centroid
@pytest.mark.parametrize("demo", sorted(PL.DEMOS))
def test_centroid_demo_passes(tech, demo):
    b = PL.DEMOS[demo](tech)
    b.flatten()
    rep = CC.check(tech, b.ly, b.name)
    assert rep.passed, rep.summary()
    for g in rep.groups:
        assert g.offset_x <= g.tol and g.offset_y <= g.tol, g.summary()


def _unit(b, group, member, idx):
    arr = next(a for a in b.arrays if a.match.name == group)
    return next(i for i, m, k in arr.insts if m == member and k == idx)


def test_planted_swap_fails(tech):
    """Issue 6 fault: two units of different members swapped -> broken centroid."""
    b = PL.demo_ota(tech)
    a, bb = _unit(b, "dp", "A", 0), _unit(b, "dp", "B", 1)
    ta, tb = a.trans, bb.trans
    a.trans, bb.trans = tb, ta
    b.flatten()
    rep = CC.check(tech, b.ly, b.name)
    assert not rep.passed
    g = rep.group("dp")
    assert not g.passed and g.offset > g.limit
    assert rep.group("mir").passed
    assert re.search(r"group dp .*FAIL offset x [0-9.]+ um, y [0-9.]+ um, tolerance",
                     rep.summary())
    assert re.search(r"group dp: centroids of A and B differ in [xy] by", rep.summary())


def test_planted_move_fails(tech):
    """A unit moved by one unit pitch to the right (off its symmetric place)."""
    b = PL.demo_caps(tech)
    u = _unit(b, "cint", "S", 0)
    arr = b.arrays[0]
    px = arr.unit.bbox.width() * 2
    u.trans = kdb.Trans(u.trans.disp.x + px, u.trans.disp.y + 10 * px)
    b.flatten()
    rep = CC.check(tech, b.ly, b.name)
    g = rep.group("cint")
    assert not g.passed and g.offset > g.limit
    assert "cint" in rep.summary() and "FAIL" in rep.summary()


def test_tag_without_geometry_fails(tech):
    b = PL.demo_mirror(tech)
    b.flatten()
    # move the tag to a shape without gates: copy a tagged diffusion far away, untag original
    li = b.ly.layer(*tech.layer(tech.devices["nmos"]["diff"]))
    sh = next(s for s in b.cell.shapes(li).each() if s.prop_id)
    pid = sh.prop_id
    sh.prop_id = 0
    new = b.cell.shapes(li).insert(sh.polygon.moved(0, -10 ** 6))
    new.prop_id = pid
    rep = CC.check(tech, b.ly, b.name)
    assert not rep.passed
    assert any("no gate" in p for p in rep.problems)


# ------------------------------------------------------------------------------ dummies
def test_mos_dummies_drawn(tech):
    """Every row of a MOS array ends in a real dummy transistor unit, present in the
    generated subcircuit with its gate on the off rail."""
    b = PL.demo_cmp(tech)
    for arr in b.arrays:
        assert all(row[0] == DUMMY and row[-1] == DUMMY for row in arr.grid)
        dums = [i for i, m, _ in arr.insts if m == DUMMY]
        assert len(dums) == 2 * len(arr.grid)
        lines = [ln for ln in b.lines if ln.split()[0].upper().lstrip("X")
                 .startswith(f"M{arr.match.name}_DUM".upper())]
        assert len(lines) == len(dums)
        assert all(f" {arr.body} " in ln for ln in lines)
    b.flatten()
    rep = CC.check(tech, b.ly, b.name)
    assert rep.passed, rep.summary()


def test_planted_dummy_removed_fails(tech):
    """A row-end dummy taken out -> the pattern check fails (dummies / row end)."""
    b = PL.demo_cmp(tech)
    arr = b.arrays[0]
    k = next(j for j, (_, m, _) in enumerate(arr.insts) if m == DUMMY)
    inst = arr.insts.pop(k)[0]
    inst.delete()
    b.flatten()
    rep = CC.check(tech, b.ly, b.name)
    g = rep.group("cin")
    assert not g.passed
    assert any("not a dummy" in p or "dummies not symmetric" in p for p in g.problems)
    assert rep.group("cld").passed


@pytest.mark.parametrize("axis", ["x", "y"])
def test_planted_grid_step_fails(tech, axis):
    """1:2 mirror (BABBAB): one A unit moved one grid step in x alone, or in y alone ->
    FAIL naming the group and that axis only; the unmoved block passes."""
    b = PL.demo_mir12(tech)
    b.flatten()
    assert CC.check(tech, b.ly, b.name).passed
    b = PL.demo_mir12(tech)
    u = _unit(b, "m12", "A", 0)
    dx, dy = (tech.du(tech.grid), 0) if axis == "x" else (0, tech.du(tech.grid))
    u.trans = kdb.Trans(u.trans.disp.x + dx, u.trans.disp.y + dy)
    b.flatten()
    g = CC.check(tech, b.ly, b.name).group("m12")
    assert not g.passed
    other = "y" if axis == "x" else "x"
    assert any(f"group m12: centroids of A and B differ in {axis} by" in p for p in g.problems)
    assert not any(f"differ in {other}" in p for p in g.problems), g.summary()
    assert getattr(g, f"offset_{other}") < 1e-9


def test_interdigitated_row_fails(tech):
    """ABABABAB (the demo's ABBABAAB row drawn as ABAB): the x centroids one unit pitch
    apart, y equal: FAIL in x alone."""
    b = PL.demo_cmp(tech)
    arr = next(a for a in b.arrays if a.match.name == "cin")
    pos = sorted((i.trans.disp.x, i) for i, m, _ in arr.insts if m != DUMMY)
    xs = [x for x, _ in pos]
    a_units = [i for i, m, _ in arr.insts if m == "A"]
    b_units = [i for i, m, _ in arr.insts if m == "B"]
    y = pos[0][1].trans.disp.y
    for k, inst in enumerate(a_units):
        inst.trans = kdb.Trans(xs[2 * k], y)
    for k, inst in enumerate(b_units):
        inst.trans = kdb.Trans(xs[2 * k + 1], y)
    b.flatten()
    g = CC.check(tech, b.ly, b.name).group("cin")
    assert not g.passed and g.offset_x > g.tol and g.offset_y < 1e-9, g.summary()
    assert any("differ in x" in p for p in g.problems)


def test_mirror_column_fails(tech):
    """A mirror-symmetric column (the placer's fallback, one unit per member in two rows):
    x equal, y a row pitch apart: FAIL in y alone."""
    b = Block(tech, "pl_col", *PL.mos_layers(tech))
    b.router.net("IA", "bias")
    b.router.net("IB", "bias")
    b.router.net("VSS", "supply")
    u = PL.mos_unit(tech, b.ly, "nmos", 1.0, round(4 * tech.kit.lmin, 4), 4)
    b.mos_array(Match("col", {"A": 1, "B": 1}, "symmetric", rows=2, cols=1), u,
                {"A": {"D": "IA", "G": "IA", "S": "VSS"},
                 "B": {"D": "IB", "G": "IA", "S": "VSS"}}, "VSS")
    b.flatten()
    g = CC.check(tech, b.ly, b.name).group("col")
    assert not g.passed and g.offset_x < 1e-9 and g.offset_y > g.tol, g.summary()
    assert any("group col: centroids of A and B differ in y by" in p for p in g.problems)


def test_cap4_ring(tech):
    b = PL.demo_cap4(tech)
    arr = b.arrays[0]
    assert len(arr.grid) == 4 and len(arr.grid[0]) == 4
    assert sum(row.count(DUMMY) for row in arr.grid) == 12
    b.flatten()
    assert CC.check(tech, b.ly, b.name).passed


def test_planted_cap4_ring_swap_fails(tech):
    """An active unit swapped with a ring dummy -> FAIL (unit on the ring, centroid)."""
    b = PL.demo_cap4(tech)
    a, d = _unit(b, "c22", "A", 0), _unit(b, "c22", DUMMY, 0)
    a.trans, d.trans = d.trans, a.trans
    b.flatten()
    g = CC.check(tech, b.ly, b.name).group("c22")
    assert not g.passed
    assert any("dummy ring" in p for p in g.problems)


def test_pair_spines_mirrored(tech):
    """Differential pairs: spines at mirrored x (the tracks are adjacent, see placer doc)."""
    b = PL.demo_cmp(tech)
    sx = b.router.spine_x
    assert sx["INP"] == -sx["INN"] and sx["OUTN"] == -sx["OUTP"]


# ------------------------------------------------------------------------------ sign-off
@pytest.fixture(scope="module")
def built(tech):
    k = tech.kit
    k.pdk_path                      # a missing kit fails, it is not skipped
    out = BUILD / tech.name
    res = {}
    for key, fn in PL.DEMOS.items():
        b = fn(tech)
        b.flatten()
        gds, sp = b.write(out)
        res[key] = (b.name, gds, sp, b.ports())     # the demo block declares its pin order
    return res


@pytest.mark.parametrize("demo", sorted(PL.DEMOS))
def test_demo_signoff(tech, built, demo):
    from icicle.signoff import drc, lvs
    name, gds, sp, ports = built[demo]
    assert CC.check(tech, gds, name).passed
    d = drc(tech.name, gds, name, BUILD / tech.name / name / "drc")
    assert d.passed, d.summary()
    v = lvs(tech.name, gds, name, sp, BUILD / tech.name / name / "lvs", ports=ports)
    assert v.passed, v.summary()


# ------------------------------------------------------------------------------ the verdict
def _units(pts: dict, grid_step=0.005):
    """Unit tuples for centroid.judge: {member: [(x, y), ...]} (um)."""
    return [(m, i, x, y, (1, 1), "cc2d", "none") for m, ps in pts.items()
            for i, (x, y) in enumerate(ps)]


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_judge_tolerance_each_axis(axis, order):
    """Two members of 2 units: a centroid offset of exactly the tolerance (grid / 4) on one
    axis passes, a hair past fails naming that axis; the other axis stays 0. Either member
    may carry the offset."""
    grid = 0.005
    tol = grid / 4
    for d, ok in ((tol, True), (tol * 1.0001, False)):
        off = [0.0, 0.0]
        off[axis] = 2 * d                  # one unit moved by 2 d moves its member's mean by d
        moved, still = order
        pts = {moved: [(0.0 + off[0], 0.0 + off[1]), (2.0, 2.0)],
               still: [(2.0, 0.0), (0.0, 2.0)]}
        g = CC.judge("g", _units(pts), grid)
        assert g.tol == tol
        assert g.passed is ok, g.summary()
        ax = "xy"[axis]
        assert abs(getattr(g, f"offset_{ax}") - d) < 1e-12
        assert getattr(g, f"offset_{'yx'[axis]}") == 0.0
        if not ok:
            assert any(f"differ in {ax} by" in p for p in g.problems), g.summary()


@pytest.mark.parametrize("order", [0, 1])
def test_judge_reports_the_largest_offset(order):
    """Three members at unequal offsets, listed in either order: the reported offset per axis
    is the largest pairwise one (not the least), and the message names that pair."""
    base = {"A": [(0.0, 0.0), (4.0, 4.0)], "B": [(4.0, 0.0), (0.0, 4.0)],
            "C": [(0.2, 0.0), (4.0, 4.6)]}          # C off by 0.1 in x, 0.3 in y
    items = list(base.items()) if order == 0 else list(reversed(base.items()))
    g = CC.judge("g", _units(dict(items)), 0.005)
    assert abs(g.offset_x - 0.1) < 1e-9 and abs(g.offset_y - 0.3) < 1e-9, g.summary()
    assert g.offset == g.offset_y
    assert any("differ in y" in p and "C" in p for p in g.problems)


def test_check_garbled_or_empty_input_fails(tech, tmp_path):
    """A file that is no GDS, a missing file, an empty layout, a cell without tagged units and
    a unit tag that cannot be parsed: each FAIL with the reason, never a pass."""
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    for path, why in ((bad, "cannot read"), (tmp_path / "none.gds", "cannot read")):
        rep = CC.check(tech, path, "x")
        assert not rep.passed and any(why in p for p in rep.problems), rep.summary()
    ly = kdb.Layout()
    rep = CC.check(tech, ly)
    assert not rep.passed and rep.problems
    ly.create_cell("empty")
    rep = CC.check(tech, ly, "empty")
    assert not rep.passed and "no tagged units found" in rep.problems
    b = PL.demo_mir12(tech)
    b.flatten()
    li = b.ly.layer(*tech.layer(tech.devices["nmos"]["diff"]))
    sh = next(s for s in b.cell.shapes(li).each() if s.prop_id)
    sh.set_property(CC.TAG_KEY, "icicle_unit group=m12 member")
    rep = CC.check(tech, b.ly, b.name)
    assert not rep.passed and any("unparsed tag field" in p for p in rep.problems)
    assert CC.main(["--kit", tech.name, "--gds", str(bad), "--cell", "x"]) == 1
