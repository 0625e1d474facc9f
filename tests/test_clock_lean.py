"""The lean clock generator (icicle.circuits.clock_lean) at transistor level on both kits, at
the lean blocks' four conditions (icicle.sim.clock_lean_benches): every interval of each edge
(non-overlap late->early, late->late, complement->early; early/late lead) inside 1 .. 3 ns at
VDD/2 and of the same sign at 10/90 %, every node within 50 mV of the rails, the spec row
clock_nonoverlap held by the check and the unmet list, the committed records and the recorded
bias current reproduced.  Planted cases: one condition's non-overlap at 0.9 ns fails alone
while the others pass, on each side of the spec's range and of the aim; one edge's 10/90
interval of the other sign; one node just past the rails; the window's least and greatest
taken in both orders; a bias record of another netlist refused.
"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

import pytest

from icicle import check, spec, unmet
from icicle import kit as kitmod
from icicle.analysis.lean import load_plan
from icicle.circuits import clock_lean as cl
from icicle.sim import clock_lean_benches as cb
from icicle.sim import measured

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

KITS = ("sky130", "sg13g2")
FAULTS = Path(__file__).parent / "faults" / "clock"
_RUN: dict = {}


def short(kit):
    if kit not in _RUN:
        _RUN[kit] = cb.run(kit, workers=2, progress=False,
                           root=cb.ROOT / "build" / kit / "clock_lean_test")
    return _RUN[kit]


def test_conditions_and_limits_are_the_specs():
    """The four conditions are the issue's (tt nominal, ss 125 C, ff -40 C, ss -40 C at the
    spec's low supply), each corner and temperature one the spec row lists; the aim sits
    inside the spec's range."""
    s = spec.setup()
    lo = float(s["vdd_low_frac"])
    k = kitmod.load("sky130")
    assert cb.conditions(k) == [("tt", 27.0, 1.0), ("ss", 125.0, lo), ("ff", -40.0, lo),
                                ("ss", -40.0, lo)]
    assert cb.FS == float(s["fs_hz"])
    rows = [r for r in spec.load() if r["id"] == "clock_nonoverlap"]
    assert rows and all(r["kind"] == "range" for r in rows)
    for r in rows:
        toks = {str(c) for c in r["corners"]}
        assert all(c in toks and f"{t:g}" in toks for c, t, _ in cb.conditions(k))
        assert r["limit"][0] * 1e-9 <= cb.AIM[0] < cb.AIM[1] <= r["limit"][1] * 1e-9


@pytest.mark.parametrize("kit", KITS)
def test_every_edge_every_condition(kit):
    out = short(kit)
    assert [(r["corner"], r["temp"]) for r in out["rows"]] == \
        [(c, t) for c, t, _ in cb.conditions(kitmod.load(kit))]
    print("\n" + cb.table(out))
    for r in out["rows"]:
        assert set(r["edges"]) == {"E21", "E12"}
        assert all(len(d) == 8 for d in r["edges"].values())
        assert not cb.problems(r), (r["corner"], r["temp"], cb.problems(r))
        # every node of the generator was looked at: its outputs and bias pin, its own nets,
        # the starved gates' inner nodes (the inverters have none)
        inner = {f"xdut.{n}" for n in ("clkb", "u1", "u2", "w1", "w2")} | \
            {f"xdut.xsu{k}.x{q}" for k in (1, 2) for q in (0, 1)} | \
            {f"xdut.xsw{k}.x0" for k in (1, 2)}
        assert set(r["rail"]) == inner | {"phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e",
                                          "ibias"}, sorted(r["rail"])
    # the supply current at tt, nominal supply: the generator, its bias leg and the phase
    # lines' loads (standing for the switch gates): within the issue's 1 uA
    tt = next(r for r in out["rows"] if r["corner"] == "tt")
    assert 0 < tt["idd"] <= 1e-6, tt["idd"]


