"""Lean OTA benches: the planned OTAs at transistor level with their SC CMFB, held to the spec.

    python3 -m icicle.sim.ota_lean_benches --kit K [--full] [--which ota1|ota2|both]
                                           [--write DIR] [--record]

Short form (CI): tt 27 C nominal supply, ss 125 C and ff -40 C at 90 % supply.  Full form:
every corner token x temperature x {90 %, 100 %} supply; `--record` commits its figures
(records/<kit>/figures/ota_lean.json, design 'lean') and the summary
(records/<kit>/ota_lean.json).  `--write DIR` writes each filled deck with its models.inc and
dut.inc under DIR/<run> without simulating: `cd DIR/<run> && ngspice deck.spice` runs it by hand.

Benches (benches/ota_lean_tb-*.spice, one ngspice thread each, in parallel):
  ac      operating point (every device's VDS, VGS, Vth, VDSAT, ID, gm, gds; supply current),
          open-loop gain and the loop gain with the integrator's capacitors (DC gain, unity-gain
          frequency, phase margin), the CM loop's gain (phase margin)
  swing   DC transfer: the -6 dB edges (swing), the gain at the integrator's peak, the output
          CM error over the swing
  settle  the integrator clocked at fs with the modulator's switches, one largest step of the
          plan: settling error at the plan's window, the step's rate (slew), the decay rate of
          the linear settling, the time to the plan's eps, the mean supply current
  noise   .noise: input-referred density, the white floor and the 1/f coefficient

Every figure of a spec row is recorded with `design: lean`; the independent cross-checks
(:func:`cross_checks`) hold each figure to a second method; :func:`op_rows` is the op-point
check (matched pairs at Veff 0.15-0.25 V and L >= 1.5 Lmin at tt, every device saturated).
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import check as chk
from .. import kit as kitmod
from ..analysis import lean
from ..circuits import opcheck
from ..circuits import ota_lean as ol
from ..circuits import subckt as sub
from ..circuits import switches as swmod
from . import measured
from . import ngspice as ng

BENCHES = ROOT / "benches"
BENCH = {k: BENCHES / f"ota_lean_tb-{k}.spice" for k in ("ac", "swing", "settle", "noise")}
SHORT = [("tt", 27.0, 1.0), ("ss", 125.0, 0.9), ("ff", -40.0, 0.9)]
DESIGN = "lean"
FS = 2.56e6                 # the modulator's clock (spec setup fs_hz; tests hold it there)
N_WARM = 6                  # clocks before the step (the CMFB's refresh settles in ~3)
T_FINAL = 4                 # clocks the stepped phi2 stays high: the final value
DEAD = 0.06                 # non-overlap at each edge, in clock periods (phi2 high 0.44 T)
V_STEP_DC = 4e-3            # output spacing of the DC transfer (V)
V_SPAN = 0.95               # the DC transfer's set-point range, x supply (differential)
F_FLICKER, F_WHITE = 100.0, 2e6   # noise: where 1/f dominates, where the floor does
C_SW_REF = 100e-15          # the integrator's switches: full width from this input capacitor
OP_PARAMS = ("vds", "vgs", "vth", "vdsat", "id", "gm", "gds")
# independent cross-checks: simulated / predicted within these (a factor of 2 fails either
# way).  The slew of sky130's OTA2 sits at 0.66-0.75 of I_tail/C_L: with the pair fully
# steered the tail's VDS falls and so does its current (the plan's settle_model)
XC_BAND = (0.6, 1.67)
XC_CURRENT = (0.98, 1.02)


class BenchError(RuntimeError):
    pass


# ---- the plan and the conditions --------------------------------------------------------------
def load_plan(kit_name: str, path: str | Path | None = None) -> dict:
    if path:
        f = Path(path)
        if not f.is_file():
            raise BenchError(f"no plan record {f}")
        p = json.loads(f.read_text())
    else:
        p = lean.load_plan(kit_name)
    for w in ("ota1", "ota2"):
        if "bias" not in p.get(w, {}):
            raise BenchError(f"plan record of {kit_name} has no {w} bias legs: run make "
                             f"KIT={kit_name} analysis")
    return p


def conditions(kit, full: bool) -> list[tuple[str, float, float]]:
    if not full:
        return list(SHORT)
    return [(c, float(t), f) for c in kit.corners for t in kit.temps for f in (0.9, 1.0)]


def cond_name(c, t, f) -> str:
    return f"{c}_{t:g}C_{f:g}vdd".replace("-", "m")


def integrator(plan: dict, which: str) -> dict:
    """The integration phase of OTA `which` from the plan: input capacitor c_in (Cs, + Cd for
    integrator 2), Ci, the routing at the summing node cp (the plan's Cp less its estimate of
    the OTA's gate, which the simulated devices bring) and cp_all (with it, for the AC break),
    the output's load outside the loop cl (c_out + routing: the CMFB plates are the OTA's own),
    the largest step dy, beta, the window t_settle, eps, the plan's C_L (with the drains)."""
    d, o, a = plan["design"], plan[which], plan["assumptions"]
    n = which[-1]
    c_in = float(d[f"cs{n}"]) + float(d.get(f"cd{n}", 0.0) or 0.0)
    ci, cp = float(d[f"ci{n}"]), float(d[f"cp{n}"])
    ph = o["phases"][0]
    return {"c_in": c_in, "ci": ci, "cp_all": cp, "cp": max(cp - float(o["cgs_in"]), 0.0),
            "cl": float(a["c_out"]) + float(a["c_route"]), "dy": float(ph["dy"]),
            "beta": ci / (ci + c_in + cp), "t_settle": float(a["t_settle_frac"]) / float(a["fs"]),
            "eps": float(ph["eps"]), "c_load": float(o["cl"]), "kick": float(ph["kick"]),
            "v_knee": float(ph["v_knee"]), "peak": float(plan["loop"][f"y{n}_peak_v"])}


