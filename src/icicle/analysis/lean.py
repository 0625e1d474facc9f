"""Lean loop budget: the second-order 1-bit SC modulator planned with single-stage cascode
OTAs, one switched-capacitor CMFB each, a tracking bias, no bootstraps and no reservoirs.

Kit-neutral: every number comes from the kit layer (supply, Lmin, Wmin, MIM plate) and the
device fits of :mod:`icicle.analysis.devfit` at (tt, 27 C), the slow corner (ss, 125 C), the
fast corner (ff, -40 C) and every corner/temperature pair for the DC gain.  A kit difference
is a question to the fits (headroom, gain, noise), never a kit name.

Plan (:func:`plan`):

1. Reference.  Vref (differential full scale) = ``vref_frac`` x 0.9 VDD, fixed (it does not
   track VDD): the input and the references stay in the middle 60 % of the 90 % supply, so the
   sampling TGs and the single-device reference switches keep their overdrive at the slow
   corner.  A larger Vref would shrink Cs1 (kT/C ~ 1/(Cs Vref^2)) and Ci1 (= Cs1/a1 with a1 ~
   swing/Vref) further; the input range is what bounds it.
2. OTA headroom and gain (:func:`stack_vds`, :func:`_gain_parts`), from the fits' measured
   gds against VDS (devfit ``vds_k``: the VDS at which gds is k x its saturated value, a line
   in Veff per k, per corner).  Each held device (the sources, the tail, the telescopic input
   pair: the cascode bias fixes their VDS) sits at the VDS where its gds is ``k_hold`` x
   saturated; the plan takes the largest k_hold of K_HOLD (least VDS, most swing) whose DC
   gain still meets the requirement at every corner.  The per-side output range at 90 %
   supply and the slow corner is 0.9 VDD less the stack's VDS, each output cascode ending
   the swing where the OTA's gain has fallen 6 dB (the spec's swing row): its side's output
   resistance R_side falls to R_side / (2 + R_side / R_other).  The DC gain at each corner
   takes every device's gm and ro at the Veff that corner gives it and the gds factor of its
   VDS at the output CM.  Veff at ss/125 C follows the bias law (3).  A held device never
   sits below the model's own saturation voltage + v_sat_margin (devfit vdsat_op); a matched
   device's Veff is the model's op-point Veff (|VGS| - vth, devfit jd_op), the quantity the
   matched-pair rule reads.  The bias levels that hold these VDS at every corner
   (:mod:`icicle.analysis.lean_bias`) cost range at the slow corner: the chosen option is
   planned again with that loss.  Held to the lean OTA at transistor level by
   :mod:`icicle.sim.ota_lean_benches` (tests/test_ota_lean.py).
3. Bias law, asked of the fits per topology: constant gm (a beta-multiplier referenced to a
   switched-capacitor resistor 1/(fs C_R), C_R a MIM plate: gm tracks fs x C, so the OTA's
   settling time constant C_L/(beta gm) is the same fraction of the clock at every corner
   and tt is sized for tt; the slow corner carries more current, by the factor the fits give
   with kp and the moderate-inversion correction of ss/125 C) or fixed currents from the
   reference pin (tt is sized up until the weakest corner's gm settles in time; the slow
   corner keeps its headroom).  The options keep the fixed law, the one the bias block draws
   (both kits' plans chose it when both laws were weighed).  The bias block (lean_bias.block): every leg from the one reference
   pin, the spec's bias_current shared among them (``lean_bias.leg_current``).
4. Loop.  a1 and a2: the largest ratios of ``a1_set`` (``a1_set_ff``) / ``a2_set`` (b2 =
   2 a1 a2 in the Boser-Wooley loop, NTF (1 - z^-1)^2) for which both integrators' peaks at the peak-SNDR amplitude (behavioural model)
   stay within the OTA's range / ``swing_margin`` (>= 10 % margin).  SQNR of the chosen loop at
   N = 65536.
5. OTA sizing (per integrator; both phases: integrate with beta = Ci/(Ci+Cs+Cp) into the
   series load, hold while driving the next sampling capacitor; the smaller beta and larger
   load count).  Single pole plus slew, exact: when the integration phase starts, the input
   step puts the charge Ci dy on the summing node before the OTA responds, and the output
   first jumps the wrong way (:func:`kick`: dy Ci/C_node Ci/(Ci + C_out), ~0.8 V on a lightly
   loaded output); it then travels the kick and the step under the pair's tanh law (slewing
   at I_tail/C_L far from the end, settling with tau = C_L/(beta gm) near it) to eps, at
   every corner of the fits with that corner's current, Veff and gm (:func:`corner_times`,
   :func:`tanh_settle`: the slowest sets I_tail); dy the largest step, n_tau =
   ln(1/eps), eps = 2^-(ENOB+1) for OTA1 (ENOB of 72 dB + ``settle_margin_db``) and a1 OSR/pi larger for
   OTA2 (its error is divided by the first integrator's in-band gain).  DC gain: the smallest
   whose behavioural SNDR loss is < ``gain_loss_db``, never below OSR, met at every corner and
   temperature of the fits (L of cascodes and sources grows until it is).  Matched pairs at
   Veff in [0.15, 0.25] V and L >= 1.5 Lmin.
6. Noise and Cs1.  In-band noise: quantisation (ideal loop), kT/C of every sampling
   capacitor (integrator 2's shaped by the first integrator; its capacitors are whole minimum
   plates, as few as keep that shaped kT/C within ``int2_ktc_share`` of integrator 1's),
   OTA1 thermal (sampled through
   its closed-loop bandwidth) and flicker (from kf_v of the fits; the input pair's length is
   the one of least total referred OTA noise, thermal plus 1/f times the noise gain ((Cs + Cp)
   / Cs)^2, the current sources' 1/f held to ``load_flicker_frac`` of the pair's), OTA2
   (shaped), clock jitter.  Cs1 is the smallest plate whose worst predicted SNDR over
   {ss/125 C, ff/-40 C, MIM low corner} at 90 % supply reaches the corner target, 72 dB plus
   the margin of the design's own statistics (:func:`margin`: the analyser's bias at the
   spec runs' N 16384 against the model's N 65536, and three times the spread of one N 16384
   estimate with noise and of a mismatch Monte Carlo at 90 % supply; never below the first
   design's 2 dB), measured at the design sized for it until it no longer grows.  The
   behavioural model with noise (N = 65536, ``seeds``) confirms the target at the corners.
7. Totals: current per block (OTAs at tt, bias legs, comparator and clock C V f), device
   count, MIM, area (:func:`area`: each capacitor as plates of its own unit on the kit's
   plate pitch; MIM beside the devices, or over them where beside misses the area aim; the
   devices per MOSFET as calibrated on the signed-off first design), FoMS.
8. Options (:func:`plan`, :func:`choose`): every combination of topology, bias law, loop
   (Boser-Wooley, or feed-forward: the integrators carry only shaped quantisation noise, so
   a1 grows and one DAC remains; the comparator takes the passive sum y2 + 2 a2 y1 + a1 a2 u),
   Vref (60 or 80 % of 0.9 VDD) and cascode stack (standard, low or lowest Veff: more output
   range for larger devices, STACKS) is a whole plan, reported with current, MIM and area.
   Among those that meet the corner target and whose range meets the spec's ota_swing,
   the plan takes the least current within the area aim, else the least area; only where
   none meets the swing, the least current of the others (the row then stands on the unmet
   list with the plan's figure).

The first design's budget (two-stage Miller OTAs) stays in :mod:`icicle.analysis.budget`
for the blocks that are still drawn from it; it goes when the lean blocks replace them.
"""
from __future__ import annotations

import json
import itertools
import math
import sys
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import dsm, lean_bias
from .budget import (L_FACTOR, MATCHED_VEFF, BudgetError, K_B, _jsonable, _q_table,
                     _unit_plate, at_l, cdrain, cgg, choose_polarity, fit_memo, get_fits, gm_k,
                     lam, size_device)

ASSUME = {
    "fs": 2.56e6, "osr": 128, "f_bw": 10e3, "sndr_spec": 72.0,
    # the settling error the OTAs are sized for: 2^-(ENOB+1), ENOB of 72 dB + this
    "settle_margin_db": 2.0,
    # the corner target's margin over the spec's 72 dB, derived from the design's own
    # statistics (margin()): the analyser's bias at N n_est against the N n_model the
    # prediction stands for, plus margin_sigmas x the spread of one N n_est estimate with
    # noise (est_seeds) and of a mismatch Monte Carlo at 90 % supply (mc_draws draws of the
    # capacitor ratios from the kit's plate mismatch and of the comparator's offset from the
    # spec's comp_offset limit, 3 sigma), never below margin_floor_db (the first design's)
    "n_est": 16384, "est_seeds": tuple(range(1, 33)), "margin_sigmas": 3.0, "mc_draws": 30,
    "margin_floor_db": 2.0,
    "margin_tol_db": 0.05,         # the margin re-measured at the sized design may exceed the
    #                                one it was sized for by this much (else sized again)
    "n_margin": 3,                 # sizings of an option for its own margin
    # integrator 2's kT/C (shaped by the loop) at most this share of integrator 1's: its
    # plates are whole minimum plates, as few as this allows (a small a1 amplifies it)
    "int2_ktc_share": 0.25,
    "nonideal_db": 0.35,           # the prediction's allowance for what its noise sum omits
    "supply_frac": 0.9, "vref_frac": 0.6,
    "slow": ("ss", "125"), "fast": ("ff", "-40"), "nominal": ("tt", "27"),
    "swing_margin": 1.1,
    # a device outside the output stack (the folded OTA's tail, whose VDS the input common mode
    # sets) sits at its Veff + v_margin
    "v_margin": 0.05,
    # every held device at least this far above the model's own saturation voltage (devfit
    # vdsat_op) at the slow corner: the op-point check's "saturated" with room for the bias
    "v_sat_margin": 0.03,
    "veff_op_margin": 0.01,        # matched devices' op Veff above the rule's 0.15 V (veff_fit)
    # ... and at the other corners the bias levels are sized at (lean_bias.CORNERS; the
    # probes' saturation voltage is the diode's, a held device near its knee needs ~5 mV more)
    "v_sat_margin_other": 0.02,
    # the tail (its gate on the CMFB, its current what the mirrors leave it: near its knee its
    # VGS rises above the probe's) at the other corners; it costs no range (the telescopic
    # pair's level is bound by the slow corner)
    "v_sat_margin_tail": 0.03,
    "veff_in": 0.17, "veff_src": 0.17, "veff_casc": 0.12, "veff_tail": 0.17,
    # the tail's length (x Lmin): its reference vbt is its replica as a diode (VDS = VGS), the
    # tail in the OTA sits ~0.35 V lower; the output CM is off by the VGS that costs, ~ lambda
    # x 0.35 V x Veff / 2: at 1.5 Lmin the benches put it at 14-27 mV on the 1.8 V kit
    # against the spec's 30 mV, lambda ~ 1/L
    "l_tail_lmin": 6.0,
    "t_settle_frac": 0.4, "c_route": 5e-15, "c_out": 10e-15,
    # the spec's OTA floors (unity-gain frequency, slew: spec_floors) are met at every corner
    # of the fits with this margin: the benches put the lean OTAs' unity-gain frequency up
    # to 11 % below the plan's (1.8 V kit 0.89-0.94, 1.2 V kit 0.94-1.0: gm ~4 % and C_L ~4 % off;
    # 1.2 took the 1.2 V kit's plan to a 28-71 uA OTA1 and less range)
    "floor_margin": 1.1,
    # the settling model's time (corner_times: the pair's tanh law, slew and linear settling
    # in one) x this: against the lean OTAs in their clocked integrators (ota_lean_benches)
    # the model alone gives bench/plan 0.91-1.17 (the telescopic OTA2 slews at 0.75-0.80 of
    # I_tail/C_L: the fully steered pair lowers the tail's VDS and its current, which the
    # model does not hold); 1.1 keeps the plan on the safe side of all but that one
    "settle_model": 1.1,
    "a1_set": (1 / 3, 1 / 4, 1 / 5, 1 / 6, 1 / 8, 1 / 10, 1 / 12, 1 / 16),
    "a2_set": (1.0, 2 / 3, 1 / 2, 1 / 3, 1 / 4),
    # the feed-forward loop's integrators carry only shaped quantisation noise: larger a1
    "a1_set_ff": (1.0, 2 / 3, 1 / 2, 2 / 5, 1 / 3, 1 / 4, 1 / 5, 1 / 6, 1 / 8, 1 / 10),
    # options the plan weighs (plan(): each a full plan, reported with current, MIM, area)
    "loop": "cifb",                # 'cifb' (Boser-Wooley, two DACs) or 'ciff' (feed-forward)
    "stack": "standard",           # the cascode stack's Veffs (STACKS)
    "mim_over_devices": False,     # floorplan: MIM beside the devices or over them
    "area_aim_mm2": 0.02,          # the plan's area aim (the limit is 0.04 mm2)
    "n_confirm": 12,               # options the plan may try (bias levels, behavioural SNDR)
    "n_range_loss": 3,             # re-plans of an option with its bias levels' range loss
    "n_short": 8,                  # options below the swing floor the plan weighs with levels
    "range_loss": {},              # {role: V} the bias levels give a held device above its
    #                                stack VDS at the slow corner (plan(); lean_bias)
    "load_flicker_frac": 0.5,      # current sources' 1/f (input-referred) <= this x the pair's
    "gain_loss_db": 0.3, "sigma_t": 50e-12, "f_in": 2e3,
    # digital blocks (issue 16 plans them): switched capacitance per clock, device counts
    "c_comp": 20e-15, "c_clock": 60e-15, "comp_t_frac": 0.1,
    "mos_digital": {"comparator (StrongARM + SR latch)": 19, "clock generator": 16,
                    "switches (TG signal, single-device references)": 24,
                    "DAC gating": 8},
    "cmfb_switches": 16,           # one SC CMFB per OTA: 4 TG switches per side
    "c_cmfb": 20e-15,              # CMFB sense / refresh capacitor when a MIM plate is larger
    "seeds": (1, 2, 3, 4, 5, 6, 7, 8), "n_model": 65536,
    "noise_floor_allow_db": 1.0,   # spec noise_floor: the prediction + this (N 16384: +-0.75 dB)
    # area model, calibrated on the first design's signed-off blocks (make blocks): the
    # comparators take ~52 and ~59 um2 per MOSFET on the two kits, taps and routing in; MIM
    # plates on the kit's plate pitch (layout rules) x routing
    "mim_routing": 1.6, "um2_per_mos": 55.0, "floorplan": 1.5,
    "floorplan_first": 2.56,       # the first design: top 0.1205 mm2 over its blocks 0.047
}


