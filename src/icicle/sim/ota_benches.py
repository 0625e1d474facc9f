"""OTA and bias benches: build the netlists from the budget, run, record the figures.

    python3 -m icicle.sim.ota_benches --kit K [--full]

Short form (CI): tt 27 C, ss 125 C, ff -40 C at 90 % supply, tt 27 C nominal supply.
Full form: every corner x every temperature x {90 %, 100 %} supply.
Benches: ota_tb-ac (gain, GBW, PM, CM-loop PMs; CM loops emulated at DC in the bench),
ota_tb-swing (clocked SC CMFB, closed loop -1, staircase over the output range: ota_swing
and cmfb_error; 90 % supply conditions only), ota_tb-settle (the integrator with the
modulator's switches, one full-scale DAC step: ota*_settle, ota*_slew; 90 % supply).  The
sizing loop tune() runs first (cached).
Records (spec ids) go to build/<kit>/measured/ota_ac.json (settle: ota_settle.json); supply currents of the blocks to
build/<kit>/measured/currents/<block>.json (no spec row: summed later).
"""
from __future__ import annotations

import math
import json
import time
from pathlib import Path

from .. import ROOT
from .. import kit as kitmod
from ..analysis.budget import budget_from_file, ASSUME
from ..circuits import bias as bias_mod
from ..circuits import opcheck
from ..circuits import ota as ota_mod
from ..circuits import modulator as modmod
from ..circuits import subckt as sub_mod
from ..circuits.subckt import Subckt
from . import measured
from . import ngspice as ng

BENCHES = ROOT / "benches"
I_REF = 1e-6


def conditions(kit, full: bool) -> list[tuple[str, float, float]]:
    v90 = 0.9 * kit.supply
    if full:
        return [(c, t, v) for c in kit.corners for t in kit.temps
                for v in (v90, kit.supply)]
    return [("tt", 27.0, v90), ("ss", 125.0, v90), ("ff", -40.0, v90),
            ("tt", 27.0, kit.supply)]


def netlist(kit, b: dict, trim: dict | None = None, texts: dict | None = None):
    """The OTAs, their bias generator and loads; texts: {'ota1' | 'ota2': subcircuit text}
    simulated in place of the generated OTA (a copy a test edited), its devices then read back
    from that text."""
    texts = dict(texts or {})
    if set(texts) - {"ota1", "ota2"}:
        raise ValueError(f"texts: unknown block(s) {sorted(set(texts) - {'ota1', 'ota2'})} "
                         "(have ota1, ota2)")
    z1, z2 = ota_mod.size_pair(kit, b, trim=trim)
    subs = {}
    for z in (z1, z2):
        w = z["which"]
        subs[w] = ota_mod.build(kit, b, w, z)
        if w in texts:
            subs[w] = sub_mod.read(kit, texts[w], w, subs[w])
    bs = bias_mod.build(kit, [z1, z2], i_ref=I_REF)
    text = bs.spice()
    loads = {}
    for z in (z1, z2):
        s = Subckt(kit, f"cload_{z['which']}", ["p", "n"],
                   comment="integrator load C_L of the budget (kit MIM)")
        side, m = ota_mod._plate(kit, z["cl"] - 2 * z["c_cm"])
        s.cap("CL", "p", "n", m, (side, side))
        loads[z["which"]] = s.name
        text += s.spice()
    for w in ("ota1", "ota2"):
        text += texts.get(w) or subs[w].spice()
    return {"sizes": {"ota1": z1, "ota2": z2}, "subs": subs, "bias": bs, "text": text,
            "loads": loads, "sw": modmod.signal_switch(kit), "tsw": modmod.top_switch(kit)}


def ac_jobs(kit, net, full: bool, tag: str = "", conds=None):
    jobs = []
    for which, vc in (("ota1", "vcmi1"), ("ota2", "vcmi2")):
        z = net["sizes"][which]
        lines = opcheck.control_lines(kit, net["subs"][which], "xo")
        # nulling-resistor conductance (triode device; trimmed by the sizing loop)
        lines += [f"let op_rz_gds = {kit.op_vector(z['rz_dev']['kind'], 'xo.xmza', 'gds')}",
                  "print op_rz_gds"]
        for c, t, v in (conds or conditions(kit, full)):
            jobs.append(ng.Job(
                f"ac{tag}_{which}_{c}_{t:g}_{v:.3g}", BENCHES / "ota_tb-ac.spice", kit, c, t,
                params={"vdd": v, "iref": I_REF},
                includes={"dut.inc": net["text"]},
                subs={"OTA": which, "CLOAD": net["loads"][which], "VCMI": vc,
                      "BETA": f"{z['beta']:.5g}", "OPCHECK": "\n".join(lines)}))
    return jobs


