"""Hand analysis and noise budget of the second-order 1-bit SC modulator, as code.

Everything kit-specific comes from the kit layer (supply, lmin, wmin, MIM density) and from the
device fits of :mod:`icicle.analysis.devfit` (per corner / temperature / device: vt, kp,
lam, lam_a, gm_corr; and, measured on the input-pair device (pmos), cox, gamma_noise, kf_area,
kf_v).  Device model used for sizing (square law with the fitted corrections):
``ID = kp/2 * (W/L) * Veff^2``, ``gm = 2*ID/(k*Veff)`` with ``k = gm_corr`` (per-L value
nearest to L when the fit gives a table), ``gds = lam(L)*ID`` with ``lam = a/L + b`` (the
fit's ``lam_ab`` when present, else ``lam_a/L``); white drain-current noise ``4kT*g_n*gm``
with the channel-noise factor ``g_n = gamma_noise`` measured by devfit (S_id/(4kT gm) at
Veff = 0.2 V; the fits' ``gamma`` is the body-effect coefficient, not the noise factor).

Design flow (:func:`budget`):

1. Full scale: the supply at 90 % (the brief requires the SNDR to hold there) sets every
   swing.  Differential reference ``Vref <= vref_frac * 0.9*VDD`` (references Vcm +- Vref/4
   stay a quarter of the supply away from the rails, so the reference switches keep
   overdrive), and ``Vref <= range / (swing_margin * max|y|)`` where ``range = 0.9*VDD -
   2*vdsat_out`` is the per-side output range of a class-A output stage (differential peak
   swing = per-side range) and ``max|y|`` the largest integrator swing (Vref units) of the
   ideal loop at the peak-SNDR input level.
2. Noise budget at the peak input level A (dBFS), all as in-band power:
   quantisation (ideal behavioural model, mean of two tones), kT/C (``4kT/Cs/OSR``), OTA
   thermal (sampled white noise / OSR) + flicker, clock jitter ((2*pi*f*A*sigma_t)^2/2/OSR),
   second-integrator kT/C (first-order shaped, ``pi^2/(3 OSR^3 a1^2)``).  Cs1 is the smallest
   value whose predicted SNDR reaches ``sndr_spec + margin_db``: this is the power optimum,
   since every OTA current scales with the load capacitance, so the optimum design *is*
   kT/C-limited at its margin.  If the kit's smallest MIM plate exceeds that Cs1, Cs1 is that
   plate and Vref is lowered until the prediction meets the same target (keeps the design
   kT/C-limited near the limit, as the planted fault 'Cs halved' requires).
3. OTA (two-stage Miller, fully differential, PMOS input, SC CMFB): settling in
   ``t_settle = 0.4/fs`` (half period less non-overlap) -- slewing for at most
   ``slew_frac`` of it, then linear settling to ``2^-(ENOB+1)`` (ENOB of the target SNDR):
   ``GBW = ln(2^(ENOB+1)) / (2*pi*beta*t_lin)`` (OTA2: the number of time constants is
   reduced by ln(a1*OSR/pi), since its errors are divided by the first integrator's in-band
   gain); both phases (integrate: beta = Ci/(Ci+Cs+Cp),
   load Ci*(Cs+Cp)/(Ci+Cs+Cp) + Co; hold: drive the next sampling cap, beta ~ Ci/(Ci+Cp)).
   ``gm1 = 2*pi*GBW*Cc`` with ``Cc = CL``, second stage ``gm2 = 2.2*beta*gm1*CL/Cc`` (phase
   margin ~60 deg), slew ``I_tail >= Cc*SR``, ``I2 >= (CL+Cc)*SR``.  OTA input parasitic
   ``Cp = c_route + cox*W*L`` of the input pair (``cox`` = measured saturation Cgg/(W*L), so
   already ~2/3 of the channel Cox plus overlap: no further 2/3), whose area is raised until
   its in-band 1/f noise (referred to the integrator input with the noise gain
   ((Cs+Cp)/Cs)^2) stays below ``flicker_frac`` of the in-band kT/C noise (an absolute
   criterion: a criterion relative to the OTA thermal noise runs away, since fc grows with
   gm1 and gm1 with Cp); if no area achieves that, the area minimising the referred flicker
   (Cgs = Cs + c_route) is used and the Cs solver absorbs the rest.  Corner of the pair at its gm and area:
   ``fc = kf_v*gm1/(4kT*gamma_noise*W*L)`` (``kf_v`` = measured input-referred flicker
   coefficient, V^2 um2; equivalently ``kf_area = fc*W*L = kf_v*gm1/(4kT*gamma_noise)`` --
   the fits' ``kf_area`` holds at their reference device only, since fc*W*L grows with gm);
   OTA white noise ``2*4kT*gamma/gm1*(1 + gm3/gm1)`` (differential).  DC gain needed from the
   behavioural model (smallest gain costing < 0.5 dB, floored at OSR), achieved gain from the fits; L grows
   until it is met.
4. Matched pairs: ``Veff`` in [0.15, 0.25] V and ``L >= 1.5*Lmin`` -- :func:`size_device`
   raises :class:`SizingError` naming the device otherwise.
5. Area: MIM units * (1 + dummy_frac) * cap_routing; devices sum(W*L) * dev_overhead.
6. Schreier FoM = SNDR + 10*log10(BW/P).
"""
from __future__ import annotations

