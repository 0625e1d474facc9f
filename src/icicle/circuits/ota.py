"""Fully differential two-stage Miller OTA with switched-capacitor CMFB, sized from the budget.

Topology (per side, one source for every kit):

    first stage   PMOS input pair M1/M2 (bulk tied to the common source: no body effect, so
                  the input common mode generated in bias.py tracks |Vt| exactly), PMOS tail
                  M5, NMOS current-source loads M3/M4.
    second stage  PMOS common source M6a/b (gate on the first-stage output), NMOS sink
                  M7a/b.  Miller cap Cc (kit MIM) in series with a triode nulling resistor
                  (NMOS gate at VDD in parallel with PMOS gate at VSS: one of the two conducts
                  whatever the kit's thresholds at the first-stage output level).
    CMFB          two Castello switched-capacitor loops (sense caps Csn always across
                  output -> control node, refresh caps Cr charged to (Vcm, Vbias) on phi1 and
                  put in parallel on phi2; switches are transmission gates):
                  * output loop: senses (outp+outn)/2, drives the sink gates M7a/b;
                  * first-stage loop: senses (x1p+x1n)/2, drives the load gates M3/M4.
                  Both stages invert, so a CMFB acting through the first stage would be
                  positive feedback at DC: the output loop therefore acts on the second stage
                  only, and the first stage's otherwise undefined CM gets its own local loop
                  (referenced to vx1 = VDD - Vsg of an M6 replica, so M6 carries its design
                  current).  Capacitive sensing is linear over the whole swing (the
                  differential-pair CMFB tried earlier lost control beyond +-0.2 V).

Why two-stage Miller and not a folded cascode (device fits, SG13G2 at 1.08 V, slow corner):
a folded cascode stacks four saturated devices in the output branch; with Vdsat ~0.15-0.2 V
each that leaves 1.08 - 4 x 0.17 = 0.40 V per side, i.e. a differential peak of ~0.4 V
against the 0.49 V ota_swing row; the class-A second stage keeps two devices
(1.08 - 2 x 0.2 = 0.68 V per side).  The gain of a simple stage at SG13G2 (lambda ~0.3/V,
gm/ID ~10: ~17 per stage, 25 dB) is too low for one stage but two give ~50 dB > 42 dB.
Why the PMOS second stage: the first-stage output then sits at VDD - Vsg6 (~0.5 V at
1.08 V) and the input pair keeps Vsd = Vsg6 - vx > Vdsat; with an NMOS second stage the
first-stage output would sit at Vgs6 and the input pair and tail would share only
VDD - Vgs6 ~ 0.4 V (computed in `headroom()` from the fits).

Ports: inp inn outp outn vdd vss vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b cms cmg x1s x1g
x1p x1n.  cms/cmg (output-CMFB cap node / sink gates) and x1s/x1g (first-stage CMFB cap node /
load gates) are joined outside (`wire` nets) so a bench can break each CM loop;
x1p/x1n are observation ports of the first-stage outputs.
"""
from __future__ import annotations

import math

from ..analysis import budget as bud
from ..kit import Kit
from .subckt import Subckt

PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "vbp", "vb1", "vx1", "vb2", "vcm",
         "phi1", "phi1b", "phi2", "phi2b", "cms", "cmg", "x1s", "x1g", "x1p", "x1n"]

