"""The lean plan (icicle.analysis.lean): targets of issues 14 and 22, choices asked of the fits, the
corner target and the margin the plan derives from its own design, matched-pair rules; each
choice is planted to fail once. The planted SNDR faults (Cs1 halved, the starved tail at the
fraction its patch fixes) are predicted here at every condition of the plan's table, as the
spec judges them; no fault enters the plan.

Reads the plan `make analysis` wrote (build/<kit>/analysis/lean.json; make test runs it first,
with its behavioural model at the corners); the planted-supply cases plan anew."""
from __future__ import annotations

import math
import re
import statistics
import sys
from pathlib import Path

import pytest

from icicle import ROOT, check, unmet
from icicle import kit as kitmod
from icicle.analysis import lean
from icicle.analysis.budget import SizingError, choose_polarity

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

KITS = ["sky130", "sg13g2"]
# OTA1 + OTA2 at tt nominal: issue 23's targets, 4 uA (SKY130) and 12 uA (SG13G2).  The
# SG13G2 plan is raised to 19 uA: OTA1 at the spec's 25.1 MHz unity-gain floor x 1.1 at ss
# 125 C (15.7 uA where settling alone needs ~10 uA), the folded OTA's fold current, and the
# settling time the benches measure (settle_model); the rows need it, the limits stay
OTA_TARGET_UA = {"sky130": 4.0, "sg13g2": 19.0}
_P: dict = {}


def plan_figures(kit: str, p: dict) -> list[dict]:
    """The plan's estimates of spec rows, evaluated against the spec like measured figures."""
    k = kitmod.load(kit)
    base = {"kit": kit, "corner": "tt", "temp": 27.0, "supply": k.supply, "bench": "lean plan",
            "view": "plan"}
    return check.evaluate(kit, recs=[dict(base, id="area", value=p["area"]["total_mm2"]),
                                     dict(base, id="current", value=p["currents"]["total"] * 1e6),
                                     dict(base, id="bias_current",
                                          value=p["currents"]["bias"] * 1e6),
                                     dict(base, id="mos_count", value=p["mos"]["total"])])


def plan(kit):
    if kit not in _P:
        _P[kit] = lean.load_plan(kit)       # `make analysis` (make test runs it first)
    return _P[kit]


@pytest.mark.parametrize("kit", KITS)
def test_plan_meets_its_targets(kit):
    p = plan(kit)
    # a miss stands on the unmet list ('target' of this test, with the plan's value)
    i_ota = (p["ota1"]["i_total"] + p["ota2"]["i_total"]) * 1e6
    assert not unmet.targeted(kit, "test_plan_meets_its_targets", i_ota, OTA_TARGET_UA[kit]), \
        lean.table_md(p)
    # the options were weighed against the 0.02 mm2 aim with one area model; the chosen one's
    # final estimate counts the bias block as drawn (its series stacks) and is held to the
    # spec's area by plan_figures below
    chosen = next(o for o in p["options"] if o.get("chosen"))
    assert chosen["area_mm2"] <= lean.ASSUME["area_aim_mm2"]
    print(f"{kit}: area estimate {p['area']['total_mm2']:.4f} mm2 with the bias block "
          f"(options' estimate {chosen['area_mm2']:.4f} mm2, aim {lean.ASSUME['area_aim_mm2']})")
    # the plan's estimates of spec rows (area, currents, devices) against their limits: one past its
    # limit stands on the unmet list with the plan's figure (status 'plan')
    assert not unmet.planned(kit, plan_figures(kit, p))
    # the bias block: every leg from the one reference pin, about the plan's leg current
    assert p["currents"]["bias"] == pytest.approx(p["bias_block"]["i_total"])
    assert all(o["i"] <= 1.5 * p["ota1"]["bias"]["i_leg"] for o in p["bias_block"]["outputs"])
    # the loop fits the OTA's range with >= 10 % margin on both integrators
    assert min(p["loop"]["margin_y1"], p["loop"]["margin_y2"]) >= 1.1 - 1e-9
    # Boser-Wooley: b2 = 2 a1 a2 for NTF (1 - z^-1)^2; feed-forward: no DAC into integrator 2
    lp = p["loop"]
    assert lp["b2"] == pytest.approx(2 * lp["a1"] * lp["a2"] if lp["kind"] == "cifb" else 0.0)
    assert p["loop"]["sqnr_db"] > 82                 # the noiseless floor the spec asks


