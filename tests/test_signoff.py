"""Sign-off harness tests: the kits' own DRC / LVS decks on the layout primitives (device
matrix, both kits) and on planted faults the harness must catch.

Needs magic, netgen, klayout, $PYTHON_EXE and the kits under $PDK_ROOT; a kit that is not
installed fails the test. Run time on 2 cores: ~20 s sky130, ~90 s sg13g2 (DRC of the whole
matrix in one run per kit; LVS per cell).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from icicle import ROOT
from icicle import kit as kitmod
from icicle.signoff import SignoffError, drc, lvs, pex
from icicle.signoff.lvs import PORTS, SIZES, parse_netgen, rewrite_schematic, subckt_ports

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as SL  # noqa: E402

KITS = kitmod.available()
BUILD = ROOT / "build" / "test_signoff"
TIMES: dict = {}          # (kit, step) -> [seconds]


def _kit(name):
    # a missing kit is a failure, not a skip: CI must not pass on a machine without the kits
    k = kitmod.load(name)
    k.pdk_path
    return k


def _timed(kitname, step, fn, *a, **kw):
    t0 = time.monotonic()
    r = fn(*a, **kw)
    TIMES.setdefault((kitname, step), []).append(time.monotonic() - t0)
    return r


@pytest.fixture(scope="session", autouse=True)
def _report_times():
    yield
    if TIMES:
        BUILD.mkdir(parents=True, exist_ok=True)
        lines = [f"{k:8s} {s:22s} n={len(v):2d} mean={sum(v) / len(v):6.1f} s "
                 f"max={max(v):6.1f} s" for (k, s), v in sorted(TIMES.items())]
        (BUILD / "times.txt").write_text("\n".join(lines) + "\n")
        print("\n[signoff times]\n" + "\n".join(lines))


# ------------------------------------------------------------------------------------------
# device matrix from the layout primitives
def _primitives():
    from icicle.layout import primitives as P
    from icicle.layout.tech import Tech
    return P, Tech


def _matrix_items(kitname):
    P, Tech = _primitives()
    if P is None:
        return []
    try:
        t = Tech(kitmod.load(kitname))
    except Exception:
        return []
    return [(what, label, kw) for what, label, kw in P.matrix(t) if what in ("mosfet", "mim")]


_MATRIX_CACHE: dict = {}


def _matrix(kitname):
    """All matrix primitives of a kit in one GDS: each its own cell, plus a top cell holding
    them in a row (one DRC run). Returns (gds, top, {label: (cell, spice_path)})."""
    if kitname in _MATRIX_CACHE:
        return _MATRIX_CACHE[kitname]
    P, Tech = _primitives()
    if P is None:
        pytest.fail("layout primitives (icicle.layout.primitives) not available")
    t = Tech(_kit(kitname))
    ly = kdb.Layout()
    ly.dbu = 0.001
    d = BUILD / kitname / "matrix"
    d.mkdir(parents=True, exist_ok=True)
    top = ly.create_cell("SIGNOFF_MATRIX")
    x = 0.0
    cells = {}
    for what, label, kw in _matrix_items(kitname):
        p = P.build(t, ly, what, kw)
        bb = p.cell.dbbox()
        top.insert(kdb.DCellInstArray(p.cell.cell_index(),
                                      kdb.DTrans(kdb.DVector(x - bb.left, -bb.bottom))))
        x += bb.width() + 10.0
        sp = d / f"{p.name}.spice"
        sp.write_text(p.spice)
        cells[label] = (p.name, sp)
    gds = d / "matrix.gds"
    ly.write(str(gds))
    _MATRIX_CACHE[kitname] = (gds, "SIGNOFF_MATRIX", cells)
    return _MATRIX_CACHE[kitname]


@pytest.mark.parametrize("kitname", KITS)
def test_matrix_drc(kitname):
    """Zero DRC errors (all decks of the kit) over the whole primitive matrix."""
    gds, top, cells = _matrix(kitname)
    assert cells, "no primitives in the matrix"
    rep = _timed(kitname, "drc matrix", drc, kitname, gds, top, BUILD / kitname / "matrix" / "drc")
    assert rep.skipped, "the report must say which checks were skipped and why"
    assert rep.passed, rep.summary()


MATRIX = [(k, label) for k in KITS for _, label, _ in _matrix_items(k)]


@pytest.mark.parametrize("kitname,label", MATRIX)
def test_matrix_lvs(kitname, label):
    """LVS clean against the primitive's own subcircuit, every LVS flow of the kit."""
    gds, _, cells = _matrix(kitname)
    cell, sp = cells[label]
    # a primitive's subcircuit is its own declaration of the pin order
    rep = _timed(kitname, "lvs cell", lvs, kitname, gds, cell, sp,
                 BUILD / kitname / "matrix" / "lvs" / cell,
                 ports=subckt_ports(sp.read_text(), cell))
    assert rep.passed, rep.summary()


