"""LVS exact per device and by port order, on the lean OTA1 of both kits (icicle.signoff.lvs).

The block is drawn from the lean plan and signed off as built (the unplanted copy passes every
check); each planted fault is a patch under tests/faults/lvs/ applied to a copy of the block's
generated schematic netlist, the layout left as drawn:

* w_step: one switch device one grid step wider; l_step: the input device one grid step
  longer; pair_step: one unit of the load src_y_a one step wider and one unit of its twin
  src_y_b one step narrower (the totals per model and L equal). Each fails netgen (the
  project's exact setup: a property error naming the device) and the finger census, and no
  other check of the project's own; the kit's netgen setup alone (1 %) passes pair_step.
* port_swap: vbsy and vbcy trade places in the `.subckt` line: every flow passes (pins match
  by name) and the port-order check fails naming both; a parent that instances the block by
  position (its layout: the block's cell with the parent's pins on the block's) passes its own
  LVS with the unplanted block and fails it with the swapped one.

A gate that cannot run fails: no netgen report, a report without its final result, the
project setup's mark missing from netgen's log, a cell without shapes, a schematic without
the cell, a garbled patch.
"""
from __future__ import annotations

import importlib
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle.layout import blocks as B
from icicle.layout.tech import Tech
from icicle.signoff import SignoffError, lvs
from icicle.signoff.config import kit_file, tool

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

L = importlib.import_module("icicle.signoff.lvs")     # the module (the package exports lvs())

KITS = ["sky130", "sg13g2"]
CELL = "ota1_lean"
FAULTS = Path(__file__).parent / "faults" / "lvs"
BUILD = ROOT / "build" / "test_lvs_exact"
# the device(s) each size plant touches, as netgen names them in its property errors
PLANTED = {"w_step": ["sw1an"], "l_step": ["in_a"], "pair_step": ["src_y_a", "src_y_b"]}
_BLK: dict = {}


def _block(kit: str):
    """(gds, schematic text, declared ports) of the kit's lean OTA1, drawn once."""
    if kit not in _BLK:
        kitmod.load(kit).pdk_path               # a missing kit fails, it is not skipped
        b, spice, s = B.block(kit, CELL)
        d = BUILD / kit
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        gds = d / f"{CELL}.gds"
        b.ly.write(str(gds))
        _BLK[kit] = (gds, spice, list(s.ports))
    return _BLK[kit]


def _schematic(kit: str, plant: str | None, tag: str = "") -> Path:
    _, spice, _ = _block(kit)
    text = spice if plant is None else patches.apply(FAULTS / f"{kit}-{CELL}-{plant}.patch", spice)
    d = BUILD / kit / f"{plant or 'none'}{tag}"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{CELL}.spice"
    p.write_text(text)
    return p


def _lvs(kit: str, plant: str | None):
    gds, _, ports = _block(kit)
    sch = _schematic(kit, plant)
    return lvs(kit, gds, CELL, sch, sch.parent / "lvs", ports=ports)


def _check(rep, name):
    return next(c for c in rep.checks if c.name == name)


def test_every_planted_patch_is_marked():
    files = sorted(FAULTS.glob("*.patch"))
    assert {f.name for f in files} == {f"{k}-{CELL}-{p}.patch" for k in KITS
                                       for p in list(PLANTED) + ["port_swap"]}
    for f in files:
        assert f.read_text().splitlines()[0].startswith(patches.MARK), f