# ---- netlist --------------------------------------------------------------------------------
def netlist(kit, plan: dict, which: str, texts: dict | None = None) -> dict:
    """dut.inc of OTA `which`: the bias block of both OTAs (Xb, supply vdd) fed by the
    reference current at its pin iref (the bench's one ideal source), the other OTA's bias
    outputs left open; the OTA (Xo, supply vdda, CM loop pins cms cmg).  texts: {'ota' |
    'bias': subcircuit text} simulated in place of the generated one of the same name (a
    copy a test edited); the devices are then read back from it.  {'text', 'ota', 'bias'}
    (the subcircuits as simulated)."""
    ota = ol.build(kit, plan, which)
    bs = ol.bias_block(kit, plan)
    texts = dict(texts or {})
    bad = set(texts) - {"ota", "bias"}
    if bad:
        raise BenchError(f"texts: unknown block(s) {sorted(bad)} (have ota, bias)")
    subs = {}
    for key, gen in (("bias", bs), ("ota", ota)):
        txt = texts.get(key)
        subs[key] = (gen, gen.spice()) if txt is None else (sub.read(kit, txt, gen.name, gen),
                                                            txt)
    (bs, bs_text), (ota, ota_text) = subs["bias"], subs["ota"]
    op = ol.ports(plan, which)
    k = which[-1]
    own = {f"{n}{k}": n for n in ol.bias_nodes(plan, which) + ["vcmi"]}
    bp = [own.get(p, p if p in ("vdd", "vss", "iref") else f"nc_{p}")
          for p in ol.block_ports(plan)]
    xo = [{"vdd": "vdda"}.get(p, p) for p in op]
    lines = [bs_text, ota_text,
             "* the reference current into the bias block's pin (from the bias supply)",
             f"Iref vdd iref {plan['bias_block']['i_ref']:.6g}",
             f"Xb {' '.join(bp)} {bs.name}", f"Xo {' '.join(xo)} {ota.name}", ""]
    return {"text": "\n".join(lines), "ota": ota, "bias": bs}


def plan_current(plan: dict, which: str, key: str) -> float:
    """The OTA's supply current the plan gives at corner key ('ss/125'): its planned current
    (x the bias law's factor) x the drift of its bias over corners, as the plan simulated
    it (lean_bias): src_y's copy current and its replica's copy ratio at that corner over
    tt.  The supply current is 2 I_src_y in both topologies."""
    o = plan[which]
    out = next(x for x in plan["bias_block"]["outputs"]
               if x["ota"] == which and x["node"] == "vbsy")
    lg = o["bias"]["legs"]["src_y"]
    nom = "/".join(plan["assumptions"]["nominal"])
    drift = (out["i_copy"][key] / out["i_copy"][nom]) * (lg["ratio"][key] / lg["ratio"][nom])
    return o["i_total"] * o["i_scale_corners"][key] * drift


