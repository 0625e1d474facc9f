"""Hand analysis and noise budget of the second-order 1-bit SC modulator, as code.

Everything kit-specific comes from the kit layer (supply, lmin, wmin, MIM density) and from the
device fits of :mod:`icicle.analysis.devfit` (per corner / temperature / device: vt, kp,
lam, lam_a, gm_corr; and, measured on both device types, cox, gamma_noise, kf_area,
kf_v).  Device model used for sizing (square law with the fitted corrections):
``ID = kp/2 * (W/L) * Veff^2``, ``gm = 2*ID/(k*Veff)`` with ``k = gm_corr`` (per-L value
nearest to L when the fit gives a table), ``gds = lam(L)*ID`` with ``lam = a/L + b`` (the
fit's ``lam_ab`` when present, else ``lam_a/L``); white drain-current noise ``4kT*g_n*gm``
with the channel-noise factor ``g_n = gamma_noise`` measured by devfit (S_id/(4kT gm) at
Veff = 0.2 V; the fits' ``gamma`` is the body-effect coefficient, not the noise factor).

Design flow (:func:`budget`):

1. Full scale: the supply at 90 % (the statement of work requires the SNDR to hold there) sets every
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
   plate and Vref is lowered until the prediction meets the same target (the smaller full
   scale keeps the OTA swings, and so their currents, at what the target needs).
3. Input-pair polarity (:func:`choose_polarity`), chosen from the fits, never by kit: the
   device type with the lower in-band input-referred noise of a reference device -- the same
   drain current (``pol_i_ref``), Veff (``veff_in``) and gate area (``pol_area_um2``) at
   L = 1.5*Lmin -- where thermal = ``4kT*gamma_noise/gm*f_bw`` (gm = 2ID/(k*Veff), k from the
   fits' gm correction) and flicker = ``kf_v/(W*L)*ln(f_bw/f_lo)``; an exact tie goes to the
   higher-kp device.  Tail and second-stage CS have the input polarity, loads and output
   current source the other one.
4. OTA (two-stage Miller, fully differential, SC CMFB, nulling resistor Rz = 1/gm6): settling
   in ``t_settle = 0.4/fs`` (half period less non-overlap) -- slewing for at most
   ``slew_frac`` of it, then linear settling to ``exp(-n_tau)``, ``n_tau = ln 2^(ENOB+1)``
   (ENOB of the target SNDR; OTA2: reduced by ln(a1*OSR/pi), since its errors are divided by
   the first integrator's in-band gain); both phases (integrate: beta = Ci/(Ci+Cs+Cp),
   load Ci*(Cs+Cp)/(Ci+Cs+Cp) + Co; hold: drive the next sampling cap, beta ~ Ci/(Ci+Cp)),
   covered by the smaller beta and the larger load.  Loop gain
   ``wc/(s (1+s/p2)(1+s/p3))``, ``wc = beta*gm1/Cc``, ``p2 = gm6/(C1 + CL + C1*CL/Cc)``,
   ``p3 = gm6/C1``, with C1 the first-stage output node (Cgg of M6 from the fits' cgg_fit,
   drains of M1 and M3: overlap + ``cj_w``, + c_route).  Over a grid of p2/wc (>= 2.2) and
   Cc/CL, wc is the smallest whose closed-loop step settles in t_lin (exact residues of the
   three-pole loop), PM >= ``pm_min`` is checked at the true crossover, gm1 = wc*Cc/beta,
   gm6 = p2*(C1 + CL + C1*CL/Cc), slew ``I_tail >= Cc*SR``, ``I2 >= (CL+Cc)*SR``; the point
   of least current is kept among those whose OTA1 sampled white noise stays below
   ``ota_noise_frac`` x kT/C (small Cc buys gm1 cheaply but raises the OTA noise ~kT/Cc).
   The behavioural model gets the single-pole GBW with the same settling time.
   OTA input parasitic ``Cp = c_route + Cgg`` of the input pair, whose area is raised until its
   in-band 1/f noise (plus the loads', held to ``load_flicker_frac`` of it by lengthening the
   loads; referred to the integrator input with the noise gain ((Cs+Cp)/Cs)^2) stays below
   ``flicker_frac`` of the in-band kT/C noise (an absolute criterion: a criterion relative to
   the OTA thermal noise runs away, since fc grows with gm1 and gm1 with Cp); if no area
   achieves that, the area minimising the referred flicker (Cgg = Cs + c_route) is used and
   the Cs solver absorbs the rest.  Flicker PSD (1 Hz, differential) ``2*(kf_v1/(WL)1 +
   kf_v3/(WL)3*(gm3/gm1)^2)``; white ``2*4kT/gm1*(g_n1 + g_n3*gm3/gm1)``.  DC gain needed from
   the behavioural model (smallest gain costing < 0.5 dB, floored at OSR), achieved gain
   from the fits; L grows until it is met.  OTA2 noise enters the budget divided by the
   first integrator's gain.
   Sizing uses kp at L (``kp_L``) and the measured gm correction at the planned Veff
   (``gm_corr_lin``: ID = gm*(k1*Veff + v0)/2).
4b. Matched pairs: ``Veff`` in [0.15, 0.25] V (input pair planned at ``veff_in`` = 0.17 V,
   margin over the floor) and ``L >= 1.5*Lmin`` -- :func:`size_device` raises
   :class:`SizingError` naming the device otherwise.
5. Area: MIM units * (1 + dummy_frac) * cap_routing; devices sum(W*L) * dev_overhead.
6. Schreier FoM = SNDR + 10*log10(BW/P).
"""
from __future__ import annotations