import argparse
import json
import math
from dataclasses import asdict
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import dsm

K_B = 1.380649e-23

# Stated design assumptions (not kit facts); each is reported.
ASSUME = {
    "fs": 2.56e6, "osr": 128, "f_bw": 10e3, "sndr_spec": 72.0, "margin_db": 2.0,
    "supply_frac": 0.9, "vref_frac": 0.5, "vdsat_out": 0.2, "swing_margin": 1.2,
    "t_settle_frac": 0.4, "slew_frac": 0.3, "f_in": 2e3,
    "c_route": 5e-15, "cout": 10e-15,                       # routing / OTA output parasitics
    "flicker_frac": 0.25,  # in-band flicker <= this fraction of in-band kT/C noise
    "veff_in": 0.15, "veff_load": 0.25, "veff_src": 0.25, "veff_cs": 0.20,
    "gain_loss_db": 0.5, "sigma_t": 50e-12,
    "cap_mismatch": 1e-3, "comp_offset_v": 0.02, "comp_t_frac": 0.1,
    "c_comp": 30e-15, "c_clock": 150e-15, "i_bias": 0.5e-6,
    "dummy_frac": 0.5, "cap_routing": 1.5, "dev_overhead": 4.0,
    "n_cs2": 2, "n_cd2": 1, "n_ci": 4,                       # integrator-2 units; Ci = 4 Cs
}
MATCHED_VEFF = (0.15, 0.25)
# device facts measured by devfit that the budget needs on the input-pair device type
INPUT_PAIR = "pmos"
NOISE_KEYS = ("cox", "gamma_noise", "kf_area", "kf_v")
L_FACTOR = 1.5


class BudgetError(RuntimeError):
    pass


class SizingError(BudgetError):
    pass


# ---------------------------------------------------------------------------------------------
def get_fits(kit_name: str, fits: dict | None, corner: str = "tt", temp: str = "27") -> dict:
    """{'nmos': {...}, 'pmos': {...}} of one corner/temperature; raises if missing."""
    if fits is None:
        try:
            from .devfit import load_fits
        except ImportError as e:
            raise BudgetError(f"device fits unavailable (icicle.analysis.devfit: {e}); "
                              f"run the device characterisation for kit '{kit_name}'") from None
        try:
            fits = load_fits(kit_name)
        except Exception as e:      # report path: never invent fits
            raise BudgetError(f"device fits for kit '{kit_name}' missing: {e}") from None
    if not fits:
        raise BudgetError(f"device fits for kit '{kit_name}' are empty")
    if corner not in fits and "fits" in fits:
        fits = fits["fits"]
    try:
        c = fits[corner]
    except KeyError:
        raise BudgetError(f"fits for kit '{kit_name}' have no corner '{corner}'") from None
    t = c.get(str(temp), c.get(temp)) if isinstance(c, dict) else None
    if t is None:
        raise BudgetError(f"fits for kit '{kit_name}' corner {corner} have no temperature "
                          f"'{temp}' (have {list(c)})")
    for dev in ("nmos", "pmos"):
        if dev not in t:
            raise BudgetError(f"fits for kit '{kit_name}' {corner}/{temp} lack '{dev}'")
        for key in ("kp", "gm_corr", "lam_a", "vt"):
            if key not in t[dev]:
                raise BudgetError(f"fits for kit '{kit_name}' {corner}/{temp}/{dev} lack '{key}'")
    for key in NOISE_KEYS:
        v = t[INPUT_PAIR].get(key)
        if v is None or not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise BudgetError(f"fits for kit '{kit_name}' {corner}/{temp}/{INPUT_PAIR} lack "
                              f"'{key}' (measured by icicle.analysis.devfit; re-run it)")
    return t


def at_l(fit: dict, name: str, l: float) -> float:
    """A measured fact at length l: the per-L table ``<name>_L`` value nearest to l, else the
    scalar ``name`` (both measured by devfit)."""
    tab = fit.get(f"{name}_L")
    if isinstance(tab, dict) and tab:
        best = min(tab, key=lambda s: abs(math.log(float(s) / l)))
        return float(tab[best])
    return float(fit[name])


def gm_k(fit: dict, l: float) -> float:
    """gm correction factor k (gm = 2 ID/(k Veff)) at length l (um)."""
    k = fit["gm_corr"]
    if isinstance(k, dict):
        best = min(k, key=lambda s: abs(math.log(float(s) / l)))
        return float(k[best])
    return float(k)


def lam(fit: dict, l: float) -> float:
    """Channel-length modulation lambda (1/V) at length l (um)."""
    if fit.get("lam_ab"):
        a, b = fit["lam_ab"]
        return max(float(a) / l + float(b), 0.1 * float(a) / l)
    return float(fit["lam_a"]) / l