class PlanError(BudgetError):
    pass


# the cascode stack's overdrives: the standard one, and ones that trade device size (W ~
# 1/Veff^2, its capacitance) for output range.  Matched devices (input pair, sources) no
# lower than the matched-pair rule's 0.15 V; the tail is no pair (its mismatch only moves
# the common mode), so the lowest stack takes it down to 0.10 V: in the telescopic stack the
# pair and the tail are two of the five VDS the range is left of
STACKS = {"standard": {"veff_casc": 0.12, "veff_src": 0.17, "veff_tail": 0.17, "veff_in": 0.17},
          "low Veff": {"veff_casc": 0.09, "veff_src": 0.15, "veff_tail": 0.15, "veff_in": 0.17},
          "lowest Veff": {"veff_casc": 0.06, "veff_src": 0.15, "veff_tail": 0.10,
                          "veff_in": 0.15}}
OPTIONS = {"loop": ("cifb", "ciff"), "vref_frac": (0.6, 0.8), "stack": tuple(STACKS)}


@contextmanager
def assumed(**over):
    """ASSUME with some entries replaced (an option of the plan), restored afterwards."""
    old = dict(ASSUME)
    ASSUME.update(over)
    if "stack" in over:
        ASSUME.update(STACKS[over["stack"]])
    try:
        yield ASSUME
    finally:
        ASSUME.clear()
        ASSUME.update(old)


# ---- device facts under the bias law ----------------------------------------------------------
def veff_for_gm(fit: dict, wl: float, l: float, gm: float) -> tuple[float, float]:
    """Veff and drain current of a device (W/L = wl) carrying gm, from the fits' square law at
    L (kp_L) and the moderate-inversion correction gm = 2 I/(k1 Veff + v0)."""
    kp = at_l(fit, "kp", l)
    lin = fit.get("gm_corr_lin")
    best = min(lin, key=lambda s: abs(math.log(float(s) / l)))
    k1, v0 = (float(x) for x in lin[best])
    # gm = kp wl V^2 / (k1 V + v0)  ->  kp wl V^2 - gm k1 V - gm v0 = 0
    a, b, c = kp * wl, -gm * k1, -gm * v0
    v = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return v, kp / 2 * wl * v * v


@fit_memo
def jd_op(fit: dict, l: float, veff_op: float) -> float:
    """Drain current per square (ID L / W, A) of a device of length l at op-point Veff
    veff_op (|VGS| - the model's vth): devfit's jd_op, linear in Veff, log-linear in L
    between the measured lengths (1.5 Lmin .. 40 Lmin), the end values beyond them."""
    tab = fit.get("jd_op")
    if not tab:
        raise PlanError("device fits without jd_op: run make analysis (devfit) again")
    ls = sorted(tab, key=float)

    def at(lk):
        xs = sorted((float(k), float(v)) for k, v in tab[lk].items())
        return float(np.interp(veff_op, [x for x, _ in xs], [y for _, y in xs]))
    x = min(max(math.log(l), math.log(float(ls[0]))), math.log(float(ls[-1])))
    for a_, b_ in zip(ls, ls[1:]):
        la, lb = math.log(float(a_)), math.log(float(b_))
        if la <= x <= lb:
            f = (x - la) / (lb - la)
            return math.exp((1 - f) * math.log(at(a_)) + f * math.log(at(b_)))
    return at(ls[0])


def veff_fit(fit: dict, l: float, veff_op: float) -> float:
    """The fits' square-law Veff (what size_device sizes with, kp at the nearest fitted L) that
    gives a device of length l the drain current per square the model has at op-point Veff
    veff_op (+ veff_op_margin: the OTA's devices sit at lower VDS than the fits' VREF, where
    DIBL raises the threshold by ~0.01 V): sqrt(2 jd_op / kp).  The matched-pair rule reads
    the op-point Veff; a long device's kp and threshold differ from the nearest fitted
    length's, which jd_op measures (up to 40 Lmin)."""
    return math.sqrt(2 * jd_op(fit, l, veff_op + ASSUME["veff_op_margin"]) / at_l(fit, "kp", l))


def size_matched(name: str, fit: dict, veff_op: float, lmin: float, wmin: float, l: float,
                 i_d: float) -> dict:
    """A device of a matched pair carrying i_d at op-point Veff veff_op, length l (the
    statement of work's rule, held here on the op-point Veff: Veff in [0.15, 0.25] V, L >=
    1.5 Lmin); a device narrower than lean_bias.MATCHED_UNITS x wmin is lengthened and sized again at
    its new L: the layout draws each member of a pair as a common centroid in x and y, which
    needs at least two units per member (a single unit's centroid is the unit itself)."""
    wmin = lean_bias.MATCHED_UNITS * wmin
    if not (MATCHED_VEFF[0] - 1e-9 <= veff_op <= MATCHED_VEFF[1] + 1e-9):
        raise PlanError(f"device {name}: matched pair Veff {veff_op:.3f} V outside "
                        f"[{MATCHED_VEFF[0]}, {MATCHED_VEFF[1]}] V")
    if l < L_FACTOR * lmin - 1e-9:
        raise PlanError(f"device {name}: matched pair L {l:.3f} um < {L_FACTOR} Lmin")
    for _ in range(3):
        m = size_device(name, fit, None, veff_fit(fit, l, veff_op), lmin, wmin,
                        matched=False, l=l, i_d=i_d, measured=True)
        if abs(m["l"] - l) < 1e-9:
            break
        l = m["l"]
    m.update(matched=True, veff_op=veff_op)
    return m


def veff_for_i(fit: dict, wl: float, l: float, i: float) -> float:
    return math.sqrt(2 * i / (at_l(fit, "kp", l) * wl))


def _nearest_l(tab: dict, l: float) -> str:
    return min(tab, key=lambda s: abs(math.log(float(s) / l)))


@fit_memo
def lam_at_veff(fit: dict, l: float, veff: float) -> float:
    """lambda (1/V) of a device at length l and overdrive veff: the fits' per-Veff table
    (lam_v, measured at VREF) at the nearest L, linear in Veff (extrapolated at the ends)."""
    tab = fit["lam_v"][_nearest_l(fit["lam_v"], l)]
    x = sorted((float(k), float(v)) for k, v in tab.items())
    i = 0 if veff <= x[1][0] else len(x) - 2
    for j in range(len(x) - 1):
        if x[j][0] <= veff <= x[j + 1][0]:
            i = j
    (x0, y0), (x1, y1) = x[i], x[i + 1]
    return max(y0 + (y1 - y0) * (veff - x0) / (x1 - x0), 0.25 * min(y0, y1))


@fit_memo
def _vds_table(fit: dict, l: float) -> list[tuple[float, list[float]]]:
    try:
        tab = fit["vds_k"]
    except KeyError:
        raise PlanError("device fits lack vds_k (gds against VDS): re-run make analysis") from None
    return sorted((float(k), c) for k, c in tab[_nearest_l(tab, l)].items())


def vds_at(fit: dict, l: float, veff: float, k: float) -> float:
    """The VDS (V) at which a device of length l and overdrive veff has gds = k x its
    saturated value (at VREF): the fits' vds_k lines, log-interpolated in k between them and
    as gds_factor continues them beyond the largest (the inverse of gds_factor)."""
    pts = [(kk, c[0] * veff + c[1]) for kk, c in _vds_table(fit, l)]
    if k <= pts[0][0]:
        return pts[0][1]
    for (k0, v0), (k1, v1) in zip(pts, pts[1:]):
        if k0 <= k <= k1:
            return v0 + (v1 - v0) * math.log(k / k0) / math.log(k1 / k0)
    k_last, v_last = pts[-1]
    return v_last * math.sqrt(k_last / k)


@fit_memo
def gds_factor(fit: dict, l: float, veff: float, vds: float) -> float:
    """gds at vds over its saturated value (the inverse of vds_at): 1 above the table's
    smallest factor, log-interpolated in between, and rising as (vds_k / vds)^2 below the
    largest (the device in triode)."""
    pts = [(k, c[0] * veff + c[1]) for k, c in _vds_table(fit, l)]     # k up, vds down
    if vds >= pts[0][1]:
        return 1.0
    for (k0, v0), (k1, v1) in zip(pts, pts[1:]):
        if v1 <= vds <= v0:
            return math.exp(math.log(k0) + (math.log(k1) - math.log(k0)) * (v0 - vds) / (v0 - v1))
    k_last, v_last = pts[-1]
    return k_last * (v_last / max(vds, 1e-3)) ** 2


def current_scale(f_corner: dict, dev: dict) -> float:
    """Current factor at a corner under the constant-gm bias: the reference device (the input
    pair's type and geometry) keeps its gm; every mirrored current scales by the same factor."""
    wl = dev["w"] / dev["l"]
    _, i = veff_for_gm(f_corner, wl, dev["l"], dev["gm"])
    return i / dev["id"]


# ---- loop ---------------------------------------------------------------------------------------
@lru_cache(maxsize=8)
def loop_shape(amp_dbfs: float = -4.0, loop: str = "cifb") -> dict:
    """Integrator peaks per unit coefficient (y1/a1, y2/(a1 a2)) of the ideal loop at an input
    level, and its SQNR (N = 65536): the loop scales exactly with a1, a2 (b2 = 2 a1 a2 in the
    Boser-Wooley loop; the feed-forward sum scales with them)."""
    from .sndr import coherent_tone
    a = ASSUME
    p = dsm.Params(a1=0.25, a2=0.5, b2=0.25, loop=loop)
    f, _ = coherent_tone(a["fs"], 65536, a["f_bw"] / 5, a["f_bw"])
    sw = dsm.swing_stats(p, 10 ** (amp_dbfs / 20), f)
    pk = dsm.peak_sndr(p, np.arange(-8.0, -0.9, 1.0))
    return {"y1_per_a1": sw["y1"]["max"] / 0.25, "y2_per_a1a2": sw["y2"]["max"] / 0.125,
            "sqnr": pk["peak_sndr"], "sqnr_at_dbfs": pk["at_dbfs"], "amp_dbfs": amp_dbfs}


def choose_loop(swing: float, vref: float) -> dict:
    a = ASSUME
    ff = a["loop"] == "ciff"
    sh = loop_shape(-4.0, a["loop"])
    room = swing / (a["swing_margin"] * vref)
    a1s = a["a1_set_ff"] if ff else a["a1_set"]
    a1 = next((x for x in a1s if sh["y1_per_a1"] * x <= room), None)
    if a1 is None:
        raise PlanError(f"no a1 in {tuple(round(x, 4) for x in a1s)} keeps integrator 1 "
                        f"within {swing:.3f} V / {a['swing_margin']} at Vref {vref:.3f} V")
    a2 = next((x for x in a["a2_set"] if sh["y2_per_a1a2"] * a1 * x <= room), None)
    if a2 is None:
        raise PlanError(f"no a2 in {a['a2_set']} keeps integrator 2 within the swing")
    return {"kind": a["loop"], "a1": a1, "a2": a2, "b2": 0.0 if ff else 2 * a1 * a2,
            "y1_peak_vref": sh["y1_per_a1"] * a1, "y2_peak_vref": sh["y2_per_a1a2"] * a1 * a2,
            "y1_peak_v": sh["y1_per_a1"] * a1 * vref, "y2_peak_v": sh["y2_per_a1a2"] * a1 * a2 * vref,
            "margin_y1": swing / (sh["y1_per_a1"] * a1 * vref),
            "margin_y2": swing / (sh["y2_per_a1a2"] * a1 * a2 * vref),
            "sqnr_db": sh["sqnr"], "sqnr_at_dbfs": sh["sqnr_at_dbfs"], "n": 65536}


# ---- single-stage cascode OTA -------------------------------------------------------------
# bias laws: constant gm (currents track the devices: tt sized for tt) or fixed currents
# (the reference pin's, tt sized for the weakest corner).  Both are modelled (the law's
# corner scale), but the bias block (lean_bias.block) draws fixed currents from the
# reference pin only (a constant-gm core needs its SC resistor, not drawn), so the options
# keep the fixed law; neither kit's plan chose constant gm when both were weighed
BIAS_LAWS = ("fixed",)
TOPOLOGIES = {
    # devices of one side between the output and the rails (headroom), in order; the input
    # pair's type is X, the other Y.  Folded: the fold sources carry I_b + I_f (I_f = I_b).
    "telescopic": {"stack": ("src_y", "casc_y", "casc_x", "in", "tail"), "fold": 0.0},
    "folded": {"stack": ("src_y", "casc_y", "casc_x", "src_x"), "fold": 1.0},
}


def _fits_all(kit_name: str, fits) -> dict:
    """{(corner, temp): {'nmos','pmos'}} for every corner and temperature of the fits."""
    from .devfit import load_fits
    raw = fits if fits is not None else load_fits(kit_name)
    raw = raw.get("fits", raw)
    out = {}
    for c, temps in raw.items():
        for t in temps:
            out[(c, str(t))] = get_fits(kit_name, raw, c, str(t))
    return out