# Design choices (engineering reasons in the comments; each is reported in the size dict).
CHOICE = {
    # margin over the budget's gm1 / gm6: the budget plans gm1 = gm1_req (+0.7 %) and
    # gm6 = gm6_req exactly; the bias current is fixed by the reference, so at ss/125 C gm/ID
    # drops (mobility, Veff grows) and the measured gm at a given square-law Veff is lower
    # than the fit's.  15 % on both keeps p2/wc (the PM) where the budget put it.
    "gm1_margin": 1.3, "gm6_margin": 1.3,
    # slew margin over the budget's required slew (the budget's achieved slew is larger)
    "sr_margin": 1.2,
    # nulling resistor Rz = 1/gm6 + 1/(2 pi zk GBW Cc): the Miller zero moves into the left
    # half plane at zk x the GBW target, a phase lead at the crossover.  Rz = 1/gm6 only
    # cancels the RHP zero: measured PM then 53-58 deg at ff/-40 C for the small-Cc OTA; a
    # fixed 1.6/gm6 helped the large-Cc OTA only (the zero scales with 1/Cc)
    "rz_zk": 2.0,
    # square-law Veff targets; measured Veff comes out ~0.02-0.04 V lower (moderate
    # inversion), so these land inside the opcheck window [0.15, 0.25] V with room for corners
    "veff_in": 0.18, "veff_tail": 0.19, "veff_load": 0.22, "veff_cs": 0.25, "veff_sink": 0.22,
    # minimum L in multiples of Lmin per role (budget L when longer): >= 1.5 Lmin for
    # matching; the tail at 4 Lmin for a high CM rejection, the CS at 2 Lmin (its gate cap is
    # C1, which sets p2: longer costs PM)
    "l_tail": 4.0, "l_load": 2.0, "l_cs": 2.0, "l_sink": 2.0,
    # tail |VDS| at least Veff_tail + this (saturation over corners)
    "vx_margin": 0.05,
    # input common mode at least this far from the far rail (sampling switch, pair headroom)
    # (the OTA inputs are virtual grounds of the integrators: they move only by the residual
    # error, so 0.12 V suffices and a low PMOS-input CM leaves room for the tail's VDS)
    "vcmi_room": 0.12,
    "sw_w": 0.5,               # CMFB TG switches, each device (charge injection ~ W L Cox)
    "i_branch": 1.0e-6,        # bias branch current per reference branch in bias.py
    "mirror_scale": 4.0,       # bias.py mirror devices: W and L x this (narrow-width Vt)
}

# Op-point targets of the simulation loop (ota_benches.tune), measured Veff = |VGS| - |Vth| of
# the model: inside the opcheck window [0.15, 0.25] V with ~0.02 V room for the loop's
# tolerance.  The input pair lowest (gm/ID, headroom); the CS at 0.20 V (its gate cap is C1).
TARGET = {"m1": 0.165, "m5": 0.17, "m3": 0.20, "m6": 0.22, "m7": 0.20,
          # tail |VDS| = its measured VDSAT + this (the vcmi diode's vx over-tracks the
          # tail's VDSAT by ~+40 mV at ss/125 C; more would push the pair into triode there)
          "vx_margin": 0.06,
          # open-loop unity-gain frequency (lower of tt/27 C and ss/125 C, 90 % supply):
          # this factor over the budget's required ft (ft_open); gm1 and gm6 scale together
          "gbw_margin": 1.06}


def fits_tt(kit_name: str) -> dict:
    return bud.get_fits(kit_name, None, "tt", "27")


def pol_of(b: dict) -> dict:
    """Device type per role from the budget (input, tail, load, cs, sink)."""
    p = b["polarity"]
    return {k: p[k] for k in ("input", "tail", "load", "cs", "sink")}


def rails(pol: dict) -> dict:
    """Rail per role: the tail and a same-type CS sit on the input type's rail."""
    r = {t: ("vdd" if t == "pmos" else "vss") for t in ("pmos", "nmos")}
    return {role: r[typ] for role, typ in pol.items()}


def _plate(kit: Kit, c: float) -> tuple[float, int]:
    """MIM plate side (um) and count m giving capacitance c, within the first design's plate
    range."""
    wmin, wmax = bud.first_plate_sides(kit)
    m = max(1, math.ceil(c / kit.cap_value(wmax, wmax)))
    lo, hi = wmin, wmax
    if kit.cap_value(lo, lo) * m >= c:
        return lo, m
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if kit.cap_value(mid, mid) * m < c else (lo, mid)
    return round(hi, 2), m


def cmin(kit: Kit) -> float:
    w = bud.first_plate_sides(kit)[0]
    return kit.cap_value(w, w)