@pytest.mark.parametrize("kit", KITS)
def test_corner_target_holds_in_the_prediction_and_the_model(kit):
    """The chosen design reaches 72 dB + its own margin at the worst condition at 90 % supply,
    predicted and in the behavioural model with noise; the two agree within the spread of an
    N 65536 estimate; the behavioural verdict is re-judged here from its seeds."""
    p = plan(kit)
    w, b = p["sndr"], p["behavioural"]
    a = lean.ASSUME
    assert w["target"] == pytest.approx(a["sndr_spec"] + w["margin"]["sized_for_db"])
    assert w["corner_ok"] and w["worst_90"] >= w["target"] - 1e-9, lean.table_md(p)
    assert w["worst_90"] == pytest.approx(min(w[k] for k in lean.AT_90))
    assert w["worst_90"] == pytest.approx(w[w["worst_90_at"]])
    assert b["corner_ok"], lean.table_md(p)
    # the behavioural verdict from its seeds, independently of its stored fields
    worst = min(lean.AT_90, key=lambda k: statistics.mean(b[k]["seeds"]))
    sd = statistics.stdev(b[worst]["seeds"])
    assert worst == b["worst_90"]
    assert statistics.mean(b[worst]["seeds"]) >= b["target"] - 3 * sd / math.sqrt(
        len(b[worst]["seeds"])) - 0.01
    assert b["target"] == w["target"]
    # the model and the prediction agree within the spread of an N 65536 estimate
    assert abs(b["nominal"]["mean"] - w["nominal"]) < 0.6
    assert abs(b["slow"]["mean"] - w["slow"]) < 0.6