def _pair_for_noise(tag, f, X, Y, ib, cs, ph, c_own, nf_src, lmin, wmin) -> dict:
    """OTA1's input pair: the length (at Veff_in, so the same gm) whose total OTA noise
    referred to the integrator input is least: (in-band thermal + in-band 1/f) x
    ((Cs + c_route + Cgg)/Cs)^2.  A longer pair has less 1/f noise but more gate capacitance,
    which raises every OTA noise term through the noise gain; the current sources' 1/f is
    held to load_flicker_frac of the pair's (:func:`_source`)."""
    a = ASSUME
    n_ln = math.log(a["f_bw"] / (a["fs"] / 65536))
    best = None
    for mult in (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0):
        l = 1.5 * lmin * mult
        m = size_matched(f"{tag}.in pair", f[X], a["veff_in"], lmin, wmin, l, ib)
        gn = at_l(f[X], "gamma_noise", m["l"]) * (1 + nf_src)
        cl = ph["cl"] + c_own
        th = 2 * K_B * 300.15 * gn * ph["beta"] / cl / a["osr"]       # sampled, in band
        fl = 2 * at_l(f[X], "kf_v_op", m["l"]) / (m["w"] * m["l"]) * \
            (1 + a["load_flicker_frac"]) * n_ln
        ng = ((cs + a["c_route"] + cgg(f[X], m["w"], m["l"])) / cs) ** 2
        tot = (th + fl) * ng
        if best is None or tot < best[0]:
            best = (tot, m)
    return best[1]


def _source(name, fit, i_d, l, gm_in, fl_allowed, lmin, wmin) -> dict:
    """A current source (matched mirror) at veff_src, lengthened until its 1/f noise referred
    to the input pair, kf_v/(W L) (gm/gm_in)^2, is at most fl_allowed (V^2 at 1 Hz)."""
    a = ASSUME
    m = size_matched(name, fit, a["veff_src"], lmin, wmin, l, i_d)
    for _ in range(6):
        fl = at_l(fit, "kf_v_op", m["l"]) / (m["w"] * m["l"]) * (m["gm"] / gm_in) ** 2
        if fl <= fl_allowed * (1 + 1e-6):
            break
        l = m["l"] * math.sqrt(fl / fl_allowed)
        m = size_matched(name, fit, a["veff_src"], lmin, wmin, l, i_d)
    return m


def corner_times(F: dict, X: str, law: str, m_in: dict, i_tail: float, phases: list[dict],
                 c_own: float, t_s: float) -> dict:
    """Time each phase needs at every corner of the fits, with that corner's tail current
    (bias law), Veff and gm: the output travels the kick through Ci and the step, v0 = dy +
    kick, to eps dy, the pair delivering I_tail tanh(v gm beta / I_tail) into C_L (the
    large-signal law of a differential pair: slewing far from the end, exponential with tau
    = C_L/(beta gm) near it, and the smooth passage between that a slew-then-linear split
    misses): t = tau ln(sinh(a v0) / sinh(a eps dy)), a = gm beta / I_tail.
    {(corner, phase name): s}."""
    wl, l = m_in["w"] / m_in["l"], m_in["l"]
    out = {}
    for ck, fc in F.items():
        it = i_tail * _scale(law, fc[X], m_in)
        v = veff_for_i(fc[X], wl, l, it / 2)
        k = gm_k(fc[X], l, v)
        gm = it / (k * v)                        # 2 (I_tail/2) / (k Veff)
        for ph in phases:
            cl = ph["cl"] + c_own
            out[(ck, ph["name"])] = ASSUME["settle_model"] * tanh_settle(
                ph["dy"] + ph["kick"], ph["eps"] * ph["dy"], it, gm, ph["beta"], cl)
    return out


def tanh_settle(v0: float, v_end: float, i_tail: float, gm: float, beta: float,
                cl: float) -> float:
    """Time (s) for dv/dt = -(I_tail/C_L) tanh(a v), a = gm beta / I_tail, to take v from v0 to
    v_end: tau ln(sinh(a v0) / sinh(a v_end)), tau = C_L/(beta gm) (log-sinh kept finite
    for a large a v0)."""
    a = gm * beta / i_tail

    def lsinh(x):
        return x - math.log(2) + math.log1p(-math.exp(-2 * x)) if x > 20 else \
            math.log(math.sinh(x))
    return cl / (beta * gm) * (lsinh(a * v0) - lsinh(a * v_end))


EDGE_ROLES = ("casc_x", "casc_y")    # the output cascodes: their Vds is the swing's edge
# gds of a held device (the cascode bias fixes its VDS: sources, tail, telescopic input pair)
# over its saturated value: the plan holds each at the VDS of the largest factor (least VDS,
# most swing) whose DC gain still meets the requirement at every corner
K_HOLD = (5.0, 3.0, 2.0, 1.5)
K_FREE = 1.2         # a device whose VDS no bias holds near saturation (folded input pair)


def stack_vds(topo: str, F: dict, X: str, Y: str, devs: dict, law: str, k_hold: float,
              vdd90: float, corner: tuple | None = None) -> tuple[list[dict], float, dict]:
    """The output stack at the slow corner and 90 % supply; (stack, range per side, {role:
    VDS at the output CM}).  Each held device sits at the VDS where its gds is k_hold x
    saturated; each output cascode ends the swing where the OTA's gain has fallen 6 dB (the
    spec's swing row): its side's output resistance R then falls to R_side / (2 + R_side /
    R_other), i.e. the cascode's gds factor grows by (2 + R_side / R_other) from its value at
    the output CM (3 for equal sides).  The edges and the CM depend on each other: iterated."""
    a = ASSUME
    fs_ = F[corner or a["slow"]]
    m_in = devs["in"]
    s_slow = _scale(law, fs_[X], m_in) if (corner or a["slow"]) != a["nominal"] else 1.0
    roles = TOPOLOGIES[topo]["stack"]
    kind = {r: X if r in ("in", "casc_x", "src_x", "tail") else Y for r in roles}
    veff = {}
    for role in roles:
        d = devs[role]
        if role == "in" and law == "constant_gm":
            veff[role] = veff_for_gm(fs_[kind[role]], d["w"] / d["l"], d["l"], d["gm"])[0]
        else:
            veff[role] = veff_for_i(fs_[kind[role]], d["w"] / d["l"], d["l"], d["id"] * s_slow)
    k = {r: (3.0 if r in EDGE_ROLES else k_hold) for r in roles}
    for _ in range(8):
        # a held device at the VDS of its gds factor, never below the model's saturation
        # voltage + margin; an output cascode at the swing's edge (where the gain is -6 dB)
        vmin = {r: vds_at(fs_[kind[r]], devs[r]["l"], veff[r], k[r]) if r in EDGE_ROLES
                else max(vds_at(fs_[kind[r]], devs[r]["l"], veff[r], k[r]),
                         lean_bias.vdsat_op(fs_[kind[r]], devs[r]["l"], veff[r]) + a["v_sat_margin"])
                for r in roles}
        # a held device gets the VDS its bias level really gives it at the slow corner: the
        # level also holds it at the other corners (range_loss {role: V}, found by the chosen
        # option's levels, lean_bias)
        if (corner or a["slow"]) == a["slow"]:
            for r, v in (a.get("range_loss") or {}).items():
                if r in vmin:
                    vmin[r] += v
        rng = vdd90 - sum(vmin.values())
        vds = {r: vmin[r] + (rng / 2 if r in EDGE_ROLES else 0.0) for r in roles}
        _, r_dn, r_up, k0 = _gain_parts(topo, fs_, X, Y, devs, s_slow, vds)
        new = dict(k, casc_x=k0["casc_x"] * (2 + r_dn / r_up),
                   casc_y=k0["casc_y"] * (2 + r_up / r_dn))
        if all(abs(new[r] - k[r]) < 1e-3 * k[r] for r in EDGE_ROLES):
            break
        k = new
    stack = [{"role": r, "type": kind[r], "veff_tt": devs[r]["veff"], "veff_slow": veff[r],
              "k": k[r], "vds_min": vmin[r]} for r in roles]
    return stack, rng, vds

def corner_ft(F: dict, X: str, law: str, m_in: dict, i_tail: float,
              cl: float, travel_beta: float = math.inf) -> tuple[dict, dict]:
    """Unity-gain frequency gm/(2 pi cl) (Hz) and the step's rate (V/s, differential) at every
    corner of the fits, with that corner's tail current (bias law) and gm (as corner_times).
    The rate is the slew I_tail/cl where the step slews, else the linear response's initial
    rate travel beta gm / cl (travel_beta: the step's output travel, dy + kick, x beta): the
    rate the settling bench measures for the plan's largest step (a step below the knee never
    reaches I_tail/cl)."""
    wl, l = m_in["w"] / m_in["l"], m_in["l"]
    ft, sr = {}, {}
    for ck, fc in F.items():
        it = i_tail * _scale(law, fc[X], m_in)
        v = veff_for_i(fc[X], wl, l, it / 2)
        gm = it / (gm_k(fc[X], l, v) * v)
        ft[ck] = gm / (2 * math.pi * cl)
        sr[ck] = min(it, travel_beta * gm) / cl
    return ft, sr


@lru_cache(maxsize=None)
def _spec_floors(kit_name: str, which: str) -> tuple:
    from .. import spec
    rows = {r["id"]: r for r in spec.rows_for(spec.load(), kit_name)}
    out = []
    for key, rid in (("gbw", f"{which}_gbw"), ("sr", f"{which}_slew"), ("swing", "ota_swing")):
        r = rows.get(rid)
        if r is not None:
            out.append((key, float(r["limit"]) / float(r.get("scale") or 1.0)))
    return tuple(out)


SI = {"mV": 1e-3, "V": 1.0, "dB": 1.0, "uA": 1e-6, "ns": 1e-9, "MHz": 1e6}


@lru_cache(maxsize=None)
def spec_limit(kit_name: str, rid: str) -> float:
    """The spec's limit of row `rid` for the kit in SI units (from the row's unit)."""
    from .. import spec
    rows = {r["id"]: r for r in spec.rows_for(spec.load(), kit_name)}
    if rid not in rows:
        raise PlanError(f"spec: no row {rid} for kit {kit_name}")
    unit = rows[rid]["unit"]
    if unit not in SI:
        raise PlanError(f"spec row {rid}: unit {unit!r} has no SI factor here")
    return float(rows[rid]["limit"]) * SI[unit]


def spec_floors(kit_name: str, which: str) -> dict:
    """The spec's floors of OTA `which` (ota1 / ota2) for the kit: unity-gain frequency (Hz),
    differential slew (V/s) and linear swing (V), from the rows <which>_gbw, <which>_slew and
    ota_swing (their limits in the rows' units over their scale); absent rows give no floor."""
    return dict(_spec_floors(kit_name, which))