import ctypes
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
    # input pair planned at 0.17 V: margin over the 0.15 V matched floor (a transistor OTA
    # sized at 0.15 V came out at 0.09..0.13 V, moderate inversion)
    "veff_in": 0.17, "veff_load": 0.25, "veff_src": 0.25, "veff_cs": 0.20,
    "load_flicker_frac": 0.5,   # load-device 1/f (input-referred) <= this x input pair's
    "cj_w": 0.5e-15,            # drain junction capacitance per um of width (F/um)
    "pm_min": 60.0, "p2_min_ratio": 2.2,                   # phase margin, p2 >= 2.2 wc
    "p2_ratios": (2.2, 2.6, 3.0, 3.5, 4.0, 5.0),           # grid p2/wc
    "cc_ratios": (0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0),  # grid Cc/CL
    # OTA1 sampled white noise (referred to the integrator input) <= this x kT/C (4kT/Cs):
    # the noise partition that keeps small Cc (cheap gm1) from trading current for noise
    "ota_noise_frac": 1.0,
    "pol_i_ref": 10e-6, "pol_area_um2": 100.0,  # polarity-choice reference device
    "gain_loss_db": 0.5, "sigma_t": 50e-12,
    "cap_mismatch": 1e-3, "comp_offset_v": 0.02, "comp_t_frac": 0.1,
    "c_comp": 30e-15, "c_clock": 150e-15, "i_bias": 0.5e-6,
    "dummy_frac": 0.5, "cap_routing": 1.5, "dev_overhead": 4.0,
    "n_cs2": 2, "n_cd2": 1, "n_ci": 4,                       # integrator-2 units; Ci = 4 Cs
}
MATCHED_VEFF = (0.15, 0.25)
# device facts measured by devfit that the budget needs (on both types: either may be the
# input pair, see choose_polarity)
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
    for dev in ("nmos", "pmos"):
        for key in NOISE_KEYS:
            v = t[dev].get(key)
            if v is None or not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise BudgetError(f"fits for kit '{kit_name}' {corner}/{temp}/{dev} lack "
                                  f"'{key}' (measured by icicle.analysis.devfit; re-run it)")
    return t


def fit_memo(fn):
    """Memoise a pure function of a fits dict and plain arguments (the plan asks the same
    facts of the same fits millions of times): keyed by the dict's identity and the
    arguments, an entry holds the dict itself so that a new dict at a reused id misses."""
    cache: dict = {}

    def wrapper(fit, *args):
        key = (id(fit),) + args
        hit = cache.get(key)
        if hit is not None and hit[0] is fit:
            return hit[1]
        v = fn(fit, *args)
        cache[key] = (fit, v)
        return v
    wrapper.__doc__, wrapper.__name__, wrapper.__wrapped__ = fn.__doc__, fn.__name__, fn
    return wrapper


@fit_memo
def at_l(fit: dict, name: str, l: float) -> float:
    """A measured fact at length l: the per-L table ``<name>_L`` value nearest to l, else the
    scalar ``name`` (both measured by devfit)."""
    tab = fit.get(f"{name}_L")
    if isinstance(tab, dict) and tab:
        best = min(tab, key=lambda s: abs(math.log(float(s) / l)))
        return float(tab[best])
    return float(fit[name])


@fit_memo
def gm_k(fit: dict, l: float, veff: float | None = None) -> float:
    """gm correction factor k (gm = 2 ID/(k Veff)) at length l (um).  With ``veff`` and the
    fits' linear correction ``gm_corr_lin`` (gm = 2 ID/(k1 Veff + v0), per L) present,
    k = k1 + v0/Veff: the measured moderate-inversion correction at that Veff."""
    lin = fit.get("gm_corr_lin")
    if veff is not None and isinstance(lin, dict) and lin:
        best = min(lin, key=lambda s: abs(math.log(float(s) / l)))
        k1, v0 = lin[best]
        return float(k1) + float(v0) / veff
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
                matched: bool = True, l: float | None = None, i_d: float | None = None,
                measured: bool = False) -> dict:
    """Size one device from gm (or drain current) and Veff.  Matched pairs must obey
    Veff in [0.15, 0.25] V and L >= 1.5*Lmin, else SizingError naming the device.
    ``measured``: kp at L (``kp_L``) and the Veff-dependent gm correction (``gm_corr_lin``)
    of the fits instead of the scalar kp / gm_corr (the budget uses this)."""
    if l is None:
        l = L_FACTOR * lmin
    if matched:
        if not (MATCHED_VEFF[0] - 1e-9 <= veff <= MATCHED_VEFF[1] + 1e-9):
            raise SizingError(f"device {name}: matched pair Veff {veff:.3f} V outside "
                              f"[{MATCHED_VEFF[0]}, {MATCHED_VEFF[1]}] V")
        if l < L_FACTOR * lmin - 1e-9:
            raise SizingError(f"device {name}: matched pair L {l:.3f} um < "
                              f"{L_FACTOR}*Lmin = {L_FACTOR * lmin:.3f} um")
    kv = veff if measured else None
    if i_d is None:
        i_d = gm * gm_k(fit, l, kv) * veff / 2
    kp = at_l(fit, "kp", l) if measured else float(fit["kp"])
    wl = 2 * i_d / (kp * veff ** 2)
    if wl * l < wmin:                      # too narrow: lengthen (keeps W/L, ID, Veff)
        l = wmin / wl
    w = wl * l
    gm = 2 * i_d / (gm_k(fit, l, kv) * veff)
    gds = lam(fit, l) * i_d
    return {"name": name, "w": w, "l": l, "id": i_d, "gm": gm, "gds": gds, "veff": veff,
            "matched": matched, "gm_id": gm / i_d}