def device_list(net: dict) -> list[dict]:
    """Every MOSFET of the OTA and its bias block: label, kind, instance path, role, match, L,
    and whether it is diode-connected (its gate on its drain)."""
    out = []
    for inst, sub in (("xo", net["ota"]), ("xb", net["bias"])):
        for d in sub.devices:
            if d.kind in ("nmos", "pmos"):
                out.append({"label": f"{inst}.{d.name}", "kind": d.kind,
                            "path": f"{inst}.x{d.name}".lower(), "role": d.role,
                            "match": d.match, "l": d.l, "w": d.w,
                            "diode": d.nodes[0] == d.nodes[1]})
    return out


def _opv(kit, devs: list[dict]) -> str:
    nm = dict(opcheck.names(kit), gm="gm", gds="gds")
    lines = []
    for d in devs:
        tag = d["label"].replace(".", "_").lower()
        for q in OP_PARAMS:
            lines += [f"let op_{tag}_{q} = {kit.op_vector(d['kind'], d['path'], nm[q])}",
                      f"print op_{tag}_{q}"]
    return "\n".join(lines)


# ---- jobs -----------------------------------------------------------------------------------
def _clock(t_edge_cycle: int, tper: float) -> tuple[str, str, float]:
    """phi1 (sample) then phi2 (integrate) each period, DEAD x T apart; the phi2 of period
    t_edge_cycle stays high T_FINAL periods.  (pwl1, pwl2, t_edge)."""
    tr = 1e-9
    p1, p2 = [(0.0, 0.0)], [(0.0, 0.0)]
    t_edge = None
    for k in range(t_edge_cycle + 1):
        t0 = k * tper
        a, b = t0 + DEAD * tper, t0 + 0.5 * tper - DEAD * tper
        p1 += [(a, 0.0), (a + tr, 1.0), (b, 1.0), (b + tr, 0.0)]
        c = t0 + 0.5 * tper + DEAD * tper
        d = t0 + tper - DEAD * tper
        if k == t_edge_cycle:
            t_edge = c + tr
            d = c + T_FINAL * tper
        p2 += [(c, 0.0), (c + tr, 1.0), (d, 1.0), (d + tr, 0.0)]
    f = lambda pts: " ".join(f"{t:.6g} {v:g}" for t, v in pts)
    return f(p1), f(p2), t_edge


def jobs_for(kit, plan, which, cond, net, tag="", benches=("ac", "swing", "settle", "noise"),
             devs: list[dict] | None = None):
    """The bench jobs of OTA `which` at `cond`; devs: the devices whose operating point the AC
    job prints (default device_list(net): an extracted OTA has its own, icicle.sim.ota_lean_pex)."""
    c, t, f = cond
    vdd = kit.supply * f
    b = plan[which]["bias"]
    vcmo = (b["cm_out"]["above_vss"] + vdd - b["cm_out"]["below_vdd"]) / 2
    it = integrator(plan, which)
    inc = {"dut.inc": net["text"]}
    base = {"vdd": f"{vdd:.6g}", "vcmo": f"{vcmo:.6g}"}
    name = f"{tag}{which}_{cond_name(*cond)}"
    jobs = []
    if "ac" in benches:
        jobs.append(ng.Job(name=name + "_ac", bench=BENCH["ac"], kit=kit, corner=c, temp=t,
                           params=dict(base, cs=f"{it['c_in']:.6g}", ci=f"{it['ci']:.6g}",
                                       cp=f"{it['cp_all']:.6g}", cl=f"{it['cl']:.6g}"),
                           includes=inc,
                           subs={"OPV": _opv(kit, device_list(net) if devs is None else devs)}))
    if "swing" in benches:
        jobs.append(ng.Job(name=name + "_swing", bench=BENCH["swing"], kit=kit, corner=c,
                           temp=t, params=base, includes=inc,
                           subs={"VLO": f"{-V_SPAN * vdd:.6g}", "VHI": f"{V_SPAN * vdd:.6g}",
                                 "VSTEP": f"{V_STEP_DC:g}"}))
    if "settle" in benches:
        tper = 1 / FS
        pwl1, pwl2, te = _clock(N_WARM, tper)
        ts = it["t_settle"]
        va = it["dy"] * it["ci"] / (2 * it["c_in"])
        # the modulator's transmission gate, its width scaled to the capacitor it switches
        # (the first design's width W_MAIN for C_SW_REF and up, the kit's least below): a
        # 1 um gate on a 2 fF capacitor loads the summing node with more than the capacitor
        w_sw = min(swmod.W_MAIN, max(kit.wmin, swmod.W_MAIN * it["c_in"] / C_SW_REF))
        sw = swmod.tg(kit, "tgsw_lean", w=round(w_sw, 2))
        inc_s = {"dut.inc": net["text"] + "\n" + sw.spice()}
        jobs.append(ng.Job(
            name=name + "_settle", bench=BENCH["settle"], kit=kit, corner=c, temp=t,
            params=base, includes=inc_s,
            subs={"SW": sw.name, "TSW": sw.name, "CS": f"{it['c_in']:.6g}",
                  "CI": f"{it['ci']:.6g}", "CP": f"{it['cp']:.6g}", "CL": f"{it['cl']:.6g}",
                  "NWARM": str(N_WARM), "VA": f"{va:.6g}", "PWL1": pwl1, "PWL2": pwl2,
                  "TSTEP": f"{N_WARM * tper:.6g}", "TSTEP1": f"{N_WARM * tper + 1e-9:.6g}",
                  "TEDGE": f"{te:.6g}", "TEDGE5": f"{te + 5e-9:.6g}", "TWIN": f"{te + ts:.6g}",
                  "TPRE": f"{te - 2e-9:.6g}",
                  "TFIN": f"{te + T_FINAL * tper - 2e-9:.6g}",
                  "TEND": f"{te + T_FINAL * tper:.6g}", "TMAX": f"{ts / 400:.4g}",
                  "TPRINT": f"{ts / 400:.4g}", "EPS": f"{it['eps']:.6g}", "TAVG0": f"{2 * tper:.6g}",
                  "TAVG1": f"{N_WARM * tper:.6g}"}))
    if "noise" in benches:
        jobs.append(ng.Job(name=name + "_noise", bench=BENCH["noise"], kit=kit, corner=c,
                           temp=t, params=dict(base, cl=f"{it['cl']:.6g}"), includes=inc))
    return jobs