def size_ota(tag: str, topo: str, kit, F: dict, pol: dict, phases: list[dict],
             gain_req: float, cs_flicker: float | None, vdd90: float,
             law: str = "constant_gm", floors: dict | None = None) -> dict:
    """Size one fully differential single-stage cascode OTA (see module doc, step 5).
    law: 'constant_gm' (gm held at every corner, currents scale) or 'fixed' (currents held).
    phases: [{name, cl (F, external load), beta, dy (V, largest differential step), kick (V,
    the output's jump the wrong way through Ci when the step arrives, before the OTA
    responds), eps}], the first the integration phase.  The tail current is the least with
    which every phase settles at every corner of the fits (corner_times), raised where needed
    so that the unity-gain frequency and the slew with the integration phase's load meet the
    spec's floors (``floors``: {'gbw': Hz, 'sr': V/s}) x floor_margin at every corner."""
    a = ASSUME
    floors = floors or {}
    nom, slow = a["nominal"], a["slow"]
    f, fs_ = F[nom], F[slow]
    X, Y = pol["input"], pol["load"]
    t_s = a["t_settle_frac"] / a["fs"]
    lmin, wmin = kit.lmin, kit.wmin
    l_in = 1.5 * lmin
    l_rest = 1.5 * lmin
    c_own = 0.0
    boost = 1.0
    nf_src = 1.0             # the sources' share of the white noise factor (updated below)
    fold = TOPOLOGIES[topo]["fold"]
    for _gain_iter in range(10):
        for _ in range(30):         # the OTA's own drain capacitance loads its output
            v_in = veff_fit(f[X], l_in, a["veff_in"])
            k_in = gm_k(f[X], l_in, v_in)
            need = []
            for ph in phases:
                vk = k_in * v_in / ph["beta"]
                cl_p = ph["cl"] + c_own
                need.append(cl_p / t_s * (max(ph["dy"] + ph["kick"] - vk, 0.0)
                                          + math.log(1 / ph["eps"]) * vk))
            i_tail = boost * max(need)
            ib = i_tail / 2
            m_in = size_matched(f"{tag}.in pair", f[X], a["veff_in"], lmin, wmin, l_in, ib)
            if cs_flicker is not None:
                m_in = _pair_for_noise(tag, f, X, Y, ib, cs_flicker, phases[0], c_own,
                                       nf_src, lmin, wmin)
                l_in = m_in["l"]
            i_f = fold * ib
            m_cx = size_device(f"{tag}.cascode {X}", f[X], None, a["veff_casc"], lmin, wmin,
                               matched=False, l=l_rest, i_d=ib if not fold else i_f,
                               measured=True)
            m_cy = size_device(f"{tag}.cascode {Y}", f[Y], None, a["veff_casc"], lmin, wmin,
                               matched=False, l=l_rest, i_d=ib if not fold else i_f,
                               measured=True)
            fl_in = at_l(f[X], "kf_v_op", m_in["l"]) / (m_in["w"] * m_in["l"])
            m_sy = _source(f"{tag}.source {Y}", f[Y], ib + i_f, l_rest, m_in["gm"],
                           fl_in * a["load_flicker_frac"] / (2 if fold else 1), lmin, wmin)
            m_sx = _source(f"{tag}.source {X}", f[X], i_f, l_rest, m_in["gm"],
                           fl_in * a["load_flicker_frac"] / 2, lmin, wmin) if fold else None
            m_t = size_device(f"{tag}.tail", f[X], None, a["veff_tail"], lmin, wmin,
                              matched=False, l=max(l_rest, a["l_tail_lmin"] * lmin),
                              i_d=i_tail, measured=True)
            gn_ = lambda kind, d: at_l(f[kind], "gamma_noise", d["l"])
            nf_src = (gn_(Y, m_sy) * m_sy["gm"] + (gn_(X, m_sx) * m_sx["gm"] if m_sx else 0.0)) \
                / m_in["gm"] / gn_(X, m_in)
            new = cdrain(f[X], m_cx["w"]) + cdrain(f[Y], m_cy["w"]) + a["c_route"]
            # the slowest corner sets the current (W grows with it at the same Veff, so every
            # corner's time scales as 1 / I_tail)
            times = corner_times(F, X, law, m_in, i_tail, phases, c_own, t_s)
            boost_settle = boost * max(times.values()) / t_s
            ft_c, sr_c = corner_ft(F, X, law, m_in, i_tail, phases[0]["cl"] + c_own,
                                   (phases[0]["dy"] + phases[0]["kick"]) * phases[0]["beta"])
            boost_floor = boost * a["floor_margin"] * max(
                floors.get("gbw", 0.0) / min(ft_c.values()),
                floors.get("sr", 0.0) / min(sr_c.values()))
            boost_new = max(boost_settle, boost_floor)
            if abs(new - c_own) < 1e-4 * new and abs(boost_new - boost) < 1e-4 * boost:
                break
            c_own, boost = new, boost_new
        devs = {"in": m_in, "casc_x": m_cx, "casc_y": m_cy, "src_y": m_sy, "tail": m_t}
        if m_sx:
            devs["src_x"] = m_sx
        for k_hold in K_HOLD:       # the least VDS (most swing) whose gain holds everywhere
            stack, rng, vds = stack_vds(topo, F, X, Y, devs, law, k_hold, vdd90)
            gains = {ck: _a0(topo, F[ck], X, Y, devs, _scale(law, F[ck][X], m_in)
                             if ck != nom else 1.0, vds) for ck in F}
            worst = min(gains, key=gains.get)
            if gains[worst] >= gain_req:
                break
        if gains[worst] >= gain_req:
            break
        l_rest *= 1.4
    else:
        raise PlanError(f"{tag} ({topo}): DC gain {gains[worst]:.0f} < {gain_req:.0f} at "
                        f"{worst} even with L = {l_rest:.2f} um")
    s_slow = _scale(law, fs_[X], m_in)
    # the range at tt 27 C and nominal supply (the benches' nominal condition), beside the
    # slow corner's at 90 % supply that the loop is planned with
    st_tt, rng_tt, _ = stack_vds(topo, F, X, Y, devs, law, k_hold, kit.supply, nom)
    gm = m_in["gm"]
    gn = lambda kind, d: at_l(f[kind], "gamma_noise", d["l"])
    white = gn(X, m_in) / gm + gn(Y, m_sy) * m_sy["gm"] / gm ** 2
    fl = at_l(f[X], "kf_v_op", m_in["l"]) / (m_in["w"] * m_in["l"]) + \
        at_l(f[Y], "kf_v_op", m_sy["l"]) / (m_sy["w"] * m_sy["l"]) * (m_sy["gm"] / gm) ** 2
    if m_sx:
        white += gn(X, m_sx) * m_sx["gm"] / gm ** 2
        fl += at_l(f[X], "kf_v_op", m_sx["l"]) / (m_sx["w"] * m_sx["l"]) * (m_sx["gm"] / gm) ** 2
    psd = 2 * 4 * K_B * 300.15 * white          # differential, input-referred (V^2/Hz)
    psd_fl = 2 * fl                              # at 1 Hz
    times = corner_times(F, X, law, m_in, i_tail, phases, c_own, t_s)
    slowest = max(times, key=times.get)
    ph = [dict(x, cl_tot=x["cl"] + c_own, tau=(x["cl"] + c_own) / (x["beta"] * gm),
               v_knee=k_in * m_in["veff"] / x["beta"], n_tau=math.log(1 / x["eps"]))
          for x in phases]
    for x in ph:
        x["t_slew"] = max(x["dy"] + x["kick"] - x["v_knee"], 0.0) * x["cl_tot"] / i_tail
        x["t_needed"] = x["t_slew"] + x["n_tau"] * x["tau"]
        x["t_worst"] = max(t for (c, n), t in times.items() if n == x["name"])
    gov = max(ph, key=lambda x: x["t_worst"])
    pi = ph[0]                  # the integration phase: what the AC and settling benches see
    cl_tot = pi["cl_tot"]
    travel = pi["dy"] + pi["kick"]
    sr_min = max(max(travel - pi["v_knee"], 0.0) / max(t_s - pi["n_tau"] * pi["tau"], 1e-12),
                 travel / t_s)
    i_total = i_tail + 2 * (fold * ib)
    n_mos = 2 * len([r for r in devs if r != "tail"]) + 1
    ft = gm / (2 * math.pi * cl_tot)
    ft_c, sr_c = corner_ft(F, X, law, m_in, i_tail, cl_tot, travel * pi["beta"])
    ft_w, sr_w = min(ft_c, key=ft_c.get), min(sr_c, key=sr_c.get)
    floor = {"gbw_hz": floors.get("gbw"), "sr": floors.get("sr"), "margin": a["floor_margin"],
             "ft_min": ft_c[ft_w], "ft_min_at": "/".join(ft_w), "sr_min": sr_c[sr_w],
             "set_by": "spec floor" if boost_floor > boost_settle * (1 + 1e-3) else "settling",
             # the tail current settling alone would need (the floors' raise over it)
             "i_tail_settling": i_tail * min(1.0, boost_settle / boost)}
    return {"topology": topo, "bias_law": law, "tt_boost": boost, "i_tail": i_tail, "i_total": i_total, "i_slow": i_total * s_slow,
            "slow_scale": s_slow, "gm": gm, "cl": cl_tot, "beta": pi["beta"],
            "tau": pi["tau"], "t_settle": t_s, "n_tau": pi["n_tau"], "eps": pi["eps"],
            "v_knee": pi["v_knee"], "dy": pi["dy"], "kick": pi["kick"], "t_slew": pi["t_slew"],
            "phases": ph, "governing_phase": gov["name"],
            "slowest": {"corner": "/".join(slowest[0]), "phase": slowest[1],
                        "t_s": times[slowest]},
            "sr_diff": i_tail / cl_tot, "sr_req_diff": sr_min,
            "ft_open": ft, "gbw": ft, "a0_nom": gains[nom], "a0_worst": gains[worst],
            "a0_worst_at": "/".join(worst), "a0_db": 20 * math.log10(gains[nom]),
            "gain_req": gain_req, "swing": rng, "stack": stack, "k_hold": k_hold,
            "floor": floor, "swing_tt_nominal": rng_tt,
            "stack_tt": {x["role"]: x["vds_min"] for x in st_tt},
            # every current's factor at each corner under the bias law (1 for fixed currents)
            "i_scale_corners": {"/".join(ck): _scale(law, F[ck][X], m_in) for ck in F},
            "ft_corners": {"/".join(ck): v for ck, v in ft_c.items()},
            "t_corners": {"/".join(ck): t for (ck, n), t in times.items()
                          if n == phases[0]["name"]},
            "a0_corners": {"/".join(ck): g for ck, g in gains.items()},
            "vds_cm": vds,
            "psd": psd, "psd_flicker": psd_fl, "f_corner": psd_fl / psd,
            "cgs_in": cgg(f[X], m_in["w"], m_in["l"]),
            "devices": {k: {x: d[x] for x in ("w", "l", "id", "gm", "veff", "matched", "veff_op")
                            if x in d}
                        for k, d in devs.items()},
            "dev_area_um2": sum((1 if r == "tail" else 2) * d["w"] * d["l"]
                                for r, d in devs.items()),
            "n_mos": n_mos}


def _scale(law: str, f_corner: dict, dev: dict) -> float:
    return current_scale(f_corner, dev) if law == "constant_gm" else 1.0


def _gain_parts(topo: str, f: dict, X: str, Y: str, devs: dict, s: float,
                vds: dict) -> tuple[float, float, float, dict]:
    """(gm_in, R_dn (input side), R_up (load side), {role: gds factor}) at a corner with every
    current scaled by s (the bias law): each device's gm and ro at the Veff that corner gives
    it; ro from the fits' lambda at that Veff times the gds factor of the VDS the device has
    at the output CM (vds: {role: V}, stack_vds; K_FREE for a device outside the stack)."""
    kf = {}

    def op(role, kind):
        d = devs[role]
        i = d["id"] * s
        v = veff_for_i(f[kind], d["w"] / d["l"], d["l"], i)
        kf[role] = gds_factor(f[kind], d["l"], v, vds[role]) if role in vds else K_FREE
        return (2 * i / (gm_k(f[kind], d["l"], v) * v),
                1 / (kf[role] * lam_at_veff(f[kind], d["l"], v) * i))
    (gm_in, ro_in), (gcx, rcx), (gcy, rcy), (_, rsy) = (
        op("in", X), op("casc_x", X), op("casc_y", Y), op("src_y", Y))
    if topo == "telescopic":
        r_dn = gcx * rcx * ro_in
        r_up = gcy * rcy * rsy
    else:
        _, rsx = op("src_x", X)
        r_up = gcy * rcy * (1 / (1 / rsy + 1 / ro_in))
        r_dn = gcx * rcx * rsx
    return gm_in, r_dn, r_up, kf


def _a0(topo: str, f: dict, X: str, Y: str, devs: dict, s: float, vds: dict) -> float:
    """DC gain at a corner (_gain_parts): gm_in (R_dn || R_up)."""
    gm_in, r_dn, r_up, _ = _gain_parts(topo, f, X, Y, devs, s, vds)
    return gm_in / (1 / r_dn + 1 / r_up)


# ---- noise and SNDR -----------------------------------------------------------------------------
def q_table(a1: float, a2: float, b2: float, loop: str = "cifb") -> tuple:
    """In-band quantisation (+ distortion) power of the ideal loop (Vref^2) vs amplitude,
    mean of two coherent tones, N = 65536 (cached by the budget module)."""
    return _q_table(round(a1, 9), round(a2, 9), round(b2, 9), ASSUME["fs"], ASSUME["osr"],
                    loop=loop)


def noise_terms(d: dict, amp_dbfs: float, temp_k: float) -> dict:
    """In-band noise powers (Vref^2) of a plan's design at an input level and temperature."""
    a = ASSUME
    osr, vref = a["osr"], d["vref"]
    amps, nq = q_table(d["a1"], d["a2"], d["b2"], d["loop"])
    q = float(np.interp(amp_dbfs, amps, nq))
    kt = K_B * temp_k
    ktc1 = 4 * kt / d["cs1"] / vref ** 2 / osr
    ng1 = ((d["cs1"] + d["cp1"]) / d["cs1"]) ** 2
    th_scale = temp_k / 300.15
    o1 = d["psd1"] * th_scale * math.pi / 2 * d["beta1"] * d["gbw1"] * ng1 / vref ** 2 / osr
    fl1 = d["psd_fl1"] * ng1 * math.log(a["f_bw"] / (a["fs"] / 65536)) / vref ** 2
    shape = math.pi ** 2 / (3 * osr ** 3 * d["a1"] ** 2)
    ktc2 = (4 * kt / d["cs2"] + 4 * kt * d["cd2"] / d["cs2"] ** 2) / vref ** 2 * shape
    ng2 = ((d["cs2"] + d["cd2"] + d["cp2"]) / d["cs2"]) ** 2
    o2 = d["psd2"] * th_scale * math.pi / 2 * d["beta2"] * d["gbw2"] * ng2 / vref ** 2 * shape
    A = 10 ** (amp_dbfs / 20)
    jit = (2 * math.pi * a["f_in"] * A * a["sigma_t"]) ** 2 / 2 / osr
    t = {"quantisation": q, "kTC_int1": ktc1, "ota1_thermal": o1, "ota1_flicker": fl1,
         "kTC_int2": ktc2, "ota2": o2, "jitter": jit}
    t["total"] = sum(t.values())
    t["signal"] = A ** 2 / 2
    return t


def predict(d: dict, temp_k: float = 300.15) -> dict:
    """Peak SNDR from the in-band noise terms, less ``nonideal_db``: what the noise sum leaves
    out (settling with the kick, finite gain, the loop's response to the noise), measured
    as the behavioural model's mean shortfall against this prediction (0.1-0.35 dB on the
    plans of both kits and both loops)."""
    best = None
    for amp in np.arange(-10.0, -0.99, 0.5):
        t = noise_terms(d, float(amp), temp_k)
        s = 10 * math.log10(t["signal"] / t["total"]) - ASSUME["nonideal_db"]
        if best is None or s > best[0]:
            best = (s, float(amp), t)
    return {"sndr": best[0], "amp_dbfs": best[1], "terms": best[2]}


def dsm_params(d: dict, temp_k: float = 300.15, **over) -> dsm.Params:
    """Behavioural-model parameters of a plan's design (noise, gain, GBW, slew)."""
    p = dsm.Params(fs=ASSUME["fs"], loop=d["loop"], vref=d["vref"], a1=d["a1"], a2=d["a2"],
                   b2=d["b2"],
                   temp_k=temp_k, cs1=d["cs1"], cs2=d["cs2"], cd2=d["cd2"], cp1=d["cp1"],
                   cp2=d["cp2"], gain1=d["gain1"], gain2=d["gain2"], gbw1=d["gbw1"],
                   gbw2=d["gbw2"], beta1=d["beta1"], beta2=d["beta2"], sr1=d["sr1"],
                   sr2=d["sr2"], kick1=d["kick1"], kick2=d["kick2"],
                   ota_psd1=d["psd1"] * temp_k / 300.15,
                   ota_psd2=d["psd2"] * temp_k / 300.15,
                   # the 1/f level does not scale with T (the white part does): the corner
                   # moves instead, so prediction and model agree
                   f_corner1=d["psd_fl1"] / (d["psd1"] * temp_k / 300.15),
                   sigma_t=ASSUME["sigma_t"])
    return p.with_(**over) if over else p


@lru_cache(maxsize=64)
def _gain_for_loop(kind: str, a1: float, a2: float, b2: float, vref: float) -> dict:
    """gain_required of a loop at 100 fF sampling capacitors (the options of a plan share
    their loops: computed once per loop)."""
    a = ASSUME
    return gain_required({"vref": vref, "loop": kind, "a1": a1, "a2": a2, "b2": b2,
                          "cs1": 100e-15, "cs2": 100e-15, "cd2": 100e-15 * b2 / a2,
                          "cp1": a["c_route"], "cp2": a["c_route"], "gain1": math.inf,
                          "gain2": math.inf, "gbw1": math.inf, "gbw2": math.inf, "beta1": 1,
                          "beta2": 1, "sr1": math.inf, "sr2": math.inf, "kick1": 0.0,
                          "kick2": 0.0, "psd1": 1e-30,
                          "psd2": 1e-30, "psd_fl1": 0.0})