def cgg(fit: dict, w: float, l: float) -> float:
    """Saturation gate capacitance (F) of a W x L (um) device: the fits' ``cgg_fit``
    (a*W*L + b*W) when present, else ``cox(L)*W*L``."""
    c = fit.get("cgg_fit")
    if isinstance(c, (list, tuple)) and len(c) == 2:
        return float(c[0]) * w * l + float(c[1]) * w
    return at_l(fit, "cox", l) * w * l


def cdrain(fit: dict, w: float) -> float:
    """Drain capacitance (F) of a device of width w (um): gate-drain overlap (half the fitted
    per-width Cgg term) + junction (stated assumption ``cj_w`` F/um)."""
    c = fit.get("cgg_fit")
    ov = float(c[1]) / 2 if isinstance(c, (list, tuple)) and len(c) == 2 else 0.0
    return (ov + ASSUME["cj_w"]) * w


def device_noise(fit: dict, lmin: float, temp_k: float = 300.15) -> dict:
    """In-band input-referred noise (V^2) of one device of the polarity-choice reference
    (ASSUME pol_i_ref, pol_area_um2, veff_in; L = 1.5*Lmin): thermal
    ``4kT*gamma_noise*k*Veff/(2*I)*f_bw`` (gm = 2I/(k*Veff) with the fits' gm correction) and
    flicker ``kf_v/(W*L)*ln(f_bw/f_lo)`` (f_lo = fs/65536, the analysis resolution)."""
    a = ASSUME
    l = L_FACTOR * lmin
    veff = a["veff_in"]
    gm = 2 * a["pol_i_ref"] / (gm_k(fit, l, veff) * veff)
    gn = at_l(fit, "gamma_noise", l)
    kf = at_l(fit, "kf_v", l)
    th = 4 * K_B * temp_k * gn / gm * a["f_bw"]
    fl = kf / a["pol_area_um2"] * math.log(a["f_bw"] / (a["fs"] / 65536))
    return {"l": l, "gm": gm, "gamma_noise": gn, "kf_v": kf, "thermal": th, "flicker": fl,
            "total": th + fl}


def choose_polarity(f: dict, lmin: float, temp_k: float = 300.15) -> dict:
    """Input-pair polarity from the fits (no kit names).

    Rule: the device type with the lower in-band input-referred noise of the reference device
    (:func:`device_noise`: same drain current, Veff and gate area; thermal from gamma_noise
    and gm, flicker from kf_v) is the input pair; an exact tie goes to the device with the
    higher kp (smaller W, hence less gate and drain capacitance, for the same gm).  The tail
    M5 and the second-stage common source M6 have the input polarity (the first-stage output
    then sits one |Vgs6| from the input pair's rail, as in circuits/ota.py), the loads M3/M4
    and the output current source M7 the other one."""
    nz = {d: device_noise(f[d], lmin, temp_k) for d in ("nmos", "pmos")}
    kp = {d: at_l(f[d], "kp", L_FACTOR * lmin) for d in nz}
    pol = min(nz, key=lambda d: (nz[d]["total"], -kp[d]))
    other = "pmos" if pol == "nmos" else "nmos"
    return {"input": pol, "tail": pol, "cs": pol, "load": other, "sink": other,
            "noise": nz, "kp": kp}


# ---------------------------------------------------------------------------------------------
def envelope(r: float, q: float) -> tuple[list, list] | None:
    """(|residues|, pole real parts) of the closed loop of settle_norm, None if unstable."""
    # closed loop: r q / (s^3 + (r+q) s^2 + r q s + r q)
    den = np.array([1.0, r + q, r * q, r * q])
    poles = np.roots(den)
    dden = np.polyder(den)
    res = [r * q / (p * np.polyval(dden, p)) for p in poles]
    amp = [abs(x) for x in res]
    sig = [p.real for p in poles]
    if max(sig) >= 0:
        return None
    return amp, sig


@lru_cache(maxsize=4096)
def settle_norm(r: float, q: float, eps: float) -> float:
    """Linear settling time (in units of 1/wc) to a relative error eps of the unity-feedback
    loop L(s) = wc / (s (1 + s/p2)(1 + s/p3)) with p2 = r*wc, p3 = q*wc (closed-loop step;
    error envelope sum |res_i| exp(Re(s_i) t), exact for the oscillating pair)."""
    e = envelope(r, q)
    if e is None:
        return math.inf
    amp, sig = e
    # the search in C (settle_norm.c; tests/test_dsm.py holds it to the same search on
    # Python floats): the time doubles from 1 until the envelope falls to eps, then 60 halvings
    a = (ctypes.c_double * len(amp))(*[float(x) for x in amp])
    s = (ctypes.c_double * len(sig))(*[float(x) for x in sig])
    return _settle_lib().settle_search(a, s, len(amp), float(eps))


_SETTLE_SIG = {"settle_search": ([ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_double), ctypes.c_int,
                                   ctypes.c_double], ctypes.c_double)}


def _settle_lib():
    from .. import native
    return native.library("analysis/settle_norm.c", _SETTLE_SIG)