def d_x1(f: dict, pol: dict, vdd: float, l_cs: float) -> float:
    """Distance of the first-stage output (DC) from the tail rail: Vgs6 when the CS is of the
    input type (same rail), VDD - Vgs6 otherwise."""
    c = CHOICE
    vgs6 = bud.at_l(f[pol["cs"]], "vt", l_cs) + c["veff_cs"]
    return vgs6 if pol["cs"] == pol["input"] else vdd - vgs6


def body_shift(fit: dict, vsb: float) -> float:
    return fit.get("gamma", 0.0) * (math.sqrt(fit.get("phi2", 0.8) + vsb)
                                    - math.sqrt(fit.get("phi2", 0.8)))


def tail_vx(f: dict, pol: dict, vdd: float, l_in: float, l_cs: float) -> dict:
    """Tail |VDS| (vx) and the input common mode (distance from the tail rail).
    vx is centred in its window [Veff_tail, d_x1 - Veff_in] but kept so the input common mode
    (vx + Vgs_in) stays vcmi_room from the far rail: with a high-|Vt| input device the centre
    would push the input CM beyond the rail; vx never goes below Veff_tail + vx_margin."""
    c = CHOICE
    fi = f[pol["input"]]
    dx = d_x1(f, pol, vdd, l_cs)
    centre = (dx - c["veff_in"] + c["veff_tail"]) / 2
    body = 0.0 if pol["input"] == "pmos" else body_shift(fi, centre)
    vgs_in = bud.at_l(fi, "vt", l_in) + body + c["veff_in"]
    vx = max(c["veff_tail"] + c["vx_margin"], min(centre, vdd - c["vcmi_room"] - vgs_in))
    body = 0.0 if pol["input"] == "pmos" else body_shift(fi, vx)
    return {"vx": vx, "d_x1": dx, "vgs_in": vgs_in, "body": body,
            "pair_vds": dx - vx, "vcm_in": vx + bud.at_l(fi, "vt", l_in) + body + c["veff_in"]}


# Simulation trims (ota_benches.tune): width factors per role found by the op-point loop,
# cached per kit in build/<kit>/ota/trim.json with the key below (stale caches are ignored).
TRIM_ROLES = ("m3", "m5", "m6", "m7")
# bump when the sizing/netlist code changes what a trim means (invalidates the caches)
TRIM_VERSION = 6


def trim_key(kit: Kit, b: dict) -> str:
    """Key of the inputs the trims depend on (budget OTA entries, polarity, CHOICE, targets)."""
    import hashlib
    import json
    blob = json.dumps([b["polarity"], b["ota1"], b["ota2"], CHOICE, TARGET, kit.name,
                       TRIM_VERSION],
                      sort_keys=True, default=str)
    return hashlib.sha1(blob.encode()).hexdigest()[:16]


def trim_path(kit: Kit):
    from .. import ROOT
    return ROOT / "build" / kit.name / "ota" / "trim.json"


def load_trim(kit: Kit, b: dict) -> dict | None:
    import json
    p = trim_path(kit)
    if not p.exists():
        return None
    t = json.loads(p.read_text())
    return t if t.get("key") == trim_key(kit, b) else None


def _scale(d: dict, t: float, wmin: float, unit: bool):
    """Scale a device's W/L by t (Veff ~ 1/sqrt(W/L)); below Wmin the L grows instead."""
    k = "unit_w" if unit else "w"
    w = d[k] * t
    if w < wmin:
        d["l"] = d["l"] * wmin / w
        w = wmin
    if unit:
        d["w"] = w * d["m"]
    d[k] = w


