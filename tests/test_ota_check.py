"""The lean plan's OTAs in simulation (icicle.analysis.ota_check) on committed plan records
(tests/cases/lean_plan_<kit>.json, copies of build/<kit>/analysis/lean.json): OTA1 at tt 27 C,
the planted faults (load source at 0.3 of its width, tail at 1/8 of its current), the plan
held to simulation at ss 125 C (swing, gain, settling, kick; the old models planted), and the
-6 dB edge finder on an analytic curve."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from icicle import kit as kitmod
from icicle.analysis import ota_check as oc
from icicle.circuits import opcheck

CASES = Path(__file__).parent / "cases"
KITS = ("sky130", "sg13g2")
TT = [("tt", 27.0, 1.0)]
_RUNS = {}


def plan(kit):
    return json.loads((CASES / f"lean_plan_{kit}.json").read_text())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """OTA1 at tt 27 C, once per kit in one parallel run: unfaulted (DC + settling), the load
    sources at half W (DC), the tail at 1/8 of its current (settling)."""
    def get(kit, what):
        if kit not in _RUNS:
            wd = tmp_path_factory.mktemp(f"ota_check_{kit}")
            rows = oc.check_many(kit, plan(kit), "ota1",
                                 {"base": (None, ("dc", "settle")),
                                  "load": ({"w_src_y": 0.3}, ("dc",)),
                                  "tail": ({"i_tail": 0.125}, ("settle",))},
                                 conds=TT, workdir=wd, workers=4)
            _RUNS[kit] = {k: v[0] for k, v in rows.items()}
        return _RUNS[kit][what]
    return get


# ---- the measurement ----------------------------------------------------------------------------
def _tanh_curve(a0, vmax, vod_hi, step=1e-3):
    """vod = vmax tanh(a0 vid / vmax), sampled every `step` in vod (as the DC bench does) from
    -vod_hi to +vod_hi: incremental gain a0 (1 - (vod/vmax)^2)."""
    vod = np.arange(-vod_hi, vod_hi + step / 2, step)
    vid = vmax / a0 * np.arctanh(vod / vmax)
    return vod, vid


def test_edges_6db_on_tanh():
    a0, vmax = 1000.0, 0.6
    edge = vmax * math.sqrt(1 - oc.DB6)          # gain a0 (1 - x^2) = a0 10^(-6/20)
    vod, vid = _tanh_curve(a0, vmax, 0.59)
    e = oc.edges_6db(vod, vid)
    assert e["a0"] == pytest.approx(a0, rel=1e-4)
    assert e["edge_hi"] == pytest.approx(edge, abs=2e-4)
    assert e["edge_lo"] == pytest.approx(-edge, abs=2e-4)
    assert e["swing_per_side"] == pytest.approx(edge, abs=2e-4)
    # the sweep ends 2 mV past the edge: found; 2 mV short of it: not there (None)
    past = oc.edges_6db(*_tanh_curve(a0, vmax, edge + 2e-3))
    assert past["edge_hi"] == pytest.approx(edge, abs=2e-4)
    inside = oc.edges_6db(*_tanh_curve(a0, vmax, edge - 2e-3))
    assert inside["edge_hi"] is None and inside["edge_lo"] is None
    assert inside["swing_per_side"] is None
    # a gain curve twice as wide has its edges twice as far (the finder follows the curve)
    wide = oc.edges_6db(*_tanh_curve(a0, 2 * vmax, 1.19))
    assert wide["edge_hi"] == pytest.approx(2 * edge, abs=4e-4)


def test_edges_need_the_centre():
    vod, vid = _tanh_curve(1000.0, 0.6, 0.5)
    with pytest.raises(oc.CheckError):
        oc.edges_6db(vod[vod > 0.01], vid[vod > 0.01])


# ---- the netlist --------------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_op_vdsat_name_is_the_models(kit):
    """kit.yaml's devices.<kind>.op_vdsat is the saturation voltage the model reports."""
    k = kitmod.load(kit)
    have = opcheck.names(k)["vdsat"]
    for kind in ("nmos", "pmos"):
        assert k.data["devices"][kind]["op_vdsat"] == have
    assert oc.op_names(k)["vdsat"] == have