def size_device(name: str, fit: dict, gm: float | None, veff: float, lmin: float, wmin: float,
                matched: bool = True, l: float | None = None, i_d: float | None = None) -> dict:
    """Size one device from gm (or drain current) and Veff.  Matched pairs must obey
    Veff in [0.15, 0.25] V and L >= 1.5*Lmin, else SizingError naming the device."""
    if l is None:
        l = L_FACTOR * lmin
    if matched:
        if not (MATCHED_VEFF[0] - 1e-9 <= veff <= MATCHED_VEFF[1] + 1e-9):
            raise SizingError(f"device {name}: matched pair Veff {veff:.3f} V outside "
                              f"[{MATCHED_VEFF[0]}, {MATCHED_VEFF[1]}] V")
        if l < L_FACTOR * lmin - 1e-9:
            raise SizingError(f"device {name}: matched pair L {l:.3f} um < "
                              f"{L_FACTOR}*Lmin = {L_FACTOR * lmin:.3f} um")
    if i_d is None:
        i_d = gm * gm_k(fit, l) * veff / 2
    wl = 2 * i_d / (float(fit["kp"]) * veff ** 2)
    if wl * l < wmin:                      # too narrow: lengthen (keeps W/L, ID, Veff)
        l = wmin / wl
    w = wl * l
    gm = 2 * i_d / (gm_k(fit, l) * veff)
    gds = lam(fit, l) * i_d
    return {"name": name, "w": w, "l": l, "id": i_d, "gm": gm, "gds": gds, "veff": veff,
            "matched": matched, "gm_id": gm / i_d}


# ---------------------------------------------------------------------------------------------
@lru_cache(maxsize=32)
def _q_table(a1: float, a2: float, b2: float, fs: float, osr: int) -> tuple:
    """Quantisation noise power (Vref^2, in band) of the ideal loop vs amplitude (dBFS),
    mean over two coherent tones."""
    from .sndr import analyse, coherent_tone
    p = dsm.Params(fs=fs, a1=a1, a2=a2, b2=b2)
    fb = fs / (2 * osr)
    amps = tuple(np.arange(-12.0, -0.99, 1.0))
    nq = []
    for a in amps:
        vals = []
        for ft in (fb / 7, fb / 4):
            f, _ = coherent_tone(fs, 65536, ft, fb)
            r = analyse(dsm.simulate(p, 10 ** (a / 20), f, 65536), fs, fb, f_in=f)
            vals.append(10 ** (r["noise_dbfs"] / 10) * 0.5 + 10 ** (r["thd"] / 10) *
                        10 ** (r["signal_dbfs"] / 10) * 0.5)
        nq.append(float(np.mean(vals)))
    return amps, tuple(nq)


def noise_terms(d: dict, amp_dbfs: float, temp_k: float = 300.15) -> dict:
    """In-band noise powers (Vref^2) of a design dict at a given input amplitude."""
    a = ASSUME
    osr, fs = d["osr"], d["fs"]
    amps, nq = _q_table(d["a1"], d["a2"], d["b2"], fs, osr)
    q = float(np.interp(amp_dbfs, amps, nq))
    A = 10 ** (amp_dbfs / 20)
    p = d_params(d, temp_k)
    v1, v2 = dsm.ktc_var(p)
    o1 = dsm.ota_var(p, 1)
    flick = 0.0
    if d.get("ota_psd1", 0) > 0:
        g = ((d["cs1"] + d["cp1"]) / d["cs1"]) ** 2 / d["vref"] ** 2
        flick = d["ota_psd1"] * g * d["f_corner1"] * math.log(d["f_bw"] / (fs / 65536))
    jit = (2 * math.pi * a["f_in"] * A * a["sigma_t"]) ** 2 / 2 / osr
    ktc2 = v2 * math.pi ** 2 / (3 * osr ** 3 * d["a1"] ** 2)
    terms = {"quantisation": q, "kTC": v1 / osr, "ota_thermal": o1 / osr,
             "ota_flicker": flick, "jitter": jit, "kTC_int2": ktc2}
    terms["total"] = sum(terms.values())
    terms["signal"] = A ** 2 / 2
    return terms


def predict(d: dict, temp_k: float = 300.15, amps=None) -> dict:
    """Predicted peak SNDR (dB) over input amplitude, with the noise terms at the peak."""
    amps = np.arange(-10.0, -0.99, 0.5) if amps is None else amps
    best = None
    for a in amps:
        t = noise_terms(d, a, temp_k)
        s = 10 * math.log10(t["signal"] / t["total"])
        if best is None or s > best[0]:
            best = (s, float(a), t)
    return {"sndr": best[0], "amp_dbfs": best[1], "terms": best[2]}


def d_params(d: dict, temp_k: float = 300.15, **over) -> dsm.Params:
    """Behavioural-model parameters of a design dict (all non-idealities)."""
    p = dsm.Params(fs=d["fs"], vref=d["vref"], a1=d["a1"], a2=d["a2"], b2=d["b2"],
                   temp_k=temp_k, cs1=d["cs1"], cs2=d["cs2"], cd2=d["cd2"],
                   cp1=d["cp1"], cp2=d["cp2"],
                   gain1=d.get("gain1", math.inf), gain2=d.get("gain2", math.inf),
                   gbw1=d.get("gbw1", math.inf), gbw2=d.get("gbw2", math.inf),
                   beta1=d.get("beta1", 1.0), beta2=d.get("beta2", 1.0),
                   sr1=d.get("sr1", math.inf), sr2=d.get("sr2", math.inf),
                   ota_psd1=d.get("ota_psd1", 0.0), ota_psd2=d.get("ota_psd2", 0.0),
                   f_corner1=d.get("f_corner1", 0.0),
                   comp_offset=d.get("comp_offset", 0.0), d1=d.get("d1", 0.0),
                   d2=d.get("d2", 0.0), sigma_t=d.get("sigma_t", 0.0))
    return p.with_(**over) if over else p


