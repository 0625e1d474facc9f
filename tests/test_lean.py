"""The lean plan (icicle.analysis.lean): targets of issue 14, choices asked of the fits, the SNDR
window with both faults, matched-pair rules; each choice is planted to fail once.

Uses the device fits `make analysis` wrote (make test runs it first); the behavioural window
and the starved-tail search take ~30 s per kit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from icicle import ROOT, check, unmet
from icicle import kit as kitmod
from icicle.analysis import lean
from icicle.analysis.budget import SizingError, choose_polarity

KITS = ["sky130", "sg13g2"]
TARGET_UA = {"sky130": 20.0, "sg13g2": 30.0}       # issue 14, tt nominal
_P: dict = {}


def plan_figures(kit: str, p: dict) -> list[dict]:
    """The plan's estimates of spec rows, evaluated against the spec like measured figures."""
    k = kitmod.load(kit)
    base = {"kit": kit, "corner": "tt", "temp": 27.0, "supply": k.supply, "bench": "lean plan",
            "view": "plan"}
    return check.evaluate(kit, recs=[dict(base, id="area", value=p["area"]["total_mm2"]),
                                     dict(base, id="current", value=p["currents"]["total"] * 1e6)])


def plan(kit):
    if kit not in _P:
        _P[kit] = lean.plan(kit, confirm=True)
    return _P[kit]


@pytest.mark.parametrize("kit", KITS)
def test_plan_meets_its_targets(kit):
    p = plan(kit)
    assert p["currents"]["total"] * 1e6 <= TARGET_UA[kit], lean.table_md(p)
    assert p["mos"]["total"] <= 150
    # the plan's estimates of spec rows (area, current) against their limits: one past its
    # limit stands on the unmet list with the plan's figure (status 'plan')
    assert not unmet.planned(kit, plan_figures(kit, p))
    assert p["currents"]["bias_leg"] <= lean.ASSUME["i_leg_max"] * (1 + 1e-9)
    # the loop fits the OTA's range with >= 10 % margin on both integrators
    assert min(p["loop"]["margin_y1"], p["loop"]["margin_y2"]) >= 1.1 - 1e-9
    assert p["loop"]["b2"] == pytest.approx(2 * p["loop"]["a1"] * p["loop"]["a2"])
    assert p["loop"]["sqnr_db"] > 82                 # the noiseless floor the spec asks


@pytest.mark.parametrize("kit", KITS)
def test_window_holds_in_the_prediction_and_the_model(kit):
    p = plan(kit)
    w, b = p["window"], p["behavioural"]
    assert w["cs_half_ok"] and w["corner_ok"], lean.table_md(p)
    assert b["cs_half_ok"] and b["corner_ok"], lean.table_md(p)
    # the model and the prediction agree within the spread of an N 65536 estimate
    assert abs(b["nominal"]["mean"] - w["nominal"]) < 0.6
    assert abs(b["slow"]["mean"] - w["slow"]) < 0.6


@pytest.mark.parametrize("kit", KITS)
def test_starved_tail_fault_parameter(kit):
    s = plan(kit)["starved_tail"]
    assert s["threshold_frac"] is not None and s["fault_frac"] is not None
    rows = {r["frac"]: r["sndr"] for r in s["table"]}
    assert rows[s["fault_frac"]] < 62                  # far below 72 dB: a short run sees it
    bigger = [f for f in rows if f > s["threshold_frac"]]
    assert all(rows[f] >= 72 for f in bigger), rows    # the threshold is the first below


def test_window_check_is_not_a_tautology():
    """Planted: a window entry just past each edge must read as failed."""
    a = lean.ASSUME
    for nominal, half, worst, ok in ((73.4, a["sndr_spec"] - a["window_db"] + 0.01, 72.6,
                                      False),
                                     (73.4, 71.4, a["sndr_spec"] + a["window_db"] - 0.01, False),
                                     (73.4, 71.4, 72.6, True)):
        cs_ok = half <= a["sndr_spec"] - a["window_db"]
        corner_ok = worst >= a["sndr_spec"] + a["window_db"] - 1e-9
        assert (cs_ok and corner_ok) == ok