@pytest.mark.parametrize("kit", KITS)
def test_margin_is_derived_from_the_design(kit):
    """The corner target's margin: the analyser's bias plus three times the spread of one
    N 16384 estimate with noise and of the mismatch Monte Carlo, never below the 2 dB floor;
    measured at the design sized for it (within margin_tol_db). Cross-checks: the estimate's
    spread from the runs' mean spectrum (formula) within a factor 1.5 of the seeds' spread;
    the bias again from 16 other seeds; the Monte Carlo's draws against the kit's plate
    mismatch and the spec's comp_offset limit."""
    from icicle.analysis import dsm
    p = plan(kit)
    a = lean.ASSUME
    m = p["sndr"]["margin"]
    derived = m["bias_db"] + 3 * math.hypot(m["sd_est_db"], m["sd_mc_db"])
    assert m["derived_db"] == pytest.approx(derived)
    assert m["db"] == pytest.approx(max(2.0, derived))
    assert m["db"] >= 3 * m["sd_est_db"] and m["db"] >= 2.0
    assert m["db"] <= m["sized_for_db"] + a["margin_tol_db"] + 1e-9
    assert (m["n_est"], m["n_model"], m["seeds"], m["mc_draws"]) == (16384, 65536, 32, 30)
    # the spread of one estimate, two ways (a factor 2 either way fails)
    r = m["sd_est_db"] / m["sd_est_formula_db"]
    assert 1 / 1.5 <= r <= 1.5, (m["sd_est_db"], m["sd_est_formula_db"])
    assert m["sd_est_db"] > 0.05 and m["sd_mc_db"] > 0
    # the bias again from 16 seeds the plan did not use, at the margin's condition: the two
    # agree within 4 standard errors of their difference
    d = p["design"] if m["at"] != "mim_low" else lean._design_scaled(p, p["mim"]["low"])
    temp = {"slow": 273.15 + float(a["slow"][1]), "fast": 273.15 + float(a["fast"][1])}
    prm = lean.dsm_params(d, temp.get(m["at"], 300.15))
    seeds = range(101, 117)
    est = [dsm.sndr_at(prm, m["amp_dbfs"], N=16384, seed=s)["sndr"] for s in seeds]
    ref = [dsm.sndr_at(prm, m["amp_dbfs"], N=65536, seed=s)["sndr"] for s in seeds]
    bias = statistics.mean(ref) - statistics.mean(est)
    se = math.hypot(statistics.stdev(est) / 4, statistics.stdev(ref) / 4,
                    m["sd_est_db"] / math.sqrt(32))
    print(f"{kit}: margin {m['db']:.2f} dB (derived {m['derived_db']:.2f}): bias "
          f"{m['bias_db']:.2f} dB, again {bias:.2f} +- {se:.2f}; sd_est {m['sd_est_db']:.2f} "
          f"(formula {m['sd_est_formula_db']:.2f}); sd_mc {m['sd_mc_db']:.3f} dB")
    assert abs(bias - m["bias_db"]) <= 4 * se + 0.05, (bias, m["bias_db"], se)
    # the Monte Carlo's draws: the comparator offset at the spec's 3 sigma, each capacitor
    # ratio at the kit's plate mismatch of its two plates over sqrt(2) (30 draws: the sample
    # standard deviation within 0.6 .. 1.4 of the expected one)
    k = kitmod.load(kit)
    from icicle import spec
    row = next(r for r in spec.rows_for(spec.load(), kit) if r["id"] == "comp_offset")
    assert row["unit"] == "mV"
    off = float(row["limit"]) * 1e-3 / 3           # V
    assert lean.spec_limit(kit, "comp_offset") == pytest.approx(3 * off)
    assert 0.6 * off <= m["mc_sigma"]["comp_offset_v"] <= 1.4 * off
    dd = p["design"]
    pairs = {"a1": ("cs1", "ci1"), "a2": ("cs2", "ci2")}
    pairs.update({"b2": ("cd2", "ci2")} if dd["loop"] != "ciff" else {})
    for name, (c1, c2) in pairs.items():
        want = math.hypot(lean.cap_sigma(k, dd[c1]), lean.cap_sigma(k, dd[c2])) / math.sqrt(2)
        assert 0.6 * want <= m["mc_sigma"][name] <= 1.4 * want, (name, m["mc_sigma"][name], want)


def test_cap_sigma_follows_the_area():
    """A plate of four times the capacitance has about half the mismatch (Pelgrom; the edge
    bias dw of a kit that has one moves it a little), and a 10 x 10 um plate's is the kit's
    coefficient over 10 um, on both kits."""
    for kit in KITS:
        k = kitmod.load(kit)
        s1, s4 = lean.cap_sigma(k, 50e-15), lean.cap_sigma(k, 200e-15)
        assert s1 > s4 > 0 and s4 == pytest.approx(s1 / 2, rel=0.1)
        c = k.data["capacitor"]
        s10 = lean.cap_sigma(k, 100 * k.cap_density)
        assert s10 == pytest.approx(float(c["mismatch"]) / (10 + float(c.get("dw", 0.0))))


def test_corner_target_verdicts_just_past_their_limits():
    """Planted: the prediction's verdict, the behavioural model's (mean less three standard
    errors) and the margin's floor, each just inside and just past its limit."""
    t = 75.0
    assert lean.meets_target(t, t) and not lean.meets_target(t - 0.001, t)
    ok, tol = lean.model_meets_target(t - 0.3, 0.8, 8, t)       # 3 x 0.8 / sqrt(8) = 0.849
    assert ok and tol == pytest.approx(3 * 0.8 / math.sqrt(8))
    assert not lean.model_meets_target(t - tol - 0.001, 0.8, 8, t)[0]
    assert lean.model_meets_target(t - tol + 0.001, 0.8, 8, t)[0]
    # the margin: derived where above the floor, else the floor (both sides)
    sig = lean.ASSUME["margin_sigmas"]
    db, der = lean.margin_of(1.0, 0.5, 0.1)
    assert der == pytest.approx(1.0 + sig * math.hypot(0.5, 0.1)) and db == der
    db, der = lean.margin_of(0.2, 0.3, 0.1)
    assert der < 2.0 and db == lean.ASSUME["margin_floor_db"]
    # the Monte Carlo's spread counts: a larger sd_mc gives a larger margin
    assert lean.margin_of(1.0, 0.5, 0.4)[0] > lean.margin_of(1.0, 0.5, 0.1)[0]