# ---- results --------------------------------------------------------------------------------
DB6 = 10 ** (-6 / 20)       # -6 dB


def edges_6db(vod, vid, a0_ref: float | None = None) -> dict:
    """A0 at Vod = 0 and the -6 dB edges of a DC transfer sampled in order of Vod: walking out
    from the centre, the first Vod at which the incremental gain dVod/dVid (central
    differences) falls to A0 x 10^(-6/20), linearly interpolated between samples.  An edge the
    data do not reach is None.  a0_ref: the edges against that gain's -6 dB instead."""
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    keep = np.concatenate([[True], np.diff(vod) > 0])        # repeated points once
    vod, vid = vod[keep], vid[keep]
    g = np.gradient(vod, vid)
    if not (vod[0] < 0 < vod[-1]):
        raise BenchError("DC transfer does not cross Vod = 0")
    a0 = float(np.interp(0.0, vod, g))
    thr = (a0 if a0_ref is None else a0_ref) * DB6
    ic = int(np.searchsorted(vod, 0.0))

    def walk(idx):
        prev = None
        for i in idx:
            if g[i] < thr:
                if prev is None:
                    return float(vod[i])
                f = (g[prev] - thr) / (g[prev] - g[i])
                return float(vod[prev] + f * (vod[i] - vod[prev]))
            prev = i
        return None
    hi = walk(range(ic, len(vod)))
    lo = walk(range(ic - 1, -1, -1))
    out = {"a0": a0, "edge_lo": lo, "edge_hi": hi, "gain": g, "vod": vod}
    out["swing_per_side"] = (hi - lo) / 2 if lo is not None and hi is not None else None
    return out


def _cols(f: Path, ncol: int) -> np.ndarray:
    a = np.loadtxt(f, skiprows=1, ndmin=2)
    if a.shape[1] != ncol:
        raise BenchError(f"{f}: {a.shape[1]} columns, expected {ncol}")
    return a


def op_values(res: ng.Result, devs: list[dict]) -> dict:
    out = {}
    for d in devs:
        tag = d["label"].replace(".", "_").lower()
        out[d["label"]] = {q: abs(res[f"op_{tag}_{q}"]) for q in OP_PARAMS}
    return out