def halve_cs(d: dict) -> dict:
    """Planted fault: sampling capacitor Cs1 halved (Ci1, OTA and parasitics unchanged), so
    kT/C doubles and a1 halves."""
    h = dict(d)
    h["cs1"] = d["cs1"] / 2
    h["a1"] = d["a1"] / 2
    return h


# ---------------------------------------------------------------------------------------------
def _ota(tag: str, f: dict, cl_int: float, beta_int: float, cl_hold: float, beta_hold: float,
         dv_step: float, t_s: float, n_tau: float, lmin: float, wmin: float, temp_k: float,
         gain_req: float, flicker_cs: float | None = None) -> dict:
    """Size a two-stage Miller OTA for one integrator (per side).  With ``flicker_cs`` (the
    sampling capacitor Cs of the integrator) the input pair's gate area W*L is the smallest
    whose in-band 1/f noise, referred to the integrator input with the noise gain
    ((Cs + c_route + cox*W*L)/Cs)^2, stays below flicker_frac of the in-band kT/C noise
    4kT/(Cs*OSR); if no area achieves that (the gate capacitance grows with the area), the
    area minimising the referred flicker, cox*W*L = Cs + c_route, is used and the excess
    flicker is left to the noise budget (which then asks for a larger Cs)."""
    a = ASSUME
    t_sl = a["slew_frac"] * t_s
    t_lin = t_s - t_sl
    gbw = max(n_tau / (2 * math.pi * beta_int * t_lin), n_tau / (2 * math.pi * beta_hold * t_lin))
    cl = max(cl_int, cl_hold)
    beta = min(beta_int, beta_hold)
    cc = cl
    gm1 = 2 * math.pi * gbw * cc
    gm2 = 2.2 * beta * gm1 * cl / cc
    sr_se = (dv_step / 2) / t_sl                      # per-side slew (V/s)
    i_tail_sr = cc * sr_se
    i2_sr = (cl + cc) * sr_se
    p, n = f["pmos"], f["nmos"]
    lp = L_FACTOR * lmin
    n_bins_ln = math.log(a["f_bw"] / (a["fs"] / 65536))
    flicker = flicker_cs is not None
    if flicker and abs(float(p.get("ef", 1.0)) - 1.0) > 0.1:
        raise BudgetError(f"{tag}: input-pair flicker exponent ef = {p['ef']:.2f}: the in-band "
                          f"flicker integral assumes 1/f")

    def kf_area(m):         # fc * W * L of the input pair at its own gm and length
        return at_l(p, "kf_v", m["l"]) * m["gm"] / (4 * K_B * temp_k * at_l(p, "gamma_noise",
                                                                              m["l"]))

    def wl_flicker(m, m3):
        """Input-pair gate area (um2) meeting the flicker criterion (see docstring)."""
        cs = flicker_cs
        csp = cs + a["c_route"]
        cox = at_l(p, "cox", m["l"])
        k = 2 * at_l(p, "kf_v", m["l"]) * (1 + m3["gm"] / m["gm"]) * n_bins_ln / cs ** 2
        allowed = a["flicker_frac"] * 4 * K_B * temp_k / (cs * a["osr"])
        # k (csp + cox x)^2 = allowed x: smallest root, else the minimum of the referred flicker
        qa, qb, qc = k * cox ** 2, 2 * k * csp * cox - allowed, k * csp ** 2
        disc = qb * qb - 4 * qa * qc
        if disc < 0:
            return csp / cox
        return (-qb - math.sqrt(disc)) / (2 * qa)
    for _ in range(12):
        i_in = max(gm1 * gm_k(p, lp) * a["veff_in"] / 2, i_tail_sr / 2)
        m1 = size_device(f"{tag}.M1/M2 input pair", p, None, a["veff_in"], lmin, wmin,
                         l=lp, i_d=i_in)
        m3 = size_device(f"{tag}.M3/M4 load mirror", n, None, a["veff_load"], lmin, wmin,
                         l=lp, i_d=i_in)
        for _ in range(4):  # kf_v, cox and gm depend (weakly) on L
            if not flicker:
                break
            wl_req = wl_flicker(m1, m3)
            if m1["w"] * m1["l"] >= wl_req * (1 - 1e-6):
                break
            l_in = math.sqrt(wl_req / (m1["w"] / m1["l"]))
            m1 = size_device(f"{tag}.M1/M2 input pair", p, None, a["veff_in"], lmin, wmin,
                             l=max(m1["l"], l_in), i_d=i_in)
        m5 = size_device(f"{tag}.M5 tail", p, None, a["veff_src"], lmin, wmin,
                         l=lp, i_d=2 * i_in)
        i2 = max(gm2 * gm_k(n, lp) * a["veff_cs"] / 2, i2_sr)
        m6 = size_device(f"{tag}.M6 output CS", n, None, a["veff_cs"], lmin, wmin,
                         l=lp, i_d=i2, matched=False)
        m7 = size_device(f"{tag}.M7 output source", p, None, a["veff_src"], lmin, wmin,
                         l=lp, i_d=i2)
        g1 = m1["gm"] / (m1["gds"] + m3["gds"])
        g2 = m6["gm"] / (m6["gds"] + m7["gds"])
        a0 = g1 * g2
        if a0 >= gain_req:
            break
        lp *= 1.5
    else:
        raise BudgetError(f"{tag}: DC gain {a0:.0f} < required {gain_req:.0f} even at L={lp}")
    gn = at_l(p, "gamma_noise", m1["l"])
    psd = 2 * 4 * K_B * temp_k * gn / m1["gm"] * (1 + m3["gm"] / m1["gm"])
    i_total = 2 * i_in + 2 * i2                       # tail + two output branches
    devs = [m1, m3, m5, m6, m7]
    area = sum(2 * x["w"] * x["l"] for x in (m1, m3, m6, m7)) + m5["w"] * m5["l"]
    f_corner = kf_area(m1) / (m1["w"] * m1["l"])
    cgs = at_l(p, "cox", m1["l"]) * m1["w"] * m1["l"]
    return {"f_corner": f_corner, "cgs_in": cgs, "gbw": gbw, "beta_int": beta_int, "beta_hold": beta_hold, "cl": cl, "cc": cc,
            "gm1": m1["gm"], "gm2": m6["gm"], "sr_diff": 2 * min(2 * i_in / cc, i2 / (cl + cc)),
            "sr_req_diff": 2 * sr_se, "n_tau": n_tau, "t_lin": t_lin, "t_slew": t_sl,
            "a0": a0, "a0_db": 20 * math.log10(a0), "gain_req": gain_req, "psd": psd,
            "i_total": i_total, "devices": devs, "dev_area_um2": area}