# swing bench: staircase of the differential output, clocked SC CMFB
SW_N = 36             # levels per half sweep (0 .. 0.9 VDD): 25 mV (1.08 V) .. 41 mV steps
SW_PER = 2            # clock periods per level (closed-loop settling ~20 ns; CMFB ~1 period)


def swing_levels(v: float) -> list[float]:
    """Differential source levels: 0 .. +0.9 VDD, then (after a return to 0) 0 .. -0.9 VDD:
    each half starts from the settled centre.  Beyond the linear range on purpose (the gain
    drop must be seen); a sweep starting in saturation corrupted the first half (the CM loop
    recovers from output saturation in ~15 us)."""
    n = SW_N
    dv = 0.9 * v / n
    return [k * dv for k in range(0, n + 1)] + [-k * dv for k in range(0, n + 1)]


def swing_jobs(kit, net, full: bool, tag: str = "", conds=None):
    fs = ASSUME["fs"]
    tp = 1 / fs
    jobs = []
    for which, vc in (("ota1", "vcmi1"), ("ota2", "vcmi2")):
        for c, t, v in (conds or conditions(kit, full)):
            lv = swing_levels(v)
            t0 = 16 * tp             # power-up: bias and both CM loops settle at level 0
            pts = ["0 0"]
            meas = []
            tm = t0
            for k, x in enumerate(lv):
                dwell = SW_PER * tp * (4 if (k > 0 and x == 0) else 1)   # re-centre
                pts += [f"{tm + 1e-9:.6g} {x:.4g}", f"{tm + dwell:.6g} {x:.4g}"]
                tm += dwell
                for q in ("od", "id", "oc"):
                    meas.append(f"meas tran sw_{q}_{k} avg v{q} from={tm - tp:.6g} to={tm:.6g}")
            tend = tm
            jobs.append(ng.Job(
                f"sw{tag}_{which}_{c}_{t:g}_{v:.3g}", BENCHES / "ota_tb-swing.spice", kit, c,
                t, params={"vdd": v, "iref": I_REF, "fs": fs},
                includes={"dut.inc": net["text"]},
                subs={"OTA": net["subs"][which].name, "CLOAD": net["loads"][which],
                      "VCMI": vc, "PWL": " ".join(pts), "MEAS": "\n".join(meas),
                      "TPRINT": f"{tp / 50:.4g}", "TMAX": f"{tp / 100:.4g}",
                      "TEND": f"{tend:.6g}"}))
    return jobs