def swing_result(res: ng.Result, vcmo: float, peak: float) -> dict:
    a = np.vstack([_cols(res.dir / "dcn.txt", 4)[1:], _cols(res.dir / "dcp.txt", 4)])
    vod, vid, voc = a[:, 1], a[:, 2], a[:, 3]
    o = np.argsort(vod)
    vod, vid, voc = vod[o], vid[o], voc[o]
    e = edges_6db(vod, vid)
    g = e["gain"]
    inside = (vod >= (e["edge_lo"] if e["edge_lo"] is not None else vod[0])) & \
        (vod <= (e["edge_hi"] if e["edge_hi"] is not None else vod[-1]))
    gain_peak = min(float(np.interp(peak, e["vod"], g)), float(np.interp(-peak, e["vod"], g)))
    return {"a0_dc": e["a0"], "edge_lo": e["edge_lo"], "edge_hi": e["edge_hi"],
            "swing": e["swing_per_side"], "gain_peak": gain_peak, "peak": peak,
            "gain_min": min(e["a0"], gain_peak),
            "cm_error": float(np.max(np.abs(voc[inside] - vcmo))) if inside.any() else None,
            "voc_centre": float(np.interp(0.0, vod, voc))}


def noise_result(res: ng.Result) -> dict:
    a = _cols(res.dir / "noise.txt", 2)
    f, s = a[:, 0], a[:, 1]
    s1 = float(np.exp(np.interp(math.log(F_FLICKER), np.log(f), np.log(s))))
    s2 = float(np.exp(np.interp(math.log(F_WHITE), np.log(f), np.log(s))))
    # S(f) = white + fl / f, least squares in relative error over F_FLICKER..F_WHITE
    m = (f >= F_FLICKER) & (f <= F_WHITE)
    A = np.vstack([np.ones(m.sum()), 1 / f[m]]).T / s[m][:, None]
    white, fl = np.linalg.lstsq(A, np.ones(m.sum()), rcond=None)[0]
    return {"psd_white": float(white), "psd_flicker_1hz": float(fl), "s_f1": s1, "s_f2": s2}


def settle_result(res: ng.Result, it: dict) -> dict:
    v = res.values
    step = v["vf"] - v["v0"]
    out = {"settle_error": v["settle_err"], "final_step": step,
           "static_error": abs(abs(step) - it["dy"]) / it["dy"], "step_rate": v["step_rate"],
           "isup_clocked": -v["isup"], "voc_win": v["voc_win"],
           "voc_span": (v["voc_min"], v["voc_max"])}
    t2, t3 = v.get("t_e2"), v.get("t_e3")
    out["decay_rate"] = math.log(10) / (t3 - t2) if t2 and t3 and t3 > t2 else None
    out["t_e3"] = t3
    out["t_settle_sim"] = v["t_eps"] - v["t_edge"] if "t_eps" in v else None
    return out


def branch_current(kit, plan, which, op: dict) -> float:
    """The OTA's supply current as the sum of its devices' currents out of vdd: the devices
    whose source is on vdd (the pmos rail devices)."""
    kd = ol.kinds(plan, which)
    tot = 0.0
    for lab, q in op.items():
        if not lab.startswith("xo."):
            continue
        name = lab.split(".", 1)[1]
        role = name.rsplit("_", 1)[0] if name.endswith(("_a", "_b")) else name
        if role in kd and kd[role] == "pmos" and role in ("tail", "src_y", "src_x"):
            tot += q["id"]
    return tot


def op_rows(kit, devs: list[dict], op: dict, corner: str, temp: float) -> list[dict]:
    """Op-point check of one condition: every device saturated (|VDS| > the model's VDSAT);
    at tt 27 C the matched pairs at Veff (|VGS| - |Vth|) in opcheck.VEFF and L >= L_FACTOR
    Lmin.  The CMFB switches, the bias levels' triode devices and the segments of a series
    stack below its top one are excluded from the saturation check (they work in triode by
    design), and so are diode-connected devices (VDS = VGS: saturated whatever the model's
    VDSAT says in weak inversion, where it is a few kT/q and may pass a small VGS)."""
    rows = []
    at_tt = corner == "tt" and abs(temp - 27.0) < 1e-9
    for d in devs:
        # a switch, a level's triode device and a stack's lower segment work in triode
        if any(x in (d["role"] or "") for x in ("switch", "triode", "stack segment")):
            continue
        if d.get("diode"):
            continue
        q = op[d["label"]]
        veff = q["vgs"] - q["vth"]
        flags = []
        if q["vds"] <= q["vdsat"]:
            flags.append(f"not saturated (|VDS| {q['vds']:.3f} <= VDSAT {q['vdsat']:.3f})")
        if at_tt and d["match"] and d["match"] != "cmfb":
            if not (opcheck.VEFF[0] <= veff <= opcheck.VEFF[1]):
                flags.append(f"Veff {veff:.3f} V outside [{opcheck.VEFF[0]}, "
                             f"{opcheck.VEFF[1]}]")
            if d["l"] < opcheck.L_FACTOR * kit.lmin - 1e-9:
                flags.append(f"L {d['l']:.3f} um < {opcheck.L_FACTOR} Lmin")
        rows.append({"device": d["label"], "role": d["role"], "match": d["match"],
                     "veff": veff, "vds": q["vds"], "vdsat": q["vdsat"], "id": q["id"],
                     "l": d["l"], "flags": flags, "ok": not flags})
    return rows


