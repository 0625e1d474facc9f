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

# Design choices (engineering reasons in the comments; each is reported by `design()`).
CHOICE = {
    # GBW margin over the budget figure: the bias current is fixed by the reference, so at
    # the slow/hot corner gm/ID drops (Veff grows with lower mobility) by ~15-20 %.
    "gbw_margin": 1.2,
    # slew margin over the larger of the budget's required and achieved slew rate.
    "sr_margin": 1.2,
    # PM: gm6 = pm_factor * beta * gm1 * CL/Cc puts the second pole at ~2.2 x beta GBW (60 deg)
    "pm_factor": 2.2,
    "rz_factor": 1.3,
    # matched devices sit inside the [0.15, 0.25] V window with room for corner drift
    "veff_in": 0.17, "veff_tail": 0.20, "veff_load": 0.20, "veff_cs": 0.20, "veff_sink": 0.20,
    # lengths in multiples of Lmin for mirrors and the second stage: >= 1.5 Lmin for
    # matching; 4 Lmin lowers lambda (gain) and the mirrors' Vt scatter, the extra gate
    # capacitance sits on nodes far below the GBW.
    "l_tail": 4.0, "l_load": 4.0, "l_cs": 3.0, "l_sink": 4.0,
    # switch size (TG, each device): W 2 x Wmin-ish, L = Lmin (charge injection ~ W L Cox)
    "sw_w": 0.5,
    # bias branch current (A) per reference branch in bias.py
    "i_branch": 1.0e-6,
}


def fits_tt(kit_name: str) -> dict:
    return bud.get_fits(kit_name, None, "tt", "27")


def _plate(kit: Kit, c: float) -> tuple[float, int]:
    """MIM plate side (um) and count m giving capacitance c, within the kit's plate range."""
    cap = kit.data["capacitor"]
    wmin, wmax = float(cap["wmin"]), float(cap["wmax"])
    m = max(1, math.ceil(c / kit.cap_value(wmax, wmax)))
    lo, hi = wmin, wmax
    if kit.cap_value(lo, lo) * m >= c:
        return lo, m
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if kit.cap_value(mid, mid) * m < c else (lo, mid)
    return round(hi, 2), m


def cmin(kit: Kit) -> float:
    w = float(kit.data["capacitor"]["wmin"])
    return kit.cap_value(w, w)


def tail_vx(f: dict) -> float:
    """Tail Vsd (VDD - common source) centring the common source in its window
    [x1 + Veff_in, VDD - Veff_tail], x1 = VDD - (|Vtp| + Veff_cs) (PMOS second stage)."""
    c = CHOICE
    return (f["pmos"]["vt"] + c["veff_cs"] - c["veff_in"] + c["veff_tail"]) / 2


def headroom(kit: Kit, f: dict, vdd: float) -> dict:
    """Input-pair Vsd with a PMOS vs an NMOS second stage (fits, slow corner figures passed)."""
    c = CHOICE
    vx = tail_vx(f)
    vs1 = vdd - vx
    x1_pcs = vdd - (f["pmos"]["vt"] + c["veff_cs"])
    x1_ncs = f["nmos"]["vt"] + c["veff_cs"]
    return {"vsd1_pmos_cs": vs1 - x1_pcs, "vsd1_nmos_cs": vs1 - x1_ncs, "vx": vx}


def size_pair(kit: Kit, b: dict, f: dict | None = None) -> tuple[dict, dict]:
    """Both OTAs with a common L per role (tail, load, CS, sink): the shared bias voltages
    (replica diodes in bias.py) then set the same current density in both."""
    f = f or fits_tt(kit.name)
    z = [size_ota(kit, b, w, f) for w in ("ota1", "ota2")]
    lo = {k: max(zz[k]["l"] for zz in z) for k in ("m3", "m5", "m6", "m7")}
    return tuple(size_ota(kit, b, w, f, lo) for w in ("ota1", "ota2"))