def swing_eval(r, v: float) -> dict:
    """Swing (V, differential peak) and output-CM error (mV) over it from a swing run."""
    lv = swing_levels(v)
    n = len(lv)
    h = n // 2
    # one monotonic list: the negative half reversed, then the positive half (centre once)
    order = list(range(n - 1, h, -1)) + list(range(0, h))
    od = [r[f"sw_od_{k}"] for k in order]
    idv = [r[f"sw_id_{k}"] for k in order]
    oc = [r[f"sw_oc_{k}"] for k in order]
    n = len(order)
    # incremental gain at each level from its two neighbours (central difference over two
    # steps: the loop error vid is ~14 uV per step on the high-gain kit and carries ~2 uV of
    # clock-feedthrough residue, so single-step slopes scattered by +-50 %)
    g = [float("nan")] * n
    for k in range(1, n - 1):
        dvi = idv[k + 1] - idv[k - 1]
        g[k] = abs((od[k + 1] - od[k - 1]) / dvi) if dvi != 0 else float("inf")
    k0 = min(range(n), key=lambda k: abs(od[k]))
    cen = sorted(g[k] for k in range(1, n - 1) if abs(od[k]) <= 0.2 * max(od))
    a0 = cen[len(cen) // 2]                      # median near the centre
    hi = k0
    while hi + 1 < n - 1 and g[hi + 1] >= a0 / 2:
        hi += 1
    lo = k0
    while lo - 1 >= 1 and g[lo - 1] >= a0 / 2:
        lo -= 1
    def edge(k, k2):
        """od where the gain crosses a0/2 between levels k (inside) and k2 (outside),
        linear in the gain; k itself when k2 is not a valid level."""
        if not (1 <= k2 <= n - 2) or not (g[k] > g[k2]):
            return od[k]
        fr = (g[k] - a0 / 2) / (g[k] - g[k2])
        return od[k] + fr * (od[k2] - od[k])
    e1, e2 = edge(hi, hi + 1), edge(lo, lo - 1)
    top, bot = max(e1, e2), min(e1, e2)
    swing = min(top, -bot)
    inside = [abs(oc[k] - v / 2) for k in range(n) if abs(od[k]) <= swing + 1e-9]
    return {"swing": swing, "top": top, "bot": bot, "a0_db": 20 * math.log10(a0),
            "cm_err_mv": 1e3 * max(inside) if inside else float("inf")}


# integrator transient (ota_tb-settle): one full-scale DAC step from a reset integrator, with
# the modulator's own switches; settling error at the end of the budget's settling window
# (t_slew + t_lin, the time the ota*_settle limit was derived for) against the final value
# 4 T later, and the 20-80 % rate of the step.  (A periodic bench compared against a x4-period
# reference was tried first: its start-up history differed by 2-6e-4 of the step, larger
# than the 1.2e-4 limit, so it could not measure the row.)


def integ_caps(b: dict, which: str) -> dict:
    """Integrator caps per side from the budget: Cs (the DAC step), Cx (other switched
    input cap on the summing node), Ci, Co = C_L - Ci (Cs + Cx + Cp) / (Ci + Cs + Cx + Cp)."""
    c = b["caps"]
    if which == "ota1":
        cs, cx, ci, cp = c["cs1"], 0.0, c["ci1"], c["cp1"]
    else:
        cs, cx, ci, cp = c["cd2"], c["cs2"], c["ci2"], 0.0
    cin = cs + cx + cp
    co = max(0.0, b[which]["cl"] - ci * cin / (ci + cin))
    return {"cs": cs, "cx": cx, "ci": ci, "co": co}


N_WARM = 40     # periods before the step: the SC CMFB (Castello) converges by Cr/(Cr+Cs) per period


def _phase_pwl(tp: float, n: int, start: float, width: float, hold_last: bool,
               tend: float, edge: float = 1e-9) -> str:
    """pwl points (unit level) of a phase high from k T + start for width, k = 0..n-1;
    the last pulse stays high to tend when hold_last."""
    pts = [(0.0, 0.0)]
    for k in range(n):
        a = k * tp + start
        pts += [(a, 0.0), (a + edge, 1.0)]
        if not (hold_last and k == n - 1):
            pts += [(a + width, 1.0), (a + width + edge, 0.0)]
    pts.append((tend, pts[-1][1]))
    return " ".join(f"{t:.6g} {v:g}" for t, v in pts)


def settle_jobs(kit, net, b: dict, tag: str = "", conds=None):
    tp = 1 / ASSUME["fs"]
    t_edge = N_WARM * tp + 0.5 * tp          # the step's phi2 edge
    t_end = t_edge + 4 * tp
    jobs = []
    for which, vc in (("ota1", "vcmi1"), ("ota2", "vcmi2")):
        cp = integ_caps(b, which)
        win = b[which]["t_lin"] + b[which]["t_slew"]
        for c, t, v in (conds or conditions(kit, False)):
            jobs.append(ng.Job(
                f"settle{tag}_{which}_{c}_{t:g}_{v:.3g}", BENCHES / "ota_tb-settle.spice",
                kit, c, t, params={"vdd": v, "iref": I_REF, "vref": b["vref"]},
                includes={"dut.inc": net["text"] + net["sw"].spice() + net["tsw"].spice()},
                subs={"OTA": net["subs"][which].name, "SW": net["sw"].name,
                      "TSW": net["tsw"].name, "VCMI": vc,
                      "CS": f"{cp['cs']:.5g}", "CX": f"{max(cp['cx'], 1e-18):.5g}",
                      "CI": f"{cp['ci']:.5g}", "CO": f"{max(cp['co'], 1e-18):.5g}",
                      "TPER": f"{tp:.6g}", "TEDGE": f"{t_edge:.6g}", "NWARM": N_WARM,
                      "TEDGE5": f"{t_edge + 5e-9:.6g}",
                      "PWL1": _phase_pwl(tp, N_WARM + 1, 0.0, 0.44 * tp, False, t_end),
                      "PWL2": _phase_pwl(tp, N_WARM + 1, 0.5 * tp, 0.44 * tp, True, t_end),
                      "TSTEP": f"{N_WARM * tp + 0.1 * tp:.6g}",
                      "TSTEP1": f"{N_WARM * tp + 0.1 * tp + 1e-9:.6g}",
                      "TWIN": f"{t_edge + win:.6g}", "TEND": f"{t_end:.6g}",
                      "TFIN": f"{t_end - 2e-9:.6g}",
                      "TPRINT": f"{tp / 200:.4g}", "TMAX": f"{tp / 200:.4g}"}))
    return jobs


TUNE_ITER = 8


def _clamp(x, lo=0.33, hi=3.0, damp=1.0):
    return min(hi, max(lo, x)) ** damp


def tune(kit, b: dict, force: bool = False, workers: int | None = None,
         verbose: bool = True) -> dict:
    """Op-point sizing loop (gm/ID style): build, run the op at tt 27 C / 90 % supply, read
    every matched device's measured Veff, |VDS|, VDSAT, rescale W/L towards ota.TARGET
    (W/L ~ Veff^-2, one step clamped to [1/3, 3]), the vcmi diode density towards the tail
    |VDS| target, the nulling resistor to its design value, and gm1/gm6 together so that
    the open-loop GBW (lower of tt/27 C and ss/125 C) is gbw_margin over the budget's
    ft_open; TUNE_ITER passes from unit trims (deterministic).  The square-law sizes
    at long L are off by up to 2x in W/L (the fits only reach 4 Lmin); this removes that.
    Cached in build/<kit>/ota/trim.json under ota.trim_key."""
    from ..filelock import locked
    with locked(ota_mod.trim_path(kit).with_suffix(".lock")):    # one builder (icicle.filelock)
        return _tune(kit, b, force, workers, verbose)


def _tune(kit, b: dict, force: bool, workers: int | None, verbose: bool) -> dict:
    key = ota_mod.trim_key(kit, b)
    if not force:
        t = ota_mod.load_trim(kit, b)
        if t:
            return t["trim"]
    tg = ota_mod.TARGET
    room = ota_mod.CHOICE["vcmi_room"]
    v90 = 0.9 * kit.supply
    trim = {"ota1": {}, "ota2": {}}
    hist = []
    root = ROOT / "build" / kit.name / "sim" / "ota_tune"
    for it in range(TUNE_ITER + 1):
        net = netlist(kit, b, trim=trim)
        res = ng.run_many(ac_jobs(kit, net, False, tag=f"_t{it}",
                                  conds=[("tt", 27.0, v90), ("ss", 125.0, v90)]),
                          root, workers=workers)
        op, gss = {}, {}
        for r in res:
            w = "ota1" if "_ota1_" in r.job.name else "ota2"
            if r.job.corner != "tt":
                gss[w] = r["gbw"] / 1e6
                continue
            op[w] = {row["device"].split(".")[-1][1:]: row
                     for row in opcheck.rows(kit, net["subs"][w], r.values, "xo")}
            op[w]["_gbw"] = r["gbw"] / 1e6
            op[w]["_voc"] = r["voc_op"] - v90 / 2
            op[w]["_rz"] = 1 / r["op_rz_gds"] / net["sizes"][w]["rz"]
        line = {w: {k: round(op[w][d]["veff"], 3) for k, d in
                    (("m1", "m1"), ("m5", "m5"), ("m3", "m3"), ("m6", "m6a"), ("m7", "m7a"))}
                for w in op}
        for w in op:
            line[w]["vds5"] = round(op[w]["m5"]["vds"], 3)
            line[w]["vdsat5"] = round(op[w]["m5"]["vdsat"], 3)
            line[w]["vds1"] = round(op[w]["m1"]["vds"], 3)
            line[w]["vdsat1"] = round(op[w]["m1"]["vdsat"], 3)
            line[w]["gbw"] = round(op[w]["_gbw"], 2)
            line[w]["gbw_ss125"] = round(gss[w], 2)
            line[w]["rz_ratio"] = round(op[w]["_rz"], 3)
            line[w]["voc_err_mV"] = round(op[w]["_voc"] * 1e3, 1)
        hist.append(line)
        if verbose:
            print(f"tune {kit.name} pass {it}: {json.dumps(line)}")
        if it == TUNE_ITER:
            break
        # full steps first, then half steps (log-damped): the currents (gm trim) and the
        # CM loops couple the roles, full steps alternate around the target
        dp = 1.0 if it < 3 else 0.5
        # shared roles (one unit, both OTAs): the mean of the two measured Veff
        for k, d in (("m5", "m5"), ("m3", "m3"), ("m6", "m6a"), ("m7", "m7a")):
            ve = sum(op[w][d]["veff"] for w in op) / 2
            trim[k] = trim.get(k, 1.0) * _clamp((ve / tg[k]) ** 2, damp=dp)
        for w in ("ota1", "ota2"):
            o = op[w]
            want = tg["gbw_margin"] * b[w]["ft_open"] / 1e6
            # the lower of tt/27 C and ss/125 C (the LHP Miller zero lifts the slow corner's
            # crossing, so tt can be the lower one)
            gl = min(gss[w], o["_gbw"])
            trim[w]["g"] = trim[w].get("g", 1.0) * _clamp(want / gl, 0.7, 1.6, dp)
            trim[w]["m1"] = trim[w].get("m1", 1.0) * _clamp((o["m1"]["veff"] / tg["m1"]) ** 2, damp=dp)
            vds5, sat5 = o["m5"]["vds"], o["m5"]["vdsat"]
            trim[w]["rz"] = trim[w].get("rz", 1.0) * _clamp(o["_rz"], damp=dp)
            target = sat5 + tg["vx_margin"]
            vgs1 = o["m1"]["veff"] + o["m1"]["vth"]
            target = min(target, v90 - room - vgs1)
            ve1 = o["m1"]["veff"]
            trim[w]["vx"] = trim[w].get("vx", 1.0) * _clamp(((ve1 + target) / (ve1 + vds5)) ** 2, damp=dp)
    p = ota_mod.trim_path(kit)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"key": key, "trim": trim, "history": hist}, indent=1))
    return trim