def loop_pm(wc: float, p2: float, p3: float) -> tuple[float, float]:
    """(crossover frequency rad/s, phase margin deg) of wc/(s (1+s/p2)(1+s/p3))."""
    lo, hi = 1e-6 * wc, wc
    for _ in range(80):
        m = math.sqrt(lo * hi)
        g = wc / (m * math.hypot(1, m / p2) * math.hypot(1, m / p3))
        lo, hi = (m, hi) if g > 1 else (lo, m)
    wx = math.sqrt(lo * hi)
    return wx, 90 - math.degrees(math.atan(wx / p2) + math.atan(wx / p3))


# ---------------------------------------------------------------------------------------------
@lru_cache(maxsize=32)
def _q_table(a1: float, a2: float, b2: float, fs: float, osr: int, loop: str = "cifb") -> tuple:
    """Quantisation noise power (Vref^2, in band) of the ideal loop vs amplitude (dBFS),
    mean over two coherent tones; ``loop``: dsm.Params.loop ("cifb", or "ciff": b2 unused)."""
    from .sndr import analyse, coherent_tone
    p = dsm.Params(fs=fs, a1=a1, a2=a2, b2=b2, loop=loop)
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
    # OTA2 noise at the second-integrator input, divided by the first integrator's gain
    # |H1| = a1*fs/(2 pi f): white as kT/C there, 1/f (K/f) gives K (2 pi/(a1 fs))^2 fb^2/2
    o2 = dsm.ota_var(p, 2)
    ota2 = o2 * math.pi ** 2 / (3 * osr ** 3 * d["a1"] ** 2)
    if d.get("ota_psd2", 0) > 0 and d.get("f_corner2", 0) > 0:
        g2 = ((d["cs2"] + d["cd2"] + d["cp2"]) / d["cs2"]) ** 2 / d["vref"] ** 2
        ota2 += (d["ota_psd2"] * d["f_corner2"] * g2 * (2 * math.pi / (d["a1"] * fs)) ** 2 *
                 d["f_bw"] ** 2 / 2)
    terms = {"quantisation": q, "kTC": v1 / osr, "ota_thermal": o1 / osr,
             "ota_flicker": flick, "jitter": jit, "kTC_int2": ktc2, "ota2": ota2}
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