# ------------------------------------------------------------------------------------------
# the harness's own test cell: clean control + planted faults
def _case(kitname, **kw):
    k = _kit(kitname)
    tag = "_".join(f"{a}{b}" for a, b in sorted(kw.items())) or "clean"
    return k, SL.write(k, BUILD / kitname / "cases" / tag, **kw)


@pytest.mark.parametrize("kitname", KITS)
def test_control_clean(kitname):
    """The hand-drawn cell without a fault is DRC and LVS clean (else the faults prove
    nothing)."""
    k, (gds, cell, sp) = _case(kitname, w=2.0, nf=2)
    r = _timed(kitname, "drc cell", drc, k, gds, cell, gds.parent / "drc")
    assert r.passed, r.summary()
    lr = _timed(kitname, "lvs cell", lvs, k, gds, cell, sp, gds.parent / "lvs",
                ports=SL.PORTS)
    assert lr.passed, lr.summary()


@pytest.mark.parametrize("kitname", KITS)
def test_fault_spacing(kitname):
    """met1 spacing cut by one grid step: DRC fails and names the met1 spacing rule."""
    k, (gds, cell, sp) = _case(kitname, w=2.0, nf=2, fault="spacing")
    r = _timed(kitname, "drc cell", drc, k, gds, cell, gds.parent / "drc")
    assert not r.passed
    expect = set(SL.RULES[kitname]["met1_space_rules"])
    assert r.rules() == expect, r.summary()       # that rule, and only it
    assert all(v.locations for v in r.violations)


@pytest.mark.parametrize("kitname", KITS)
def test_fault_width(kitname):
    """Drawn W 2.0 um, schematic W 2.4 um: LVS fails naming the W property / device."""
    k, (gds, cell, sp) = _case(kitname, w=2.0, nf=2, w_schematic=2.4)
    r = _timed(kitname, "lvs cell", lvs, k, gds, cell, sp, gds.parent / "lvs",
                ports=SL.PORTS)
    assert not r.passed
    text = " ".join(r.problems).lower()
    assert "property" in text or "unmatched device" in text, r.summary()
    assert "w" in text
    # every LVS flow of the kit and the finger census catch it on their own (the port order
    # is right)
    assert all(not c.passed for c in r.checks if c.name != PORTS), r.summary()
    assert next(c for c in r.checks if c.name == PORTS).passed, r.summary()


@pytest.mark.parametrize("kitname", KITS)
@pytest.mark.parametrize("fault", ["open", "short"])
def test_fault_connectivity(kitname, fault):
    """Source rail cut (open) / source tied to bulk (short): LVS fails in every kit flow (the
    size census beside them finds the sizes equal: the fault is in the connections)."""
    k, (gds, cell, sp) = _case(kitname, w=2.0, nf=4, fault=fault)
    r = _timed(kitname, "lvs cell", lvs, k, gds, cell, sp, gds.parent / "lvs",
                ports=SL.PORTS)
    assert not r.passed
    flows = [c for c in r.checks if c.name not in (SIZES, PORTS)]
    assert flows and all(not c.passed for c in flows), r.summary()
    # the fault must not be a DRC error: the harness finds it by connectivity alone
    d = drc(k, gds, cell, gds.parent / "drc")
    assert d.passed, d.summary()


