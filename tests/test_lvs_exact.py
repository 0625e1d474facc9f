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
* cap_step: one CMFB sense plate (ccsa) one grid step wider; cap_pair_step: ccsa one step
  wider and ccsb one step narrower (the total per model equal). Each fails netgen's property
  comparison naming the plate(s), in the property the kit's setup compares for the MIM cell
  (read from the kit's setup file: SG13G2's compares cap_cmim by an area and a perimeter
  derived from w and l, which it deletes, so the project setup tightens area there; SKY130's
  keeps W and L), the finger census, and every other flow of the kit (IHP's run_lvs: an
  unmatched net); not the port order. The kit's netgen setup alone (1 %) passes all of them.
  The plates are on their own nets here; where netgen merges parallel plates (area added),
  a +-1 step pair on them is left to the census (a case of two plates in parallel).
* w_offgrid: Xtail's W times 1.01, off the grid: `python3 -m icicle.signoff lvs` and the
  library's lvs() refuse it in one line naming the device and the grid before any tool runs
  (nothing written), and so does the block layout entry given those sizes.

The project setup counts only the cells whose size properties it tightened, and names each
cell where the kit's setup deleted w and l and what it tightened instead; a sized device's cell
with nothing left to tighten is an error, not a count.

A gate that cannot run fails: no netgen report, a report without its final result, the
project setup's mark missing from netgen's log, a cell without shapes, a schematic without
the cell, a garbled patch.
"""
from __future__ import annotations

import importlib
import os
import re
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
CAP_PLANTED = {"cap_step": ["ccsa"], "cap_pair_step": ["ccsa", "ccsb"]}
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
                                       for p in list(PLANTED) + list(CAP_PLANTED)
                                       + ["port_swap", "w_offgrid"]}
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
@pytest.mark.parametrize("plant", ["pair_step", "cap_step", "cap_pair_step"])
def test_kit_setup_alone_misses_the_pair_step(kit, plant):
    """The kit's own netgen setup (1 % on W, on SG13G2's plates 1 % on area and perimeter)
    finds no property error in pair_step, cap_step or cap_pair_step: the project setup is
    what catches them."""
    rep = _lvs(kit, plant)
    ng = _check(rep, "netgen")
    k = kitmod.load(kit)
    flow = _netgen_flow(k)
    wd = ng.report.parent
    out = wd / "kit_setup.out"
    sch = _schematic(kit, plant)
    subprocess.run([tool("netgen"), "-batch", "lvs", f"{ng.netlist} {CELL}", f"{sch} {CELL}",
                    str(kit_file(k, flow["setup"], "netgen setup")), str(out)],
                   cwd=wd, capture_output=True, text=True, check=False)
    text = out.read_text()
    assert "Final result" in text
    assert "Property errors were found" not in text
    assert L.parse_netgen(text, CELL) == []


def _netgen_flow(k) -> dict:
    return next(f for f in L.config(k)["lvs"] if f["tool"] == "magic-netgen")


def _kit_setup(k) -> Path:
    return kit_file(k, _netgen_flow(k)["setup"], "netgen setup")


def _deletes_wl(k, model: str) -> bool:
    """Whether the kit's netgen setup file deletes w and l of `model` (the first `delete` line
    after the model is listed): the kit's own file says what netgen compares."""
    text = _kit_setup(k).read_text()
    i = text.index(f"lappend devices {model}\n")
    line = next(ln for ln in text[i:].splitlines() if " delete " in ln)
    return {"w", "l"} <= set(line.split("delete", 1)[1].split())


