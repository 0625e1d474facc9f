"""The lean bias block at transistor level (icicle.sim.bias_lean_benches) on both kits, at the
OTA benches' three conditions: every output's level and copy current against the plan, the
start-up from 0 V, the supply current held to the spec (bias_current) and the unmet list, the
committed records reproduced.  Planted cases: one output's copy current cut by a tenth fails
its current check while every other output passes; each tolerance just past and just inside,
on each side; the plan's legs and total against the spec's bias_current.
"""
from __future__ import annotations

import copy
import sys
from pathlib import Path

import pytest

from icicle import check, spec, unmet
from icicle import kit as kitmod
from icicle.analysis import lean
from icicle.circuits import ota_lean as ol
from icicle.sim import bias_lean_benches as bb
from icicle.sim import measured
from icicle.sim import ota_lean_benches as ob

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

KITS = ("sky130", "sg13g2")
FAULTS = Path(__file__).parent / "faults" / "ota_lean"
_RUN: dict = {}


def short(kit, plant: str | None = None):
    """The short form of the block, or of a copy with the planted patch
    tests/faults/ota_lean/<kit>-bias_lean-<plant>.patch applied to its subcircuit text."""
    key = (kit, plant)
    if key not in _RUN:
        texts = None
        if plant:
            k, p = kitmod.load(kit), bb.load_plan(kit)
            text = ol.bias_block(k, p).spice()
            texts = {"bias": patches.apply(FAULTS / f"{kit}-bias_lean-{plant}.patch", text)}
            assert texts["bias"] != text
        _RUN[key] = bb.run(kit, texts=texts, workers=2, progress=False,
                           workdir=bb.ROOT / "build" / kit / ("bias_lean_" + plant if plant
                                                              else "bias_lean"))
    return _RUN[key]


def test_conditions_are_the_ota_benches_and_the_specs():
    s = spec.setup()
    lo = float(s["vdd_low_frac"])
    assert bb.SHORT == ob.SHORT == [("tt", 27.0, 1.0), ("ss", 125.0, lo), ("ff", -40.0, lo)]
    # every condition's corner and temperature is one the spec row lists
    rows = [r for r in spec.load() if r["id"] == "bias_current"]
    assert {r["kit"] for r in rows} == set(KITS)
    for r in rows:
        toks = {str(c) for c in r["corners"]}
        for c, t, _ in bb.SHORT:
            assert c in toks and f"{t:g}" in toks


@pytest.mark.parametrize("kit", KITS)
def test_block_against_plan_spec_and_records(kit):
    out = short(kit)
    for r in out["rows"]:
        for x in r["outputs"]:
            assert x["v_ok"], (r["corner"], x)
            assert x["i_ok"], (r["corner"], x)
            assert x["start_ok"], (r["corner"], x)
    ev = check.evaluate(kit, recs=out["records"])
    assert {(r["id"], r["corner"]) for r in ev} == {("bias_current", c) for c, _, _ in bb.SHORT}
    assert all(r["design"] == "lean" for r in ev)
    errs = unmet.fresh(kit, ev)
    assert not errs, "\n".join(errs)
    assert measured.reproduce(kit, out["records"], out["netlist"], ("bias_lean_tb-op",),
                              rel=2e-3) == []
    print("\n" + bb.table(kit, out))


@pytest.mark.parametrize("kit", KITS)
def test_supply_current_is_the_legs(kit):
    """Independent of the bench's supply ammeter: the reference, the master copy and every
    output's copy current, summed from the operating point, within 2 %."""
    out = short(kit)
    p = lean.load_plan(kit)
    for r in out["rows"]:
        legs = sum(x["i"] for x in r["outputs"]) + 2 * p["bias_block"]["i_ref"]
        assert r["isup"] == pytest.approx(legs, rel=0.02), r["corner"]


@pytest.mark.parametrize("kit", KITS)
def test_plan_legs_and_total(kit):
    """Legs of about 0.1 uA (none above 1 uA) and the block's total under the spec's limit,
    in the plan record."""
    p = lean.load_plan(kit)
    b = p["bias_block"]
    assert all(o["i"] <= 1e-6 for o in b["outputs"])
    assert len(b["outputs"]) == sum(len(ob.ol.bias_nodes(p, w)) + 1 for w in ("ota1", "ota2"))
    lim = next(r["limit"] for r in spec.load() if r["id"] == "bias_current"
               and r["kit"] == kit)
    assert b["i_total"] * 1e6 <= lim