@pytest.mark.parametrize("kit", KITS)
def test_netlist_holds_the_plan(kit):
    """Every planned device appears at its W/L on both sides, the tail once; a W fault
    changes the OTA's device and not its replica."""
    k, p = kitmod.load(kit), plan(kit)
    text = oc.netlist(k, p, "ota1")
    devs = p["ota1"]["devices"]
    for role, d in devs.items():
        for side in (("",) if role == "tail" else ("_a", "_b")):
            line = next(l for l in text.splitlines() if l.startswith(f"X{role}{side} "))
            assert k._fmt_len(d["w"]) in line and k._fmt_len(d["l"]) in line
    faulted = oc.netlist(k, p, "ota1", fault={"w_src_y": 0.5})
    w = devs["src_y"]["w"]
    ota = [l for l in faulted.splitlines() if l.startswith("Xsrc_y_a ")][0]
    rep = [l for l in faulted.splitlines() if l.startswith("Xr_src_y ")][0]
    assert k._fmt_len(w / 2) in ota and k._fmt_len(w) in rep
    lo, hi = oc.plan_range(p, "ota1", p["vdd90"])
    assert hi - lo == pytest.approx(p["ota1"]["swing_stack"], abs=1e-9)


# ---- the simulated OTA --------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_gain_and_swing_at_tt(kit, runs):
    r = runs(kit, "base")
    print(f"{kit} OTA1 tt 27 C: A0 {r['a0']:.4g}, swing/side {r['swing_per_side']:.3f} V "
          f"(edges {r['edge_lo']:+.3f} / {r['edge_hi']:+.3f} V), CM {r['voc_centre']:.4f} V "
          f"(target {r['vcm_target']:.4f}), settle error {r['settle_error']:.3g}")
    assert math.isfinite(r["a0"]) and r["a0"] > 1
    assert 0 < r["swing_per_side"] < r["vdd"]
    assert r["edge_lo"] == pytest.approx(-r["edge_hi"], abs=0.01)     # symmetric OTA
    assert abs(r["voc_centre"] - r["vcm_target"]) < 0.01
    assert r["a0"] == pytest.approx(np.interp(0.0, r["transfer"]["vod"],
                                              np.gradient(r["transfer"]["vod"],
                                                          r["transfer"]["vid"])), rel=1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_gain_within_10x_of_plan(kit, runs):
    """The plan's hand-model DC gain (a0_nom, tt 27 C) against the simulated OTA."""
    r = runs(kit, "base")
    ratio = r["a0"] / r["plan"]["a0_nom"]
    print(f"{kit} OTA1 tt 27 C: A0 {r['a0']:.4g}, plan a0_nom {r['plan']['a0_nom']:.4g}, "
          f"simulated / plan = {ratio:.4g}")
    assert 0.1 < ratio < 10, f"simulated A0 / plan a0_nom = {ratio:.4g}"


@pytest.mark.parametrize("kit", KITS)
def test_narrow_load_is_seen(kit, runs):
    """Load sources at 0.3 of their W (their replicas kept; at half W the plan's VDS margin
    still holds the gain; 0.3 keeps sky130's above its Wmin): the CMFB drives them to a larger Veff,
    and at the planned VDS they lose saturation: the gain falls and the output range over
    which the gain holds the unfaulted OTA's -6 dB level shrinks (the ideal CMFB holds the
    output CM; its shift is printed)."""
    r0, r1 = runs(kit, "base"), runs(kit, "load")
    ref = oc.edges_6db(r1["transfer"]["vod"], r1["transfer"]["vid"], a0_ref=r0["a0"])
    sw_ref = ref["swing_per_side"] or 0.0
    print(f"{kit}: 0.3 W load: A0 {r0['a0']:.4g} -> {r1['a0']:.4g}, swing/side "
          f"{r0['swing_per_side']:.3f} -> {r1['swing_per_side']:.3f} V (own -6 dB), "
          f"{sw_ref:.3f} V (unfaulted -6 dB level), CM {r0['voc_centre']:.4f} -> "
          f"{r1['voc_centre']:.4f} V, src_y Veff {r0['devices']['src_y_a']['veff']:.3f} -> "
          f"{r1['devices']['src_y_a']['veff']:.3f} V")
    # the bench sees the fault: the CMFB drives the narrow loads to a much larger Veff and the
    # gain falls (by 47 % on sky130's telescopic OTA, by 4 % on sg13g2's folded one, whose
    # loads the plan holds at a VDS with margin and whose up side is the input pair's ro in
    # parallel)
    assert r1["devices"]["src_y_a"]["veff"] > r0["devices"]["src_y_a"]["veff"] + 0.1
    assert r1["a0"] < r0["a0"]
    assert sw_ref <= r0["swing_per_side"]
    # the unfaulted run against its own A0 is the same measurement as the default
    own = oc.edges_6db(r0["transfer"]["vod"], r0["transfer"]["vid"], a0_ref=r0["a0"])
    assert own["swing_per_side"] == pytest.approx(r0["swing_per_side"], abs=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_starved_tail_settles_worse(kit, runs):
    r0, r1 = runs(kit, "base"), runs(kit, "tail")
    print(f"{kit}: settle error {r0['settle_error']:.3g} -> {r1['settle_error']:.3g} "
          f"with the tail at 1/8")
    assert r1["settle_error"] > 10 * r0["settle_error"]


# ---- the plan held to simulation (the slow corner: its swing, its worst gain) ----------------
SS = [("ss", 125.0, 0.9)]
_SS: dict = {}


def ss_run(kit, tmp_path_factory):
    if kit not in _SS:
        wd = tmp_path_factory.mktemp(f"ota_check_ss_{kit}")
        _SS[kit] = oc.check(kit, plan(kit), "ota1", conds=SS, workdir=wd,
                            benches=("dc", "settle"), workers=2)[0]
    return _SS[kit]


def model_figures(kit: str, p: dict, vdsat: str = "measured", gds: str = "at its VDS"):
    """The plan's swing (per side) and DC gain of OTA1 at ss/125 C, 90 % supply, from the
    record's devices and the current fits, with the model the plan uses or a planted old one:
    vdsat 'veff/n' (every stack device at Veff/n + v_margin), gds 'at VREF' (lambda of the
    saturated device, whatever its VDS)."""
    from icicle.analysis import lean
    F = lean._fits_all(kit, None)
    o = p["ota1"]
    X, Y = p["polarity"]["input"], p["polarity"]["load"]
    fs_ = F[lean.ASSUME["slow"]]
    s_slow = o["slow_scale"]
    stack, rng, vds = lean.stack_vds(o["topology"], F, X, Y, o["devices"], o["bias_law"],
                                     o["k_hold"], p["vdd90"])
    if vdsat == "veff/n":
        vm = p["assumptions"]["v_margin"]
        rng = p["vdd90"] - sum(x["veff_slow"] / lean.at_l(fs_[x["type"]], "n",
                                                          o["devices"][x["role"]]["l"]) + vm
                               for x in stack)
    if gds == "at VREF":
        vds = {r: 10.0 for r in vds}
    a0 = lean._a0(o["topology"], fs_, X, Y, o["devices"], s_slow, vds)
    return rng, a0


@pytest.mark.parametrize("kit", KITS)
def test_plan_held_to_simulation_at_the_slow_corner(kit, tmp_path_factory):
    """OTA1 of the committed plan at ss 125 C, 90 % supply: the simulated -6 dB swing within
    0.85..1.2 of the plan's (the plan may be a little conservative), the simulated DC gain
    within 0.8..1.8 of the plan's at that corner (no more than 25 % optimistic), the settling
    error within eps and the kick within 10 %.  The old models, planted into the plan's own
    figures, fall outside: vdsat = Veff/n overstates the swing, lambda at VREF the gain."""
    p = plan(kit)
    r = ss_run(kit, tmp_path_factory)
    o = p["ota1"]
    sw, a0 = model_figures(kit, p)
    # the stack's own range (the plan's "swing" is what the bias levels leave of it)
    assert sw == pytest.approx(o["swing_stack"], rel=1e-3)
    assert a0 == pytest.approx(o["a0_corners"]["ss/125"], rel=1e-3)
    print(f"{kit} OTA1 ss/125 0.9 VDD: swing sim {r['swing_per_side']:.3f} / plan {sw:.3f} V, "
          f"A0 sim {r['a0']:.4g} / plan {a0:.4g}, settle {r['settle_error']:.3g} (eps "
          f"{o['eps']:.3g}), kick sim {r['kick']:.3f} / plan {o['kick']:.3f} V")
    assert 0.85 <= r["swing_per_side"] / sw <= 1.2
    assert 0.8 <= r["a0"] / a0 <= 1.8
    assert r["settle_error"] <= o["eps"]
    assert r["kick"] == pytest.approx(o["kick"], rel=0.1)
    sw_old, _ = model_figures(kit, p, vdsat="veff/n")
    _, a0_old = model_figures(kit, p, gds="at VREF")
    print(f"  planted: swing with Veff/n {sw_old:.3f} V, A0 with lambda at VREF {a0_old:.4g}")
    assert r["swing_per_side"] / sw_old < 0.85
    assert r["a0"] / a0_old < 0.8


def test_missing_plan_is_one_clear_line(tmp_path):
    """A plan record that is not there: one line naming it, exit 2, no simulation."""
    import subprocess
    import sys
    env = {**__import__("os").environ, "PYTHONPATH": str(Path(__file__).resolve().parents[1] / "src")}
    p = subprocess.run([sys.executable, "-m", "icicle.analysis.ota_check", "--kit", "sky130",
                        "--plan", str(tmp_path / "none.json")], env=env, capture_output=True,
                       text=True)
    assert p.returncode == 2
    assert p.stdout.strip().splitlines() == [f"ota_check: no plan record {tmp_path / 'none.json'}"]