def _otas(kit, f, cs1, ci1, cs2, cd2, ci2, cp1, cp2, co, vref, swing, dv1, temp_k, gain_req):
    a = ASSUME
    fs = a["fs"]
    t_s = a["t_settle_frac"] / fs
    enob = (a["sndr_spec"] + a["margin_db"] - 1.76) / 6.02
    n_tau = (enob + 1) * math.log(2)
    b1i = ci1 / (ci1 + cs1 + cp1)
    cl1i = co + ci1 * (cs1 + cp1) / (ci1 + cs1 + cp1)
    b1h = ci1 / (ci1 + cp1)
    cl1h = co + cs2 + ci1 * cp1 / (ci1 + cp1)
    b2i = ci2 / (ci2 + cs2 + cd2 + cp2)
    cl2i = co + ci2 * (cs2 + cd2 + cp2) / (ci2 + cs2 + cd2 + cp2) + a["c_comp"]
    b2h = ci2 / (ci2 + cp2)
    cl2h = co + a["c_comp"]
    ota1 = _ota("OTA1", f, cl1i, b1i, cl1h, b1h, dv1 * vref, t_s, n_tau, kit.lmin, kit.wmin,
                temp_k, gain_req, flicker_cs=cs1)
    dv2 = (dsm.A2 * swing["y1"]["max"] + dsm.B2) * vref
    # errors at the second integrator are divided by |H1| >= a1*OSR/pi at the band edge
    n_tau2 = max(3.0, n_tau - math.log(dsm.A1 * a["osr"] / math.pi))
    ota2 = _ota("OTA2", f, cl2i, b2i, cl2h, b2h, dv2, t_s, n_tau2, kit.lmin, kit.wmin,
                temp_k, gain_req)
    return ota1, ota2, {"b1i": b1i, "b2i": b2i}


def _assemble(kit, f, vref: float, cs1: float, unit: float, gain_req: float,
              temp_k: float, swing: dict, dv1: float) -> dict:
    """Full design at given Vref and Cs1 (F)."""
    a = ASSUME
    fs, osr = a["fs"], a["osr"]
    vdd90 = a["supply_frac"] * kit.supply
    ci1 = cs1 / dsm.A1
    cs2 = a["n_cs2"] * unit
    cd2 = a["n_cd2"] * unit
    ci2 = cs2 / dsm.A2
    co = a["cout"]
    cp1 = cp2 = a["c_route"]
    for _ in range(4):          # parasitic input cap depends on the input-pair size
        ota1, ota2, geo = _otas(kit, f, cs1, ci1, cs2, cd2, ci2, cp1, cp2, co, vref, swing, dv1,
                                temp_k, gain_req)
        cp1 = a["c_route"] + ota1["cgs_in"]
        cp2 = a["c_route"] + ota2["cgs_in"]
    b1i = geo["b1i"]
    b2i = geo["b2i"]
    d = {"fs": fs, "osr": osr, "f_bw": a["f_bw"], "vref": vref, "vdd90": vdd90,
         "a1": dsm.A1, "a2": dsm.A2, "b2": dsm.B2,
         "cs1": cs1, "ci1": ci1, "cs2": cs2, "cd2": cd2, "ci2": ci2, "unit": unit,
         "cp1": cp1, "cp2": cp2,
         "gain1": ota1["a0"], "gain2": ota2["a0"], "gbw1": ota1["gbw"], "gbw2": ota2["gbw"],
         "beta1": b1i, "beta2": b2i, "sr1": ota1["sr_diff"], "sr2": ota2["sr_diff"],
         "ota_psd1": ota1["psd"], "ota_psd2": ota2["psd"], "f_corner1": ota1["f_corner"],
         "comp_offset": a["comp_offset_v"] / vref, "d1": a["cap_mismatch"],
         "d2": -a["cap_mismatch"], "sigma_t": a["sigma_t"], "ota1": ota1, "ota2": ota2}
    # currents
    vdd = kit.supply
    i_comp = a["c_comp"] * vdd * fs
    i_clk = a["c_clock"] * vdd * fs
    i_ref = 2 * (cs1 + cd2) * vref * fs
    cur = {"OTA1": ota1["i_total"], "OTA2": ota2["i_total"], "comparator": i_comp,
           "clock": i_clk, "bias": a["i_bias"], "reference (DAC charge)": i_ref}
    cur["total"] = sum(cur.values())
    d["currents"] = cur
    d["power"] = cur["total"] * vdd
    return d