def cross_checks(r: dict) -> dict:
    """Each figure against an independent method (ratio simulated / predicted, and ok):
    ugf from AC against gm / (2 pi C_L) (gm of the input device at the op, C_L the plan's
    integration-phase load with the drains); the step's rate against I_tail / C_L (only where
    the plan's step slews); the linear settling's decay rate against beta 2 pi f_u (f_u the AC
    figure); the supply current against the sum of the branch currents."""
    out = {}

    def put(k, sim, pred, band=XC_BAND):
        if sim is None or pred is None or pred <= 0:
            out[k] = {"sim": sim, "pred": pred, "ratio": None, "ok": None}
            return
        q = sim / pred
        out[k] = {"sim": sim, "pred": pred, "ratio": q, "ok": band[0] <= q <= band[1]}
    it = r["integrator"]
    if "ugf" in r:
        put("ugf_vs_gm_cl", r["ugf"], r["gm_in"] / (2 * math.pi * it["c_load"]))
        put("current_vs_branches", r["isup"], r["i_branches"], XC_CURRENT)
    if "step_rate" in r:
        if it["dy"] + it["kick"] > it["v_knee"] and "i_tail" in r:
            put("slew_vs_itail_cl", r["step_rate"], r["i_tail"] / it["c_load"])
        if "ugf" in r:
            put("decay_vs_beta_wu", r["decay_rate"], it["beta"] * 2 * math.pi * r["ugf"])
    return out


def run(kit_name: str, full: bool = False, which=("ota1", "ota2"), plan: dict | None = None,
        workdir: str | Path | None = None, workers: int | None = None, conds=None,
        benches=("ac", "swing", "settle", "noise"), progress: bool = True,
        texts: dict | None = None) -> dict:
    """Simulate the lean OTAs; {'rows': [per OTA and condition], 'records': [spec figures],
    'nets': {which: netlist}, 'plan': plan}.  texts: {which: {'ota' | 'bias': subcircuit
    text}} simulated in place of the generated ones (:func:`netlist`)."""
    kit = kitmod.load(kit_name)
    plan = plan or load_plan(kit_name)
    conds = [(c, float(t), float(f)) for c, t, f in (conds or conditions(kit, full))]
    wd = Path(workdir) if workdir else ROOT / "build" / kit_name / "ota_lean"
    texts = texts or {}
    if set(texts) - set(which):
        raise BenchError(f"texts for {sorted(set(texts) - set(which))}: not simulated here")
    nets = {w: netlist(kit, plan, w, texts.get(w)) for w in which}
    jobs, idx = [], []
    for w in which:
        for cd in conds:
            js = jobs_for(kit, plan, w, cd, nets[w], benches=benches)
            jobs += js
            idx += [(w, cd, j.name.rsplit("_", 1)[1]) for j in js]
    t0 = time.time()
    res = dict(zip(idx, ng.run_many(jobs, wd, workers=workers, progress=progress)))
    form = "full" if full else "short"
    rows, recs = [], []
    for w in which:
        devs = device_list(nets[w])
        it = integrator(plan, w)
        for cd in conds:
            c, t, f = cd
            vdd = kit.supply * f
            b = plan[w]["bias"]
            vcmo = (b["cm_out"]["above_vss"] + vdd - b["cm_out"]["below_vdd"]) / 2
            r = {"kit": kit_name, "which": w, "corner": c, "temp": t, "supply_frac": f,
                 "vdd": vdd, "vcm_out": vcmo, "integrator": it,
                 "texts": sorted(texts.get(w, {}))}
            if (w, cd, "ac") in res:
                x = res[(w, cd, "ac")]
                op = op_values(x, devs)
                r.update({"a0_ac": x["a0_ac"], "ugf": x["ugf"], "fu_loop": x["fu"],
                          "pm": x["pm"], "pm_cm": x["pm_cm"], "tcm_dc": x["tcm_dc"],
                          "beta_ac": x["beta_ac"], "isup": x["isup_op"],
                          "ibias": x["ibias_op"], "voc_op": x["voc_op"], "op": op,
                          "gm_in": op["xo.in_a"]["gm"], "i_tail": op["xo.tail"]["id"],
                          "i_branches": branch_current(kit, plan, w, op),
                          "opcheck": op_rows(kit, devs, op, c, t)})
            if (w, cd, "swing") in res:
                r.update(swing_result(res[(w, cd, "swing")], vcmo, it["peak"]))
            if (w, cd, "settle") in res:
                r.update(settle_result(res[(w, cd, "settle")], it))
            if (w, cd, "noise") in res:
                r.update(noise_result(res[(w, cd, "noise")]))
            r["xc"] = cross_checks(r)
            rows.append(r)
            recs += records(kit, w, r, form)
    return {"rows": rows, "records": recs, "nets": nets, "plan": plan, "kit": kit_name,
            "seconds": time.time() - t0, "form": form}


