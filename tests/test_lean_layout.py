"""The lean design's blocks laid out (icicle.layout.blocks.LEAN_BLOCKS: ota1_lean, ota2_lean,
bias_lean, from the lean plan record) on every kit: DRC 0 with the kit's decks, LVS clean
(the kit's flows and the size census), centroid check passing with the matched groups named.

Faults planted here, in test code, on the drawn layout while the schematic stays nominal:
* one device of OTA1's input pair (in_a) drawn at 0.9 W on the grid, and separately one
  grid step longer: LVS fails on every kit, the size census naming exactly that device's
  model and L (not an unrelated mismatch);
* two units of different members of OTA1's input pair swapped in the drawn array: the
  centroid check fails naming group `in`, while the nominal layout passes;
* one unit of OTA1's input pair moved one grid step in x alone, and in y alone: the check
  fails naming group `in` and that axis, the other axis and the other groups pass.

One DRC run per kit over all blocks grouped in one GDS; LVS runs two at a time.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle.analysis.lean import load_plan
from icicle.circuits.subckt import Subckt
from icicle.layout import blocks as B
from icicle.layout.blocks.core import compose, finish
from icicle.layout.blocks.signoff import build_kit, signoff_kit
from icicle.layout.centroid import check as centroid
from icicle.layout.tech import Tech
from icicle.signoff.lvs import SIZES, census, compare_census, lvs

KITS = kitmod.available()
BUILD = ROOT / "build" / "test_lean_layout"
FAULTS = ("w09", "lstep")
_RES: dict = {}


def _faulted(t: Tech, s: Subckt, how: str) -> Subckt:
    """Subckt s with in_a mis-sized: 0.9 W on the grid (copies that would fall below the
    kit's Wmin become one device of 0.9 x their total W), or L one grid step longer."""
    k = t.kit

    def bad(d):
        if how == "lstep":
            return replace(d, l=round(d.l + k.grid, 6))
        w = t.snap(0.9 * d.w)
        return replace(d, w=w) if w >= k.wmin else replace(d, w=t.snap(0.9 * d.w * d.m), m=1)
    return Subckt(s.kit, s.name, s.ports, [bad(d) if d.name == "in_a" else d
                                          for d in s.devices], s.children, s.comment)


def _fault_lvs(kit: str, how: str):
    t = Tech(kit)
    s = B.subckt(t.kit, "ota1_lean")
    b, _ = B.build(t, _faulted(t, s, how), **B.LEAN_BLOCKS["ota1_lean"][1])
    out = BUILD / kit / f"fault_{how}"
    out.mkdir(parents=True, exist_ok=True)
    gds, sp = out / f"{s.name}.gds", out / f"{s.name}.spice"
    b.ly.write(str(gds))
    # the schematic stays nominal; the antenna diodes this build drew are added (no fault)
    sp.write_text(B.flat_spice(s, B.flatten(s) + b.diodes))
    return lvs(kit, gds, s.name, sp, out / "lvs", ports=s.ports)


def _signed(kit: str) -> dict:
    if kit not in _RES:
        kitmod.load(kit).pdk_path               # a missing kit is a failure, not a skip
        out = BUILD / kit
        built = build_kit(kit, out, list(B.LEAN_BLOCKS))
        # the faulted layouts' LVS beside the blocks' own (two at a time in all)
        with ThreadPoolExecutor(max_workers=1) as ex:
            fut = {h: ex.submit(_fault_lvs, kit, h) for h in FAULTS}
            res = signoff_kit(kit, out, built, jobs=1)
            _RES[kit] = (res, {h: f.result() for h, f in fut.items()})
    return _RES[kit]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", list(B.LEAN_BLOCKS))
def test_lean_block_signoff(kit, blk):
    r = _signed(kit)[0][blk]
    assert r["drc"], f"{blk}: {r['drc_errors']} DRC errors {sorted(r['drc_rules'])}\n" \
        + r["drc_report"].summary()
    assert r["lvs"], r["lvs_report"].summary()
    assert any(c.name == SIZES and c.passed for c in r["lvs_report"].checks)
    assert r["centroid"], r["centroid_report"].summary()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("which", ["ota1", "ota2"])
def test_lean_ota_groups_named(kit, which):
    """The input pair and the load sources (src_x too where the plan folds the OTA) are
    tagged, checked and pass, each a common centroid in x and y (offsets within the
    tolerance on both axes). The CMFB plates are single plates, no matched group."""
    rep = _signed(kit)[0][f"{which}_lean"]["centroid_report"]
    want = {"in", "src_y"}
    if load_plan(kit)[which]["topology"] == "folded":
        want.add("src_x")
    assert want == {g.name for g in rep.groups}, rep.summary()
    assert rep.passed, rep.summary()
    for g in rep.groups:
        assert g.offset_x <= g.tol and g.offset_y <= g.tol and len(g.members) == 2, g.summary()
        assert min(m[3] for m in g.members.values()) >= 2, g.summary()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("how", FAULTS)
def test_missized_input_device_fails_lvs(kit, how):
    """in_a drawn mis-sized, the schematic nominal: LVS fails, and the finger census names
    exactly the input device's fingers: at the drawn size one each, fewer at the schematic's
    size by as many."""
    t = Tech(kit)
    s = B.subckt(t.kit, "ota1_lean")
    v = _signed(kit)[1][how]
    assert not v.passed, v.summary()
    sizes = next(c for c in v.checks if c.name == SIZES)
    assert not sizes.passed, v.summary()
    k = t.kit
    ref = census(s.spice(), s.name, k.length_scale, k.grid)
    a = next(d for d in s.devices if d.name == "in_a")
    f = next(d for d in _faulted(t, s, how).devices if d.name == "in_a")
    model = k.data["devices"][a.kind]["model"].lower()

    def key(d):
        return (model, round(d.l / k.grid), round(d.w / d.nf / k.grid))
    lay = dict(ref)
    lay[key(a)] -= a.nf * a.m
    lay[key(f)] = lay.get(key(f), 0) + f.nf * f.m
    expect = [f"sizes differ: {x}" for x in compare_census(lay, ref, k.grid)]
    assert expect and sizes.problems == expect, v.summary()


@pytest.mark.parametrize("kit", KITS)
def test_swapped_input_pair_fails_centroid(kit):
    """Two units of different members of OTA1's input pair swapped in the drawn array: the
    centroid check fails for group `in` alone; the nominal layout passes."""
    nominal = _signed(kit)[0]["ota1_lean"]["centroid_report"]
    assert nominal.passed and nominal.group("in").passed, nominal.summary()
    t = Tech(kit)
    s = B.subckt(t.kit, "ota1_lean")
    b = compose(t, s, **B.LEAN_BLOCKS["ota1_lean"][1])
    arr = next(a for a in b.arrays if a.match.name == "in")
    ua = next(i for i, m, n in arr.insts if m == "in_a" and n == 0)
    ub = next(i for i, m, n in arr.insts if m == "in_b" and n == 0)
    ua.trans, ub.trans = ub.trans, ua.trans
    rep = centroid(t, finish(b).ly, s.name)
    g = rep.group("in")
    assert not rep.passed and not g.passed and g.offset > g.limit, rep.summary()
    assert "group in (" in rep.summary() and "FAIL" in g.summary()
    assert all(x.passed for x in rep.groups if x.name != "in"), rep.summary()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("axis", ["x", "y"])
def test_grid_step_in_one_axis_fails_centroid(kit, axis):
    """One unit of OTA1's input pair moved one grid step in x alone, or in y alone: the check
    fails for group `in`, naming the axis moved and not the other; every other group passes."""
    nominal = _signed(kit)[0]["ota1_lean"]["centroid_report"]
    assert nominal.passed, nominal.summary()
    t = Tech(kit)
    s = B.subckt(t.kit, "ota1_lean")
    b = compose(t, s, **B.LEAN_BLOCKS["ota1_lean"][1])
    arr = next(a for a in b.arrays if a.match.name == "in")
    u = next(i for i, m, n in arr.insts if m == "in_b" and n == 0)
    step = t.du(t.grid)
    u.trans = kdb.Trans(u.trans.disp.x + (step if axis == "x" else 0),
                        u.trans.disp.y + (step if axis == "y" else 0))
    rep = centroid(t, finish(b).ly, s.name)
    g = rep.group("in")
    other = "y" if axis == "x" else "x"
    assert not g.passed, rep.summary()
    assert any(f"group in: centroids of in_a and in_b differ in {axis} by" in p
               for p in g.problems), g.summary()
    assert getattr(g, f"offset_{axis}") > g.tol
    assert getattr(g, f"offset_{other}") <= g.tol, g.summary()
    assert all(x.passed for x in rep.groups if x.name != "in"), rep.summary()


@pytest.mark.parametrize("kit", KITS)
def test_committed_summary_is_the_drawing(kit):
    """docs/layout/<kit>-lean-blocks.txt (make KIT=<kit> lean-blocks writes it) is the summary
    of the blocks drawn and signed off here, byte for byte: sizes, areas, device counts, the
    checks' verdicts and the centroid offsets (a summary written before a layout change
    fails; the lines that differ are named)."""
    from icicle.layout.blocks.__main__ import DOC
    from icicle.layout.blocks.signoff import table
    fresh = table(kit, _signed(kit)[0], timing=False, title="lean design blocks") + "\n"
    path = DOC["lean"].format(kit=kit)
    committed = (ROOT / path).read_text()
    diff = [f"committed: {a!r}\n    drawn: {b!r}" for a, b in
            zip(committed.splitlines(), fresh.splitlines()) if a != b]
    assert committed == fresh, f"{path} is stale (make KIT={kit} lean-blocks):\n" + \
        "\n".join(diff[:6])