def _cap_model(k) -> str:
    return k.data["capacitor"]["model"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("plant", sorted(CAP_PLANTED))
def test_cap_plant_fails(kit, plant):
    """Which check caught each plate plant: netgen's property comparison (the property the
    kit's setup compares for the MIM cell, tightened by the project setup), the finger
    census, and every other flow of the kit; never the port order."""
    rep = _lvs(kit, plant)
    k = kitmod.load(kit)
    caught = {c.name for c in rep.checks if not c.passed}
    flows = {f["name"] for f in L.config(k)["lvs"]}
    assert caught == flows | {L.SIZES}, rep.summary()
    ng = _check(rep, "netgen")
    props = [p for p in ng.problems if p.startswith("property errors")]
    assert props, rep.summary()
    prop = "area" if _deletes_wl(k, _cap_model(k)) else "w"
    for dev in CAP_PLANTED[plant]:
        assert f"{_cap_model(k)}:{dev}: {prop} circuit1" in props[0], rep.summary()
    sz = _check(rep, L.SIZES)
    assert all(p.startswith("sizes differ") and _cap_model(k) in p for p in sz.problems), \
        rep.summary()
    log = (ng.report.parent / "netgen.log").read_text()
    assert L.setup_problems(log) == [], log[-2000:]


def _netgen(k, lay: str, sch: str, setup: Path, d: Path) -> tuple[str, str]:
    """netgen of two netlist texts (cell top) with a setup file: (report, log)."""
    d.mkdir(parents=True, exist_ok=True)
    (d / "lay.spice").write_text(lay)
    (d / "sch.spice").write_text(sch)
    p = subprocess.run([tool("netgen"), "-batch", "lvs", "lay.spice top", "sch.spice top",
                        str(setup), "out.txt"], cwd=d, capture_output=True, text=True)
    assert (d / "out.txt").is_file(), p.stdout[-2000:] + p.stderr[-2000:]
    return (d / "out.txt").read_text(), p.stdout + p.stderr


def _plates(k, sides) -> str:
    """A cell `top` of plates, each (p, n, w) with the kit's smallest square plate's l."""
    lo, _ = k.plate_sides()
    return (".subckt top a b c\n" + "\n".join(
        k.cap(f"c{i}", p, n, w=w, l=lo) for i, (p, n, w) in enumerate(sides))
        + "\n.ends top\n")


@pytest.mark.parametrize("kit", KITS)
def test_parallel_plate_pair_is_left_to_the_census(kit, tmp_path):
    """Two plates in parallel, one a grid step wider and one a step narrower in the
    schematic (the totals equal): where the kit's setup compares the plates by added area
    (w and l deleted, SG13G2), netgen merges them and cannot see the pair even with the
    project setup; where it keeps W (SKY130) netgen fails it. The census fails it on both."""
    k = kitmod.load(kit)
    lo, g = k.plate_sides()[0] + 2 * k.grid, k.grid
    lay = _plates(k, [("a", "b", lo), ("a", "b", lo), ("b", "c", lo)])
    sch = _plates(k, [("a", "b", lo + g), ("a", "b", lo - g), ("b", "c", lo)])
    setup = L.exact_setup(_kit_setup(k), L.exact_tolerances(sch, "top", k.length_scale, g),
                          {_cap_model(k)}, tmp_path / "exact_setup.tcl")
    report, log = _netgen(k, lay, sch, setup, tmp_path / "ng")
    assert L.setup_problems(log) == [], log[-2000:]
    merged = _deletes_wl(k, _cap_model(k))
    assert (L.parse_netgen(report, "top") == []) == merged, report[-3000:]
    diff = L.compare_census(L.census(lay, "top", k.length_scale, g),
                            L.census(sch, "top", k.length_scale, g), g)
    assert len(diff) == 3 and all(_cap_model(k) in d for d in diff), diff


@pytest.mark.parametrize("kit", KITS)
def test_setup_counts_only_what_it_tightened(kit, tmp_path):
    """The mark's count on a cell of one MOSFET and one plate: with the kit's setup, both
    device cells of both circuits (4), and a line for the plate's cell where the kit's setup
    deleted w and l, naming area among what was tightened instead; with a setup that also
    deletes what the kit compares in their place, the plate's cells are not counted (2) and
    the flow fails naming the cell."""
    k = kitmod.load(kit)
    cap = _cap_model(k)
    lo, _ = k.plate_sides()
    net = (".subckt top a b c\n" + k.mos("m1", "nmos", "a", "b", "c", "c", w=1.0, l=k.lmin)
           + "\n" + k.cap("c1", "a", "b", w=lo, l=lo) + "\n.ends top\n")
    models = {m for m, _, _ in L.census(net, "top", k.length_scale, k.grid)}
    assert len(models) == 2 and cap in models
    tols = L.exact_tolerances(net, "top", k.length_scale, k.grid)
    setup = L.exact_setup(_kit_setup(k), tols, models, tmp_path / "exact.tcl")
    _, log = _netgen(k, net, net, setup, tmp_path / "kit")
    assert L.setup_problems(log) == [], log[-2000:]
    assert f"{L.EXACT_MARK}: tolerance {tols['w']:.6g} on 4 cells" in log, log[-2000:]
    deleted = [ln for ln in log.splitlines() if "w, l deleted" in ln]
    if _deletes_wl(k, cap):
        assert len(deleted) == 2 and all(cap in ln and "area" in ln.split("tightened")[1]
                                         for ln in deleted), deleted
    else:
        assert deleted == [], deleted
    # a kit setup that leaves the plate nothing to compare: not counted, and an error
    bare = tmp_path / "bare_setup.tcl"
    bare.write_text(f"source {{{_kit_setup(k)}}}\n" + "".join(
        f"catch {{property \"{c} {cap}\" delete {key}}}\n"
        for c in ("-circuit1", "-circuit2") for key in L.SIZE_KEYS))
    setup = L.exact_setup(bare, tols, models, tmp_path / "exact_bare.tcl")
    _, log = _netgen(k, net, net, setup, tmp_path / "bare")
    assert f"{L.EXACT_MARK}: tolerance {tols['w']:.6g} on 2 cells" in log, log[-2000:]
    probs = L.setup_problems(log)
    assert len(probs) == 2 and all(f"error: {cap}: the kit's setup left no size property"
                                   in p for p in probs), probs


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


# ------------------------------------------------------------------------------ off the grid
def _offgrid(kit: str) -> str:
    _, spice, _ = _block(kit)
    return patches.apply(FAULTS / f"{kit}-{CELL}-w_offgrid.patch", spice)


@pytest.mark.parametrize("kit", KITS)
def test_off_grid_schematic_fails_in_one_line(kit, tmp_path):
    """python3 -m icicle.signoff lvs with Xtail's W off the grid: exit 2, one line in the
    CLI's form naming the device, its model and the kit's grid, before any tool runs and
    without writing (its work folder is not made); the library's lvs() refuses it alike
    (SignoffError) before any flow makes its folder."""
    gds, _, ports = _block(kit)
    k = kitmod.load(kit)
    text = _offgrid(kit)
    model = next(ln for ln in text.splitlines() if ln.startswith("Xtail ")).split()[5]
    sch = tmp_path / f"{CELL}.spice"
    sch.write_text(text)
    wd = tmp_path / "wd"
    p = subprocess.run([sys.executable, "-m", "icicle.signoff", "lvs", "--kit", kit, "--gds",
                        str(gds), "--cell", CELL, "--spice", str(sch), "--ports",
                        ",".join(ports), "--workdir", str(wd)], cwd=ROOT,
                       env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                       capture_output=True, text=True)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and not p.stdout.strip(), p.stdout + p.stderr
    says = f"Xtail ({model}): W per finger="
    grid = f"is off the {k.grid:g} um grid"
    assert lines[0].startswith(f"python3 -m icicle.signoff: error: --spice {sch}: {says}"), \
        lines[0]
    assert lines[0].endswith(grid), lines[0]
    assert not wd.exists()
    with pytest.raises(SignoffError, match=re.escape(says) + ".*" + re.escape(grid)):
        lvs(kit, gds, CELL, sch, wd, ports=ports)
    assert not wd.exists()


@pytest.mark.parametrize("kit", KITS)
def test_off_grid_block_sizes_fail_in_one_line(kit, tmp_path, monkeypatch, capsys):
    """The block's devices as the off-grid text states them (read back by subckt.read, the
    benches' texts= form) handed to the layout: the builder refuses them (ValueError naming
    the device and the grid) before drawing, and the block layout entry (python3 -m
    icicle.layout.blocks) exits 2 with that one line before its output folder is made."""
    from icicle.circuits.subckt import read
    from icicle.layout.blocks import __main__ as blocks_main
    k = kitmod.load(kit)
    bad = read(k, _offgrid(kit), CELL, like=B.subckt(kit, CELL))
    says = f"{CELL}.tail ("
    grid = f"is off the kit's {k.grid:g} um grid"
    with pytest.raises(ValueError, match=re.escape(says) + ".*" + re.escape(grid)):
        B.layout(kit, bad, **B.LEAN_BLOCKS[CELL][1])
    monkeypatch.setitem(B.LEAN_BLOCKS, CELL, (lambda _k: bad, B.LEAN_BLOCKS[CELL][1]))
    out = tmp_path / "blocks"
    with pytest.raises(SystemExit) as e:
        blocks_main.main(["--kit", kit, "--design", "lean", "--blocks", CELL, "--out",
                          str(out), "--no-check", "--doc", ""])
    cap = capsys.readouterr()
    lines = cap.err.strip().splitlines()
    assert e.value.code == 2 and len(lines) == 1 and not cap.out.strip(), cap.out + cap.err
    assert f"error: kit {kit}: {says}" in lines[0] and lines[0].endswith(grid), lines[0]
    assert not out.exists()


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
    # the first line the patch removes, changed in the text: the patch no longer applies
    gone = next(ln[1:] for ln in good.split("\n---", 1)[1].splitlines()[2:]
                if ln.startswith("-"))
    assert gone in spice
    with pytest.raises(patches.PatchError, match="does not apply"):
        patches.apply(good, spice.replace(gone, gone.replace(" W=", " W=9")))
    with pytest.raises(patches.PatchError):
        patches.apply(good.replace("@@ -", "@@ x"), spice)