@pytest.mark.parametrize("kit", KITS)
def test_spec_row_unmet_list_and_records(kit):
    out = short(kit)
    ev = check.evaluate(kit, recs=[dict(r, kit=kit) for r in out["records"]])
    assert {(e["id"], e["corner"], e["temp"]) for e in ev} == \
        {("clock_nonoverlap", c, t) for c, t, _ in cb.conditions(kitmod.load(kit))}
    assert len(ev) == 8 and all(e["design"] == "lean" for e in ev)
    errs = unmet.fresh(kit, ev)
    assert not errs, "\n".join(errs)
    assert measured.reproduce(kit, out["records"], out["netlist"], ("clock_lean_tb-tran",),
                              rel=2e-3) == []


@pytest.mark.parametrize("kit", KITS)
def test_bias_record_is_this_netlists(kit, tmp_path, monkeypatch):
    """The recorded bias current is the one the bench runs at; a record of another netlist,
    or none, is refused in one line before any run."""
    k, p = kitmod.load(kit), load_plan(kit)
    rec = json.loads(cb.bias_record(kit).read_text())
    assert cb.recorded_current(k, p) == rec["i_bias"] == short(kit)["i_bias"]
    assert rec["window_ns"][0] >= 1.0 and rec["window_ns"][1] <= 3.0
    monkeypatch.setattr(cb.measured, "COMMITTED", tmp_path)
    with pytest.raises(cb.BenchError, match="--tune"):
        cb.recorded_current(k, p)
    (tmp_path / kit).mkdir()
    cb.bias_record(kit).write_text(json.dumps(dict(rec, netlist="0" * 16)))
    with pytest.raises(cb.BenchError, match="is of netlist 0000000000000000"):
        cb.recorded_current(k, p)


def _row(no=1.5e-9, lead=1.6e-9):
    d = {}
    for k in ("no_late_early", "no_late_late", "no_compl_early"):
        d[k + "_mid"], d[k + "_1090"] = no, no * 0.6
    d["lead_mid"], d["lead_1090"] = lead, lead * 0.9
    return {"edges": {"E21": dict(d), "E12": dict(d)},
            "rail": {"xdut.u1": (-0.01, 0.02), "phi1": (-0.005, 0.01)}}


def test_problems_each_kind_just_past_and_just_inside():
    assert cb.problems(_row()) == []
    for v, bad in ((0.99e-9, True), (1.01e-9, False), (2.99e-9, False), (3.01e-9, True)):
        r = _row()
        r["edges"]["E12"]["no_late_early_mid"] = v
        got = cb.problems(r)
        assert bool(got) is bad, (v, got)
        if bad:                       # that edge and interval only
            assert len(got) == 1 and got[0].startswith("E12 no_late_early_mid"), got
    r = _row()
    r["edges"]["E21"]["lead_1090"] = -1e-12       # one edge's 10/90 of the other sign
    got = cb.problems(r)
    assert len(got) == 1 and "E21 lead_mid" in got[0] and "sign" in got[0], got
    for side in (0, 1):
        for v, bad in ((0.049, False), (0.051, True)):
            r = _row()
            r["rail"]["xdut.u1"] = (-v, 0.0) if side == 0 else (0.0, v)
            got = cb.problems(r)
            assert bool(got) is bad and all("xdut.u1" in x for x in got), (side, v, got)


class _Res(dict):
    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())


def _values(e21: float, e12: float) -> _Res:
    v = _Res(idd=1e-7)
    for edge, x in (("E21", e21), ("E12", e12)):
        for key, _, _ in cb.intervals("1", "2"):
            v[f"{edge}_{key}".lower()] = x
    v["nmin0"], v["nmax0"] = 0.0, 1.0
    return v