def _rz_tracking(kit: Kit, z: dict, f: dict) -> None:
    """Nulling resistor with a TRACKING gate bias (when the tail and the CS are of one type,
    as both kits' budgets choose): the triode device MZ (type opposite to the CS) gets its
    gate from a diode MZd of the same W/L whose source sits at a CS-unit diode's level
    (~ the first-stage output CM) and which carries one tail unit's current.  Then
    ov(MZ) = Veff(MZd) ~ sqrt(2 Iz / (kp W/L)) and Rz = 1/sqrt(2 Iz kp W/L): the same form
    as 1/gm6, so the Miller zero follows the corners.  With the gate on a rail Rz grew 2.2x
    from tt/27 to ss/125 (x1 rises, Vt rises) and the LHP zero fell below the crossover.
    W/L = 1/(2 Iz kp Rz^2) (kp at L from the fits; the loop trims it at tt)."""
    pol = z["pol"]
    if pol["tail"] != pol["cs"]:
        z["rz_dev"]["track"] = False
        return
    kind = "nmos" if pol["cs"] == "pmos" else "pmos"
    iz = z["m5"]["id_unit"]
    lz = 2 * kit.lmin
    kp = bud.at_l(f[kind], "kp", lz)
    wl = 1 / (2 * iz * kp * z["rz"] ** 2)
    l = max(lz, kit.wmin / wl)
    z["rz_dev"] = {"kind": kind, "w": max(kit.wmin, wl * l), "l": l, "track": True,
                   "iz": iz, "ov": math.sqrt(2 * iz / (kp * wl))}


def size_pair(kit: Kit, b: dict, f: dict | None = None,
              trim: dict | None | bool = True) -> tuple[dict, dict]:
    """Both OTAs with a common L per role (tail, load, CS, sink): the shared bias voltages
    (replica diodes in bias.py) then set the same current density in both.
    trim: width factors of the op-point loop ({'m3': .., 'm5': .., 'm6': .., 'm7': ..,
    'ota1': {'m1': .., 'vx': ..}, 'ota2': {...}}); True loads the cached trims of the kit
    (none: square-law sizes), None/False: square-law sizes."""
    f = f or fits_tt(kit.name)
    if trim is True:
        t = load_trim(kit, b)
        trim = t["trim"] if t else None
    g = {w: (trim or {}).get(w, {}).get("g", 1.0) for w in ("ota1", "ota2")}
    z = [size_ota(kit, b, w, f, gscale=g[w]) for w in ("ota1", "ota2")]
    lo = {k: max(zz[k]["l"] for zz in z) for k in ("m3", "m5", "m6", "m7")}
    z = tuple(size_ota(kit, b, w, f, lo, gscale=g[w]) for w in ("ota1", "ota2"))
    # unit devices: every biased role (tail, load, CS, sink) of both OTAs and its replica in
    # bias.py is drawn as m parallel units of ONE width per role.  Replicas of a different W
    # did not track (narrow-width Vt: an 8.7x wider tail carried 3.6x its replica's current).
    # Units are chosen so that the currents that must balance are EQUAL by construction:
    # tail = 2 x load (tail unit = 2 load units, same count) and CS = sink (same unit current,
    # same count).  Separately rounded counts (1 CS unit against 3 half-current sink units)
    # left a 30 % current mismatch that the proportional CM loops turned into 90 mV errors.
    def unit_n(i1, i2):
        """Unit current for currents i2 <= i1: i2/n with the smallest n = 1..4 rounding i1
        within 5 % (the gm loop absorbs that; more units of a narrow unit only lengthen L
        and add first-stage capacitance), else the least rounding error."""
        best = None
        for n in range(1, 5):
            iu = i2 / n
            err = abs(round(i1 / iu) * iu - i1) / i1
            if err <= 0.05:
                return n
            if best is None or err < best[0]:
                best = (err, n)
        return best[1]
    # the unit count n is chosen on the untrimmed (gscale 1) currents so that the sizing
    # loop's gm trim moves currents continuously (a changing n made the loop jump)
    z0 = [size_ota(kit, b, w, f) for w in ("ota1", "ota2")] if any(
        v != 1.0 for v in g.values()) else z
    i1s = [zz["m3"]["id"] for zz in z0]
    i2s = [zz["m6"]["id"] for zz in z0]
    n1 = unit_n(max(i1s), min(i1s))
    n2 = unit_n(max(i2s), min(i2s))
    iu1 = min(zz["m3"]["id"] for zz in z) / n1
    iu2 = min(zz["m6"]["id"] for zz in z) / n2
    for k, iu in (("m3", iu1), ("m5", 2 * iu1), ("m6", iu2), ("m7", iu2)):
        d2 = z[1][k]
        u = d2["w"] * iu / d2["id"]          # same W/L per current as the sized device
        for zz in z:
            d = zz[k]
            m = max(1, round(d["id"] / iu))
            d["l"] = d2["l"]
            if u < kit.wmin:                 # too narrow: lengthen, same W/L
                d["l"] = d2["l"] * kit.wmin / u
            d["unit_w"], d["m"] = max(u, kit.wmin), m
            d["w"] = d["unit_w"] * m
            d["id"], d["id_unit"] = iu * m, iu
    for zz in z:
        zz["vx_trim"] = 1.0
        _rz_tracking(kit, zz, f)
    if trim:
        # a role's trim scales the unit width of both OTAs AND of its replica in bias.py
        # (same unit): the mirror ratio, hence the current, stays; only Veff moves
        for k in TRIM_ROLES:
            for zz in z:
                _scale(zz[k], trim.get(k, 1.0), kit.wmin, True)
        for zz in z:
            tw = trim.get(zz["which"], {})
            _scale(zz["m1"], tw.get("m1", 1.0), kit.wmin, False)
            _scale(zz["rz_dev"], tw.get("rz", 1.0), kit.wmin, False)
            zz["vx_trim"] = tw.get("vx", 1.0)
    return z