def test_worst_condition_is_the_least():
    """The worst condition is the one of least SNDR, in any order (min for max fails)."""
    for got in ({"slow": 74.0, "fast": 73.2, "mim_low": 75.0},
                {"mim_low": 75.0, "fast": 73.2, "slow": 74.0}):
        assert lean.worst_of(got) == "fast"


@pytest.mark.parametrize("kit", KITS)
def test_no_fault_in_the_plan(kit):
    """No planted fault enters the plan: its record names none (halved, starved, fault)
    and its margin is measured at the design itself."""
    import json
    p = plan(kit)

    def keys(x):
        if isinstance(x, dict):
            for k, v in x.items():
                yield str(k)
                yield from keys(v)
        elif isinstance(x, list):
            for v in x:
                yield from keys(v)
    bad = [k for k in keys(p) if re.search(r"half|halv|starv|fault", k, re.I)]
    assert not bad, bad
    text = json.dumps(p["sndr"]) + lean.table_md(p)
    assert not re.search(r"halved|starved|fault", text, re.I)


@pytest.mark.parametrize("kit", KITS)
def test_plan_conditions_are_the_spec_s(kit):
    """The plan's SNDR limit, its conditions at 90 % supply and the N of its margin are the
    spec's and the benches' (fs, OSR, band and the 90 % factor: tests/test_config.py)."""
    import yaml
    from icicle import spec
    from icicle.sim import modulator_benches as mb
    a = lean.ASSUME
    rows = {r["id"]: r for r in spec.rows_for(spec.load(), kit)}
    assert a["sndr_spec"] == float(rows["sndr_peak"]["limit"]) == float(
        rows["sndr_90pct"]["limit"])
    setup = yaml.safe_load(spec.SPEC.read_text())["setup"]
    corners90 = [str(c) for c in rows["sndr_90pct"]["corners"]]
    for c, t in (a["slow"], a["fast"]):
        assert c in corners90 and float(t) in [float(x) for x in setup["temps"]], (c, t)
    assert a["nominal"] == ("tt", "27")
    assert a["n_est"] == mb.N_FULL               # the spec's runs: N 16384
    assert a["n_model"] > a["n_est"]
    assert plan(kit)["supply"] == kitmod.load(kit).supply


# the planted SNDR faults of the plan's design, predicted (behavioural model, mean over two
# seeds at the predicted peak level): Cs1 halved (kT/C doubles, a1 halves), and the starved
# tail at the fraction its patch fixes (gm ~ sqrt(f), slew ~ f, A0 ~ 1/sqrt(f))
FAULT_DIR = Path(__file__).parent / "faults" / "ota_lean"


def _fault_params(p: dict, fault: str, prm):
    d = p["design"]
    if fault == "cs_half":
        return prm.with_(cs1=prm.cs1 / 2, a1=prm.a1 / 2)
    f = float(patches.header_value(FAULT_DIR / f"{p['kit']}-bias_lean-starved_tail.patch",
                                   "Tail fraction"))
    return prm.with_(gbw1=d["gbw1"] * math.sqrt(f), sr1=d["sr1"] * f,
                     gain1=d["gain1"] / math.sqrt(f))


def verdict(got: dict, spec_db: float) -> tuple[float, list]:
    """(least figure, conditions below the spec) of a fault's figures per condition: caught
    when any condition fails the spec."""
    return min(got.values()), [c for c, v in got.items() if v < spec_db]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fault", ["cs_half", "tail_starved"])