def records(kit, which: str, r: dict, form: str,
            view: str = measured.DEFAULT_VIEW) -> list[dict]:
    """Spec figures of one OTA at one condition (design 'lean') of one view: the schematic,
    or the netlist extracted from its layout (icicle.sim.ota_lean_pex)."""
    n = which[-1]
    base = {"corner": r["corner"], "temp": r["temp"], "supply": round(r["vdd"], 4),
            "form": form, "design": DESIGN, "view": view, "kit": kit.name}
    out = []

    def put(rid, value, unit, bench, ota=False, note=""):
        if value is None:
            return
        rec = dict(base, id=rid, value=float(value), unit=unit, bench=bench, note=note)
        if ota:
            rec["ota"] = which
        out.append(rec)
    if "ugf" in r:
        put(f"ota{n}_gbw", r["ugf"] / 1e6, "MHz", "ota_lean_tb-ac",
            note="open loop with the integrator's capacitors")
        put("ota_pm", r["pm"], "deg", "ota_lean_tb-ac", ota=True,
            note="loop gain with the integration phase's network")
        put("cmfb_pm", r["pm_cm"], "deg", "ota_lean_tb-ac", ota=True,
            note="Middlebrook double injection, clocks in phi2")
    if "gain_min" in r:
        put(f"ota{n}_gain", 20 * math.log10(r["gain_min"]), "dB", "ota_lean_tb-swing",
            note=f"least of the DC gain at Vod 0 and at +-{r['peak']:.3f} V")
        put("ota_swing", r["swing"], "V", "ota_lean_tb-swing", ota=True,
            note="differential peak within -6 dB of A0")
        put("cmfb_error", None if r["cm_error"] is None else r["cm_error"] * 1e3, "mV",
            "ota_lean_tb-swing", ota=True, note="max |Voc - Vcm| over the swing, CMFB steady state")
    if "settle_error" in r:
        put(f"ota{n}_settle", r["settle_error"], "", "ota_lean_tb-settle",
            note=f"step {r['final_step']:+.3f} V, window {r['integrator']['t_settle'] * 1e9:.0f} ns")
        put(f"ota{n}_slew", r["step_rate"] / 1e6, "V/us", "ota_lean_tb-settle",
            note="largest rate of the step")
    return out


# ---- report -----------------------------------------------------------------------------------
def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def table(kit_name: str, rows: list[dict]) -> str:
    ev = {}
    out = [f"### {kit_name}: lean OTAs", "",
           "| OTA | condition | A0 dB (min of 0, peak) | ugf MHz | PM | CM PM | swing V | "
           "CM err mV | settle err | slew V/us | I OTA uA | noise white nV/rtHz | "
           "1/f at 1 Hz uV/rtHz | op check |", "|---" * 14 + "|"]
    for r in rows:
        bad = [f"{x['device']}: {'; '.join(x['flags'])}" for x in r.get("opcheck", []) if not x["ok"]]
        out.append(
            f"| {r['which']} | {r['corner']} {r['temp']:g} C {r['supply_frac']:.0%} | "
            f"{_f(r.get('gain_min') and 20 * math.log10(r['gain_min']), '.1f')} | "
            f"{_f(r.get('ugf') and r['ugf'] / 1e6, '.2f')} | {_f(r.get('pm'), '.1f')} | "
            f"{_f(r.get('pm_cm'), '.1f')} | {_f(r.get('swing'), '.3f')} | "
            f"{_f(r.get('cm_error') and r['cm_error'] * 1e3, '.1f')} | "
            f"{_f(r.get('settle_error'), '.3g')} | "
            f"{_f(r.get('step_rate') and r['step_rate'] / 1e6, '.2f')} | "
            f"{_f(r.get('isup') and r['isup'] * 1e6, '.3f')} | "
            f"{_f(r.get('psd_white') and math.sqrt(max(r['psd_white'], 0)) * 1e9, '.1f')} | "
            f"{_f(r.get('psd_flicker_1hz') and math.sqrt(max(r['psd_flicker_1hz'], 0)) * 1e6, '.2f')} | "
            f"{'ok' if not bad else '; '.join(bad)} |")
    out += ["", "Cross-checks (simulated / independent prediction):", "",
            "| OTA | condition | " + " | ".join(XC_NAMES) + " |", "|---" * (2 + len(XC_NAMES)) + "|"]
    for r in rows:
        cells = []
        for k in XC_NAMES:
            x = r["xc"].get(k)
            cells.append("-" if not x or x["ratio"] is None else
                         f"{x['ratio']:.3f}{'' if x['ok'] else ' FAIL'}")
        out.append(f"| {r['which']} | {r['corner']} {r['temp']:g} C {r['supply_frac']:.0%} | "
                   + " | ".join(cells) + " |")
    return "\n".join(out)