def gain_required(d: dict) -> dict:
    """Smallest OTA DC gain whose behavioural SNDR loss (kT/C on, common random numbers,
    two seeds) is < gain_loss_db; never below OSR."""
    base = dsm_params(d).with_(gain1=math.inf, gain2=math.inf, gbw1=math.inf, gbw2=math.inf,
                               sr1=math.inf, sr2=math.inf, ota_psd1=0.0, ota_psd2=0.0,
                               f_corner1=0.0)

    def m(p):
        return float(np.mean([dsm.sndr_at(p, -4.0, seed=s)["sndr"] for s in (3, 4)]))
    ref = m(base)
    req, table = None, []
    for g in (3000, 1000, 300, 100, 50, 30):
        s = m(base.with_(gain1=g, gain2=g))
        table.append((g, round(s, 2)))
        if ref - s < ASSUME["gain_loss_db"]:
            req = g
        else:
            break
    return {"gain_req": float(max(req or 3000, ASSUME["osr"])), "table": table,
            "ref_sndr": ref}


# ---- the plan -----------------------------------------------------------------------------------
def _plate(kit, c: float) -> tuple[float, float]:
    """Square MIM plate of at least c within the kit's plate range, its side snapped up to the
    kit grid: (side um, capacitance F)."""
    side = kit.square_plate(c)
    return side, kit.cap_value(side, side)


def kick(dy: float, c_in: float, cp: float, ci: float, cl_x: float) -> float:
    """The output's jump the wrong way when the integration phase starts (V, differential):
    the input step puts the charge Ci dy on the summing node before the OTA responds; the node
    rises by that over its capacitance (the input capacitors, Cp, and Ci in series with the
    output's own load cl_x), and the output follows through the Ci : cl_x divider."""
    c_node = c_in + cp + ci * cl_x / (ci + cl_x)
    return dy * ci / c_node * ci / (ci + cl_x)


def _design(kit, F, pol, topo, vref, loop, cs1, vdd90, gain_req, mim_scale=1.0,
            law: str = "constant_gm") -> dict:
    """OTAs and caps at a given Cs1 (F); returns the design dict the noise model reads."""
    a = ASSUME
    a1, a2, b2 = loop["a1"], loop["a2"], loop["b2"]
    side_min = kit.plate_sides()[0]
    plate_min = kit.cap_value(side_min, side_min)
    cs1 = max(cs1, plate_min) * mim_scale
    ci1 = cs1 / a1
    # integrator 2 in whole minimum plates (its noise is shaped by the first integrator): the
    # smallest of Cd2, Cs2 is n plates, the ratios b2/a2 and 1/a2 set the others; n is the
    # least whose kT/C, shaped by the loop (pi^2 / (3 OSR^3 a1^2)), is at most int2_ktc_share
    # of integrator 1's
    unit = plate_min * mim_scale
    ff = loop["kind"] == "ciff"
    cs2_one = unit if ff else unit * max(1.0, b2 / a2) * a2 / b2
    cs2_need = (cs1 * (1.0 + (0.0 if ff else b2 / a2)) * math.pi ** 2
                / (3 * a["osr"] ** 2 * a1 ** 2) / a["int2_ktc_share"])
    n2 = max(1, math.ceil(cs2_need / cs2_one - 1e-9))
    unit2 = n2 * unit
    if ff:          # no DAC into integrator 2; the comparator's passive sum y2 + 2 a2 y1 + a1 a2 u
        cd2, cs2 = 0.0, unit2
        c_sum = unit / min(1.0, 2 * a2, a1 * a2)          # the weight-1 (y2) capacitor
        csum = {"y2": c_sum, "y1": 2 * a2 * c_sum, "u": a1 * a2 * c_sum}
    else:
        cd2 = unit2 * max(1.0, b2 / a2)
        cs2 = cd2 * a2 / b2
        csum = {"y2": 0.0, "y1": 0.0, "u": 0.0}
    ci2 = cs2 / a2
    # one SC CMFB: a sense and a refresh capacitor on each output; MIM when the kit's
    # smallest plate is small enough (<= 2 c_cmfb), else MOS gate capacitors of c_cmfb (the
    # CM loop tolerates their voltage dependence: the differential signal cancels in it)
    cmfb_mos = plate_min > 2 * a["c_cmfb"]
    ccm = a["c_cmfb"] if cmfb_mos else plate_min * mim_scale
    cp1 = cp2 = a["c_route"]
    enob = (a["sndr_spec"] + a["settle_margin_db"] - 1.76) / 6.02
    eps1 = 2.0 ** -(enob + 1)
    eps2 = min(0.05, eps1 * a1 * a["osr"] / math.pi)
    for _ in range(4):
        b1i = ci1 / (ci1 + cs1 + cp1)
        cl1i = ci1 * (cs1 + cp1) / (ci1 + cs1 + cp1) + a["c_out"] + 2 * ccm
        b1h = ci1 / (ci1 + cp1)
        cl1h = cs2 + csum["y1"] + ci1 * cp1 / (ci1 + cp1) + a["c_out"] + 2 * ccm
        b2i = ci2 / (ci2 + cs2 + cd2 + cp2)
        cl2i = ci2 * (cs2 + cd2 + cp2) / (ci2 + cs2 + cd2 + cp2) + a["c_out"] + 2 * ccm
        dy1 = a1 * 2 * vref
        dy2 = (a2 * loop["y1_peak_vref"] + b2) * vref
        cl2h = (csum["y2"] if ff else a["c_comp"]) + ci2 * cp2 / (ci2 + cp2) + a["c_out"] + \
            2 * ccm
        cl_x = a["c_out"] + 2 * ccm           # the output's load outside the feedback loop
        # the hold phase feeds integrator 2 (OTA1) or the comparator (OTA2): errors there
        # are divided by the first integrator's in-band gain (eps2) or only move the
        # comparator's decision (eps2)
        o1 = size_ota("OTA1", topo, kit, F, pol,
                      [{"name": "integrate", "cl": cl1i, "beta": b1i, "dy": dy1, "eps": eps1,
                        "kick": kick(dy1, cs1, cp1, ci1, cl_x)},
                       {"name": "hold (drives Cs2)", "cl": cl1h, "beta": b1h,
                        "dy": loop["y1_peak_vref"] * vref, "eps": eps2, "kick": 0.0}],
                      gain_req, cs1, vdd90, law, spec_floors(kit.name, "ota1"))
        o2 = size_ota("OTA2", topo, kit, F, pol,
                      [{"name": "integrate", "cl": cl2i, "beta": b2i, "dy": dy2, "eps": eps2,
                        "kick": kick(dy2, cs2 + cd2, cp2, ci2, cl_x)},
                       {"name": "hold (comparator)", "cl": cl2h, "beta": ci2 / (ci2 + cp2),
                        "dy": dy2, "eps": 0.01, "kick": 0.0}],
                      gain_req, None, vdd90, law, spec_floors(kit.name, "ota2"))
        cp1n, cp2n = a["c_route"] + o1["cgs_in"], a["c_route"] + o2["cgs_in"]
        if abs(cp1n - cp1) < 1e-3 * cp1n and abs(cp2n - cp2) < 1e-3 * cp2n:
            break
        cp1, cp2 = cp1n, cp2n
    return {"loop": loop["kind"], "vref": vref, "a1": a1, "a2": a2, "b2": b2, "cs1": cs1,
            "ci1": ci1, "cs2": cs2, "cd2": cd2, "ci2": ci2, "csum": csum, "ccm": ccm, "cmfb_mos": cmfb_mos, "cp1": cp1, "cp2": cp2,
            "gain1": o1["a0_worst"], "gain2": o2["a0_worst"],
            "gbw1": o1["ft_open"], "gbw2": o2["ft_open"], "beta1": b1i, "beta2": b2i,
            "sr1": o1["sr_diff"], "sr2": o2["sr_diff"], "psd1": o1["psd"], "psd2": o2["psd"],
            "kick1": o1["kick"] / o1["dy"], "kick2": o2["kick"] / o2["dy"],
            "psd_fl1": o1["psd_flicker"], "ota1": o1, "ota2": o2, "plate_min": plate_min}


AT_90 = ("slow", "fast", "mim_low")     # the plan's conditions at 90 % supply


def worst_of(sndr: dict) -> str:
    """The condition of least SNDR ({condition: dB})."""
    return min(sndr, key=sndr.get)


def margin_of(bias: float, sd_est: float, sd_mc: float) -> tuple[float, float]:
    """(margin, derived) in dB: derived = bias + margin_sigmas x sqrt(sd_est^2 + sd_mc^2);
    the margin is derived, never below margin_floor_db."""
    a = ASSUME
    derived = bias + a["margin_sigmas"] * math.hypot(sd_est, sd_mc)
    return max(a["margin_floor_db"], derived), derived


def meets_target(worst: float, target: float) -> bool:
    """The prediction's verdict: the worst condition at 90 % supply reaches the target."""
    return worst >= target - 1e-9


def model_meets_target(mean: float, sd: float, n: int, target: float) -> tuple[bool, float]:
    """The behavioural model's verdict: the mean of n seeds at the worst condition is at
    least the target less three standard errors of that mean; (ok, the allowance)."""
    tol = 3 * sd / math.sqrt(n)
    return mean >= target - tol, tol


def _conditions(d_of, mim: dict) -> dict:
    """Predicted SNDR at tt nominal and at the conditions at 90 % supply (ss 125 C, ff -40 C,
    the MIM's low corner); d_of(mim_scale) gives the design."""
    a = ASSUME
    d = d_of(1.0)
    t_slow, t_fast = 273.15 + float(a["slow"][1]), 273.15 + float(a["fast"][1])
    out = {"nominal": predict(d, 300.15),
           "slow": predict(d, t_slow), "fast": predict(d, t_fast),
           "mim_low": predict(d_of(mim["low"]), 300.15)}
    out["worst_90"] = worst_of({k: out[k]["sndr"] for k in AT_90})
    return out


def _option_name(key: tuple) -> str:
    topo, law, loop, vf, stack = key
    return (f"{topo}, {law.replace('_', ' ')} bias, {'feed-forward' if loop == 'ciff' else 'Boser-Wooley'} "
            f"loop, Vref {vf:.0%} of 0.9 VDD, {stack} stack")


def choose(table: list[dict], aim_mm2: float) -> tuple[dict | None, str]:
    """The option a plan takes: among those whose predicted SNDR meets the corner target, the
    least current of the ones within the area aim, else the least area; (row, why)."""
    ok = [r for r in table if r["sndr_ok"]]
    if not ok:
        return None, "no option meets the corner target"
    within = [r for r in ok if r["area_mm2"] <= aim_mm2]
    if within:
        best = min(within, key=lambda r: (r["total_uA"], r["area_mm2"]))
        return best, (f"least current ({best['total_uA']:.2f} uA) of the {len(within)} options "
                      f"within the {aim_mm2} mm2 area aim that meet the corner target")
    best = min(ok, key=lambda r: (r["area_mm2"], r["total_uA"]))
    return best, (f"no option that meets the corner target meets the {aim_mm2} mm2 aim: the "
                  f"least area ({best['area_mm2']:.4f} mm2)")