@pytest.mark.parametrize("kit", KITS)
def test_unplanted_block_passes_with_the_exact_setup(kit):
    rep = _lvs(kit, None)
    assert rep.passed, rep.summary()
    assert {c.name for c in rep.checks} >= {"netgen", L.SIZES, L.PORTS}
    # the project setup ran, with a tolerance below one grid step of the largest size
    log = (_check(rep, "netgen").report.parent / "netgen.log").read_text()
    assert L.setup_problems(log) == []
    _, spice, _ = _block(kit)
    k = kitmod.load(kit)
    tol = L.exact_tolerance(spice, CELL, k.length_scale, k.grid)
    biggest = max(max(w, ls) for (_, ls, w) in L.census(spice, CELL, k.length_scale, k.grid))
    assert tol < 1 / (2 * biggest)              # one grid step of the largest size > tol
    assert f"tolerance {tol:.6g} on" in log


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("plant", sorted(PLANTED))
def test_size_plant_fails(kit, plant):
    rep = _lvs(kit, plant)
    assert not rep.passed
    ng, sz, po = (_check(rep, n) for n in ("netgen", L.SIZES, L.PORTS))
    assert not ng.passed and not sz.passed and po.passed, rep.summary()
    props = [p for p in ng.problems if p.startswith("property errors")]
    assert props, rep.summary()
    for dev in PLANTED[plant]:
        assert f":{dev}:" in props[0], rep.summary()
    kind = "l circuit1" if plant == "l_step" else "w circuit1"
    assert kind in props[0], rep.summary()
    assert all(p.startswith("sizes differ") for p in sz.problems), rep.summary()


@pytest.mark.parametrize("kit", KITS)
def test_kit_setup_alone_misses_the_pair_step(kit):
    """The kit's own netgen setup (1 % on W) finds no property error in pair_step: the
    project setup is what catches it."""
    rep = _lvs(kit, "pair_step")
    ng = _check(rep, "netgen")
    k = kitmod.load(kit)
    flow = next(f for f in L.config(k)["lvs"] if f["tool"] == "magic-netgen")
    wd = ng.report.parent
    out = wd / "kit_setup.out"
    sch = _schematic(kit, "pair_step")
    subprocess.run([tool("netgen"), "-batch", "lvs", f"{ng.netlist} {CELL}", f"{sch} {CELL}",
                    str(kit_file(k, flow["setup"], "netgen setup")), str(out)],
                   cwd=wd, capture_output=True, text=True, check=False)
    text = out.read_text()
    assert "Final result" in text
    assert "Property errors were found" not in text
    assert L.parse_netgen(text, CELL) == []


@pytest.mark.parametrize("kit", KITS)
def test_port_swap_fails_naming_both_ports(kit):
    rep = _lvs(kit, "port_swap")
    assert not rep.passed
    po = _check(rep, L.PORTS)
    assert [c.name for c in rep.checks if not c.passed] == [L.PORTS], rep.summary()
    assert len(po.problems) == 1 and po.problems[0].startswith(
        "ports vbsy and vbcy swapped"), po.problems


def _parent(kit: str, plant: str | None):
    """LVS of a parent cell holding the block by position: its layout is the block's cell
    with the block's pins (labels and pin shapes) copied up; its schematic instances the
    block with the declared port order, the block defined by its (planted) schematic."""
    gds, _, ports = _block(kit)
    t = Tech(kit)
    pin_layers = set()
    for c in t.conductors:
        for purpose in ("pin", "label"):
            try:
                pin_layers.add(t.layer(c, purpose))
            except KeyError:
                pass
    ly = kdb.Layout()
    ly.read(str(gds))
    child = ly.cell(CELL)
    par = ly.create_cell(f"{CELL}_parent")
    par.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    copied = 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in child.shapes(li).each(kdb.Shapes.STexts):
            par.shapes(li).insert(sh.text)
            copied += 1
        if (info.layer, info.datatype) in pin_layers:
            for sh in child.shapes(li).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons):
                par.shapes(li).insert(sh)
    assert copied >= len(ports)
    sch_child = _schematic(kit, plant, tag="_parent")
    d = sch_child.parent
    pg = d / "parent.gds"
    ly.write(str(pg))
    sch = d / "parent.spice"
    sch.write_text(f".subckt {CELL}_parent {' '.join(ports)}\n"
                   f"Xblock {' '.join(ports)} {CELL}\n.ends {CELL}_parent\n\n"
                   + sch_child.read_text())
    return lvs(kit, pg, f"{CELL}_parent", sch, d / "lvs", ports=ports)