def size_ota(kit: Kit, b: dict, which: str, f: dict | None = None,
             l_over: dict | None = None, gscale: float = 1.0) -> dict:
    """Device sizes of OTA `which` ('ota1'|'ota2') from the budget dict b (per side):
    Cc, C_L, gm1, gm6 (x margin), slew and the device L of the budget; polarity from
    b['polarity'].  gscale (simulation loop): factor on gm1 and gm6 together (so p2/wc,
    the phase margin, stays) found from the GBW measured at the slow hot corner."""
    f = f or fits_tt(kit.name)
    c = CHOICE
    lo = l_over or {}
    o = b[which]
    pol = pol_of(b)
    fi, ft, fl, fc, fs_ = (f[pol[k]] for k in ("input", "tail", "load", "cs", "sink"))
    lmin, wmin = kit.lmin, kit.wmin
    bdev = {d["name"].split(".")[1].split(" ")[0]: d for d in o["devices"]}
    c_cm = cmin(kit)                              # one CMFB plate (sense or refresh)
    cc = o["cc"]
    cl = o["cl"] + 2 * c_cm                       # + output CMFB sense and refresh caps
    beta = o["beta"]
    sr_diff = c["sr_margin"] * o["sr_req_diff"]
    sr_se = sr_diff / 2
    gm1 = c["gm1_margin"] * o["gm1"] * gscale
    gm6 = c["gm6_margin"] * o["gm6"] * cl / o["cl"] * gscale   # CMFB caps add to the output load
    l_in = max(bdev["M1/M2"]["l"], 1.5 * lmin)
    k1 = bud.gm_k(fi, l_in, c["veff_in"])
    i1 = max(gm1 * k1 * c["veff_in"] / 2, cc * sr_se / 2)
    m1 = bud.size_device(f"{which}.M1/M2 input pair", fi, None, c["veff_in"], lmin, wmin,
                         l=l_in, i_d=i1, measured=True)
    l_in = m1["l"]
    m5 = bud.size_device(f"{which}.M5 tail", ft, None, c["veff_tail"], lmin, wmin,
                         l=lo.get("m5", max(bdev["M5"]["l"], c["l_tail"] * lmin)), i_d=2 * i1,
                         measured=True)
    m3 = bud.size_device(f"{which}.M3/M4 load", fl, None, c["veff_load"], lmin, wmin,
                         l=lo.get("m3", max(bdev["M3/M4"]["l"], c["l_load"] * lmin)), i_d=i1,
                         measured=True)
    l6 = lo.get("m6", max(bdev["M6"]["l"], c["l_cs"] * lmin))
    i2 = max(gm6 * bud.gm_k(fc, l6, c["veff_cs"]) * c["veff_cs"] / 2, (cl + cc) * sr_se)
    m6 = bud.size_device(f"{which}.M6 output CS", fc, None, c["veff_cs"], lmin, wmin,
                         l=l6, i_d=i2, measured=True)
    m7 = bud.size_device(f"{which}.M7 output sink", fs_, None, c["veff_sink"], lmin, wmin,
                         l=lo.get("m7", max(bdev["M7"]["l"], c["l_sink"] * lmin)), i_d=i2,
                         measured=True)
    vdd = bud.ASSUME["supply_frac"] * kit.supply
    hv = tail_vx(f, pol, vdd, m1["l"], m6["l"])
    # first-stage output DC level (absolute)
    x1 = hv["d_x1"] if rails(pol)["input"] == "vss" else vdd - hv["d_x1"]
    # nulling resistor Rz = rz_factor/gm6 by a triode device: NMOS (gate VDD, bulk VSS, body
    # effect at Vsb = x1) or PMOS (gate VSS, bulk on its x1-side terminal: no body effect),
    # the one with the larger overdrive at x1.
    gbw_t = m1["gm"] / (2 * math.pi * cc)
    rz = 1 / m6["gm"] + 1 / (2 * math.pi * c["rz_zk"] * gbw_t * cc)
    lz = 2 * lmin
    fn, fp = f["nmos"], f["pmos"]
    ov_n = vdd - x1 - bud.at_l(fn, "vt", lz) - body_shift(fn, x1)
    ov_p = x1 - bud.at_l(fp, "vt", lz)
    if ov_p >= ov_n:
        rz_kind, ov, kp = "pmos", ov_p, bud.at_l(fp, "kp", lz)
    else:
        rz_kind, ov, kp = "nmos", ov_n, bud.at_l(fn, "kp", lz)
    if ov < 0.1:
        raise bud.SizingError(f"{which}: nulling resistor overdrive {ov:.2f} V < 0.1 V")
    wl = 1 / (kp * rz * ov)
    rz_l = max(lz, wmin / wl)
    rz_w = max(wmin, wl * rz_l)
    a1 = m1["gm"] / (m1["gds"] + m3["gds"])
    a2 = m6["gm"] / (m6["gds"] + m7["gds"])
    return {"which": which, "pol": pol, "vx": hv["vx"], "headroom": hv, "x1": x1,
            "gbw_target": m1["gm"] / (2 * math.pi * cc), "gbw_budget": o["gbw"],
            "cc": cc, "cl": cl, "beta": beta, "sr_target": sr_diff,
            "gm1": m1["gm"], "gm6": m6["gm"], "gm1_budget": o["gm1"], "gm6_budget": o["gm6"],
            "rz": rz, "rz_dev": {"kind": rz_kind, "w": rz_w, "l": rz_l, "ov": ov},
            "m1": m1, "m3": m3, "m5": m5, "m6": m6, "m7": m7, "c_cm": c_cm,
            "a0_fit_db": 20 * math.log10(a1 * a2), "i_total": 2 * i1 + 2 * i2,
            "i_budget": o["i_total"]}