def plan(kit_name: str, fits: dict | None = None) -> dict:
    """The lean budget of one kit (module doc); the chosen option's SNDR at the corners is
    confirmed by the behavioural model (N = 65536, several seeds).

    Every option is a whole plan: topology x bias law x loop (Boser-Wooley or feed-forward) x
    Vref x cascode stack, its MIM beside the devices, or over them where beside misses the
    area aim, each sized for the corner target of its own margin (margin()).  Among the
    options that meet it, the plan takes the least current of those within the area aim, else
    the least area (choose); `choice` says why."""
    from .. import kit as kitmod
    from .devfit import mim_corners
    a = ASSUME
    kit = kitmod.load(kit_name)
    F = _fits_all(kit_name, fits)
    for need in (a["nominal"], a["slow"], a["fast"]):
        if need not in F:
            raise PlanError(f"fits of kit {kit_name} lack {need}: run make KIT={kit_name} "
                            "analysis")
    pol = choose_polarity(F[a["nominal"]], kit.lmin)
    mim = mim_corners(kit)
    vdd90 = a["supply_frac"] * kit.supply
    options, rejected = {}, {}
    keys = list(itertools.product(TOPOLOGIES, BIAS_LAWS, *OPTIONS.values()))
    for n, key in enumerate(keys, 1):
        topo, law, loop, vf, stack = key
        with assumed(loop=loop, vref_frac=vf, stack=stack):
            try:
                options[key] = _plan_topology(kit, F, pol, topo, vf * vdd90, vdd90, mim, law)
                m = options[key]["sndr"]["margin"]
                said = (f"Cs1 {options[key]['design']['cs1'] * 1e15:.1f} fF, margin "
                        f"{m['db']:.2f} dB, {options[key]['currents']['total'] * 1e6:.2f} uA")
            except (PlanError, BudgetError) as e:
                rejected[key] = str(e)
                said = "rejected"
        print(f"[lean {kit_name}] option {n}/{len(keys)} {_option_name(key)}: {said}",
              file=sys.stderr, flush=True)
    if not options:
        raise PlanError(f"{kit_name}: no single-stage topology fits: {rejected}")
    table = []
    for key, o in options.items():
        # MIM over the devices only where MIM beside them misses the area aim (a plate over
        # the devices couples into them; a designer keeps it beside where the area allows)
        over = o["area"]["beside_mm2"] > a["area_aim_mm2"]
        w = o["sndr"]
        table.append({"key": key, "mim_over_devices": over, "name": _option_name(key),
                      "floorplan": "MIM over the devices" if over else "MIM beside",
                      "total_uA": o["currents"]["total"] * 1e6,
                      "mim_pF": o["caps"]["total"] * 1e12,
                      "mim_um2": o["area"]["mim_um2"], "dev_um2": o["area"]["devices_um2"],
                      "area_mm2": o["area"]["over_mm2" if over else "beside_mm2"],
                      "a1": o["loop"]["a1"], "swing_v": o["ota1"]["swing"],
                      "margin_db": w["margin"]["db"], "sndr_ok": w["corner_ok"]})
    # each option in the order choose() gives (at most n_confirm) gets its bias levels
    # (bias_and_range; where the levels cost range the stack did not count, the option is
    # planned again with that loss, _with_levels); the first whose range meets the spec's
    # ota_swing and whose corner target the behavioural model (noise, kick, settling, gain)
    # confirms is taken; if none meets the floor, the least current whose levels and SNDR
    # hold (the row then stands on the unmet list with the plan's figure)
    floor = spec_floors(kit_name, "ota1").get("swing", 0.0)
    short, chosen = [], None

    def with_levels(best):
        """The option with its bias levels (re-planned with their range loss): (p, over,
        loss) or None when the levels miss the loop's need."""
        topo_, law_, loop_, vf_, stack_ = best["key"]
        over_ = dict(loop=loop_, vref_frac=vf_, stack=stack_,
                     mim_over_devices=best["mim_over_devices"])
        options[best["key"]]["mim"] = mim
        with assumed(**over_):
            try:
                p_, loss_, miss_ = _with_levels(kit, F, pol, options[best["key"]], best["key"],
                                                vdd90, mim)
            except lean_bias.BiasPlanError as e:       # a level the kit cannot draw
                best["bias_miss"] = str(e)
                return None
        options[best["key"]] = p_
        best["swing_v"] = p_["ota1"]["swing"]
        best["total_uA"] = p_["currents"]["total"] * 1e6
        if miss_:
            best["bias_miss"] = miss_
            return None
        return p_, over_, loss_

    def confirmed(best, p_, over_, loss_):
        with assumed(**over_, range_loss=loss_):
            b_ = corners_sim(p_)
        if b_["corner_ok"]:
            return b_
        best["behavioural_miss"] = True
        return None

    for _ in range(a["n_confirm"]):
        # the options whose stack alone meets the floor first (by current): the levels only
        # take range, so an option below it stays below it
        best, why = choose([r for r in table if r["swing_v"] >= floor], a["area_aim_mm2"])
        meets = f" and whose range meets the spec's ota_swing {floor:.3f} V"
        if best is None:
            best, why = choose(table, a["area_aim_mm2"])
            meets = ""
        if best is None:
            break
        best["sndr_ok"] = False                # out of choose() unless it is taken
        o = options[best["key"]]
        if min(o["ota1"]["swing"], o["ota2"]["swing"]) < floor:
            # the stack alone misses the floor (the levels only take range): kept for later
            best["swing_short"] = (f"range {min(o['ota1']['swing'], o['ota2']['swing']):.3f} V "
                                   f"below the spec's ota_swing {floor:.3f} V")
            short.append((best, why))
            continue
        r = with_levels(best)
        if r is None:
            continue
        p, over, loss = r
        rng = min(p["ota1"]["swing"], p["ota2"]["swing"])
        if rng < floor:
            best["swing_short"] = (f"range with its bias levels {rng:.3f} V below the spec's "
                                   f"ota_swing {floor:.3f} V")
            short.append((best, why))
            continue
        b = confirmed(best, p, over, loss)
        if b is not None:
            chosen = (best, p, over, why + meets, loss, b)
            break
    if chosen is None:
        # no option meets the floor: the least current with its levels (the re-plan with the
        # levels' loss moves an option's current: each of the first n_short is planned so)
        # whose SNDR holds
        done = []
        for best, why in short[:a["n_short"]]:
            r = with_levels(best)
            if r is not None:
                done.append((r[0]["currents"]["total"], best, why, r))
        for _, best, why, (p, over, loss) in sorted(done, key=lambda x: x[0]):
            b = confirmed(best, p, over, loss)
            if b is not None:
                rng = min(p["ota1"]["swing"], p["ota2"]["swing"])
                why += (f"; no option weighed meets the spec's ota_swing: the least current "
                        f"whose levels and SNDR hold (range {rng:.3f} V with its bias levels)")
                chosen = (best, p, over, why, loss, b)
                break
    if chosen is None:
        tried = "; ".join(f"{r['name']}: {r['bias_miss']}" for r in table
                          if r.get("bias_miss"))
        raise PlanError(f"{kit_name}: the behavioural model or the bias misses the "
                        f"{a['n_confirm']} best options" + (f" ({tried})" if tried else ""))
    best, p, over, why, loss, b = chosen
    best["sndr_ok"] = True
    topo, law = best["key"][:2]
    over["range_loss"] = loss
    best["chosen"] = True
    with assumed(**over):
        p.update({"kit": kit_name, "pdk": kit.pdk, "supply": kit.supply, "vdd90": vdd90,
                  "topology": topo, "bias_law": law, "option": over,
                  "polarity": {k: pol[k] for k in ("input", "load")},
                  "options": table, "choice": why, "behavioural": b,
                  "rejected": {_option_name(k): v for k, v in rejected.items()},
                  "assumptions": dict(ASSUME)})
        # the bias block (every leg from the one reference pin) replaces the bias estimate
        # the options were weighed with
        from .. import ROOT
        p["bias_block"] = lean_bias.block(kit, F, p, ASSUME, ROOT / "build" / kit.name /
                                          "analysis" / "levels" / "block", kit.supply)
        c = p["currents"]
        c["bias"] = p["bias_block"]["i_total"]
        c["total"] = sum(c[k] for k in ("OTA1", "OTA2", "bias", "comparator", "clock"))
        p["mos"]["bias"] = p["bias_block"]["n_mos"]
        # the chosen option's CMFB switches (lean_bias.size_switch), then the OTAs' devices
        for w in ("ota1", "ota2"):
            lean_bias.size_switch(kit, p[w], ASSUME, ROOT / "build" / kit.name / "analysis" /
                                  "levels" / w, w)
        p["mos"].update({k: v for k, v in mos_count(p["design"]).items() if k in ("OTA1", "OTA2")})
        p["mos"]["total"] = sum(v for k, v in p["mos"].items() if k != "total")
        p["area"] = area(kit, p["design"], p["mos"], p["bias_block"]["stacks"])
        finish(p)
    return p


def _with_levels(kit, F, pol, p: dict, key: tuple, vdd90: float,
                 mim: dict) -> tuple[dict, dict, str | None]:
    """An option with its bias levels (bias_and_range); where the levels give the held
    devices more VDS than the stack counted, the option is planned again with that loss
    (ASSUME range_loss: the loop's a1 and every size follow), at most n_range_loss times.
    (plan, loss {role: V}, why it misses or None)."""
    topo, law, loop, vf, stack = key
    slow = "/".join(ASSUME["slow"])
    loss: dict = {}
    miss = bias_and_range(kit, F, pol, p)
    for _ in range(ASSUME["n_range_loss"]):
        if not miss:
            break
        for lv_name, role in LEVEL_ROLE[topo].items():
            loss[role] = loss.get(role, 0.0) + max(
                p[w]["bias"]["levels"][lv_name]["v_below_at"][slow]
                - p[w]["bias"]["levels"][lv_name]["v_plan_slow"] for w in ("ota1", "ota2"))
        ASSUME["range_loss"] = dict(loss)
        try:
            p = _plan_topology(kit, F, pol, topo, vf * vdd90, vdd90, mim, law)
        except (PlanError, BudgetError) as e:
            return p, loss, f"with the levels' range loss {loss}: {e}"
        p["mim"] = mim
        miss = bias_and_range(kit, F, pol, p)
    return p, loss, miss


# the held device whose VDS a cascode level adds to (lean_bias: vbcy holds src_y; vbcx the
# telescopic pair over the tail, the folded src_x)
LEVEL_ROLE = {"telescopic": {"vbcy": "src_y", "vbcx": "in"},
              "folded": {"vbcy": "src_y", "vbcx": "src_x"}}


def bias_and_range(kit, F: dict, pol: dict, p: dict) -> str | None:
    """The option's bias legs and CMFB (lean_bias: every size the OTA block draws), and each
    OTA's range with the VDS its levels really give at the slow corner (``swing``; the
    stack's own is kept as ``swing_stack``) and at tt nominal.  None, or why the range now
    misses the loop's need (the integrators' peaks x swing_margin)."""
    from .. import ROOT
    need = p["loop"]["swing_need_v"]
    for w in ("ota1", "ota2"):
        o = p[w]
        o["bias"] = b = lean_bias.size(kit, F, o, pol, ASSUME, p["design"]["ccm"],
                                       ROOT / "build" / kit.name / "analysis" / "levels" / w,
                                       kit.supply, leg_current(kit.name, p))
        slow, nom = "/".join(ASSUME["slow"]), "/".join(ASSUME["nominal"])
        held = [x for n, x in b["levels"].items() if n in ("vbcx", "vbcy")]
        o.setdefault("swing_stack", o["swing"])
        o.setdefault("swing_tt_stack", o["swing_tt_nominal"])
        o["swing"] = o["swing_stack"] - sum(x["v_below_at"][slow] - x["v_plan_slow"]
                                            for x in held)
        o["swing_tt_nominal"] = o["swing_tt_stack"] - sum(
            x["v_below_at"][nom] - sum(o["stack_tt"][r] for r in x["below"]) for x in held)
    for w in ("ota1", "ota2"):
        if p[w]["swing"] < need:
            return (f"{w}: the range with its bias levels {p[w]['swing']:.3f} V is below the "
                    f"loop's need {need:.3f} V")
    return None


def load_plan(kit_name: str) -> dict:
    """The plan `make KIT=<kit> analysis` wrote (build/<kit>/analysis/lean.json)."""
    from .. import ROOT
    f = ROOT / "build" / kit_name / "analysis" / "lean.json"
    if not f.is_file():
        raise PlanError(f"{f} missing: run make KIT={kit_name} analysis")
    return json.loads(f.read_text())


def _plan_topology(kit, F, pol, topo, vref, vdd90, mim, law) -> dict:
    a = ASSUME
    # the OTA's range decides the loop; it depends weakly on the sizes: size once at a
    # trial Cs1 and a1 = 1/4 to read the range, then choose the loop
    trial = {"kind": a["loop"], "a1": 0.25, "a2": 0.5, "b2": 0.25, "y1_peak_vref": 0.75}
    d0 = _design(kit, F, pol, topo, vref, trial, 100e-15, vdd90, a["osr"], law=law)
    swing = min(d0["ota1"]["swing"], d0["ota2"]["swing"])
    if swing <= 0:
        raise PlanError(f"{topo}: no output range at {a['slow']} and 90 % supply "
                        f"({swing:.3f} V)")
    loop = choose_loop(swing, vref)
    greq = _gain_for_loop(loop["kind"], loop["a1"], loop["a2"], loop["b2"], round(vref, 9))

    def d_of(cs1):
        return lambda s: _design(kit, F, pol, topo, vref, loop, cs1, vdd90,
                                 greq["gain_req"], mim_scale=s, law=law)

    seen: dict = {}                     # worst() is pure within this call: each sizing's
    #                                     bisection starts on the same bracket

    def worst(cs1):
        if cs1 not in seen:
            c = _conditions(d_of(cs1), mim)
            seen[cs1] = (c[c["worst_90"]]["sndr"], c)
        return seen[cs1]
    def bisect(ok, lo, hi):             # smallest Cs1 with ok(Cs1), ok monotonic rising
        for _ in range(16):             # in log Cs1: 500^(2^-16), 0.01 % of Cs1
            m = math.sqrt(lo * hi)
            if ok(m):
                hi = m
            else:
                lo = m
        return hi
    # Cs1: the smallest plate whose worst predicted SNDR at 90 % supply reaches 72 dB + the
    # margin of the design's own statistics (margin()); the margin is measured at the design
    # sized for the previous one (first the floor), until it no longer grows
    margins, m_db = [], a["margin_floor_db"]
    for _ in range(a["n_margin"]):
        target = a["sndr_spec"] + m_db
        if worst(5e-12)[0] < target:
            raise PlanError(f"{topo}: even Cs1 = 5 pF misses {target:.2f} dB")
        side, cs1 = _plate(kit, bisect(lambda c: worst(c)[0] >= target, 10e-15, 5e-12))
        w, cond = worst(cs1)
        m = margin(kit, d_of(cs1), cond, mim)
        m["sized_for_db"] = m_db
        margins.append(m)
        if m["db"] <= m_db + a["margin_tol_db"]:
            break
        m_db = m["db"]
    else:
        raise PlanError(f"{topo}: the margin of the sized design grows past the one it was "
                        f"sized for in {a['n_margin']} sizings: "
                        + ", ".join(f"{x['sized_for_db']:.2f} -> {x['db']:.2f} dB"
                                    for x in margins))
    d = d_of(cs1)(1.0)
    # a second swing check with the final sizes
    swing = min(d["ota1"]["swing"], d["ota2"]["swing"])
    loop["swing_v"] = swing
    # the OTA range the loop needs: both integrators' peaks with swing_margin (spec ota_swing)
    loop["swing_need_v"] = a["swing_margin"] * max(loop["y1_peak_v"], loop["y2_peak_v"])
    loop["margin_y1"] = swing / loop["y1_peak_v"]
    loop["margin_y2"] = swing / loop["y2_peak_v"]
    if min(loop["margin_y1"], loop["margin_y2"]) < a["swing_margin"] - 1e-9:
        raise PlanError(f"{topo}: the sized OTAs' range {swing:.3f} V leaves less than "
                        f"{a['swing_margin']} x the integrator peaks")
    sndr = {"nominal": cond["nominal"]["sndr"],
              "worst_90": w, "worst_90_at": cond["worst_90"],
              "slow": cond["slow"]["sndr"], "fast": cond["fast"]["sndr"],
              "mim_low": cond["mim_low"]["sndr"],
              "target": target, "margin": margins[-1], "margins": margins,
              "corner_ok": meets_target(w, target),
              "terms_dbfs": {k: 10 * math.log10(v / 0.5) for k, v in
                             cond["nominal"]["terms"].items() if v > 0 and k != "signal"},
              # in-band noise of the noise run at the peak level, quantisation excluded
              # (what the transistor run with noise sources adds to the noiseless one)
              "noise_floor_allow_db": a["noise_floor_allow_db"],
              "noise_floor_dbfs": 10 * math.log10(sum(
                  v for k, v in cond["nominal"]["terms"].items()
                  if k not in ("quantisation", "total", "signal")) / 0.5),
              "amp_dbfs": cond["nominal"]["amp_dbfs"]}
    sndr["noise_floor_limit_dbfs"] = sndr["noise_floor_dbfs"] + a["noise_floor_allow_db"]
    return {"loop": loop, "gain": greq, "vref": vref, "cs1_side_um": side, "design": d,
            # the comparator decides within comp_t_frac of the period (non-overlap + early
            # phase); its offset only shifts the loop's threshold
            "comparator": {"t_decide_s": a["comp_t_frac"] / a["fs"]},
            "ota1": d["ota1"], "ota2": d["ota2"], "sndr": sndr,
            "currents": currents(kit, d), "caps": caps(kit, d), "mos": mos_count(d),
            "area": area(kit, d)}