@pytest.mark.parametrize("a,b", [(1.2e-9, 2.4e-9), (2.4e-9, 1.2e-9)])
def test_window_least_and_greatest_in_both_orders(a, b):
    r = cb.result(_values(a, b), ["n"], 1.0)
    assert r["nonoverlap_min"] == 1.2e-9 and r["nonoverlap_max"] == 2.4e-9
    lo, hi = cb.window([dict(r), dict(cb.result(_values(1.5e-9, 1.6e-9), ["n"], 1.0))])
    assert (lo, hi) == (1.2e-9, 2.4e-9)
    lo, hi = cb.window([dict(cb.result(_values(1.5e-9, 1.6e-9), ["n"], 1.0)), dict(r)])
    assert (lo, hi) == (1.2e-9, 2.4e-9)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("value,side", [(0.9, "min"), (10.1, "max")])
def test_one_condition_planted_fails_alone(kit, value, side):
    """A planted non-overlap of 0.9 ns (or 10.1 ns) at one condition fails the spec row there
    while every other condition passes."""
    recs = copy.deepcopy(short(kit)["records"])
    for cond in cb.conditions(kitmod.load(kit)):
        planted = copy.deepcopy(recs)
        i = next(j for j, r in enumerate(planted) if (r["corner"], r["temp"]) == cond[:2]
                 and r["what"].startswith("smallest" if side == "min" else "largest"))
        planted[i]["value"] = value
        ev = check.evaluate(kit, recs=[dict(r, kit=kit) for r in planted])
        bad = [(e["corner"], e["temp"]) for e in ev if not e["ok"]]
        assert bad == [cond[:2]], (cond, bad)


@pytest.mark.parametrize("kit", KITS)
def test_clock_and_switch_mosfets(kit):
    """The issue's target, clock generator + switches <= 40 MOSFETs: the generator as drawn
    and the plan's switch count (the switches are not built yet); a miss stands on the
    unmet list ('target')."""
    p = load_plan(kit)
    n = cl.mosfets(cl.clockgen(kitmod.load(kit), p))
    sw = next(v for k, v in p["mos"].items() if k.startswith("switches"))
    errs = unmet.targeted(kit, "test_clock_and_switch_mosfets", n + sw, 40)
    assert not errs, errs


@pytest.mark.parametrize("kit", KITS)
def test_planted_strong_copies_fail(kit):
    """A copy of the generator whose starving copies are four times too strong
    (tests/faults/clock/<kit>-clock_lean-strong_copy.patch) misses the non-overlap at the
    slowest condition too: the bench's checks and the spec row both fail there."""
    k, p = kitmod.load(kit), load_plan(kit)
    text = cl.clockgen(k, p).spice()
    planted = patches.apply(FAULTS / f"{kit}-clock_lean-strong_copy.patch", text)
    assert planted != text
    lo = float(spec.setup()["vdd_low_frac"])
    out = cb.run(kit, conds=[("ss", -40.0, lo)], workers=1, progress=False, text=planted,
                 root=cb.ROOT / "build" / kit / "clock_lean_planted")
    assert out["netlist"] != short(kit)["netlist"]
    r = out["rows"][0]
    assert r["nonoverlap_min"] < 1e-9, r["nonoverlap_min"]
    assert any("outside 1 .. 3 ns" in x for x in cb.problems(r)), cb.problems(r)
    ev = check.evaluate(kit, recs=[dict(x, kit=kit) for x in out["records"]])
    assert any(not e["ok"] for e in ev), [check.fmt(e) for e in ev]


def test_device_count_and_plates():
    """The generator's MOSFET instances (31: the copies are one device of N_COPY units each)
    and its four plates, on both kits."""
    for kit in KITS:
        k = kitmod.load(kit)
        s = cl.clockgen(k, load_plan(kit))
        assert cl.mosfets(s) == 31
        caps = [d for d in s.devices if d.kind == "cap"]
        assert len(caps) == 4
        assert all(k.cap_value(d.w, d.l) >= cl.C_NODE_MIN - 1e-18 for d in caps)