def _unit_plate(kit, c: float) -> tuple[float, float]:
    """Square MIM plate side (um) giving c, clamped to the kit's plate range."""
    cap = kit.data["capacitor"]
    wmin, wmax = float(cap["wmin"]), float(cap["wmax"])
    lo, hi = wmin, wmax
    if kit.cap_value(lo, lo) >= c:
        return lo, kit.cap_value(lo, lo)
    for _ in range(60):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if kit.cap_value(m, m) < c else (lo, m)
    return hi, kit.cap_value(hi, hi)


def gain_required(vref: float, cs1: float, amp_dbfs: float, seeds=(3, 4)) -> dict:
    """Smallest OTA DC gain whose SNDR loss (behavioural model with kT/C, mean over seeds
    with common random numbers) is < gain_loss_db; never below OSR (textbook floor)."""
    base = dsm.Params(vref=vref, cs1=cs1, cp1=ASSUME["c_route"])

    def m(p):
        return float(np.mean([dsm.sndr_at(p, amp_dbfs, seed=s)["sndr"] for s in seeds]))
    ref = m(base)
    req, table = None, []
    for g in (3000, 1000, 300, 100, 50, 30, 20, 10):
        s = m(base.with_(gain1=g, gain2=g))
        table.append((g, s))
        if ref - s < ASSUME["gain_loss_db"] and req in (None, table[-2][0] if len(table) > 1
                                                         else None):
            req = g
    return {"gain_req": float(max(req or 3000, ASSUME["osr"])), "gain_sim": req,
            "ref_sndr": ref, "table": table}


def comp_offset_tolerance(vref: float, cs1: float, amp_dbfs: float, seed: int = 3) -> dict:
    base = dsm.Params(vref=vref, cs1=cs1, cp1=ASSUME["c_route"])
    ref = dsm.sndr_at(base, amp_dbfs, seed=seed)["sndr"]
    tol, table = 0.0, []
    for o in (0.01, 0.03, 0.1, 0.3):
        s = dsm.sndr_at(base.with_(comp_offset=o), amp_dbfs, seed=seed)["sndr"]
        table.append((o, s))
        if ref - s < ASSUME["gain_loss_db"]:
            tol = o
    return {"offset_tol_vref": tol, "offset_tol_v": tol * vref, "table": table}


def budget(kit_name: str, fits: dict | None = None, corner: str = "tt", temp: str = "27",
           confirm: bool = True, margin_db: float | None = None) -> dict:
    """All numbers of the hand analysis for one kit (see module docstring)."""
    from .. import kit as kitmod
    kit = kitmod.load(kit_name)
    f = get_fits(kit_name, fits, corner, temp)
    a = dict(ASSUME)
    if margin_db is not None:
        ASSUME["margin_db"] = margin_db
    try:
        return _budget(kit, f, corner, temp, confirm)
    finally:
        ASSUME.update(a)