# CMFB authority: a CMFB's sense/refresh caps are at least 1/CG_PER_CS of the gate
# capacitance on its control node (Castello: the sense divider Cs/(Cs + Cg) scales the
# clocked loop's gain; the refresh moves Cr/(Cs + Cr + Cg) of the error per period).  With
# one minimum plate (9 fF) against the 0.87 pF long-L load gates of sky130 OTA1 (ratio 94)
# the clocked CM loops went into a growing ~12-period CM oscillation at ff/-40 C; the
# low-voltage kit's OTA1 (ratio 32) was stable.  Driving only part of the load from the CMFB
# (the rest on vb1) was tried: less loop gain, and it made that kit's OTA1 oscillate too.
CG_PER_CS = 16.0


def cmfb_units(kit: Kit, d: dict, typ: str) -> int:
    """Minimum plates per CMFB cap for the control node driving device d (unit-drawn, both
    sides' gates on the node)."""
    f = fits_tt(kit.name)
    cg = 2 * d.get("m", 1) * bud.cgg(f[typ], d.get("unit_w", d["w"]), d["l"])
    return max(1, math.ceil(cg / (CG_PER_CS * cmin(kit))))


def _wm(d: dict, i: int = 0):
    """(unit width,) or m of a device drawn as m units (size_pair), else (W,) and m = 1."""
    if i:
        return d.get("m", 1)
    return (d.get("unit_w", d["w"]),)