# ---------------------------------------------------------------------------------------------
def _ota(tag: str, f: dict, pol: dict, cl_int: float, beta_int: float, cl_hold: float,
         beta_hold: float, dv_step: float, t_s: float, n_tau: float, lmin: float, wmin: float,
         temp_k: float, gain_req: float, flicker_cs: float | None = None) -> dict:
    """Size a two-stage Miller OTA for one integrator (per side; polarities from ``pol``).

    Small-signal model (nulling resistor Rz = 1/gm6, zero at infinity): loop gain
    ``wc/(s (1+s/p2)(1+s/p3))`` with ``wc = beta*gm1/Cc``, second pole
    ``p2 = gm6/(C1 + CL + C1*CL/Cc)`` and the Rz pole ``p3 = gm6/C1``; C1 (first-stage output,
    per side) = Cgg(M6) + drains of M1 and M3 + c_route.  For each (p2/wc, Cc/CL) of a grid
    the crossover wc is the smallest whose closed-loop step (:func:`settle_norm`) settles to
    ``exp(-n_tau)`` in ``t_lin``, subject to PM >= pm_min and p2 >= p2_min_ratio * wc; then
    gm1 = wc*Cc/beta, gm6 = p2*(C1 + CL + C1*CL/Cc), slew I_tail >= Cc*SR,
    I2 >= (CL + Cc)*SR; the grid point with the least current is kept (C1 iterated with the
    sizes).  Both phases are covered by the smaller beta and the larger load.

    With ``flicker_cs`` (the integrator's sampling capacitor Cs) the input pair's gate area W*L
    is the smallest whose in-band 1/f noise (input pair, plus the loads at load_flicker_frac
    of it), referred to the integrator input with the noise gain ((Cs + c_route + Cgg)/Cs)^2,
    stays below flicker_frac of the in-band kT/C noise 4kT/(Cs*OSR); if no area achieves that
    (the gate capacitance grows with the area), the area minimising the referred flicker,
    Cgg = Cs + c_route, is used and the excess is left to the noise budget (which then asks for
    a larger Cs).  The loads' area is raised until their flicker, referred to the input with
    (gm3/gm1)^2, is at most load_flicker_frac of the input pair's."""
    a = ASSUME
    t_sl = a["slew_frac"] * t_s
    t_lin = t_s - t_sl
    eps = math.exp(-n_tau)
    cl = max(cl_int, cl_hold)
    beta = min(beta_int, beta_hold)
    sr_se = (dv_step / 2) / t_sl                      # per-side slew (V/s)
    p, n = f[pol["input"]], f[pol["load"]]
    n_bins_ln = math.log(a["f_bw"] / (a["fs"] / 65536))
    flicker = flicker_cs is not None
    if flicker and abs(float(p.get("ef", 1.0)) - 1.0) > 0.1:
        raise BudgetError(f"{tag}: input-pair flicker exponent ef = {p['ef']:.2f}: the in-band "
                          f"flicker integral assumes 1/f")
    vin, vld, vcs, vsrc = a["veff_in"], a["veff_load"], a["veff_cs"], a["veff_src"]
    lff = a["load_flicker_frac"]

    def wl_flicker(m):
        """Input-pair gate area (um2) meeting the flicker criterion (see docstring)."""
        cs = flicker_cs
        csp = cs + a["c_route"]
        cg = cgg(p, 1.0, m["l"])                  # gate cap per um of width at this L
        cox = cg / m["l"]                         # ... per um2 (incl. overlap at this L)
        k = 2 * at_l(p, "kf_v", m["l"]) * (1 + lff) * n_bins_ln / cs ** 2
        allowed = a["flicker_frac"] * 4 * K_B * temp_k / (cs * a["osr"])
        qa, qb, qc = k * cox ** 2, 2 * k * csp * cox - allowed, k * csp ** 2
        disc = qb * qb - 4 * qa * qc
        if disc < 0:
            return csp / cox
        return (-qb - math.sqrt(disc)) / (2 * qa)

    def stage1(i_in, lp):
        m1 = size_device(f"{tag}.M1/M2 input pair", p, None, vin, lmin, wmin, l=lp, i_d=i_in,
                         measured=True)
        for _ in range(4):  # kf_v, cgg and gm depend (weakly) on L
            if not flicker:
                break
            wl_req = wl_flicker(m1)
            if m1["w"] * m1["l"] >= wl_req * (1 - 1e-6):
                break
            l_in = math.sqrt(wl_req / (m1["w"] / m1["l"]))
            m1 = size_device(f"{tag}.M1/M2 input pair", p, None, vin, lmin, wmin,
                             l=max(m1["l"], l_in), i_d=i_in, measured=True)
        m3 = size_device(f"{tag}.M3/M4 load", n, None, vld, lmin, wmin, l=lp, i_d=i_in,
                         measured=True)
        for _ in range(4):  # load flicker <= lff of the input pair's (referred to the input)
            if not flicker:
                break
            s1 = at_l(p, "kf_v", m1["l"]) / (m1["w"] * m1["l"])
            wl3 = at_l(n, "kf_v", m3["l"]) * (m3["gm"] / m1["gm"]) ** 2 / (lff * s1)
            if m3["w"] * m3["l"] >= wl3 * (1 - 1e-6):
                break
            l3 = math.sqrt(wl3 / (m3["w"] / m3["l"]))
            m3 = size_device(f"{tag}.M3/M4 load", n, None, vld, lmin, wmin,
                             l=max(m3["l"], l3), i_d=i_in, measured=True)
        return m1, m3

    def c1_of(m1, m3, m6):
        return cgg(p, m6["w"], m6["l"]) + cdrain(p, m1["w"]) + cdrain(n, m3["w"]) + \
            a["c_route"]

    def design(r, cc, lp):
        c1 = a["c_route"]
        for _ in range(30):
            ceff = c1 + cl + c1 * cl / cc
            q = r * ceff / c1
            tn = settle_norm(round(r, 6), round(q, 4), eps)
            wc = tn / t_lin
            gm1 = wc * cc / beta
            gm6 = r * wc * ceff
            i_in = max(gm1 * gm_k(p, lp, vin) * vin / 2, cc * sr_se / 2)
            m1, m3 = stage1(i_in, lp)
            if m1["gm"] < gm1 * (1 - 1e-9):      # L grew (flicker): keep gm1
                i_in *= gm1 / m1["gm"]
                m1, m3 = stage1(i_in, m1["l"])
            i2 = max(gm6 * gm_k(p, lp, vcs) * vcs / 2, (cl + cc) * sr_se)
            m6 = size_device(f"{tag}.M6 output CS", p, None, vcs, lmin, wmin, l=lp, i_d=i2,
                             matched=False, measured=True)
            m7 = size_device(f"{tag}.M7 output source", n, None, vsrc, lmin, wmin, l=lp,
                             i_d=i2, measured=True)
            c1n = c1_of(m1, m3, m6)
            if abs(c1n - c1) < 1e-3 * c1n:
                c1 = c1n
                break
            c1 = c1n
        m5 = size_device(f"{tag}.M5 tail", p, None, vsrc, lmin, wmin, l=lp, i_d=2 * i_in,
                         measured=True)
        # achieved (device gm may exceed the plan, e.g. slew-limited currents)
        wc_a = beta * m1["gm"] / cc
        p2 = m6["gm"] / (c1 + cl + c1 * cl / cc)
        p3 = m6["gm"] / c1
        wx, pm = loop_pm(wc_a, p2, p3)
        t_set = settle_norm(round(p2 / wc_a, 6), round(p3 / wc_a, 4), eps) / wc_a
        noise_ratio = 0.0
        if flicker:     # sampled white noise vs kT/C (same expression as dsm.ota_var)
            ratio3 = m3["gm"] / m1["gm"]
            psd_ = 2 * 4 * K_B * temp_k / m1["gm"] * (at_l(p, "gamma_noise", m1["l"]) +
                                                     at_l(n, "gamma_noise", m3["l"]) * ratio3)
            gbw_e = n_tau / (2 * math.pi * beta * t_set)
            ng = (flicker_cs + a["c_route"] + cgg(p, m1["w"], m1["l"])) / flicker_cs
            var = psd_ * math.pi / 2 * beta * gbw_e * ng ** 2
            noise_ratio = var / (4 * K_B * temp_k / flicker_cs)
        return {"noise_ratio": noise_ratio, "m1": m1, "m3": m3, "m5": m5, "m6": m6, "m7": m7, "c1": c1, "cc": cc,
                "r": r, "wc": wc_a, "p2": p2, "p3": p3, "wx": wx, "pm": pm, "t_set": t_set,
                "gm1_req": gm1, "gm6_req": gm6, "i_in": i_in, "i2": i2,
                "i_total": 2 * i_in + 2 * i2}

    lp = L_FACTOR * lmin
    for _ in range(12):
        best = None
        for r in a["p2_ratios"]:
            for x in a["cc_ratios"]:
                d = design(r, x * cl, lp)
                if d["pm"] < a["pm_min"] or d["t_set"] > t_lin * (1 + 1e-6) or \
                        d["p2"] < a["p2_min_ratio"] * d["wc"] * (1 - 1e-9):
                    continue
                # least current among the points meeting the noise partition, else the
                # least noise
                key = ((0, d["i_total"]) if d["noise_ratio"] <= a["ota_noise_frac"]
                       else (1, d["noise_ratio"]))
                if best is None or key < best_key:
                    best, best_key = d, key
        if best is None:
            raise BudgetError(f"{tag}: no (Cc, p2) on the grid meets PM >= {a['pm_min']} deg "
                              f"and settling in {t_lin * 1e9:.0f} ns")
        m1, m3, m6, m7 = best["m1"], best["m3"], best["m6"], best["m7"]
        g1 = m1["gm"] / (m1["gds"] + m3["gds"])
        g2 = m6["gm"] / (m6["gds"] + m7["gds"])
        a0 = g1 * g2
        if a0 >= gain_req:
            break
        lp *= 1.5
    else:
        raise BudgetError(f"{tag}: DC gain {a0:.0f} < required {gain_req:.0f} even at L={lp}")
    d = best
    m5, cc = d["m5"], d["cc"]
    gn1 = at_l(p, "gamma_noise", m1["l"])
    gn3 = at_l(n, "gamma_noise", m3["l"])
    ratio = m3["gm"] / m1["gm"]
    # differential (two sides) input-referred white and 1/f (at 1 Hz) noise densities
    psd = 2 * 4 * K_B * temp_k / m1["gm"] * (gn1 + gn3 * ratio)
    fl1 = at_l(p, "kf_v", m1["l"]) / (m1["w"] * m1["l"])
    fl3 = at_l(n, "kf_v", m3["l"]) / (m3["w"] * m3["l"]) * ratio ** 2
    f_corner = 2 * (fl1 + fl3) / psd
    devs = [m1, m3, m5, m6, m7]
    area = sum(2 * x["w"] * x["l"] for x in (m1, m3, m6, m7)) + m5["w"] * m5["l"]
    cgs = cgg(p, m1["w"], m1["l"])
    gbw = m1["gm"] / (2 * math.pi * cc)
    # open-loop unity-gain frequency of A(s) (beta = 1), what an open-loop AC bench measures
    wu, pm_u = loop_pm(m1["gm"] / cc, d["p2"], d["p3"])
    # single-pole equivalent GBW with the same settling time (behavioural model)
    gbw_eff = n_tau / (2 * math.pi * beta * d["t_set"])
    gbw_req = d["gm1_req"] / (2 * math.pi * cc)
    return {"f_corner": f_corner, "flicker_in": 2 * fl1, "flicker_load": 2 * fl3,
            "cgs_in": cgs, "gbw": gbw, "gbw_req": gbw_req, "gbw_eff": gbw_eff,
            "ft_open": wu / (2 * math.pi), "pm_open": pm_u,
            "beta_int": beta_int, "beta_hold": beta_hold, "beta": beta, "cl": cl, "cc": cc,
            "c1": d["c1"], "p2": d["p2"], "p3": d["p3"], "p2_over_wc": d["p2"] / d["wc"],
            "noise_ratio": d["noise_ratio"], "pm": d["pm"], "f_cross": d["wx"] / (2 * math.pi), "t_settle": d["t_set"],
            "eps": eps, "gm1": m1["gm"], "gm2": m6["gm"], "gm6": m6["gm"],
            "gm1_req": d["gm1_req"], "gm6_req": d["gm6_req"],
            "sr_diff": 2 * min(2 * d["i_in"] / cc, d["i2"] / (cl + cc)),
            "sr_req_diff": 2 * sr_se, "n_tau": n_tau, "t_lin": t_lin, "t_slew": t_sl,
            "a0": a0, "a0_db": 20 * math.log10(a0), "gain_req": gain_req, "psd": psd,
            "i_tail": 2 * d["i_in"], "i_stage2": 2 * d["i2"],
            "i_total": d["i_total"], "polarity": dict((k, pol[k]) for k in
                                                       ("input", "load", "tail", "cs", "sink")),
            "devices": devs, "dev_area_um2": area}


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
    pol = choose_polarity(f, kit.lmin, temp_k)
    ota1 = _ota("OTA1", f, pol, cl1i, b1i, cl1h, b1h, dv1 * vref, t_s, n_tau, kit.lmin, kit.wmin,
                temp_k, gain_req, flicker_cs=cs1)
    dv2 = (dsm.A2 * swing["y1"]["max"] + dsm.B2) * vref
    # errors at the second integrator are divided by |H1| >= a1*OSR/pi at the band edge
    n_tau2 = max(3.0, n_tau - math.log(dsm.A1 * a["osr"] / math.pi))
    ota2 = _ota("OTA2", f, pol, cl2i, b2i, cl2h, b2h, dv2, t_s, n_tau2, kit.lmin, kit.wmin,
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
         "gain1": ota1["a0"], "gain2": ota2["a0"], "gbw1": ota1["gbw_eff"], "gbw2": ota2["gbw_eff"],
         "beta1": b1i, "beta2": b2i, "sr1": ota1["sr_diff"], "sr2": ota2["sr_diff"],
         "ota_psd1": ota1["psd"], "ota_psd2": ota2["psd"], "f_corner1": ota1["f_corner"],
         "f_corner2": ota2["f_corner"],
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


def first_plate_sides(kit) -> tuple[float, float]:
    """Smallest and largest square plate side (um) the first design was sized and signed off
    with (kit.yaml first_design.plate_side); the kit's own range is Kit.plate_sides()."""
    lo, hi = kit.data["first_design"]["plate_side"]
    return float(lo), float(hi)


def _unit_plate(kit, c: float, sides: tuple[float, float]) -> tuple[float, float]:
    """Square MIM plate side (um) giving c, clamped to the plate side range `sides`."""
    lo, hi = sides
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


_FROM_FILE: dict = {}


def budget_from_file(kit_name: str, confirm: bool = False) -> dict:
    """budget(kit_name, confirm=confirm) on the kit's device fits file (devfit.json), computed
    once per process for the same file content and the same assumptions (ASSUME); each call
    gets its own deep copy. The benches that size the first design from it call it many
    times with the same fits (about 30 s each)."""
    import copy
    import hashlib
    from .devfit import json_path
    p = json_path(kit_name)
    key = (kit_name, bool(confirm),
           hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else None,
           json.dumps(ASSUME, sort_keys=True, default=repr))
    if key not in _FROM_FILE:
        _FROM_FILE[key] = budget(kit_name, confirm=confirm)
    return copy.deepcopy(_FROM_FILE[key])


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
    side_min = first_plate_sides(kit)[0]
    unit_min = kit.cap_value(side_min, side_min)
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
        side, cs1 = _unit_plate(kit, unit_min, first_plate_sides(kit))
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
        side, cs1 = _unit_plate(kit, cs_req, first_plate_sides(kit))
        cs_note = f"Cs1 = kT/C-limited value, one plate of {side:.2f} um"
    unit = cs1
    d = design(vref, cs1, unit, gain_req)
    pr = predict(d, temp_k)
    pr_hot = predict(d, 273.15 + max(kit.temps))
    comp = comp_offset_tolerance(vref, cs1, -4.0)
    # area
    n_units = 2 * (1 + a["n_ci"] + a["n_cs2"] + a["n_cd2"] + a["n_ci"])
    cap_area = n_units * side ** 2 * (1 + a["dummy_frac"]) * a["cap_routing"]
    # Miller caps (two per OTA), at the plate density of the unit, no dummies
    cc_area = 2 * (d["ota1"]["cc"] + d["ota2"]["cc"]) / cs1 * side ** 2 * a["cap_routing"]
    cap_area += cc_area
    dev_area = (d["ota1"]["dev_area_um2"] + d["ota2"]["dev_area_um2"]) * a["dev_overhead"]
    p = d["power"]
    terms_db = {k: 10 * math.log10(v / 0.5) for k, v in pr["terms"].items() if v > 0}
    pol = choose_polarity(f, kit.lmin, temp_k)
    ip = pol["input"]
    l1 = d["ota1"]["devices"][0]["l"]
    b = {
        "kit": kit.name, "corner": corner, "temp": str(temp), "supply": kit.supply,
        "vdd90": vdd90, "target_sndr": target, "assumptions": dict(a),
        "polarity": {k: v for k, v in pol.items() if k != "noise"},
        "polarity_noise": {dv: {k: v for k, v in x.items()} for dv, x in pol["noise"].items()},
        "device_noise": {"device": ip, **{k: f[ip][k] for k in NOISE_KEYS},
                         "ef": f[ip].get("ef"),
                         "ota1_in": {"l": l1,
                                     "cox": at_l(f[ip], "cox", l1),
                                     "gamma_noise": at_l(f[ip], "gamma_noise", l1),
                                     "kf_v": at_l(f[ip], "kf_v", l1),
                                     "f_corner": d["ota1"]["f_corner"],
                                     "flicker_in": d["ota1"]["flicker_in"],
                                     "flicker_load": d["ota1"]["flicker_load"],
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
        "fom_schreier": pr["sndr"] + 10 * math.log10(a["f_bw"] / p),
        "area": {"cap_um2": cap_area, "cc_um2": cc_area, "dev_um2": dev_area, "total_um2": cap_area + dev_area},
        "design": {k: v for k, v in d.items() if k not in ("ota1", "ota2")},
    }
    if confirm:
        amps = np.arange(-8.0, -1.5, 1.0)
        sim = dsm.peak_sndr(d_params(d, temp_k), amps, seed=11)
        b["behavioural"] = {"peak_sndr": sim["peak_sndr"], "at_dbfs": sim["at_dbfs"]}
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
    if "polarity" in b:
        po, pn = b["polarity"], b["polarity_noise"]
        a_ = b["assumptions"]
        L += ["", f"Input-pair polarity (rule: lower in-band input-referred noise of a reference "
              f"device at the same ID {_si(a_['pol_i_ref'], 'A')}, Veff {a_['veff_in']:.2f} V, "
              f"W*L {a_['pol_area_um2']:.0f} um2, L = 1.5 Lmin; ties to the higher kp): "
              f"**{po['input']}** input pair and tail, {po['cs']} second-stage CS; "
              f"{po['load']} loads and output current source.", "",
              "| device | kf_v (V^2 um2) | gamma_noise | gm (ref) | thermal (V^2) | "
              "flicker (V^2) | total (V^2) |", "|---|---|---|---|---|---|---|"]
        for dv in ("nmos", "pmos"):
            x = pn[dv]
            L.append(f"| {dv}{' (chosen)' if dv == po['input'] else ''} | {x['kf_v']:.3g} | "
                     f"{x['gamma_noise']:.2f} | {_si(x['gm'], 'S')} | {x['thermal']:.3g} | "
                     f"{x['flicker']:.3g} | {x['total']:.3g} |")
        L.append("")
    if "device_noise" in b:
        dn, di = b["device_noise"], b["device_noise"]["ota1_in"]
        L += [f"Input pair ({dn['device']}) facts measured by devfit at L = {di['l']:.3f} um: "
              f"cox (sat. Cgg/WL) {di['cox'] * 1e15:.2f} fF/um2, gamma_noise "
              f"{di['gamma_noise']:.2f}, kf_v {di['kf_v']:.3g} V^2 um2 -> OTA1 1/f corner "
              f"{_si(di['f_corner'], 'Hz')} (input pair + loads), Cgs {_si(di['cgs'], 'F')}."]
    L += ["", "| noise term (in band) | dBFS |", "|---|---|"]
    for k, v in b["predicted"]["terms_dbfs"].items():
        if k != "signal":
            L.append(f"| {k} | {v:.1f} |")
    pr = b["predicted"]
    L += [f"| signal | {pr['amp_dbfs']:.1f} |", "",
          f"Predicted peak SNDR {pr['sndr']:.1f} dB (target {b['target_sndr']:.1f}; "
          f"{pr['sndr_hot']:.1f} dB at {pr['hot_temp']} C).", ""]
    if "behavioural" in b:
        s = b["behavioural"]
        L += [f"Behavioural model (N=65536, all non-idealities): peak SNDR "
              f"{s['peak_sndr']:.1f} dB at {s['at_dbfs']:.0f} dBFS.", ""]
    L += ["| cap | value |", "|---|---|"]
    for k, v in b["caps"].items():
        L.append(f"| {k} | {_si(v, 'F')} |")
    L += ["", "Per OTA (per side; GBW = gm1/(2 pi Cc); GBW req = the gm1/Cc the settling needs "
          "with the second pole p2 = gm6/(C1 + C_L + C1 C_L/Cc) and the Rz pole gm6/C1 (Rz = "
          "1/gm6); f_u = unity-gain frequency of the open-loop A(s) incl. p2, p3 (what an "
          "open-loop AC bench measures); PM at the loop crossover with beta; t_set = linear "
          "settling to exp(-n_tau) of the closed-loop step, against t_lin):", "",
          "| OTA | input | GBW req | GBW | f_u (PM at beta=1) | beta | C_L | C1 | Cc | "
          "p2/(beta GBW) | PM | t_set / t_lin |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for t in ("ota1", "ota2"):
        o = b[t]
        L.append(f"| {t} | {o['polarity']['input']} | {_si(o['gbw_req'], 'Hz')} | "
                 f"{_si(o['gbw'], 'Hz')} | {_si(o['ft_open'], 'Hz')} ({o['pm_open']:.0f} deg) | "
                 f"{o['beta']:.2f} | {_si(o['cl'], 'F')} | {_si(o['c1'], 'F')} | "
                 f"{_si(o['cc'], 'F')} | {o['p2_over_wc']:.2f} | {o['pm']:.0f} deg | "
                 f"{o['t_settle'] * 1e9:.0f} / {o['t_lin'] * 1e9:.0f} ns |")
    L += ["", "| OTA | gm1 | gm6 | A0 (dB) | req (dB) | SR req (V/us) | SR achieved (V/us) | "
          "I tail | I stage 2 | I total |", "|---|---|---|---|---|---|---|---|---|---|"]
    for t in ("ota1", "ota2"):
        o = b[t]
        L.append(f"| {t} | {_si(o['gm1'], 'S')} | {_si(o['gm6'], 'S')} | {o['a0_db']:.0f} | "
                 f"{20 * math.log10(o['gain_req']):.0f} | {o['sr_req_diff'] / 1e6:.2f} | "
                 f"{o['sr_diff'] / 1e6:.2f} | {_si(o['i_tail'], 'A')} | "
                 f"{_si(o['i_stage2'], 'A')} | {_si(o['i_total'], 'A')} |")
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
          f"x{b['assumptions']['cap_routing']}; incl. Miller caps "
          f"{b['area'].get('cc_um2', 0):.0f} um2), devices {b['area']['dev_um2']:.0f} um2, total "
          f"{b['area']['total_um2'] / 1e6:.4f} mm2.", ""]
    return "\n".join(L)


def _jsonable(o):
    """A plan or budget as JSON: numpy scalars to floats, inf/nan to strings, tuple keys
    (corner, temperature) joined with '/'."""
    if isinstance(o, dict):
        return {"/".join(map(str, k)) if isinstance(k, tuple) else str(k): _jsonable(v)
                for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_jsonable(v) for v in o]
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, float) and not math.isfinite(o):
        return str(o)
    return o


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description="noise budget / hand analysis of the modulator")
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="27")
    ap.add_argument("--fits", help="JSON file of device fits (default: the kit's fitted file)")
    ap.add_argument("--no-confirm", action="store_true")
    args = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    fits = json.loads(Path(args.fits).read_text()) if args.fits else None
    b = budget(args.kit, fits, args.corner, args.temp, confirm=not args.no_confirm)
    print(report_md(b))
    from .. import ROOT
    out = ROOT / "build" / args.kit / "analysis"
    out.mkdir(parents=True, exist_ok=True)
    (out / "budget.json").write_text(json.dumps(_jsonable(b), indent=1))
    print(f"wrote {out / 'budget.json'}")


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