def _budget(kit, f, corner, temp, confirm) -> dict:
    a = ASSUME
    temp_k = 273.15 + float(temp)
    target = a["sndr_spec"] + a["margin_db"]
    vdd90 = a["supply_frac"] * kit.supply
    out_range = vdd90 - 2 * a["vdsat_out"]
    # swings of the ideal loop at -3 dBFS (above the peak-SNDR level: conservative)
    sw = dsm.swing_stats(dsm.Params(), 10 ** (-3 / 20), a["f_in"])
    ymax = max(sw["y1"]["max"], sw["y2"]["max"])
    vref_max = min(a["vref_frac"] * vdd90, out_range / (a["swing_margin"] * ymax))
    dv1 = dsm.A1 * (10 ** (-3 / 20) + 1) + 0.0       # largest first-integrator step (Vref)
    unit_min = kit.cap_value(float(kit.data["capacitor"]["wmin"]),
                             float(kit.data["capacitor"]["wmin"]))
    gain_req = float(ASSUME["osr"])

    def design(vref, cs1, unit, greq):
        return _assemble(kit, f, vref, cs1, unit, greq, temp_k, sw, dv1)

    def solve_cs(vref, greq):
        lo, hi = 1e-15, 20e-12
        for _ in range(40):
            m = math.sqrt(lo * hi)
            u = max(unit_min, m)
            if predict(design(vref, m, u, greq), temp_k)["sndr"] >= target:
                hi = m
            else:
                lo = m
        return hi

    for _ in range(2):                                 # gain requirement depends on Cs
        cs_req = solve_cs(vref_max, gain_req)
        g = gain_required(vref_max, max(cs_req, unit_min), -4.0)
        gain_req = g["gain_req"]
    vref = vref_max
    if cs_req <= unit_min:
        side, cs1 = _unit_plate(kit, unit_min)
        lo, hi = 0.02, vref_max
        for _ in range(40):
            m = (lo + hi) / 2
            if predict(design(m, cs1, cs1, gain_req), temp_k)["sndr"] >= target:
                hi = m
            else:
                lo = m
        vref = hi
        cs_note = (f"Cs1 needed {cs_req * 1e15:.1f} fF < smallest MIM plate "
                   f"{unit_min * 1e15:.1f} fF: Cs1 = 1 plate, Vref lowered to meet the target")
    else:
        side, cs1 = _unit_plate(kit, cs_req)
        cs_note = f"Cs1 = kT/C-limited value, one plate of {side:.2f} um"
    unit = cs1
    d = design(vref, cs1, unit, gain_req)
    pr = predict(d, temp_k)
    pr_hot = predict(d, 273.15 + max(kit.temps))
    h = halve_cs(d)
    pr_half = predict(h, temp_k)
    comp = comp_offset_tolerance(vref, cs1, -4.0)
    # area
    n_units = 2 * (1 + a["n_ci"] + a["n_cs2"] + a["n_cd2"] + a["n_ci"])
    cap_area = n_units * side ** 2 * (1 + a["dummy_frac"]) * a["cap_routing"]
    dev_area = (d["ota1"]["dev_area_um2"] + d["ota2"]["dev_area_um2"]) * a["dev_overhead"]
    p = d["power"]
    terms_db = {k: 10 * math.log10(v / 0.5) for k, v in pr["terms"].items() if v > 0}
    b = {
        "kit": kit.name, "corner": corner, "temp": str(temp), "supply": kit.supply,
        "vdd90": vdd90, "target_sndr": target, "assumptions": dict(a),
        "device_noise": {"device": INPUT_PAIR, **{k: f[INPUT_PAIR][k] for k in NOISE_KEYS},
                         "ef": f[INPUT_PAIR].get("ef"),
                         "ota1_in": {"l": d["ota1"]["devices"][0]["l"],
                                     "cox": at_l(f[INPUT_PAIR], "cox",
                                                 d["ota1"]["devices"][0]["l"]),
                                     "gamma_noise": at_l(f[INPUT_PAIR], "gamma_noise",
                                                         d["ota1"]["devices"][0]["l"]),
                                     "kf_v": at_l(f[INPUT_PAIR], "kf_v",
                                                  d["ota1"]["devices"][0]["l"]),
                                     "f_corner": d["ota1"]["f_corner"],
                                     "cgs": d["ota1"]["cgs_in"]}},
        "loop": {"a1": dsm.A1, "a2": dsm.A2, "b2": dsm.B2, "ntf": "(1-z^-1)^2",
                 "swing_vref": {"y1": sw["y1"]["max"], "y2": sw["y2"]["max"]},
                 "swing_v": {"y1": sw["y1"]["max"] * vref, "y2": sw["y2"]["max"] * vref},
                 "out_range_v": out_range},
        "vref": vref, "vref_max": vref_max, "full_scale_diff_peak_v": vref,
        "cs_required": cs_req, "cs_note": cs_note, "unit_side_um": side,
        "caps": {k: d[k] for k in ("cs1", "ci1", "cs2", "cd2", "ci2", "unit", "cp1")},
        "n_units": n_units,
        "gain": {"required": gain_req, "required_db": 20 * math.log10(gain_req),
                 "table": g["table"], "ota1_db": d["ota1"]["a0_db"],
                 "ota2_db": d["ota2"]["a0_db"]},
        "ota1": d["ota1"], "ota2": d["ota2"], "comparator": {
            **comp, "offset_assumed_v": a["comp_offset_v"],
            "t_decide_s": a["comp_t_frac"] / a["fs"]},
        "currents": d["currents"], "power_w": p,
        "predicted": {"sndr": pr["sndr"], "amp_dbfs": pr["amp_dbfs"], "terms_dbfs": terms_db,
                      "sndr_hot": pr_hot["sndr"], "hot_temp": max(kit.temps)},
        "cs_halved": {"sndr": pr_half["sndr"], "amp_dbfs": pr_half["amp_dbfs"],
                      "below_spec": pr_half["sndr"] < a["sndr_spec"]},
        "fom_schreier": pr["sndr"] + 10 * math.log10(a["f_bw"] / p),
        "area": {"cap_um2": cap_area, "dev_um2": dev_area, "total_um2": cap_area + dev_area},
        "design": {k: v for k, v in d.items() if k not in ("ota1", "ota2")},
    }
    if confirm:
        amps = np.arange(-8.0, -1.5, 1.0)
        sim = dsm.peak_sndr(d_params(d, temp_k), amps, seed=11)
        simh = dsm.peak_sndr(d_params(h, temp_k), amps, seed=11)
        b["behavioural"] = {"peak_sndr": sim["peak_sndr"], "at_dbfs": sim["at_dbfs"],
                            "cs_halved_peak_sndr": simh["peak_sndr"],
                            "cs_halved_at_dbfs": simh["at_dbfs"]}
        b["fom_schreier_sim"] = sim["peak_sndr"] + 10 * math.log10(a["f_bw"] / p)
    return b


# ---------------------------------------------------------------------------------------------
def _si(x, unit=""):
    for f, s in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < f * 1000:
            return f"{x / f:.3g} {s}{unit}"
    return f"{x:.3g} {unit}"