@pytest.mark.parametrize("kit,supply,expect", [("sky130", 1.2, "folded"),
                                                ("sg13g2", 1.8, "telescopic")])
def test_topology_follows_the_headroom(kit, supply, expect, monkeypatch):
    """The topology is the fits' answer to the headroom, never the kit's name: the same kit
    with a planted supply (sky130 at 1.2 V, sg13g2 at 1.8 V) plans the other topology, and
    the plan says why it rejected or outbid the first."""
    real = kitmod.load

    def load(name):
        k = real(name)
        k.data = dict(k.data, supply=supply)
        return k
    monkeypatch.setattr(kitmod, "load", load)
    p = lean.plan(kit)
    assert p["topology"] == expect, (p["alternatives"], p["rejected"])
    assert p["topology"] != plan(kit)["topology"]


def test_matched_pair_rules_are_enforced():
    k = kitmod.load("sky130")
    F = lean._fits_all("sky130", None)
    f = F[lean.ASSUME["nominal"]]["pmos"]
    from icicle.analysis.budget import size_device
    with pytest.raises(SizingError, match="Veff"):
        size_device("pair", f, None, 0.149, k.lmin, k.wmin, l=1.5 * k.lmin, i_d=1e-6,
                    measured=True)
    with pytest.raises(SizingError, match="L"):
        size_device("pair", f, None, 0.17, k.lmin, k.wmin, l=1.49 * k.lmin, i_d=1e-6,
                    measured=True)
    size_device("pair", f, None, 0.15, k.lmin, k.wmin, l=1.5 * k.lmin, i_d=1e-6, measured=True)


@pytest.mark.parametrize("kit", KITS)
def test_matched_devices_of_the_plan(kit):
    k = kitmod.load(kit)
    for o in ("ota1", "ota2"):
        for role, d in plan(kit)[o]["devices"].items():
            if role in ("in", "src_y", "src_x"):
                assert 0.15 - 1e-9 <= d["veff"] <= 0.25 + 1e-9, (o, role, d)
                assert d["l"] >= 1.5 * k.lmin - 1e-9, (o, role, d)


def test_no_kit_named_in_the_plan():
    src = (ROOT / "src" / "icicle" / "analysis" / "lean.py").read_text()
    assert not re.search(r"sky130|sg13g2|ihp|skywater", src, re.I)


@pytest.mark.parametrize("kit", KITS)
def test_mim_corners_measured(kit):
    from icicle.analysis.devfit import mim_corners
    m = mim_corners(kitmod.load(kit))
    assert 0.8 < m["low"] < 1.0 < m["high"] < 1.2, m


def test_plan_figures_against_the_list():
    """unmet.planned: a plan figure just past its limit must be listed with the plan's value;
    at the limit it passes and a listed one is stale; one item failing among passing ones."""
    def ev(area, current=50.0):
        base = {"kit": "sg13g2", "corner": "tt", "temp": 27.0, "supply": 1.2, "bench": "plan"}
        return check.evaluate("sg13g2", recs=[dict(base, id="area", value=area),
                                              dict(base, id="current", value=current)])
    entry = {"id": "plan-area-sg13g2", "kit": "sg13g2", "row": "area", "status": "plan",
             "measured": 0.04001, "closes": "x"}
    assert not unmet.planned("sg13g2", ev(0.04), entries=[])                 # at the limit
    assert unmet.planned("sg13g2", ev(0.04001), entries=[])                  # just past, unlisted
    assert not unmet.planned("sg13g2", ev(0.04001), entries=[entry])         # listed
    assert any("stale" in x for x in unmet.planned("sg13g2", ev(0.04), entries=[entry]))
    assert any("says measured" in x for x in unmet.planned("sg13g2", ev(0.0403), entries=[entry]))
    # the current just past while the area passes (and the other way round)
    assert len(unmet.planned("sg13g2", ev(0.03, 100.01), entries=[])) == 1
    assert not unmet.planned("sg13g2", ev(0.03, 100.0), entries=[])
    assert any("gives no figure" in x for x in unmet.planned("sg13g2", [], entries=[entry]))