def currents(kit, d: dict) -> dict:
    a = ASSUME
    o1, o2 = d["ota1"], d["ota2"]
    # bias: the block's reference, its master copy and one leg per output (lean_bias.block)
    leg = leg_current(kit.name, d)
    c = {"OTA1": o1["i_total"], "OTA2": o2["i_total"], "bias": (2 + _n_outputs(d)) * leg,
         "comparator": a["c_comp"] * kit.supply * a["fs"],
         "clock": a["c_clock"] * kit.supply * a["fs"]}
    c["total"] = sum(c.values())
    c["bias_leg"] = leg
    c["reference_pins"] = 2 * (d["cs1"] + d["cd2"]) * d["vref"] * a["fs"]
    return c


def leg_current(kit_name: str, d: dict) -> float:
    """A bias leg's current: the spec's bias_current of the kit shared among the block's
    legs (lean_bias.leg_current)."""
    from .. import spec
    row = next((r for r in spec.rows_for(spec.load(), kit_name) if r["id"] == "bias_current"),
               None)
    if row is None:
        raise PlanError(f"{kit_name}: the spec has no bias_current row to share among the "
                        "bias legs")
    return lean_bias.leg_current(float(row["limit"]), _n_outputs(d))


def _n_outputs(d: dict) -> int:
    """Outputs of the bias block: per OTA the tail reference, the sources' references and
    three levels (vbcx, vbcy, vcmi): 5 (telescopic) or 6 (folded)."""
    return sum(5 + (d[w]["topology"] == "folded") for w in ("ota1", "ota2"))


def caps(kit, d: dict) -> dict:
    units = {"cs1": 2 * d["cs1"], "ci1": 2 * d["ci1"], "cs2": 2 * d["cs2"], "cd2": 2 * d["cd2"],
             "ci2": 2 * d["ci2"], "cmfb": 0.0 if d["cmfb_mos"] else 2 * 2 * 2 * d["ccm"],
             "sum": 2 * sum(d["csum"].values())}
    units["total"] = sum(units.values())
    return units


def cmfb_devices(o: dict) -> int:
    """MOSFETs of an OTA's CMFB switches: 8 switches of the type its bias record sized
    (lean_bias.cmfb_switch: a gate is two devices, a lone device one), else the assumption."""
    sw = o.get("bias", {}).get("cmfb", {}).get("switch")
    return 8 * (2 if sw["type"] == "tg" else 1) if sw else ASSUME["cmfb_switches"]


def mos_count(d: dict) -> dict:
    a = ASSUME
    caps_mos = 4 if d["cmfb_mos"] else 0          # CMFB sense + refresh as MOS gate caps
    c = {"OTA1": d["ota1"]["n_mos"] + cmfb_devices(d["ota1"]) + caps_mos,
         "OTA2": d["ota2"]["n_mos"] + cmfb_devices(d["ota2"]) + caps_mos,
         "bias": 3 + 2 * _n_outputs(d)}
    c.update(a["mos_digital"])
    c["total"] = sum(c.values())
    return c


def _side_of(kit, c: float) -> float:
    """Side (um) of the square plate of capacitance c (kit facts), within the kit's range."""
    return _unit_plate(kit, c, kit.plate_sides())[0]


def area(kit, d: dict, mos: dict | None = None, stacks: list | None = None) -> dict:
    """Area estimate.  MIM: every capacitor as plates of its own unit on the kit's pitch (the
    unit's side plus the bottom-plate enclosure on both sides and the bottom-plate spacing,
    layout rules) x routing: Cs1 and Ci1 in units of the Cs1 plate (ratio matching), the
    rest in units of the smallest plate.  Devices: per MOSFET (calibrated on the first design),
    but a series stack (stacks: [devices, w, l], lean_bias.block) as one device and the area of
    its further gates (w x (l + the poly spacing) each: one diffusion, its gates in a row).
    Floorplan: MIM beside the devices (the blocks' sum) or MIM over the devices (the larger of
    the two; both kits' MIM lies above the metals the devices route on), x floorplan."""
    a = ASSUME
    from ..layout.tech import Tech
    t = Tech(kit.name)
    gap = 2 * t.rule("mim_top", "bottom_enc") + t.rule("mim_top", "bottom_space")
    side_min = kit.plate_sides()[0]
    s1 = _side_of(kit, d["cs1"])
    units = {"Cs1 plate": (s1, kit.cap_value(s1, s1)),
             "smallest plate": (side_min, kit.cap_value(side_min, side_min))}
    c = caps(kit, d)
    mim = 0.0
    for name, cap in c.items():
        if name == "total" or cap <= 0:
            continue
        side, cu = units["Cs1 plate" if name in ("cs1", "ci1") else "smallest plate"]
        mim += cap / cu * (side + gap) ** 2
    mim *= a["mim_routing"]
    stacks = stacks or []
    gates = sum((k - 1) * w * (l + t.rule("poly", "space")) for k, w, l in stacks)
    dev = ((mos or mos_count(d))["total"] - sum(k - 1 for k, _, _ in stacks)) \
        * a["um2_per_mos"] + gates
    beside, over = mim + dev, max(mim, dev)
    blocks = over if a["mim_over_devices"] else beside
    return {"mim_um2": mim, "devices_um2": dev, "blocks_um2": blocks,
            "floorplan": "MIM over the devices" if a["mim_over_devices"] else
                         "MIM beside the devices",
            "total_mm2": blocks * a["floorplan"] * 1e-6,
            "beside_mm2": beside * a["floorplan"] * 1e-6,
            "over_mm2": over * a["floorplan"] * 1e-6}


def _peak(p: dsm.Params, amps, seeds) -> list[float]:
    return [max(dsm.sndr_at(p, float(x), N=ASSUME["n_model"], seed=s)["sndr"] for x in amps)
            for s in seeds]


def corners_sim(p: dict) -> dict:
    """The plan's conditions with the behavioural model with noise (kT/C, OTA thermal and
    flicker, gain, GBW, slew, jitter): peak SNDR over three amplitudes around the predicted
    peak, per seed; the worst condition at 90 % supply holds the corner target when its mean
    is at least the target less 3 standard errors of that mean."""
    a = ASSUME
    d = p["design"]
    amp0 = p["sndr"]["amp_dbfs"]
    amps = (amp0 - 1.0, amp0, amp0 + 1.0)
    mim_low = _design_scaled(p, p["mim"]["low"])
    conds = {"nominal": dsm_params(d),
             "slow": dsm_params(d, 273.15 + float(a["slow"][1])),
             "fast": dsm_params(d, 273.15 + float(a["fast"][1])),
             "mim_low": dsm_params(mim_low)}
    out = {}
    for k, prm in conds.items():
        s = _peak(prm, amps, a["seeds"])
        out[k] = {"mean": float(np.mean(s)), "min": float(np.min(s)), "max": float(np.max(s)),
                  "sd": float(np.std(s, ddof=1)), "seeds": [round(x, 2) for x in s]}
    w = worst_of({k: out[k]["mean"] for k in AT_90})
    out["worst_90"] = w
    out["target"] = p["sndr"]["target"]
    out["corner_ok"], out["tolerance_db"] = model_meets_target(
        out[w]["mean"], out[w]["sd"], len(a["seeds"]), out["target"])
    out["n"] = a["n_model"]
    out["amps_dbfs"] = list(amps)
    return out


def cap_sigma(kit, c: float) -> float:
    """sigma of dC/C of a capacitor c (F) drawn as plates: the kit's plate mismatch at the
    area c takes (Pelgrom: 1/sqrt(area))."""
    side = math.sqrt(c / kit.cap_density)
    return kit.cap_mismatch(side, side)


def mc_params(kit, d: dict, prm: dsm.Params, rng: np.random.Generator) -> tuple:
    """One mismatch draw of a design's behavioural parameters: every capacitor ratio the loop
    has (a1 = Cs1/Ci1, a2 = Cs2/Ci2, b2 = Cd2/Ci2; the feed-forward sum's weights against
    its y2 capacitor) from the kit's plate mismatch (each differential coefficient the mean
    of its two sides: sigma / sqrt(2)), and the comparator's offset from the spec's
    comp_offset limit (3 sigma).  (params, {name: relative error or offset in V})."""
    def err(c1, c2):
        return float(rng.standard_normal()) * math.hypot(cap_sigma(kit, c1),
                                                          cap_sigma(kit, c2)) / math.sqrt(2)
    e = {"a1": err(d["cs1"], d["ci1"]), "a2": err(d["cs2"], d["ci2"])}
    over = {"a1": prm.a1 * (1 + e["a1"]), "a2": prm.a2 * (1 + e["a2"])}
    if d["loop"] == "ciff":
        c1, c0 = prm.ff_weights()
        e["ff_y1"] = err(d["csum"]["y1"], d["csum"]["y2"])
        e["ff_u"] = err(d["csum"]["u"], d["csum"]["y2"])
        over.update(ff_y1=c1 * (1 + e["ff_y1"]), ff_u=c0 * (1 + e["ff_u"]))
    else:
        e["b2"] = err(d["cd2"], d["ci2"])
        over["b2"] = prm.b2 * (1 + e["b2"])
    off_v = float(rng.standard_normal()) * spec_limit(kit.name, "comp_offset") / 3
    e["comp_offset_v"] = off_v
    over["comp_offset"] = off_v / d["vref"]
    return prm.with_(**over), e


def est_spread_formula(runs: list[dict]) -> float:
    """Standard deviation (dB) of one SNDR estimate, from the mean spectrum of analysed runs
    (icicle.analysis.sndr.analyse): the estimate's noise + distortion power is kb/nn x the
    noise bins' sum plus the harmonic bins' sum, each bin's power exponential about its mean
    (chi-square, 2 degrees of freedom), neighbouring bins correlated by the analyser's window
    (|rho_l|^2 of its DFT kernel); 10 lg(e) x the power's relative spread."""
    from .sndr import window as analyser_window
    r0 = runs[0]
    n, k, kb, kt = r0["n"], r0["lobe"], r0["band_bins"], r0["tone_bin"]
    mu = np.mean([r["psd"] for r in runs], axis=0)
    wgt = np.zeros(len(mu))
    band = np.zeros(len(mu), bool)
    band[k + 1:kb + 1] = True
    band[max(0, kt - k):kt + k + 1] = False
    harm = np.zeros(len(mu), bool)
    for _, m, _ in r0["harmonics"]:
        harm[max(0, m - k):m + k + 1] = True
    harm &= band
    noise = band & ~harm
    wgt[noise] = kb / int(noise.sum())
    wgt[harm] = 1.0
    W = np.fft.fft(analyser_window(r0["window"], n)) / n
    W2 = float(np.sum(np.abs(W) ** 2))
    rho2 = [abs(complex(np.sum(W * np.conj(np.roll(W, -lag))))) ** 2 / W2 ** 2
            for lag in range(1, 2 * k + 2)]
    x = wgt * mu
    var = float(np.sum(x ** 2))
    for lag, r2 in enumerate(rho2, 1):
        var += 2 * r2 * float(np.sum(x[:-lag] * x[lag:]))
    return 10 * math.log10(math.e) * math.sqrt(var) / float(np.sum(x))


def margin(kit, d_of, cond: dict, mim: dict) -> dict:
    """The corner target's margin over the spec's 72 dB, from the design's own statistics at
    its worst condition at 90 % supply (cond: _conditions of the design; d_of(mim_scale) gives
    it), at the predicted peak level:

    * bias: the mean SNDR of N n_model runs less that of N n_est runs (est_seeds each): the
      prediction stands for the first, the spec's runs analyse the second;
    * sd_est: the spread of one N n_est estimate with noise (standard deviation over the
      est_seeds; est_spread_formula, from the runs' mean spectrum, beside it);
    * sd_mc: the spread of a Monte Carlo of mc_draws mismatch draws (mc_params), every draw
      with the same noise seed so that the spread is the mismatch's.

    db = max(margin_floor_db, bias + margin_sigmas x sqrt(sd_est^2 + sd_mc^2))."""
    a = ASSUME
    at = cond["worst_90"]
    temp = {"slow": 273.15 + float(a["slow"][1]), "fast": 273.15 + float(a["fast"][1])}
    d = d_of(mim["low"] if at == "mim_low" else 1.0)
    prm = dsm_params(d, temp.get(at, 300.15))
    amp = cond[at]["amp_dbfs"]
    runs = [dsm.sndr_at(prm, amp, N=a["n_est"], seed=s) for s in a["est_seeds"]]
    est = [r["sndr"] for r in runs]
    ref = [dsm.sndr_at(prm, amp, N=a["n_model"], seed=s)["sndr"] for s in a["est_seeds"]]
    rng = np.random.default_rng(2026)
    seed0 = a["est_seeds"][0]
    mc, draws = [], []
    for _ in range(a["mc_draws"]):
        q, e = mc_params(kit, d, prm, rng)
        mc.append(dsm.sndr_at(q, amp, N=a["n_est"], seed=seed0)["sndr"])
        draws.append(e)
    bias = float(np.mean(ref) - np.mean(est))
    sd_est, sd_mc = float(np.std(est, ddof=1)), float(np.std(mc, ddof=1))
    db, derived = margin_of(bias, sd_est, sd_mc)
    return {"db": db, "derived_db": derived,
            "floor_db": a["margin_floor_db"], "at": at, "amp_dbfs": amp,
            "bias_db": bias, "mean_n_est": float(np.mean(est)),
            "mean_n_model": float(np.mean(ref)), "sd_est_db": sd_est,
            "sd_est_formula_db": est_spread_formula(runs),
            "sd_mc_db": sd_mc, "mc_mean": float(np.mean(mc)), "mc_min": float(np.min(mc)),
            "mc_max": float(np.max(mc)),
            "mc_sigma": {k: float(np.std([x[k] for x in draws])) for k in draws[0]},
            "n_est": a["n_est"], "n_model": a["n_model"], "seeds": len(a["est_seeds"]),
            "mc_draws": a["mc_draws"], "sigmas": a["margin_sigmas"]}