def test_one_starved_output_fails_alone():
    """A copy current cut by a tenth (tests/faults/ota_lean/sky130-bias_lean-vbsy1_weak.patch:
    vbsy1's copy 11 % longer) fails that output's current check at every condition while
    every other output passes both checks (a diode's level moves by a few mV with it: the
    current is the sharper check)."""
    kit = "sky130"
    out = short(kit, "vbsy1_weak")
    for r in out["rows"]:
        bad = {x["out"] for x in r["outputs"] if not (x["v_ok"] and x["i_ok"])}
        assert bad == {"vbsy1"}, (r["corner"], bad)
        x = next(x for x in r["outputs"] if x["out"] == "vbsy1")
        assert not x["i_ok"]
        assert x["v"] < x["v_plan"]             # less current, a lower diode level


@pytest.mark.parametrize("field,tol,rel", [("v", bb.V_TOL, False), ("i", bb.I_TOL, True)])
def test_each_tolerance_just_past_and_just_inside(field, tol, rel):
    base = {"out": "x", "v": 0.5, "v_plan": 0.5, "i": 1e-7, "i_plan": 1e-7}
    for sign in (1, -1):
        for k, ok in ((0.98, True), (1.02, False)):
            x = copy.deepcopy(base)
            plan = x[f"{field}_plan"]
            x[field] = plan * (1 + sign * tol * k) if rel else plan + sign * tol * k
            assert bb.output_ok(x)[field] is ok, (field, sign, k)


def test_start_up_check_sees_an_output_that_never_settles(tmp_path):
    """start_result on a planted waveform (wrdata columns: t, v per output): one output up
    after 5 us, one still creeping at the end of the run (a second state, or a start too
    slow): the first gets its time, the second none."""
    import types

    import numpy as np
    t = np.linspace(0, bb.T_RUN, 4001)
    up = np.where(t < 5e-6, 0.7 * t / 5e-6, 0.7)
    creep = 0.5 + 0.05 * t / bb.T_RUN                  # 2.5 mV in the last tenth
    np.savetxt(tmp_path / "start.txt", np.column_stack([t, up, t, creep]))
    outs = [{"out": "a", "rail": "vss"}, {"out": "b", "rail": "vss"}]
    st = bb.start_result(types.SimpleNamespace(dir=tmp_path), outs, 1.8)
    assert st["a"]["t_up"] == pytest.approx(5e-6, abs=bb.T_RUN / 4000)
    assert st["a"]["final"] == pytest.approx(0.7)
    assert st["b"]["t_up"] is None


def test_level_decks_run_once_per_content(monkeypatch, tmp_path):
    """lean_bias.level_sim runs a level deck of a content it ran before in this process only
    once (the plan weighs the same legs again for other options): the second call takes the
    first's printed values; a deck that differs in one leg current is run."""
    from icicle.analysis import lean_bias as lb
    from icicle.sim import ngspice as ng
    k = kitmod.load("sky130")
    runs = []

    class R:
        def __init__(self, j):
            self.values = {"vb0": 0.1 + len(runs), "lv0": 0.5}

    def fake(jobs, root, workers=None, progress=True):
        runs.extend(j.includes["dut.inc"] for j in jobs)
        return [R(j) for j in jobs]

    def job(kit, corner, legs, vdd):
        return ng.Job(name=f"{corner[0]}_{corner[1]}", bench=lb.LEVEL_BENCH, kit=kit,
                      corner=corner[0], temp=float(corner[1]),
                      includes={"dut.inc": f"* leg current {legs[0]['i']}\n"})
    monkeypatch.setattr(ng, "run_many", fake)
    monkeypatch.setattr(lb, "_level_job", job)
    monkeypatch.setattr(lb, "_LEVEL_RUNS", {})
    corners = [("tt", "27"), ("ss", "125")]
    legs = {c: [{"i": 1e-6}] for c in corners}
    a = lb.level_sim(k, corners, legs, tmp_path / "a", 1.8)
    b = lb.level_sim(k, corners, legs, tmp_path / "b", 1.8)
    assert a == b and len(runs) == 2
    other = {**legs, ("ss", "125"): [{"i": 2e-6}]}
    c = lb.level_sim(k, corners, other, tmp_path / "c", 1.8)
    assert len(runs) == 3 and c[("tt", "27")] == a[("tt", "27")]
    assert c[("ss", "125")] != a[("ss", "125")]