def test_faults_predicted_at_each_condition(kit, fault):
    """Each fault counts as caught when the spec's 72 dB fails at any condition of the plan's
    table (tt nominal; ss 125 C, ff -40 C and the MIM's low corner at 90 % supply); the test
    says at which. One that no condition catches stands on the unmet list with its best
    figure ('target' of this test and fault)."""
    from icicle.analysis import dsm
    p = plan(kit)
    d = p["design"]
    a = lean.ASSUME
    amp = p["sndr"]["amp_dbfs"]
    conds = {"tt 27 C": lean.dsm_params(d),
             "ss 125 C, 90 %": lean.dsm_params(d, 273.15 + float(a["slow"][1])),
             "ff -40 C, 90 %": lean.dsm_params(d, 273.15 + float(a["fast"][1])),
             "MIM low, 90 %": lean.dsm_params(lean._design_scaled(p, p["mim"]["low"]))}
    got = {}
    for c, prm in conds.items():
        q = _fault_params(p, fault, prm)
        got[c] = float(sum(dsm.sndr_at(q, amp, seed=s)["sndr"] for s in (1, 2)) / 2)
    least, caught = verdict(got, a["sndr_spec"])
    print(f"{kit} {fault}: " + ", ".join(f"{c} {v:.2f} dB" for c, v in got.items())
          + f"; caught at {caught or 'no condition'}")
    # caught: the least figure over the conditions below the spec's 72 dB; a miss stands on
    # the list ('target' of this test and fault, its best figure as 'measured')
    assert not unmet.targeted(kit, f"test_faults_predicted_at_each_condition[{fault}]",
                              least, a["sndr_spec"] - 1e-9)


def test_fault_verdict_takes_the_least_condition():
    """One condition just below 72 dB among others above catches the fault, in either order,
    and is named; all at or above 72 dB is a miss whose least figure is reported (a verdict
    that took the greatest figure fails here)."""
    for got in ({"a": 73.0, "b": 71.99, "c": 74.0}, {"c": 74.0, "b": 71.99, "a": 73.0}):
        assert verdict(got, 72.0) == (71.99, ["b"])
    assert verdict({"a": 72.0, "b": 75.0}, 72.0) == (72.0, [])
    assert verdict({"b": 75.0, "a": 72.0}, 72.0) == (72.0, [])


@pytest.mark.parametrize("kit,supply,expect", [("sg13g2", 1.8, "telescopic"),
                                                ("sky130", 1.2, None)])