def _tg(s: Subckt, name, a, b, clk, clkb, w, l):
    s.mos(f"{name}n", "nmos", a, clk, b, "vss", w, l, role="switch")
    s.mos(f"{name}p", "pmos", a, clkb, b, "vdd", w, l, role="switch")


def _cmfb(s: Subckt, tag, sp, sn, node, ref_sense, ref_ctl, plate, sw_w, sw_l, n=1):
    """Castello SC CMFB: Csn (n plates) from each sensed node to `node`; Cr (n plates)
    refreshed to (ref_sense, ref_ctl) on phi1, in parallel with Csn on phi2."""
    sw_w = sw_w * n            # switch Ron x C kept as for one plate
    for side, sig in (("a", sp), ("b", sn)):
        s.cap(f"C{tag}s{side}", sig, node, n, plate, match=f"{tag}_c", role="cmfb sense")
        s.cap(f"C{tag}r{side}", f"{tag}r{side}1", f"{tag}r{side}2", n, plate,
              match=f"{tag}_c", role="cmfb refresh")
        _tg(s, f"S{tag}{side}1", f"{tag}r{side}1", ref_sense, "phi1", "phi1b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}2", f"{tag}r{side}2", ref_ctl, "phi1", "phi1b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}3", f"{tag}r{side}1", sig, "phi2", "phi2b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}4", f"{tag}r{side}2", node, "phi2", "phi2b", sw_w, sw_l)