def size_ota(kit: Kit, b: dict, which: str, f: dict | None = None,
             l_over: dict | None = None) -> dict:
    """Device sizes of OTA `which` ('ota1'|'ota2') from the budget dict b (per side)."""
    f = f or fits_tt(kit.name)
    c = CHOICE
    lo = l_over or {}
    o = b[which]
    p, n = f["pmos"], f["nmos"]
    lmin, wmin = kit.lmin, kit.wmin
    c_cm = cmin(kit)                              # one CMFB plate (sense or refresh)
    cc = o["cl"]                                  # budget: Cc = C_L
    cl = o["cl"] + 2 * c_cm                       # + output CMFB sense and refresh caps
    beta = min(o["beta_int"], o["beta_hold"])
    gbw = c["gbw_margin"] * o["gbw"]
    sr_diff = c["sr_margin"] * max(o["sr_diff"], o["sr_req_diff"])
    sr_se = sr_diff / 2
    gm1 = 2 * math.pi * gbw * cc
    l_in = max(o["devices"][0]["l"], 1.5 * lmin)
    k1 = bud.gm_k(p, l_in)
    i1 = max(gm1 * k1 * c["veff_in"] / 2, cc * sr_se / 2)
    m1 = bud.size_device(f"{which}.M1/M2 input pair", p, None, c["veff_in"], lmin, wmin,
                         l=l_in, i_d=i1)
    l_in = m1["l"]
    m5 = bud.size_device(f"{which}.M5 tail", p, None, c["veff_tail"], lmin, wmin,
                         l=lo.get("m5", c["l_tail"] * lmin), i_d=2 * i1)
    m3 = bud.size_device(f"{which}.M3/M4 load", n, None, c["veff_load"], lmin, wmin,
                         l=lo.get("m3", c["l_load"] * lmin), i_d=i1)
    gm6 = c["pm_factor"] * beta * m1["gm"] * cl / cc
    i2 = max(gm6 * bud.gm_k(p, c["l_cs"] * lmin) * c["veff_cs"] / 2, (cl + cc) * sr_se)
    m6 = bud.size_device(f"{which}.M6 output CS", p, None, c["veff_cs"], lmin, wmin,
                         l=lo.get("m6", c["l_cs"] * lmin), i_d=i2)
    m7 = bud.size_device(f"{which}.M7 output sink", n, None, c["veff_sink"], lmin, wmin,
                         l=lo.get("m7", c["l_sink"] * lmin), i_d=i2)
    # nulling resistor Rz = rz_factor/gm6 (between 1/gm6, zero at infinity, and
    # (1 + CL/Cc)/gm6, zero on the output pole; the low side, since the triode device's
    # resistance rises at the slow corner and a zero below GBW flattens the gain curve).
    rz = c["rz_factor"] / m6["gm"]
    vdd = bud.ASSUME["supply_frac"] * kit.supply
    vx1 = vdd - (p["vt"] + c["veff_cs"])         # first-stage output DC level
    # NMOS (gate VDD, bulk VSS: body effect at Vsb = vx1) or PMOS (gate VSS, bulk on the
    # first-stage side: no body effect); the one with the larger overdrive is drawn.
    lz = 2 * lmin                                 # inside the fitted L range (vt_L)
    vtn = bud.at_l(n, "vt", lz) + n.get("gamma", 0.0) * (
        math.sqrt(n.get("phi2", 0.8) + vx1) - math.sqrt(n.get("phi2", 0.8)))
    ov_n = vdd - vx1 - vtn
    ov_p = vx1 - bud.at_l(p, "vt", lz)
    # the PMOS (bulk on its own terminal) has no body effect: preferred when it conducts;
    # the fitted gamma understates the NMOS body effect at the short L (ngspice: +0.2 V)
    if ov_p >= 0.12:
        rz_kind, ov, kp = "pmos", ov_p, bud.at_l(p, "kp", lz)
    else:
        rz_kind, ov, kp = "nmos", ov_n - 0.1, bud.at_l(n, "kp", lz)
    if ov < 0.1:
        raise bud.SizingError(f"{which}: nulling resistor overdrive {ov:.2f} V < 0.1 V")
    wl = 1 / (kp * rz * ov)
    rz_l = max(lz, wmin / wl)
    rz_w = max(wmin, wl * rz_l)
    a1 = m1["gm"] / (m1["gds"] + m3["gds"])
    a2 = m6["gm"] / (m6["gds"] + m7["gds"])
    return {"which": which, "vx": tail_vx(f), "gbw_target": gbw, "cc": cc, "cl": cl, "beta": beta,
            "sr_target": sr_diff, "gm1": m1["gm"], "gm6": m6["gm"], "rz": rz,
            "rz_dev": {"kind": rz_kind, "w": rz_w, "l": rz_l, "ov": ov},
            "m1": m1, "m3": m3, "m5": m5, "m6": m6, "m7": m7, "c_cm": c_cm,
            "a0_fit_db": 20 * math.log10(a1 * a2), "i_total": 2 * i1 + 2 * i2,
            "vx1": vx1, "headroom": headroom(kit, f, vdd)}


def _tg(s: Subckt, name, a, b, clk, clkb, w, l):
    s.mos(f"{name}n", "nmos", a, clk, b, "vss", w, l, role="switch")
    s.mos(f"{name}p", "pmos", a, clkb, b, "vdd", w, l, role="switch")