def test_topology_follows_the_headroom(kit, supply, expect, monkeypatch):
    """The topology is the fits' answer to the headroom, never the kit's name: sg13g2 with a
    planted 1.8 V supply plans the telescopic OTA (folded at 1.2 V); sky130 at 1.2 V has no
    single-stage cascode with the headroom (its devices' VDS at the gain the loop needs),
    and the plan says so."""
    real = kitmod.load

    def load(name):
        k = real(name)
        k.data = dict(k.data, supply=supply)
        return k
    monkeypatch.setattr(kitmod, "load", load)
    # the loop, Vref and stack options do not bear on the topology: one of each (the stack
    # both kits' plans take: with the fixed bias law, the standard stack leaves the planted
    # telescopic OTA2 13 mV short of its range)
    monkeypatch.setattr(lean, "OPTIONS", {"loop": ("cifb",), "vref_frac": (0.6,),
                                          "stack": ("lowest Veff",)})
    if expect is None:          # no single-stage cascode has the headroom: the plan says so
        # (the stack leaves no range, or no option's bias levels and SNDR hold)
        with pytest.raises(lean.PlanError,
                           match=r"no single-stage topology fits|misses the \d+ best options"):
            lean.plan(kit)
        return
    p = lean.plan(kit)
    assert p["topology"] == expect, (p["choice"], p["rejected"])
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
    # the lean plan holds the rule on the op-point Veff (lean.size_matched)
    for veff, l_x, ok in ((0.149, 1.5, False), (0.251, 1.5, False), (0.15, 1.49, False),
                          (0.15, 1.5, True), (0.25, 40.0, True)):
        if ok:
            m = lean.size_matched("pair", f, veff, k.lmin, k.wmin, l_x * k.lmin, 1e-6)
            assert m["matched"] and m["veff_op"] == veff
        else:
            with pytest.raises(lean.PlanError, match="Veff" if l_x >= 1.5 else "L"):
                lean.size_matched("pair", f, veff, k.lmin, k.wmin, l_x * k.lmin, 1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_matched_devices_of_the_plan(kit):
    k = kitmod.load(kit)
    for o in ("ota1", "ota2"):
        for role, d in plan(kit)[o]["devices"].items():
            if role in ("in", "src_y", "src_x"):
                assert d["matched"] and 0.15 - 1e-9 <= d["veff_op"] <= 0.25 + 1e-9, (o, role, d)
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


# ---- the plan's OTA models (issue 22) -------------------------------------------------------
def test_kick_matches_charge_conservation():
    """lean.kick against the capacitor network solved directly: the step dV on Cs at t = 0+,
    the OTA's output a current source (no charge yet): nodes X and out share charge."""
    import numpy as np
    for cs, cp, ci, clx in ((36e-15, 15e-15, 216e-15, 28e-15), (170e-15, 5e-15, 1.7e-12, 5e-15),
                            (10e-15, 20e-15, 20e-15, 200e-15)):
        dy = 0.3
        dv = dy * ci / cs                         # the step that ends in dy at the output
        # Cs (dX - dV) + Cp dX + Ci (dX - dO) = 0 ; Ci (dO - dX) + Cl dO = 0
        A = np.array([[cs + cp + ci, -ci], [-ci, ci + clx]])
        dx, do = np.linalg.solve(A, [cs * dv, 0.0])
        assert lean.kick(dy, cs, cp, ci, clx) == pytest.approx(do, rel=1e-12)
        assert do > 0                               # the wrong way: the final step is -dy


@pytest.mark.parametrize("kit", KITS)
def test_settling_holds_at_every_corner_and_a_planted_kickless_sizing_fails(kit):
    p = plan(kit)
    F = lean._fits_all(kit, None)
    X = p["polarity"]["input"]
    t_s = lean.ASSUME["t_settle_frac"] / lean.ASSUME["fs"]
    for o in ("ota1", "ota2"):
        ota = p[o]
        dev = dict(ota["devices"]["in"])
        c_own = ota["phases"][0]["cl_tot"] - ota["phases"][0]["cl"]
        phases = [{k: ph[k] for k in ("name", "cl", "beta", "dy", "eps", "kick")}
                  for ph in ota["phases"]]
        law = ota["bias_law"]
        times = lean.corner_times(F, X, law, dev, ota["i_tail"], phases, c_own, t_s)
        assert max(times.values()) <= t_s * (1 + 1e-3), (o, max(times, key=times.get))
        # the old model: no kick, the tail sized at tt only -> the plan's own check fails
        no_kick = [dict(ph, kick=0.0) for ph in phases]
        k = lean.gm_k(F[lean.ASSUME["nominal"]][X], dev["l"], lean.ASSUME["veff_in"])
        need = max((ph["cl"] + c_own) / t_s * (max(ph["dy"] - k * lean.ASSUME["veff_in"] /
                   ph["beta"], 0.0) + math.log(1 / ph["eps"]) * k * lean.ASSUME["veff_in"] /
                   ph["beta"]) for ph in no_kick)
        r = need / ota["i_tail"]                  # W, ID and gm scale with the tail current
        old = dict(dev, w=dev["w"] * r, id=dev["id"] * r, gm=dev["gm"] * r)
        t_old = lean.corner_times(F, X, law, old, need, phases, c_own, t_s)
        if o == "ota1":                          # the kick dominates OTA1's integration phase
            assert max(t_old.values()) > 1.2 * t_s, (kit, o, max(t_old.values()) / t_s)


def test_choice_rule_just_inside_and_past_the_area_aim():
    aim = lean.ASSUME["area_aim_mm2"]
    row = lambda n, ua, mm2, ok=True: {"name": n, "total_uA": ua, "area_mm2": mm2,
                                       "sndr_ok": ok}
    t = [row("low current, area just past the aim", 3.0, aim + 1e-6),
         row("more current, area at the aim", 4.0, aim), row("least current, misses the target", 1.0,
                                                              0.005, ok=False)]
    best, why = lean.choose(t, aim)
    assert best["name"] == "more current, area at the aim" and "least current" in why
    t[1]["area_mm2"] = aim + 2e-6                   # none within: the least area
    best, why = lean.choose(t, aim)
    assert best["name"] == "low current, area just past the aim" and "least area" in why
    assert lean.choose([row("x", 1.0, 0.001, ok=False)], aim)[0] is None


@pytest.mark.parametrize("kit", KITS)
def test_options_reported_and_floorplans(kit):
    p = plan(kit)
    rows = p["options"]
    # every combination is either a whole plan or rejected with its reason
    n = len(lean.TOPOLOGIES) * len(lean.BIAS_LAWS) * math.prod(len(v) for v in
                                                               lean.OPTIONS.values())
    assert len(rows) + len(p["rejected"]) == n
    assert len(rows) >= 2 and sum(r.get("chosen", False) for r in rows) == 1
    for r in rows:
        assert r["total_uA"] > 0 and r["mim_pF"] > 0 and r["area_mm2"] > 0
    names = " ".join([r["name"] for r in rows] + list(p["rejected"]))
    for word in ("feed-forward", "Boser-Wooley", "Vref 60%", "Vref 80%", "low Veff"):
        assert word in names
    ar = p["area"]
    fp = p["assumptions"]["floorplan"]
    assert ar["beside_mm2"] == pytest.approx((ar["mim_um2"] + ar["devices_um2"]) * fp * 1e-6)
    assert ar["over_mm2"] == pytest.approx(max(ar["mim_um2"], ar["devices_um2"]) * fp * 1e-6)


# ---- the CMFB switches, sized from the levels they pass (lean_bias.cmfb_switch) ------------
SW_FIELDS = ("w", "l", "type", "ron_worst", "ron_worst_at", "tau", "tau_phase",
             "tau_condition", "tau_ron", "plate_error", "error", "rule", "narrower", "types")


@pytest.mark.parametrize("kit", KITS)
def test_cmfb_switch_meets_its_rule_and_a_grid_step_less_fails(kit):
    """The plan's CMFB switch of each OTA: the record carries the rule's fields; the rule reads
    the OTA's own settling row from the spec and runs at every condition of the OTA's full form;
    the width (kit grid, L = Lmin) meets its time constant at the worst condition, and the width
    one grid step narrower (simulated) does not, unless the width is the kit's minimum."""
    from icicle import spec
    from icicle.analysis import lean_bias as lb
    k = kitmod.load(kit)
    p = plan(kit)
    rows = {r["id"]: r for r in spec.rows_for(spec.load(), kit)}
    a = lean.ASSUME
    for o in ("ota1", "ota2"):
        sw = p[o]["bias"]["cmfb"]["switch"]
        assert all(f in sw for f in SW_FIELDS), (o, sorted(sw))
        assert set(sw["ron_worst_at"]) == {"switch", "condition", "v"}
        r = sw["rule"]
        assert r["row"] == f"{o}_settle" and r["limit"] == float(rows[r["row"]]["limit"])
        assert r["conditions"] == len(k.corners) * len(k.temps) * 2
        assert r["supplies"] == pytest.approx([a["supply_frac"] * k.supply, k.supply])
        assert r["t_window"] == pytest.approx(a["t_settle_frac"] / a["fs"])
        assert r["c_node"] == pytest.approx(r["c_plate"] + r["c_par"])
        assert r["c_plate"] == pytest.approx(p[o]["bias"]["cmfb"]["c_refresh"])
        # on the kit's grid, at the kit's least length, of a type the circuit draws
        assert sw["type"] in lb.SW_TYPES and sw["l"] == pytest.approx(k.lmin)
        assert sw["w"] >= k.wmin - 1e-9
        assert sw["w"] == pytest.approx(round(sw["w"] / k.grid) * k.grid, abs=1e-9)
        # tau: the slower phase's two switches in series at their worst levels, on the node
        assert sw["tau"] == pytest.approx(sum(x["ron"] for x in sw["tau_ron"].values())
                                          * r["c_node"])
        assert sw["ron_worst"] >= max(x["ron"] for x in sw["tau_ron"].values()) * (1 - 1e-9)
        # the chosen width meets its own rule at the worst condition
        assert sw["tau"] <= r["tau_max"], (o, sw["tau"], r["tau_max"])
        assert sw["error"] == pytest.approx(lb.switch_error(sw["tau"], r["t_window"],
                                                            r["c_node"], r["beta_gm"]))
        assert sw["error"] <= r["share"] * r["limit"] * (1 + 1e-9)
        assert sw["plate_error"] == pytest.approx(math.exp(-r["t_window"] / sw["tau"]))
        # one grid step narrower fails the rule (the rule takes the least width that passes)
        n = sw["narrower"]
        if sw["w"] > k.wmin + 1e-9:
            assert n["w"] == pytest.approx(sw["w"] - k.grid)
            assert n["tau"] > r["tau_max"], (o, n, r["tau_max"])
            assert lb.switch_error(n["tau"], r["t_window"], r["c_node"], r["beta_gm"]) > \
                r["share"] * r["limit"]
        else:
            assert n is None
        # the type taken is the one of least channel area among those that pass
        fit = {t: x for t, x in sw["types"].items() if x["w_est"] is not None}
        assert sw["type"] == min(fit, key=lambda t: (fit[t]["area_um2"], lb.SW_TYPES.index(t)))


def test_cmfb_switch_rule_inverts_and_a_planted_tau_past_it_fails():
    """switch_error rises with tau below the window; tau_for is its inverse: the tau it gives
    meets the error, 1 % more does not; at a tau the OTA settles with, the whole plate error
    counts (the doublet's start capped at the step)."""
    from icicle.analysis import lean_bias as lb
    t_w, c = 156.25e-9, 16e-15
    for bgm in (5.8e-6, 3.3e-5, 2.2e-6):
        for e in (3.05e-5, 1.5e-4, 2e-4):
            tau = lb.tau_for(e, t_w, c, bgm)
            assert lb.switch_error(tau, t_w, c, bgm) == pytest.approx(e, rel=1e-6)
            assert lb.switch_error(tau * 1.01, t_w, c, bgm) > e
            assert lb.switch_error(tau * 0.99, t_w, c, bgm) < e
    # a branch as fast as the OTA (c / (tau beta gm) >= 1): the whole plate error
    assert lb.switch_error(20e-9, t_w, c, 1e-7) == pytest.approx(math.exp(-t_w / 20e-9),
                                                                 rel=1e-12, abs=0)
    assert lb.switch_error(20e-9, t_w, c, 1e-5) == pytest.approx(
        c / (20e-9 * 1e-5) * math.exp(-t_w / 20e-9), rel=1e-12, abs=0)


@pytest.mark.parametrize("kit", KITS)
def test_cmfb_switches_drawn_as_the_plan_sized_them(kit):
    """ota_lean draws the eight CMFB switches of each OTA at the record's W, L and type: a
    gate as two devices, a planted lone nmos or pmos as one."""
    import copy
    from icicle.circuits import ota_lean
    k = kitmod.load(kit)
    p = plan(kit)
    for o in ("ota1", "ota2"):
        sw = p[o]["bias"]["cmfb"]["switch"]
        for typ, n, kinds in (("tg", 16, {"nmos", "pmos"}), ("nmos", 8, {"nmos"}),
                              ("pmos", 8, {"pmos"})):
            q = copy.deepcopy(p)
            q[o]["bias"]["cmfb"]["switch"]["type"] = typ
            devs = [d for d in ota_lean.build(k, q, o).devices if d.role == "CMFB switch"]
            assert len(devs) == n and {d.kind for d in devs} == kinds
            assert all(d.w == pytest.approx(sw["w"]) and d.l == pytest.approx(sw["l"])
                       for d in devs)
        q = copy.deepcopy(p)
        q[o]["bias"]["cmfb"]["switch"]["type"] = "nfet"
        with pytest.raises(ota_lean.OtaError, match="unknown type"):
            ota_lean.build(k, q, o)
    assert lean.cmfb_devices(p["ota1"]) == (16 if p["ota1"]["bias"]["cmfb"]["switch"]["type"]
                                            == "tg" else 8)