def build(kit: Kit, b: dict, which: str = "ota1", sizes: dict | None = None) -> Subckt:
    """The OTA subcircuit `<which>`."""
    z = sizes or size_ota(kit, b, which)
    c = CHOICE
    s = Subckt(kit, which, PORTS, comment=(
        f"{which}: two-stage Miller OTA, SC CMFB; GBW target {z['gbw_target'] / 1e6:.1f} MHz, "
        f"Cc {z['cc'] * 1e15:.0f} fF, C_L {z['cl'] * 1e15:.0f} fF, I {z['i_total'] * 1e6:.1f} uA"))
    m1, m3, m5, m6, m7 = (z[k] for k in ("m1", "m3", "m5", "m6", "m7"))
    pol = z["pol"]
    rl = rails(pol)
    w1, l1 = m1["w"], m1["l"]
    ti, tl, tc, tk = pol["input"], pol["load"], pol["cs"], pol["sink"]
    # input-pair bulk: a PMOS sits in its own well, tied to the common source (no body effect,
    # so the input CM generated in bias.py tracks |Vt| exactly); an NMOS bulk is the substrate
    bulk_in = "cs" if ti == "pmos" else "vss"
    # first stage
    m5_m, m5_l = _wm(m5, 1), m5["l"]
    s.mos("M5", pol["tail"], "cs", "vbp", rl["tail"], rl["tail"], *_wm(m5), m5_l,
          m=m5_m, match="tail", role="tail")
    s.mos("M1", ti, "x1n", "inp", "cs", bulk_in, w1, l1, match="in", role="input")
    s.mos("M2", ti, "x1p", "inn", "cs", bulk_in, w1, l1, match="in", role="input")
    for nm, x in (("3", "x1n"), ("4", "x1p")):
        s.mos(f"M{nm}", tl, x, "x1g", rl["load"], rl["load"], *_wm(m3), m3["l"],
              m=_wm(m3, 1), match="load", role="load")
    # second stage (common source, inverting): x1n drives outp, so outp follows inp
    for side, g, o in (("a", "x1n", "outp"), ("b", "x1p", "outn")):
        s.mos(f"M6{side}", tc, o, g, rl["cs"], rl["cs"], *_wm(m6), m6["l"], m=_wm(m6, 1),
              match="cs", role="output CS")
        s.mos(f"M7{side}", tk, o, "cmg", rl["sink"], rl["sink"], *_wm(m7), m7["l"],
              m=_wm(m7, 1), match="sink", role="output sink")
        rz = z["rz_dev"]
        if rz.get("track"):
            s.mos(f"MZ{side}", rz["kind"], g, "vz", f"z{side}",
                  "vss" if rz["kind"] == "nmos" else g, rz["w"], rz["l"],
                  role="nulling resistor (triode, tracking gate)")
        else:
            gate = "vdd" if rz["kind"] == "nmos" else "vss"
            bulk = "vss" if rz["kind"] == "nmos" else g
            s.mos(f"MZ{side}", rz["kind"], g, gate, f"z{side}", bulk, rz["w"], rz["l"],
                  role="nulling resistor (triode)")
        side_um, m = _plate(kit, z["cc"])
        s.cap(f"CC{side}", f"z{side}", o, m, (side_um, side_um), match="cc",
              role="Miller cap")
    rz = z["rz_dev"]
    if rz.get("track"):
        # gate bias of the nulling resistors (see _rz_tracking): tail unit (vbp) -> diode MZd
        # (MZ's W/L, MZ's bulk rule) -> node zs held at a CS-unit diode's level; a sink unit
        # (vb2: one CS unit's current) per ms takes the CS diode's current plus Iz
        u5, u6, u7 = m5, m6, m7
        ms = 1 + int(rz["iz"] / u6["id_unit"] + 0.5)
        s.mos("MZi", pol["tail"], "vz", "vbp", rl["tail"], rl["tail"], u5["unit_w"], u5["l"],
              role="Rz bias current (tail unit)")
        s.mos("MZd", rz["kind"], "vz", "vz", "zs", "vss" if rz["kind"] == "nmos" else "zs",
              rz["w"], rz["l"], role="Rz gate diode (MZ's W/L)")
        s.mos("MZc", tc, "zs", "zs", rl["cs"], rl["cs"], u6["unit_w"], u6["l"], m=ms,
              role="CS-unit diode (zs ~ first-stage output CM)")
        s.mos("MZs", tk, "zs", "vb2", rl["sink"], rl["sink"], u7["unit_w"], u7["l"], m=ms,
              role="sink units (current of the zs node)")
    # observation ports of the first-stage outputs (no device: wires only)
    plate = (bud.first_plate_sides(kit)[0],) * 2
    sw_w = max(kit.wmin, c["sw_w"])
    sw_l = kit.lmin
    # output CMFB: senses outp/outn -> cms
    _cmfb(s, "co", "outp", "outn", "cms", "vcm", "vb2", plate, sw_w, sw_l)
    _cmfb(s, "c1", "x1p", "x1n", "x1s", "vx1", "vb1", plate, sw_w, sw_l,
          n=cmfb_units(kit, m3, tl))
    return s


def wrapper(kit: Kit, ota: Subckt, name: str | None = None) -> Subckt:
    """OTA with its CM loops closed (cms=cmg, x1s=x1g): the block as the modulator uses it.
    Ports: inp inn outp outn vdd vss vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b."""
    ports = PORTS[:15]
    w = Subckt(kit, name or f"{ota.name}_cl", ports)
    w.inst("ota", ota, ports + ["cm", "cm", "x1", "x1", "x1p", "x1n"])
    return w