XC_NAMES = ("ugf_vs_gm_cl", "slew_vs_itail_cl", "decay_vs_beta_wu", "current_vs_branches")


def write_decks(kit_name: str, out_dir: str | Path, full: bool = False,
                which=("ota1", "ota2"), plan: dict | None = None) -> list[Path]:
    """The filled decks with their models.inc and dut.inc, not simulated (README)."""
    kit = kitmod.load(kit_name)
    plan = plan or load_plan(kit_name)
    out = []
    for w in which:
        for cd in conditions(kit, full):
            net = netlist(kit, plan, w)
            for j in jobs_for(kit, plan, w, cd, net):
                out.append(ng.prepare(j, Path(out_dir) / j.name))
    return out


def summary(out: dict) -> dict:
    """The committed summary of a run: per OTA and condition the figures, the cross-checks,
    the op-point check's flags, currents and noise (no waveforms)."""
    keep = ("which", "corner", "temp", "supply_frac", "vdd", "vcm_out", "a0_ac", "a0_dc",
            "gain_peak", "ugf", "fu_loop", "pm", "pm_cm", "swing", "edge_lo", "edge_hi",
            "cm_error", "voc_centre", "settle_error", "step_rate", "decay_rate",
            "isup", "ibias", "isup_clocked", "i_tail", "gm_in", "psd_white",
            "psd_flicker_1hz", "xc")
    rows = []
    for r in out["rows"]:
        x = {k: r[k] for k in keep if k in r}
        x["opcheck_flags"] = [f"{o['device']}: {'; '.join(o['flags'])}"
                              for o in r.get("opcheck", []) if not o["ok"]]
        rows.append(x)
    return {"kit": out["kit"], "form": out["form"], "rows": rows}


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--full", action="store_true", help="every corner token, both supplies")
    ap.add_argument("--which", choices=("ota1", "ota2", "both"), default="both")
    ap.add_argument("--plan", help="plan record (default build/<kit>/analysis/lean.json)")
    ap.add_argument("--workers", type=int)
    ap.add_argument("--write", help="write the filled decks here, do not simulate")
    ap.add_argument("--record", action="store_true",
                    help="write the figures to records/<kit> (design 'lean')")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    which = ("ota1", "ota2") if a.which == "both" else (a.which,)
    try:
        plan = load_plan(a.kit, a.plan)
    except (BenchError, lean.PlanError) as e:      # one line, before any simulation
        print(f"ota_lean_benches: {e}")
        return 2
    if a.write:
        for p in write_decks(a.kit, a.write, a.full, which, plan):
            print(p)
        return 0
    out = run(a.kit, a.full, which, plan=plan, workers=a.workers)
    print(table(a.kit, out["rows"]))
    ev = chk.evaluate(a.kit, recs=out["records"])
    for r in ev:
        print(chk.fmt(r))
    if a.record:
        cmd = f"python3 -m icicle.sim.ota_lean_benches --kit {a.kit}" + \
            (" --full" if a.full else "") + \
            " --record"
        text = "\n".join(out["nets"][w]["text"] for w in which)
        measured.write(a.kit, "ota_lean", out["records"], command=cmd, netlist=text)
        measured.write_doc(a.kit, "ota_lean", summary(out))
    return 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