def _design_scaled(p: dict, s: float) -> dict:
    d = dict(p["design"])
    for k in ("cs1", "ci1", "cs2", "cd2", "ci2"):
        d[k] = d[k] * s
    return d


# ---- report ---------------------------------------------------------------------------------
def _u(x, unit, scale=1.0, fmt=".3g"):
    return f"{x * scale:{fmt}} {unit}"


def table_md(p: dict) -> str:
    """The budget table: the options weighed, per block current, gm, Veff, L, caps; totals;
    the SNDR at the corners and its margin."""
    a = p["assumptions"]
    lp = p["loop"]
    loop = ("feed-forward (comparator sum y2 + 2 a2 y1 + a1 a2 u, one DAC)"
            if lp["kind"] == "ciff" else f"Boser-Wooley, b2 {lp['b2']:.4g}")
    L = [f"Lean plan, {p['kit']}: {p['topology']} single-stage cascode OTAs ({p['polarity']['input']} "
         f"input pair), one SC CMFB each, {p['bias_law'].replace('_', ' ')} bias, {a['stack']} "
         f"stack. Vref {p['vref']:.3f} V differential (fixed, {a['vref_frac']:.0%} of 0.9 VDD); "
         f"loop {loop}, a1 {lp['a1']:.4g}, a2 {lp['a2']:.4g} (NTF (1-z^-1)^2); ideal-loop "
         f"SQNR {lp['sqnr_db']:.1f} dB at {lp['sqnr_at_dbfs']:g} dBFS (N 65536). "
         f"{p['area']['floorplan']}.", "",
         f"Options weighed (each a whole plan sized for the corner target of its own margin; "
         f"the SNDR is the predicted one, the chosen option's confirmed by the behavioural "
         f"model): chosen by "
         f"{p['choice']}.", "",
         "| option | floorplan | OTA1 range/side at ss/125 C | a1 | total current | MIM | "
         "MIM / devices area | area | margin | SNDR at the corners |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(p["options"], key=lambda r: (not r.get("chosen"), not r["sndr_ok"],
                                                 r["total_uA"], r["area_mm2"])):
        L.append(f"| {r['name']}{' (chosen)' if r.get('chosen') else ''} | {r['floorplan']} | "
                 f"{r['swing_v']:.3f} V | {r['a1']:.4g} | {r['total_uA']:.2f} uA | "
                 f"{r['mim_pF']:.2f} pF | {r['mim_um2']:.0f} / {r['dev_um2']:.0f} um2 | "
                 f"{r['area_mm2']:.4f} mm2 | {r['margin_db']:.2f} dB | "
                 f"{'misses (behavioural)' if r.get('behavioural_miss') else ('misses (bias: ' + r['bias_miss'] + ')') if r.get('bias_miss') else ('holds; ' + r['swing_short']) if r.get('swing_short') else 'holds' if r['sndr_ok'] else 'misses'} |")
    for name, why in p["rejected"].items():
        L.append(f"| {name} (rejected) | {why} | | | | | | | | |")
    L += ["", "| block | current (tt) | at ss/125 C | gm | ft with load | load C | beta | "
          "step + kick (integrate) | slowest corner (phase) | A0 worst (corner) | swing/side | "
          "eps | devices (W/L um) | Veff tt / ss125, VDS min ss125 (V; held at k_hold x gds) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in ("ota1", "ota2"):
        o = p[k]
        devs = "; ".join(f"{r} {d['w']:.2f}/{d['l']:.2f}" for r, d in o["devices"].items())
        veffs = ", ".join(f"{s['role']} {s['veff_tt']:.2f}/{s['veff_slow']:.2f}, "
                          f"{s['vds_min']:.2f}" for s in o["stack"])
        L.append(f"| {k.upper()} | {o['i_total'] * 1e6:.2f} uA | {o['i_slow'] * 1e6:.2f} uA | "
                 f"{o['gm'] * 1e6:.2f} uS | {o['ft_open'] / 1e6:.2f} MHz | "
                 f"{o['cl'] * 1e15:.0f} fF | {o['beta']:.3f} | {o['dy']:.3f} + "
                 f"{o['kick']:.3f} V | {o['slowest']['corner']} ({o['slowest']['phase']}) | "
                 f"{o['a0_worst']:.0f} ({20 * math.log10(o['a0_worst']):.1f} dB, "
                 f"{o['a0_worst_at']}; need {o['gain_req']:.0f}) | {o['swing']:.3f} V | "
                 f"{o['eps']:.2e} | {devs} | {veffs} |")
    for k in ("ota1", "ota2"):
        o = p[k]
        fl = o.get("floor") or {}
        b = o.get("bias") or {}
        lv = "; ".join(f"{n} (L {x['t']['ns']} x {x['t']['l']:.2f} um: VDS " + ", ".join(
            f"{c} {v:.3f}" for c, v in x["v_below_at"].items()) + " V)"
            for n, x in (b.get("levels") or {}).items())
        L.append(f"{k.upper()}: tail current set by {fl.get('set_by', '-')} (settling alone "
                 f"{fl.get('i_tail_settling', o['i_tail']) * 1e6:.2f} uA, planned "
                 f"{o['i_tail'] * 1e6:.2f} uA; spec floors {_u(fl.get('gbw_hz') or 0, 'MHz', 1e-6)}"
                 f" x {fl.get('margin', 1):g}, lowest ft {_u(fl.get('ft_min', 0), 'MHz', 1e-6)} at "
                 f"{fl.get('ft_min_at', '-')}); range with its bias levels {o['swing']:.3f} V "
                 f"(the stack's {o.get('swing_stack', o['swing']):.3f} V); levels: {lv or '-'}.")
        sw = (b.get("cmfb") or {}).get("switch") or {}
        if "rule" in sw:
            r = sw["rule"]
            at = sw["ron_worst_at"]
            alt = ", ".join(f"{t} {x['w_est']:g} um" if x["w_est"] else f"{t} none ({x['why']})"
                            for t, x in sw["types"].items())
            L.append(f"{k.upper()} CMFB switches (lean_bias.cmfb_switch, {r['conditions']} "
                     f"conditions): {sw['type']} W/L {sw['w']:g}/{sw['l']:g} um "
                     f"({sw['channel_x_min']:g} x Wmin); worst Ron {sw['ron_worst'] / 1e3:.0f} kOhm "
                     f"({at['switch']} at {at['v']:.3f} V, {at['condition']}); tau "
                     f"{sw['tau'] * 1e9:.1f} ns ({sw['tau_phase']}, {sw['tau_condition']}) on "
                     f"{r['c_node'] * 1e15:.1f} fF (plate {r['c_plate'] * 1e15:.1f} + "
                     f"{r['c_par'] * 1e15:.0f}), <= {r['tau_max'] * 1e9:.1f} ns: plate error "
                     f"{sw['plate_error']:.2e}, in the output {sw['error']:.2e} <= "
                     f"{r['share']:g} x {r['row']} {r['limit']:g}"
                     + (f"; {sw['narrower']['w']:g} um gives {sw['narrower']['tau'] * 1e9:.2f} ns"
                        if sw.get("narrower") else "; the kit's minimum width")
                     + f"; each type's width by the ladder: {alt}.")
    c = p["currents"]
    L += ["", "| current | value |", "|---|---|"]
    L += [f"| {k} | {v * 1e6:.2f} uA |" for k, v in c.items() if k not in ("total",
                                                                        "bias_leg")]
    L += [f"| **total (VDD)** | **{c['total'] * 1e6:.2f} uA** |",
          f"| bias leg | {c['bias_leg'] * 1e6:.2f} uA |"]
    d = p["design"]
    cp = p["caps"]
    L += ["", f"Capacitors: Cs1 {d['cs1'] * 1e15:.1f} fF (plate {p['cs1_side_um']:.2f} um), "
          f"Ci1 {d['ci1'] * 1e15:.1f} fF, Cs2 {d['cs2'] * 1e15:.1f} fF, Cd2 "
          f"{d['cd2'] * 1e15:.1f} fF, Ci2 {d['ci2'] * 1e15:.1f} fF, CMFB plates "
          f"{d['ccm'] * 1e15:.1f} fF" + (f", comparator sum {d['csum']['y2'] * 1e15:.1f} / "
          f"{d['csum']['y1'] * 1e15:.1f} / {d['csum']['u'] * 1e15:.1f} fF (y2 / y1 / u)"
          if d["loop"] == "ciff" else "") + f"; MIM total {cp['total'] * 1e12:.2f} pF.",
          f"MOSFETs: {p['mos']['total']} ({', '.join(f'{k} {v}' for k, v in p['mos'].items() if k != 'total')}).",
          f"Area estimate: MIM {p['area']['mim_um2']:.0f} um2, devices "
          f"{p['area']['devices_um2']:.0f} um2; {p['area']['floorplan']}: "
          f"{p['area']['blocks_um2']:.0f} um2 of blocks x{a['floorplan']} floorplan = "
          f"**{p['area']['total_mm2']:.4f} mm2** (x{a['floorplan_first']}, the first design's "
          f"floorplan overhead: {p['area']['blocks_um2'] * a['floorplan_first'] * 1e-6:.4f} mm2).",
          f"FoMS (Schreier) = {p['fom_schreier']:.1f} dB at the nominal prediction.", ""]
    w = p["sndr"]
    m = w["margin"]
    L += [f"Corner target {w['target']:.2f} dB: 72 dB + a margin of {m['sized_for_db']:.2f} dB "
          f"from the design's own statistics at its worst condition at 90 % supply "
          f"({m['at']}, {m['amp_dbfs']:g} dBFS): the analyser at N {m['n_est']} reads "
          f"{m['bias_db']:.2f} dB below N {m['n_model']} (means of {m['seeds']} seeds: "
          f"{m['mean_n_est']:.2f} / {m['mean_n_model']:.2f} dB); one N {m['n_est']} estimate "
          f"with noise spreads {m['sd_est_db']:.2f} dB (standard deviation over the seeds; "
          f"{m['sd_est_formula_db']:.2f} dB from the runs' mean spectrum); a Monte Carlo of "
          f"{m['mc_draws']} mismatch draws (capacitor ratios from the kit's plate mismatch, "
          f"sigma " + ", ".join(f"{k} {v:.2e}" for k, v in m["mc_sigma"].items()
                                if k != "comp_offset_v")
          + f"; comparator offset sigma {m['mc_sigma']['comp_offset_v'] * 1e3:.2f} mV), one "
          f"noise seed, spreads {m['sd_mc_db']:.3f} dB ({m['mc_min']:.2f} .. "
          f"{m['mc_max']:.2f}); {m['bias_db']:.2f} + {m['sigmas']:g} x sqrt("
          f"{m['sd_est_db']:.2f}^2 + {m['sd_mc_db']:.3f}^2) = {m['derived_db']:.2f} dB"
          + (f", below the first design's {m['floor_db']:g} dB, which stands"
             if m["derived_db"] < m["floor_db"] else "")
          + f". Sizings for the margin: " + ", ".join(
              f"sized for {x['sized_for_db']:.2f} dB, measured {x['db']:.2f} dB"
              for x in w["margins"]) + ".",
          f"Predicted SNDR (tt 27 C nominal unless stated): nominal {w['nominal']:.2f} dB; "
          f"worst at 90 % supply {w['worst_90']:.2f} dB at {w['worst_90_at']} (ss/125 "
          f"{w['slow']:.2f}, ff/-40 {w['fast']:.2f}, MIM low {w['mim_low']:.2f}; needs >= "
          f"{w['target']:.2f}: {'yes' if w['corner_ok'] else 'NO'}).",
          "In-band terms at the peak (dBFS): " + ", ".join(
              f"{k} {v:.1f}" for k, v in w["terms_dbfs"].items() if k != "total") + ".", ""]
    b = p.get("behavioural")
    if b:
        L += [f"Behavioural model with noise (N {b['n']}, seeds {list(a['seeds'])}, peak over "
              f"{b['amps_dbfs']} dBFS): " + "; ".join(
                  f"{k} {b[k]['mean']:.2f} dB ({b[k]['min']:.2f}..{b[k]['max']:.2f})"
                  for k in ("nominal", "slow", "fast", "mim_low")) +
              f". Worst at 90 % supply ({b['worst_90']}) >= {b['target']:.2f} less 3 standard "
              f"errors of its mean ({b['tolerance_db']:.2f} dB): "
              f"{'yes' if b['corner_ok'] else 'NO'}.", ""]
    return "\n".join(L)


def finish(p: dict) -> dict:
    """Derived figures (FoMS) of a plan."""
    pw = p["currents"]["total"] * p["supply"]
    p["power_w"] = pw
    p["fom_schreier"] = p["sndr"]["nominal"] + 10 * math.log10(ASSUME["f_bw"] / pw)
    return p


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description="lean loop budget of one kit")
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--json", help="write the plan here")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    p = plan(a.kit)
    print(table_md(p))
    if a.json:
        Path(a.json).write_text(json.dumps(_jsonable(p), indent=1))


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