@pytest.mark.parametrize("kitname", KITS)
@pytest.mark.parametrize("mode", ["C", "RC"])
def test_pex(kitname, mode):
    """PEX netlist: renamed subckt, schematic port order, parasitics present."""
    k, (gds, cell, sp) = _case(kitname, w=2.0, nf=2)
    out = _timed(kitname, f"pex {mode}", pex, k, gds, cell, gds.parent / "pex", mode=mode,
                 schematic_spice=sp)
    text = out.read_text()
    assert f".subckt {cell}_pex D G S B" in text
    assert "\nC" in text
    if mode == "RC":
        assert "\nR" in text


# ------------------------------------------------------------------------------------------
# parsers, errors, CLI (fast)
def test_parasitics_in_one_order_whatever_magics():
    """Two orders of the same extracted elements (and of their nodes) give one text, each
    element's nodes in name order, renumbered in it."""
    from icicle.signoff.pex import sorted_parasitics
    a = ".subckt x a b\nX0 a b d\nC7 b a 2f\nC3 a 0 1f $ **FLOATING\nR4 n1 a 3\n.ends\n"
    b = ".subckt x a b\nX0 a b d\nC0 0 a 1f $ **FLOATING\nC1 a b 2f\nR0 a n1 3\n.ends\n"
    assert sorted_parasitics(a) == sorted_parasitics(b) == \
        ".subckt x a b\nX0 a b d\nC0 0 a 1f $ **FLOATING\nC1 a b 2f\nR0 a n1 3\n.ends\n"


def test_parse_netgen_property_error():
    text = ("Netlists match uniquely with property errors.\n"
            "sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:1:\n"
            " w circuit1: 2   circuit2: 2.4   (delta=18.2%, cutoff=1%)\n\n"
            "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    p = parse_netgen(text, "DUT")
    assert len(p) == 1 and "w circuit1: 2" in p[0]


def test_rewrite_schematic():
    t = "X1 d g s b sg13_lv_nmos w=1u l=0.13u\nX2 a b sub\n"
    assert rewrite_schematic(t, {"sg13_lv_nmos": "M"}).splitlines() == [
        "M1 d g s b sg13_lv_nmos w=1u l=0.13u", "X2 a b sub"]


def test_missing_tool_named(monkeypatch, tmp_path):
    k = _kit(KITS[0])
    monkeypatch.setenv("PATH", str(tmp_path))
    gds = tmp_path / "x.gds"
    ly = kdb.Layout()
    ly.create_cell("X")
    ly.write(str(gds))
    with pytest.raises(SignoffError, match=r"'(magic|klayout|netgen)' not found"):
        drc(k, gds, "X", tmp_path / "w")


def test_cli_exit_codes():
    k, (gds, cell, sp) = _case(KITS[0], w=2.0, nf=4, fault="short")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    base = [sys.executable, "-m", "icicle.signoff", "lvs", "--kit", k.name, "--gds", str(gds),
            "--cell", cell, "--spice", str(sp), "--ports", ",".join(SL.PORTS),
            "--workdir", str(gds.parent / "cli")]
    p = subprocess.run(base, env=env, capture_output=True, text=True)
    assert p.returncode == 1 and "FAIL" in p.stdout, p.stdout + p.stderr
    p = subprocess.run(base[:3] + ["drc", "--kit", k.name, "--gds", str(gds) + ".missing",
                                   "--cell", cell], env=env, capture_output=True, text=True)
    assert p.returncode == 2 and "not found" in p.stderr