def _cmfb(s: Subckt, tag, sp, sn, node, ref_sense, ref_ctl, plate, sw_w, sw_l):
    """Castello SC CMFB: Csn from each sensed node to `node`; Cr refreshed to
    (ref_sense, ref_ctl) on phi1, in parallel with Csn on phi2."""
    for side, sig in (("a", sp), ("b", sn)):
        s.cap(f"C{tag}s{side}", sig, node, 1, plate, match=f"{tag}_c", role="cmfb sense")
        s.cap(f"C{tag}r{side}", f"{tag}r{side}1", f"{tag}r{side}2", 1, plate,
              match=f"{tag}_c", role="cmfb refresh")
        _tg(s, f"S{tag}{side}1", f"{tag}r{side}1", ref_sense, "phi1", "phi1b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}2", f"{tag}r{side}2", ref_ctl, "phi1", "phi1b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}3", f"{tag}r{side}1", sig, "phi2", "phi2b", sw_w, sw_l)
        _tg(s, f"S{tag}{side}4", f"{tag}r{side}2", node, "phi2", "phi2b", sw_w, sw_l)


def build(kit: Kit, b: dict, which: str = "ota1", sizes: dict | None = None,
          fault: str | None = None) -> Subckt:
    """The OTA subcircuit `<kit>_<which>`.  fault (tests only): 'cc_half' halves the Miller
    cap, 'no_cmfb' leaves the output-CMFB sense caps unconnected, 'pair_lmin' draws the input
    pair at Lmin, 'pair_wide' makes the input pair 4x wider (Veff down to ~half)."""
    z = sizes or size_ota(kit, b, which)
    c = CHOICE
    name = f"{which}" + (f"_{fault}" if fault else "")
    s = Subckt(kit, name, PORTS, comment=(
        f"{which}: two-stage Miller OTA, SC CMFB; GBW target {z['gbw_target'] / 1e6:.1f} MHz, "
        f"Cc {z['cc'] * 1e15:.0f} fF, C_L {z['cl'] * 1e15:.0f} fF, I {z['i_total'] * 1e6:.1f} uA"))
    m1, m3, m5, m6, m7 = (z[k] for k in ("m1", "m3", "m5", "m6", "m7"))
    w1, l1 = m1["w"], m1["l"]
    if fault == "pair_lmin":
        w1, l1 = w1 * kit.lmin / l1, kit.lmin
    if fault == "pair_wide":
        w1 = 4 * w1
    # first stage
    s.mos("M5", "pmos", "cs", "vbp", "vdd", "vdd", m5["w"], m5["l"], match="tail",
          role="tail")
    s.mos("M1", "pmos", "x1n", "inp", "cs", "cs", w1, l1, match="in", role="input")
    s.mos("M2", "pmos", "x1p", "inn", "cs", "cs", w1, l1, match="in", role="input")
    s.mos("M3", "nmos", "x1n", "x1g", "vss", "vss", m3["w"], m3["l"], match="load",
          role="load")
    s.mos("M4", "nmos", "x1p", "x1g", "vss", "vss", m3["w"], m3["l"], match="load",
          role="load")
    # second stage: x1n drives outp (M1 on inp lowers x1n -> M6a pulls outp up)
    for side, g, o in (("a", "x1n", "outp"), ("b", "x1p", "outn")):
        s.mos(f"M6{side}", "pmos", o, g, "vdd", "vdd", m6["w"], m6["l"], match="cs",
              role="output CS")
        s.mos(f"M7{side}", "nmos", o, "cmg", "vss", "vss", m7["w"], m7["l"], match="sink",
              role="output sink")
        rz = z["rz_dev"]
        gate = "vdd" if rz["kind"] == "nmos" else "vss"
        bulk = "vss" if rz["kind"] == "nmos" else g
        s.mos(f"MZ{side}", rz["kind"], g, gate, f"z{side}", bulk, rz["w"], rz["l"],
              role="nulling resistor (triode)")
        cc = z["cc"] / (2 if fault == "cc_half" else 1)
        side_um, m = _plate(kit, cc)
        s.cap(f"CC{side}", f"z{side}", o, m, (side_um, side_um), match="cc",
              role="Miller cap")
    # observation ports of the first-stage outputs (no device: wires only)
    plate = (float(kit.data["capacitor"]["wmin"]),) * 2
    sw_w = max(kit.wmin, c["sw_w"])
    sw_l = kit.lmin
    # output CMFB: senses outp/outn (or, planted fault, nothing) -> cms
    if fault == "no_cmfb":
        _cmfb(s, "co", "ncp", "ncn", "cms", "vcm", "vb2", plate, sw_w, sw_l)
    else:
        _cmfb(s, "co", "outp", "outn", "cms", "vcm", "vb2", plate, sw_w, sw_l)
    _cmfb(s, "c1", "x1p", "x1n", "x1s", "vx1", "vb1", plate, sw_w, sw_l)
    return s


def wrapper(kit: Kit, ota: Subckt, name: str | None = None) -> Subckt:
    """OTA with its CM loops closed (cms=cmg, x1s=x1g): the block as the modulator uses it.
    Ports: inp inn outp outn vdd vss vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b."""
    ports = PORTS[:15]
    w = Subckt(kit, name or f"{ota.name}_cl", ports)
    w.inst("ota", ota, ports + ["cm", "cm", "x1", "x1", "x1p", "x1n"])
    return w
