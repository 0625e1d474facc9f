"""Device fits (icicle.analysis.devfit) against ngspice's own operating point, both kits.

One characterisation per kit (all five corners, 27 C only: ~10 s on 2 cores for both kits).

Tolerances (hand/sim - 1, at tt 27 C, Veff = 0.15 / 0.2 / 0.25 V, L = 1.5 / 2 / 4 Lmin):
  gm, two-parameter correction gm = 2 ID/(k1 Veff + v0): 3 %. It is a line fit of ID/gm over
      the same Veff window (observed residual < 1 %); 3 % leaves room for interpolation on the
      5 mV VGS grid and is still far below the 13-21 % error of the plain square law, so a
      wrong or missing correction fails.
  gm, one-factor correction gm = 2 ID/(k Veff): 12 %. One k cannot follow the curvature of
      gm/ID over 0.15..0.25 V (observed up to 9.4 %, sg13g2 nmos); the plain law is off 21 %.
  gds = lam * ID: 3 % at Veff = 0.2 V (where lam is fitted, from the ID(VDS) line fit over
      VREF +- 0.1 supply, compared with the op-point gds at VREF: observed < 1.5 %); with the
      per-Veff lam_v at every Veff: 3 %.
  ID = K'/2 W/L Veff^2: 12 %. K' is the peak slope of sqrt(ID): the law underestimates ID at
      Veff = 0.15 V by up to 10 % (moderate inversion), < 3 % at 0.2-0.25 V. A wrong W in the fit
      (x2) makes this 50 % off: see test_planted_wrong_width_is_caught.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icicle import kit as kitmod
from icicle.analysis import devfit

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]
TOL_GM_LIN = 0.03
TOL_GM_K = 0.12
TOL_GDS = 0.03
TOL_ID = 0.12


@pytest.fixture(scope="module", params=KITS)
def fits(request, tt_fits):
    # shared with the other tests of the pytest run (conftest.tt_fits); a missing kit fails
    return tt_fits(request.param)


def _max_err(rows, col, veff=None):
    return max(abs(r[col]) for r in rows if veff is None or abs(r["veff"] - veff) < 1e-9)


def test_gm_matches_op_point(fits):
    rows = fits.check
    assert fits.meta["check_at"] == ["tt", "27"]
    assert _max_err(rows, "err_gm_lin") < TOL_GM_LIN
    assert _max_err(rows, "err_gm_corr") < TOL_GM_K
    # the correction is needed: the plain square law is worse than the corrected one
    assert _max_err(rows, "err_gm") > _max_err(rows, "err_gm_lin")


def test_gds_matches_op_point(fits):
    rows = fits.check
    assert _max_err(rows, "err_gds", veff=devfit.VEFF_LAM) < TOL_GDS
    assert _max_err(rows, "err_gds_v") < TOL_GDS


def id_errors(kit, fits, f=None):
    """Square-law ID error of the tt 27 C fit f (default: refitted from the sweeps)."""
    sw = fits.sweeps["tt", "27"]
    f = f or {kind: devfit.fit_device(kit, sw, kind, 27.0) for kind in devfit.KINDS}
    return [r["err_id"] for r in devfit.check_rows(kit, sw, f)]


def test_square_law_current(fits):
    kit = kitmod.load(fits.kit)
    assert max(abs(e) for e in id_errors(kit, fits)) < TOL_ID


def test_planted_wrong_width_is_caught(fits, monkeypatch):
    """A fit fed a wrong W (2x: the geometry it reads, replaced here) must break the ID check
    above (which reads the true W)."""
    kit = kitmod.load(fits.kit)
    ls, ws = devfit.geometry(kit)
    sw = fits.sweeps["tt", "27"]
    with monkeypatch.context() as m:
        m.setattr(devfit, "geometry", lambda k: (ls, [2 * w for w in ws]))
        f = {kind: devfit.fit_device(kit, sw, kind, 27.0) for kind in devfit.KINDS}
    assert devfit.geometry(kit) == (ls, ws)
    errs = id_errors(kit, fits, f)
    print(f"{fits.kit}: planted 2x W -> max |ID error| {max(abs(e) for e in errs):.3f}")
    assert max(abs(e) for e in errs) > TOL_ID


def sanity_errors(d: dict, ls: list[float]) -> list[str]:
    bad = []
    if not 0.2 <= d["vt"] <= 1.0:
        bad.append(f"vt {d['vt']:.3f}")
    if not 1.0 <= d["n"] <= 2.0:
        bad.append(f"n {d['n']:.2f}")
    if not d["gamma"] > 0:
        bad.append(f"gamma {d['gamma']:.3f}")
    if not 1e-6 < d["kp"] < 1e-3:
        bad.append(f"kp {d['kp']:.3g}")
    lam = [d["lam"][devfit.key(l)] for l in ls]
    if not all(x > 0 for x in lam) or not all(a > b for a, b in zip(lam, lam[1:])):
        bad.append(f"lambda(L) {lam}")
    if not d["lam_a"] > 0:
        bad.append("lam_a")
    return bad


def test_fits_are_physical(fits):
    ls = fits.meta["L"]
    for c, byt in fits.fits.items():
        for kind in devfit.KINDS:
            d = byt["27"][kind]
            assert not sanity_errors(d, ls), (fits.kit, c, kind, sanity_errors(d, ls))
            assert set(d) >= {"vt", "gamma", "kp", "n", "lam", "lam_a", "gm_corr"}
    assert fits.get("tt", 27, "nmos")["kp"] > fits.get("tt", 27, "pmos")["kp"]
    json.dumps(fits.to_json())  # serialisable


def corner_errors(f: dict) -> list[str]:
    """Project corners are named by effect (nmos first): check it with |Vt| at 27 C."""
    vt = {c: {k: f[c]["27"][k]["vt"] for k in devfit.KINDS} for c in f}
    bad = []
    for kind in devfit.KINDS:
        if not vt["ss"][kind] > vt["tt"][kind] > vt["ff"][kind]:
            bad.append(f"{kind}: ss/tt/ff Vt not ordered")
    if not (vt["fs"]["nmos"] < vt["tt"]["nmos"] and vt["fs"]["pmos"] > vt["tt"]["pmos"]):
        bad.append("fs is not fast nmos / slow pmos")
    if not (vt["sf"]["nmos"] > vt["tt"]["nmos"] and vt["sf"]["pmos"] < vt["tt"]["pmos"]):
        bad.append("sf is not slow nmos / fast pmos")
    return bad


def test_corner_mapping_by_effect(fits):
    assert not corner_errors(fits.fits), (fits.kit, corner_errors(fits.fits))


def test_planted_corner_swap_is_caught(fits):
    f = copy.deepcopy(fits.fits)
    f["fs"], f["sf"] = f["sf"], f["fs"]
    assert corner_errors(f)


def test_planted_lambda_fault_is_caught(fits):
    d = copy.deepcopy(fits.get("tt", 27, "nmos"))
    ls = fits.meta["L"]
    d["lam"][devfit.key(ls[-1])] = 2 * d["lam"][devfit.key(ls[0])]
    assert sanity_errors(d, ls)
    assert np.isfinite(d["lam_a"])


def test_op_point_gm_is_dId_dVgs(fits):
    """The op-point vectors read (Kit.op_vector) are the right ones: ngspice's gm equals the
    numerical derivative of the swept ID within 3 % over 0.1 V < Veff < 0.3 V. (Not exact on
    sky130: its BSIM4 op gm is the intrinsic one, without the source series resistance, up to
    2.3 % above dID/dVGS at L = 1.5 Lmin, W = 5 um, ID ~ 0.2 mA.)"""
    sw = fits.sweeps["tt", "27"]
    ls, ws = fits.meta["L"], fits.meta["W"]
    for kind in devfit.KINDS:
        for il, l in enumerate(ls):
            i = il * len(ws) + len(ws) - 1
            vt = fits.get("tt", 27, kind)["vt_L"][devfit.key(l)]
            m = (sw.vgs > vt + 0.1) & (sw.vgs < vt + 0.3)
            g = np.gradient(sw.id[kind, i], sw.vgs)
            assert np.max(np.abs(sw.gm[kind, i][m] / g[m] - 1)) < 0.03, (kind, l)


# --- gate capacitance and noise (benches/device/mos_tb-noise.spice) ---------------------------
# Ranges: gamma_noise 0.5..2.5 holds the long-channel 2/3, the short-channel values of 1..2
# reported for these nodes and the series-resistance noise sky130's BSIM4 cards add (observed
# 0.83..1.92 at tt 27 C); cox is the saturation Cgg/(W L) incl. overlap, 4..20 fF/um2 for gate
# oxides of 2..5 nm (observed 6.0..10.7). A fault that reads gm in place of the white S_id gives
# gamma = 1/(4kT) ~ 6e19, and a Cgg read in pF or per um (not um2) leaves the cox range.
GAMMA_NOISE = (0.5, 2.5)
COX = (4e-15, 20e-15)


def noise_errors(d: dict) -> list[str]:
    bad = []
    if not GAMMA_NOISE[0] <= d["gamma_noise"] <= GAMMA_NOISE[1]:
        bad.append(f"gamma_noise {d['gamma_noise']:.3g}")
    if not COX[0] <= d["cox"] <= COX[1]:
        bad.append(f"cox {d['cox'] * 1e15:.3g} fF/um2")
    if not (d["kf_area"] > 0 and d["kf_v"] > 0 and 0.5 < d["ef"] < 1.5):
        bad.append(f"flicker kf_area {d['kf_area']:.3g} kf_v {d['kf_v']:.3g} ef {d['ef']:.2f}")
    return bad


def test_noise_and_cox_are_physical(fits):
    for c in fits.fits:
        for kind in devfit.KINDS:
            d = fits.get(c, 27, kind)
            assert not noise_errors(d), (fits.kit, c, kind, noise_errors(d))
            # the white level read at F_WHITE is flat to 10 x F_WHITE once flicker is removed
            assert all(abs(v - 1) < 0.05 for v in d["white_flat_L"].values()), d["white_flat_L"]


def test_planted_gm_as_noise_is_caught(fits):
    """gm read in place of the white drain-noise density S_id must fail the gamma range."""
    kit = kitmod.load(fits.kit)
    nz = fits.noise["tt", "27"]
    bad = {}
    for k, d in nz.items():       # a copy whose 'sid' is rescaled so its white level reads gm
        kf, ef = devfit.flicker_fit(d["f"], d["sid"])
        s_w = devfit.white_level(d["f"], d["sid"], kf, ef, devfit.F_WHITE)
        bad[k] = dict(d, sid=d["sid"] * d["gm"] / s_w)
    for kind in devfit.KINDS:
        ok = devfit.noise_fit(kit, nz, kind)
        assert not noise_errors(ok)
        faulty = devfit.noise_fit(kit, bad, kind)
        errs = noise_errors(faulty)
        print(f"{fits.kit} {kind}: planted gm-for-S_id -> {errs}")
        assert any(e.startswith("gamma_noise") for e in errs)


# --- the same fits and pictures on any machine ------------------------------------------------
# The least-squares fits differ in their last digits (~1e-12 relative) with OpenBLAS's kernel
# (OPENBLAS_CORETYPE, set on some processors), its thread count and numpy's SIMD level; the
# report's pictures then differed by tens of pixels from machine to machine. The fit is run again
# from the same run folders under other settings: the fits (JSON) and the three pictures must be
# the same bytes.
def _simd_found() -> list[str]:
    from numpy._core import _multiarray_umath as mu
    return [f for f in mu.__cpu_dispatch__ if mu.__cpu_features__.get(f)]


def _settings() -> dict:
    return {"as is": {},
            "generic BLAS kernel, 1 thread, no numpy SIMD dispatch": {
                "OPENBLAS_CORETYPE": "Prescott", "OPENBLAS_NUM_THREADS": "1",
                "NPY_DISABLE_CPU_FEATURES": " ".join(_simd_found())},
            "4 BLAS threads": {"OPENBLAS_NUM_THREADS": "4"}}


def _refit(kit: str, rundir, out, extra: dict) -> dict:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **extra)
    p = subprocess.run([sys.executable, "-m", "icicle.analysis.devfit", "--kit", kit,
                        "--refit", str(rundir), "--json", str(out / "devfit.json"),
                        "--plots", str(out)], env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return {f.name: f.read_bytes() for f in sorted(out.iterdir())}


def json_differences(a, b, path="") -> list[str]:
    """Paths where two fit records differ (values compared exactly)."""
    if isinstance(a, dict) and isinstance(b, dict):
        if set(a) != set(b):
            return [f"{path}: keys {sorted(set(a) ^ set(b))}"]
        return [d for k in a for d in json_differences(a[k], b[k], f"{path}/{k}")]
    if isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            return [f"{path}: length"]
        return [d for i, (x, y) in enumerate(zip(a, b)) for d in json_differences(x, y, f"{path}[{i}]")]
    return [] if a == b else [f"{path}: {a!r} != {b!r}"]


def test_fits_and_pictures_are_the_same_under_other_blas_and_threads(fits, tmp_path):
    assert fits.workdir is not None
    outs = {}
    for i, (name, extra) in enumerate(_settings().items()):
        outs[name] = _refit(fits.kit, fits.workdir, tmp_path / f"s{i}", extra)
    ref = outs["as is"]
    assert sorted(ref) == sorted(["devfit.json"] + [f"{fits.kit}-{p}.png"
                                                    for p in ("gmid", "gain", "idvd")])
    for name, got in outs.items():
        for f in ref:
            assert got[f] == ref[f], f"{fits.kit}: {f} differs with {name}: " + "; ".join(
                json_differences(json.loads(ref[f]), json.loads(got[f]))[:5]
                if f.endswith(".json") else [f"{len(got[f])} vs {len(ref[f])} bytes"])
    # the fits in this process (the tests' own) are the same numbers
    assert not json_differences(json.loads(json.dumps(fits.to_json())), json.loads(ref["devfit.json"]))


def test_rounding_keeps_machine_noise_out_and_a_real_change_in():
    x = 0.0020489717114280380
    assert devfit._rounded(x) == devfit._rounded(x * (1 + 4e-12))        # BLAS noise: gone
    assert devfit._rounded(x) != devfit._rounded(x * (1 + 2e-6))         # 6th digit: kept
    assert devfit._rounded({"a": [x, 1.0], "b": "s", "c": 3}) == {"a": [0.00204897, 1.0],
                                                                   "b": "s", "c": 3}
    # the comparison catches one value changed in its last kept digit among all the fits
    a = {"fits": {"tt": {"27": {"nmos": {"vt": 0.701234, "lam": {"0.3": 0.213456}}}}}}
    b = copy.deepcopy(a)
    b["fits"]["tt"]["27"]["nmos"]["lam"]["0.3"] = 0.213457
    assert json_differences(a, b) == ["/fits/tt/27/nmos/lam/0.3: 0.213456 != 0.213457"]
    assert not json_differences(a, copy.deepcopy(a))


def test_refit_of_a_folder_without_runs_is_one_clear_line(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "icicle.analysis.devfit", "--kit", "sky130",
                        "--refit", str(tmp_path)], env=env, capture_output=True, text=True)
    assert p.returncode == 2
    assert p.stdout.strip().splitlines() == [
        f"devfit: {tmp_path}: no characterisation run of kit sky130 (no <corner>/idvg_<temp>.txt): "
        "simulate first"]


# --- saturation voltage (vdsat_v, vds_k at k = 2) against ngspice's op-point gds ------------------
# vdsat is where gds has risen to 2 x gds(VREF) (the swing row: gain within -6 dB of A0). The
# check reads ngspice's own op-point gds along a 2 mV VDS sweep (benches/device/
# mos_tb-vdsat.spice) of L = 1.5 Lmin, W = wref biased at the fitted vt_L + Veff, at tt 27 C (the
# shared fits) and ss 125 C (one characterisation run of its own), and finds the crossing there.
# Tolerance max(10 %, 15 mV): the fitted vdsat comes from a supply/60 VDS grid and supply/48 VG
# levels (observed within 3.2 % at tt, ss, ff); the square law's Veff/n is 18-74 % low, and the
# neighbouring Veff of VEFFS (50 mV on) 13-21 % high, so both are caught. (A slip of one VG
# level, 25 mV on sg13g2, moves vdsat ~20 mV there: inside the tolerance, not caught.)
TOL_VDSAT = (0.10, 0.015)
VEFF_SAT = 0.2                 # V, bias of the vdsat_v check
VEFF_LIN = (0.1, 0.2, 0.35)    # V, where the vds_k['2'] line is checked: the Veff range an OTA has
# c1 = dvdsat/dVeff: the square law's gds-halving point moves 1:1 with Veff. sg13g2's long pmos
# (L = 4 Lmin) moves only 0.42-0.46 (tt..ff, -40..125 C; its large intercept c0 ~ 0.25 V carries
# most of vdsat), so the bound is 0.3, not 0.5; it still catches a vdsat that does not follow Veff
# (c1 ~ 0 or < 0) or one in the wrong unit (x1000).
C1 = (0.3, 2.0)
SAT_CORNERS = (("tt", 27.0), ("ss", 125.0))


def op_gds_crossing(vds: np.ndarray, gds: np.ndarray, vref: float) -> float:
    """VDS below vref where ngspice's op gds first reaches 2 x gds(vref), scanning down from
    vref (linear interpolation on the fine sweep)."""
    g2 = 2 * float(np.interp(vref, vds, gds))
    k = int(np.searchsorted(vds, vref)) - 1
    while k >= 0 and gds[k] < g2:
        k -= 1
    assert k >= 0, "no crossing below vref"
    return float(vds[k] + (g2 - gds[k]) / (gds[k + 1] - gds[k]) * (vds[k + 1] - vds[k]))


@pytest.fixture(scope="module")
def sat(fits, tmp_path_factory):
    """Per corner of SAT_CORNERS: the fits (kind -> dict) and the op-point crossing of each
    (kind, Veff of VEFF_LIN) at L = 1.5 Lmin, W = wref."""
    kit = kitmod.load(fits.kit)
    from icicle.sim import ngspice as ng
    wd = tmp_path_factory.mktemp(f"vdsat_{fits.kit}")
    ls, ws = devfit.geometry(kit)
    f_at = {("tt", 27.0): {k: fits.get("tt", 27, k) for k in devfit.KINDS}}
    # ss 125 C: the I-V bench of that corner alone (the shared fits are at 27 C only)
    r = ng.run_many([devfit.make_job(kit, "ss", [125.0])], wd, workers=1, progress=False)[0]
    sw = devfit.load_sweeps(kit, r.dir, 125.0)
    f_at["ss", 125.0] = devfit._rounded({k: devfit.fit_device(kit, sw, k, 125.0)
                                         for k in devfit.KINDS})
    l, w = ls[0], ws[-1]
    devs = {ck: [(f"{kind[0]}{j}", kind, w, l, f[kind]["vt_L"][devfit.key(l)] + ve)
                 for kind in devfit.KINDS for j, ve in enumerate(VEFF_LIN)]
            for ck, f in f_at.items()}
    jobs = [devfit.make_vdsat_job(kit, devs[ck], *ck) for ck in SAT_CORNERS]
    res = ng.run_many(jobs, wd, workers=2, progress=False)
    out = {}
    for ck, rr in zip(SAT_CORNERS, res):
        d = devfit.load_vdsat(kit, rr.dir, devs[ck])
        sim = {(kind, VEFF_LIN[int(tag[1:])]): op_gds_crossing(d[tag]["vds"], d[tag]["gds"],
                                                              kit.supply / 2)
               for tag, kind, *_ in devs[ck]}
        out[ck] = dict(fits=f_at[ck], sim=sim)
    return dict(kit=fits.kit, L=devfit.key(l), at=out)


def vdsat_errors(sat: dict, ck: tuple, vdsat_of) -> list[str]:
    """Fitted vdsat (vdsat_of(fits of one kind, L key, Veff)) vs the op-point gds crossing at
    VEFF_SAT, beyond TOL_VDSAT."""
    bad = []
    a = sat["at"][ck]
    for kind in devfit.KINDS:
        sim = a["sim"][kind, VEFF_SAT]
        got = vdsat_of(a["fits"][kind], sat["L"], VEFF_SAT)
        if abs(got - sim) > max(TOL_VDSAT[0] * sim, TOL_VDSAT[1]):
            bad.append(f"{kind} {ck[0]} {ck[1]:g} C: vdsat {got:.4f} V, op gds {sim:.4f} V")
    return bad


def _fitted(d, lk, ve):
    return d["vdsat_v"][lk][devfit.key(ve)]


def _veff_over_n(d, lk, ve):       # the square law's saturation voltage (the old model)
    return ve / d["n_L"][lk]


def _next_veff(d, lk, ve):          # read at the neighbouring Veff of VEFFS
    return d["vdsat_v"][lk][devfit.key(devfit.VEFFS[devfit.VEFFS.index(ve) + 1])]


def test_vdsat_matches_op_point_gds(sat):
    for ck in SAT_CORNERS:
        a = sat["at"][ck]
        for kind in devfit.KINDS:
            d = a["fits"][kind]
            print(f"{sat['kit']} {ck[0]} {ck[1]:g} C {kind} L={sat['L']}: op gds "
                  f"{a['sim'][kind, VEFF_SAT]:.4f} V, vdsat_v {_fitted(d, sat['L'], VEFF_SAT):.4f}"
                  f" V, Veff/n {_veff_over_n(d, sat['L'], VEFF_SAT):.4f} V")
        assert not vdsat_errors(sat, ck, _fitted), vdsat_errors(sat, ck, _fitted)
        # the line the plan evaluates, over the Veff range an OTA has
        for kind in devfit.KINDS:
            c1, c0 = a["fits"][kind]["vds_k"][sat["L"]]["2"]
            for ve in VEFF_LIN:
                sim = a["sim"][kind, ve]
                assert abs(c1 * ve + c0 - sim) <= max(TOL_VDSAT[0] * sim, TOL_VDSAT[1]), (
                    sat["kit"], ck, kind, ve, c1 * ve + c0, sim)


def test_planted_vdsat_as_veff_over_n_is_caught(sat):
    """The old model (Veff/n) fails the same check at ss 125 C; the fitted vdsat passes it."""
    ck = ("ss", 125.0)
    assert not vdsat_errors(sat, ck, _fitted)
    errs = vdsat_errors(sat, ck, _veff_over_n)
    print(f"{sat['kit']}: planted Veff/n -> {errs}")
    assert errs


def test_planted_vdsat_at_wrong_veff_is_caught(sat):
    """vdsat read at the next Veff of VEFFS fails for every kind at both corners."""
    for ck in SAT_CORNERS:
        assert not vdsat_errors(sat, ck, _fitted)
        errs = vdsat_errors(sat, ck, _next_veff)
        print(f"{sat['kit']}: planted next Veff -> {errs}")
        assert len(errs) == len(devfit.KINDS), errs


def vdsat_sanity_errors(d: dict) -> list[str]:
    bad = []
    for lk, byv in d["vdsat_v"].items():
        v = [byv[devfit.key(ve)] for ve in devfit.VEFFS]
        if not all(a < b for a, b in zip(v, v[1:])):
            bad.append(f"L={lk}: vdsat {v} does not rise with Veff")
        c1 = d["vds_k"][lk]["2"][0]
        if not C1[0] <= c1 <= C1[1]:
            bad.append(f"L={lk}: c1 {c1:.3f}")
    return bad


def test_vdsat_is_physical(fits, sat):
    kit = kitmod.load(fits.kit)
    ls = [devfit.key(l) for l in fits.meta["L"]]
    every = [(c, 27.0, byt["27"]) for c, byt in fits.fits.items()] + [
        ("ss", 125.0, sat["at"]["ss", 125.0]["fits"])]
    for c, t, byk in every:
        for kind in devfit.KINDS:
            d = byk[kind]
            assert sorted(d["vdsat_v"]) == sorted(ls) == sorted(d["vds_k"])
            assert not vdsat_sanity_errors(d), (fits.kit, c, t, kind, vdsat_sanity_errors(d))
    # planted: the VG levels of the ID(VDS) sweep read in reverse order
    sw = fits.sweeps["tt", "27"]
    rev = dataclasses.replace(sw, id_d={k: v[::-1] for k, v in sw.id_d.items()})
    for kind in devfit.KINDS:
        errs = vdsat_sanity_errors(devfit.fit_device(kit, rev, kind, 27.0))
        print(f"{fits.kit} {kind}: planted reversed VG levels -> {errs}")
        assert errs