def report_md(b: dict) -> str:
    L = [f"### Budget: {b['kit']} ({b['corner']}, {b['temp']} C)", "",
         f"Supply {b['supply']} V, at 90 %: {b['vdd90']:.3f} V; OTA output range "
         f"{b['loop']['out_range_v']:.3f} V per side. Loop a1={b['loop']['a1']}, "
         f"a2={b['loop']['a2']}, b2={b['loop']['b2']} (NTF {b['loop']['ntf']}); "
         f"integrator swings at -3 dBFS: y1 {b['loop']['swing_vref']['y1']:.2f} Vref = "
         f"{b['loop']['swing_v']['y1']:.3f} V, y2 {b['loop']['swing_vref']['y2']:.2f} Vref = "
         f"{b['loop']['swing_v']['y2']:.3f} V.",
         f"Vref (diff. full scale) = {b['vref']:.3f} V (max {b['vref_max']:.3f} V). "
         f"{b['cs_note']}."]
    if "device_noise" in b:
        dn, di = b["device_noise"], b["device_noise"]["ota1_in"]
        L += [f"Input pair ({dn['device']}) facts measured by devfit at L = {di['l']:.3f} um: "
              f"cox (sat. Cgg/WL) {di['cox'] * 1e15:.2f} fF/um2, gamma_noise "
              f"{di['gamma_noise']:.2f}, kf_v {di['kf_v']:.3g} V^2 um2 -> OTA1 1/f corner "
              f"{_si(di['f_corner'], 'Hz')}, Cgs {_si(di['cgs'], 'F')}."]
    L += ["", "| noise term (in band) | dBFS |", "|---|---|"]
    for k, v in b["predicted"]["terms_dbfs"].items():
        if k != "signal":
            L.append(f"| {k} | {v:.1f} |")
    pr = b["predicted"]
    L += [f"| signal | {pr['amp_dbfs']:.1f} |", "",
          f"Predicted peak SNDR {pr['sndr']:.1f} dB (target {b['target_sndr']:.1f}; "
          f"{pr['sndr_hot']:.1f} dB at {pr['hot_temp']} C). "
          f"Cs halved: {b['cs_halved']['sndr']:.1f} dB "
          f"({'below' if b['cs_halved']['below_spec'] else 'NOT below'} 72 dB).", ""]
    if "behavioural" in b:
        s = b["behavioural"]
        L += [f"Behavioural model (N=65536, all non-idealities): peak SNDR "
              f"{s['peak_sndr']:.1f} dB at {s['at_dbfs']:.0f} dBFS; Cs halved "
              f"{s['cs_halved_peak_sndr']:.1f} dB.", ""]
    L += ["| cap | value |", "|---|---|"]
    for k, v in b["caps"].items():
        L.append(f"| {k} | {_si(v, 'F')} |")
    L += ["", "| OTA | GBW | beta | C_L | A0 (dB) | req (dB) | SR (V/us) | I |",
          "|---|---|---|---|---|---|---|---|"]
    for t in ("ota1", "ota2"):
        o = b[t]
        L.append(f"| {t} | {_si(o['gbw'], 'Hz')} | {o['beta_int']:.2f} | {_si(o['cl'], 'F')} | "
                 f"{o['a0_db']:.0f} | {20 * math.log10(o['gain_req']):.0f} | "
                 f"{o['sr_diff'] / 1e6:.2f} | {_si(o['i_total'], 'A')} |")
    L += ["", "| device | W (um) | L (um) | ID | Veff | gm/ID |", "|---|---|---|---|---|---|"]
    for t in ("ota1", "ota2"):
        for dv in b[t]["devices"]:
            L.append(f"| {dv['name']} | {dv['w']:.2f} | {dv['l']:.2f} | {_si(dv['id'], 'A')} | "
                     f"{dv['veff']:.2f} | {dv['gm_id']:.1f} |")
    L += ["", "| current | value |", "|---|---|"]
    for k, v in b["currents"].items():
        L.append(f"| {k} | {_si(v, 'A')} |")
    c = b["comparator"]
    L += ["", f"Power {_si(b['power_w'], 'W')}; Schreier FoM {b['fom_schreier']:.1f} dB "
          f"(predicted SNDR)" + (f", {b['fom_schreier_sim']:.1f} dB (behavioural)"
                                 if "fom_schreier_sim" in b else "") + ".",
          f"Comparator: offset tolerated {c['offset_tol_v'] * 1e3:.0f} mV "
          f"(assumed {c['offset_assumed_v'] * 1e3:.0f} mV), decision within "
          f"{c['t_decide_s'] * 1e9:.0f} ns.",
          f"Area: caps {b['area']['cap_um2']:.0f} um2 ({b['n_units']} units + dummies, routing "
          f"x{b['assumptions']['cap_routing']}), devices {b['area']['dev_um2']:.0f} um2, total "
          f"{b['area']['total_um2'] / 1e6:.4f} mm2.", ""]
    return "\n".join(L)


def _jsonable(o):
    if isinstance(o, dict):
        return {str(k): _jsonable(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_jsonable(v) for v in o]
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, float) and not math.isfinite(o):
        return str(o)
    return o


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise budget / hand analysis of the modulator")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="27")
    ap.add_argument("--fits", help="JSON file of device fits (default: the kit's fitted file)")
    ap.add_argument("--no-confirm", action="store_true")
    args = ap.parse_args(argv)
    fits = json.loads(Path(args.fits).read_text()) if args.fits else None
    b = budget(args.kit, fits, args.corner, args.temp, confirm=not args.no_confirm)
    print(report_md(b))
    from .. import ROOT
    out = ROOT / "build" / args.kit / "analysis"
    out.mkdir(parents=True, exist_ok=True)
    (out / "budget.json").write_text(json.dumps(_jsonable(b), indent=1))
    print(f"wrote {out / 'budget.json'}")


if __name__ == "__main__":
    main()