@pytest.mark.parametrize("kit", KITS)
def test_parent_by_position(kit):
    good = _parent(kit, None)
    assert good.passed, good.summary()
    bad = _parent(kit, "port_swap")
    assert not bad.passed
    ng = _check(bad, "netgen")
    assert not ng.passed, bad.summary()
    text = " ".join(ng.problems)
    assert "pin mismatch" in text and "vbsy" in text and "vbcy" in text, bad.summary()


# ------------------------------------------------------------------------------ can't run
def test_port_order_messages():
    dec = ["a", "b", "c", "d"]
    assert L.port_order(dec, dec, "x") == []
    assert L.port_order(["b", "a", "c", "d"], dec, "x")[0].startswith("ports a and b swapped")
    rot = L.port_order(["b", "c", "a", "d"], dec, "x")
    assert len(rot) == 3 and all("port order differs" in p for p in rot)
    assert "lacks declared ports: d" in L.port_order(["a", "b", "c"], dec, "x")[0]
    assert "does not declare: e" in L.port_order(dec + ["e"], dec, "x")[0]
    assert L.port_order(dec, [], "x") == ["no declared port order for x"]
    assert "listed twice" in L.port_order(["a", "a", "c", "d"], dec, "x")[0]


def test_port_check_without_the_cell_fails(tmp_path):
    p = tmp_path / "s.spice"
    p.write_text(".subckt other a b\n.ends\n")
    c = L.port_check(p, CELL, ["a", "b"])
    assert not c.passed and "no .subckt" in c.problems[0]


def test_ports_must_be_given():
    gds, _, _ = _block("sky130")
    sch = _schematic("sky130", None)
    for bad in (None, [], "inp inn"):
        with pytest.raises(SignoffError, match="declared port order"):
            lvs("sky130", gds, CELL, sch, BUILD / "sky130" / "noports", ports=bad)


def test_setup_mark_missing_or_broken_fails():
    assert L.setup_problems("") and "did not run" in L.setup_problems("")[0]
    ok = f"{L.EXACT_MARK}: tolerance 1e-05 on 10 cells\n"
    assert L.setup_problems(ok) == []
    assert L.setup_problems(f"{L.EXACT_MARK}: tolerance 1e-05 on 0 cells\n")
    assert L.setup_problems(ok + f"{L.EXACT_MARK} error: nfet: no such property\n")


def test_netgen_report_garbled_or_missing_fails(monkeypatch):
    assert L.parse_netgen("", CELL) == ["netgen report has no 'Final result' (comparison "
                                        "did not run)"]
    assert L.parse_netgen("Final result: something else\n", CELL)
    # a netgen that writes no report: the step raises, it does not pass
    gds, _, ports = _block("sky130")
    sch = _schematic("sky130", None)
    monkeypatch.setattr(L, "tool", lambda name: shutil.which("true"))
    with pytest.raises(SignoffError, match="no report"):
        lvs("sky130", gds, CELL, sch, BUILD / "sky130" / "noreport", ports=ports)


@pytest.mark.parametrize("kit", KITS)
def test_empty_cell_fails(kit):
    """A GDS whose cell has no shapes: LVS fails (or cannot run), it never passes."""
    _, _, ports = _block(kit)
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell(CELL)
    d = BUILD / kit / "empty"
    d.mkdir(parents=True, exist_ok=True)
    g = d / "empty.gds"
    ly.write(str(g))
    try:
        rep = lvs(kit, g, CELL, _schematic(kit, None), d / "lvs", ports=ports)
    except SignoffError:
        return
    assert not rep.passed, rep.summary()


def test_garbled_patch_fails():
    _, spice, _ = _block("sky130")
    good = (FAULTS / f"sky130-{CELL}-w_step.patch").read_text()
    with pytest.raises(patches.PatchError, match="DELIBERATE"):
        patches.apply(good.split("\n", 1)[1], spice)
    with pytest.raises(patches.PatchError, match="does not apply"):
        patches.apply(good, spice.replace("W=1.115 L=0.15", "W=1.11 L=0.15"))
    with pytest.raises(patches.PatchError):
        patches.apply(good.replace("@@ -", "@@ x"), spice)