def run(kit_name: str, full: bool = False, record: bool = True,
        workers: int | None = None, benches: tuple = ("ac", "swing", "settle"),
        only_ss125: bool = False, texts: dict | None = None, root: Path | None = None) -> dict:
    """benches: which of 'ac', 'swing' to run; only_ss125: the slow hot corner only;
    texts: OTA subcircuit texts simulated in place of the generated ones (:func:`netlist`;
    nothing is recorded then); root: the run folder."""
    kit = kitmod.load(kit_name)
    b = budget_from_file(kit_name)
    trim = tune(kit, b, workers=workers)
    net = netlist(kit, b, trim=trim, texts=texts)
    form = "full" if full else "short"
    root = root or ROOT / "build" / kit_name / "sim" / "ota"
    t0 = time.time()
    v90 = 0.9 * kit.supply
    conds = [("ss", 125.0, v90)] if only_ss125 else conditions(kit, full)
    sw_conds = [cd for cd in conds if abs(cd[2] - v90) < 1e-9]
    jobs = (ac_jobs(kit, net, full, conds=conds) if "ac" in benches else []) + \
        (swing_jobs(kit, net, full, conds=sw_conds) if "swing" in benches else []) + \
        (settle_jobs(kit, net, b, conds=sw_conds) if "settle" in benches else [])
    res = ng.run_many(jobs, root, workers=workers)
    recs, cur, ops = [], [], {}
    for r in res:
        j = r.job
        if j.bench.name == "ota_tb-settle.spice":
            which = "ota1" if "_ota1_" in j.name else "ota2"
            cond = {"kit": kit_name, "corner": j.corner, "temp": j.temp,
                    "supply": j.params["vdd"], "bench": "ota_tb-settle", "form": form}
            recs += [dict(cond, id=f"{which}_settle", value=r["settle_err"], unit="",
                          note=f"full-scale step {r['dv']:.3f} V diff., window "
                               f"{(b[which]['t_lin'] + b[which]['t_slew']) * 1e9:.0f} ns"),
                     dict(cond, id=f"{which}_slew", value=r["step_rate"] / 1e6, unit="V/us",
                          note="max |d vod/dt| of the full-scale step after the edge's feedthrough "
                               "(slew rate if it slews, else a lower bound)")]
            continue
        if j.bench.name == "ota_tb-swing.spice":
            which = "ota1" if "_ota1_" in j.name else "ota2"
            v = j.params["vdd"]
            cond = {"kit": kit_name, "corner": j.corner, "temp": j.temp, "supply": v,
                    "bench": "ota_tb-swing", "form": form}
            e = swing_eval(r, v)
            recs += [dict(cond, id="ota_swing", value=e["swing"], unit="V", ota=which,
                          note=f"diff. peak, gain within -6 dB of {e['a0_db']:.1f} dB; "
                               f"+{e['top']:.3f}/{e['bot']:.3f} V"),
                     dict(cond, id="cmfb_error", value=e["cm_err_mv"], unit="mV", ota=which,
                          note="max |Voc - VDD/2| over the linear swing, clocked SC CMFB")]
            continue
        which = "ota1" if "_ota1_" in j.name else "ota2"
        v = j.params["vdd"]
        cond = {"kit": kit_name, "corner": j.corner, "temp": j.temp, "supply": v,
                "bench": "ota_tb-ac",
                "form": form}
        recs += [dict(cond, id=f"{which}_gain", value=r["a0_db"], unit="dB"),
                 dict(cond, id=f"{which}_gbw", value=r["gbw"] / 1e6, unit="MHz"),
                 dict(cond, id="ota_pm", value=r["pm"], unit="deg", ota=which),
                 dict(cond, id="cmfb_pm", value=min(r["pm_co"], r["pm_c1"]), unit="deg",
                      ota=which)]
        # (cmfb_error comes from the swing bench: over the swing, with the clocked CMFB;
        # the AC bench's op emulates the CMFB in the bench and would not see a CMFB fault)
        cur.append(dict(cond, id=f"current_{which}", value=r["isup_op"] * 1e6, unit="uA",
                        note="OTA + bias generator supply current from the AC bench op"))
        if j.corner == "tt" and j.temp == 27.0 and abs(v - 0.9 * kit.supply) < 1e-9:
            ops[which] = opcheck.rows(kit, net["subs"][which], r.values, "xo")
    if record and not texts:
        st = [r for r in recs if r["bench"] == "ota_tb-settle"]
        cmd = f"python3 -m icicle.sim.ota_benches --kit {kit_name}" + (" --full" if full else "")
        if "settle" in benches:
            measured.write(kit_name, "ota_settle", st, command=cmd, netlist=net["text"])
        if "ac" in benches or "swing" in benches:
            measured.write(kit_name, "ota_ac", [r for r in recs if r not in st], command=cmd,
                           netlist=net["text"])
        p = measured.scratch(kit_name) / "currents"
        p.mkdir(parents=True, exist_ok=True)
        for w in ("ota1", "ota2"):
            (p / f"{w}.json").write_text(json.dumps([c for c in cur if c["id"].endswith(w)],
                                                    indent=1))
    print(f"{kit_name} {form}{' (edited ' + ', '.join(sorted(texts)) + ')' if texts else ''}: "
          f"{len(res)} runs in "
          f"{time.time() - t0:.0f} s")
    return {"records": recs, "currents": cur, "opcheck": ops, "net": net}


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    out = run(a.kit, a.full, workers=a.workers)
    for r in out["records"]:
        print(f"  {r['id']:11s} {r.get('ota', ''):5s} {r['corner']:>3s} {r['temp']:>5g}C "
              f"{r['supply']:.3g}V {r['value']:10.4g} {r['unit']}")
    for c in out["currents"]:
        print(f"  {c['id']:13s} {c['corner']:>3s} {c['temp']:>5g}C {c['supply']:.3g}V "
              f"{c['value']:.2f} uA")
    for w, rs in out["opcheck"].items():
        print(f"\nopcheck {a.kit} {w} (tt 27 C, 90 % supply):")
        print(opcheck.table(rs))


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
