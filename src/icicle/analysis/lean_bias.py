"""The lean OTAs' bias block and CMFB, sized by the plan (part of the plan record).

Every size the lean OTA block and the bias block (:mod:`icicle.circuits.ota_lean`) draw
comes from here, so the circuit never calls into the analysis.

* Legs of about ``leg_current`` (the spec's bias_current shared among the outputs).  A leg's
  replica is k units of the device it copies in series, gates common, at the unit's current
  / k: a series stack with common gate and body carries the current of one device k times
  as long, and each of its units is the unit it copies (one long device would not be: a
  1.8 um copy of a 0.225 um cascode sat 170 mV off it on SKY130).  The plan still simulates
  what is left (the copy ratio of a mirror leg, the VGS offset of a level's replica).  The
  cost is k devices a leg.
* Mirror legs set the OTA's currents: the current sources (src_y; the folded OTA's src_x too)
  copy a diode-connected replica.  Every device a leg copies is n units of one width (the
  OTA's device m = n), its replica of that width: a replica of another width does not track
  (narrow-width threshold: a 53 um PMOS of SG13G2 sat 120 mV above its 3.3 um replica).  The
  diode sits at VDS = VGS, the OTA's source at the VDS its level holds: the leg carries its
  current over the copy ratio, the OTA's unit against its replica, simulated at tt (the
  ratio at each corner is in the record).  (A replica stacked under its cascode's replica,
  the wide-swing mirror's input side, needs VGS - VDS of the source above the cascode's
  saturation voltage: at 125 C the SG13G2 sources' threshold left the replica cascode in
  triode.)
* The CMFB drives the tail's gate: its gate capacitance is a few fF, so one minimum MIM plate
  senses the output CM with a divider near 1 (the load sources' gates are 0.1-4 pF: a plate
  on them is a divider of 1/10-1/2000, a CM loop that needs hundreds of clocks to settle).
  The tail current then is what the mirrors leave it (2 I_src_y in the telescopic OTA, 2
  (I_src_y - I_src_x) in the folded one).  Its reference vbt (the CMFB's refresh level) is
  the tail's replica, diode-connected, its leg corrected by the copy ratio like a mirror's:
  the output CM sits off vcm by the tail's VGS change between its VDS in the OTA and in the
  diode (the swing bench's CM error).
* Levels make the cascode gates (vbcx, vbcy) and the input common mode (vcmi): a replica of
  the device on top, diode-connected, over a triode device whose gate is the level.  The
  replica's VGS is the top device's, body effect included, up to the simulated offset; the
  triode device's VDS, the held devices' VDS, is a multiple of the replica's Veff set by the
  two devices' W/L ratio, so it follows the corners as the held devices' saturation voltage
  does.  (A single diode in strong inversion, sized at ss 125 C, left the telescopic tail 90 mV
  lower at ff -40 C: its VGS and the pair's have other temperature coefficients.)  The triode
  device's length comes from simulation (benches/device/mos_tb-level.spice) at ss 125 C, tt
  27 C and ff -40 C: the least that keeps every held device the model's saturation voltage +
  v_sat_margin above at each corner, and the plan's VDS at the slow corner.
* The CMFB switches (:func:`cmfb_switch`) are sized from the levels they pass, by
  simulation (benches/device/tg_tb-ron.spice: Ron = 1 mV / I of each switch, swept over the
  passed level from vss to the supply, with the tail's replica at its leg current giving vbt;
  one deck per corner, every temperature and both supplies of the OTA's full form, so 30
  conditions).  Per side sw1 passes vcm (the output CM target, the middle of the plan's
  range) and sw3 the output anywhere in that range (both on r1), sw2 passes vbt and sw4 cms,
  vbt within the cmfb_error row's limit (both on r2).  In each phase two of them sit in
  series with the refresh plate (phi1 sw1 + sw2, phi2 sw3 + sw4), each at the worst level it
  passes: tau = (Ron_a + Ron_b)(C_plate + C_SW_PAR), the worst over phases and conditions
  (C_SW_PAR 7 fF: the r1 / r2 nets of SKY130's extracted OTA1).  On the output (phi2) the
  plate and its switches are a series R-C branch: a pole-zero doublet whose slow part decays
  with tau and starts at 1 / (R beta gm) of the step (the branch current through the closed
  loop's output impedance; the OTA's least beta gm over its phases and corners), so the
  error it leaves at the end of the settling window t_w (0.4 T) is min(1, C / (tau beta gm))
  exp(-t_w / tau) (:func:`switch_error`); it is held to SW_SHARE (1/4) of the OTA's settling
  row (ota1_settle / ota2_settle, read from the spec).  A transmission gate, a lone nmos and
  a lone pmos are each swept on a ladder of widths (1 .. 64 Wmin, L = Lmin: a longer switch
  needs W in proportion to L for the same Ron, so a channel area and injected charge growing
  with L^2); the type of least channel area that meets the rule is taken (a lone device only
  where the levels it passes let it conduct at every condition: at the cold slow corner and
  90 % supply the mid-range output leaves a lone pmos short on both kits, a lone nmos on
  SKY130 within 64 Wmin and on SG13G2 below ~20 x the gate's width; the plan report lists
  each type's width), and its width is the least on the kit's grid that meets
  it (the next grid step narrower is simulated and fails; tau against W is not monotonic on
  the grid's scale, the models' width bins).  Measured on SKY130's OTA1 (integrator bench,
  ss -40 C, 90 % supply): the minimum gate leaves 1.27e-3 (its Ron reaches 3 MOhm at
  mid-range); 0.84-1.375 um give 5.8-8.1e-5.  Width costs at the hot corners: the switches'
  diffusion leakage (tens of pA per um at 125 C, from the rails into r2 and cms) shifts the
  output CM by ~I T / C_plate and the charge each edge injects grows with W: SKY130's OTA1 at
  ss 125 C 90 % gives 4.7e-5 at 0.42 um, 6.2e-5 at 1.0, 6.6e-5 at 1.115 and 7.5e-5 at 1.375
  um; SG13G2's OTA2 at ff 125 C 90 % (2.1 fF plates) 3.2e-4 at 0.15 um and 4.5e-4 at 0.195
  um (an earlier SG13G2 OTA1: 1.6e-4 at 0.15, 3.8e-4 at 0.26, 1.0e-3 at 0.5 um).  So the
  rule takes the least width that meets it, not a margin above it; it pairs each condition's
  worst Ron with the OTA's least beta gm (at the hot corners), so it errs wide.
* The bias block (:func:`block`) feeds every leg from the one reference pin: the reference
  into an nmos diode, a master copy into a pmos diode, and per output a copy of the other
  type.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import ROOT
from ..sim import ngspice as ng
from .budget import BudgetError, at_l, cgg


def vdsat_op(fit: dict, l: float, veff: float) -> float:
    """The model's op-point saturation voltage at the fits' Veff (devfit vdsat_op line, at the
    nearest fitted length)."""
    tab = fit.get("vdsat_op")
    if not tab:
        raise BudgetError("device fits without vdsat_op: run make analysis (devfit) again")
    c1, c0 = tab[min(tab, key=lambda s: abs(math.log(float(s) / l)))]
    return c1 * veff + c0

MATCHED_UNITS = 2         # a matched device's fewest units (lean.size_matched makes it wide
#                           enough): the layout's common centroid in x and y needs two per member
RAIL = {"nmos": "vss", "pmos": "vdd"}
NODE = {"src_y": "vbsy", "src_x": "vbsx", "tail": "vbt"}      # a mirror leg's output node

I_UNIT_AIM = 0.5e-6       # a copied device is n units, n the largest number its width allows
#                           with each unit carrying at least this
BIAS_FILL = 0.85          # the bias block's legs fill this much of the spec's bias_current
#                           (its reference and master copy carry a leg's current each)
L_GRID = 18               # lengths tried for a level's triode device, 2 Lmin .. the chain's
# a triode device longer than the kit's lmax is drawn as a chain of equal devices in series
# (gates and bodies common), at most N_CHAIN of them: a level that holds two stacked devices
# (the telescopic pair over its tail) at a 1.62 V supply needs ~0.5-0.6 V across it
N_CHAIN = 4
LEVEL_BENCH = ROOT / "benches" / "device" / "mos_tb-level.spice"
CORNERS = (("ss", "125"), ("tt", "27"), ("ff", "-40"))   # the slow corner first


class BiasPlanError(BudgetError):
    pass


def veff_i(fit: dict, w: float, l: float, i: float) -> float:
    return math.sqrt(2 * i / (at_l(fit, "kp", l) * w / l))


def level_sim(kit, corners, legs: dict, workdir: Path, vdd: float) -> dict:
    """The legs ({corner: [leg]}) at each corner, one deck per corner, the corners in
    parallel (one deck per corner, whatever the legs; a deck run before in this process is
    not run again):
    {corner: [per leg, _level_job]}."""
    jobs = [_level_job(kit, c, legs[c], vdd) for c in corners]
    # a deck of the very same text was run before in this process (the plan weighs the same
    # legs again for another option): its printed values, not a second run
    keys = [_job_key(j) for j in jobs]
    todo = [j for j, k in zip(jobs, keys) if k not in _LEVEL_RUNS]
    for j, r in zip(todo, ng.run_many(todo, Path(workdir), progress=False) if todo else []):
        _LEVEL_RUNS[_job_key(j)] = dict(r.values)
    res = [_LEVEL_RUNS[k] for k in keys]
    return {c: [{"v_below": r[f"vb{j}"], "level": r[f"lv{j}"],
                 "ok": vdd - r[f"lv{j}"] > 0.15} for j in range(len(legs[c]))]
            for c, r in zip(corners, res)}


_LEVEL_RUNS: dict = {}


def _job_key(j: ng.Job) -> str:
    """The whole content of a level deck: bench, kit, corner, temperature, parameters, fields
    and includes."""
    import hashlib
    import json
    return hashlib.sha256(json.dumps([j.bench.name, j.kit.name, j.corner, j.temp, j.params,
                                      j.subs, j.includes, j.mismatch], sort_keys=True,
                                     default=str).encode()).hexdigest()


def stack_lines(kit, name: str, k: str, top: str, gate: str, bottom: str, w: float, l: float,
                ns: int) -> list[str]:
    """ns equal devices in series from `top` to `bottom`, gates on `gate`, bodies at the rail:
    one device of length ns l (a series stack with common gate and body carries the current
    of one device of the summed length: the channel's charge integral adds up segment by
    segment)."""
    r = RAIL[k]
    nodes = [top] + [f"{name}_{q}" for q in range(1, ns)] + [bottom]
    return [kit.mos(f"{name}s{q}", k, nodes[q], gate, nodes[q + 1], r, w=w, l=l)
            for q in range(ns)]


def _level_job(kit, corner: tuple, legs: list[dict], vdd: float) -> ng.Job:
    """Level legs at forced currents (benches/device/mos_tb-level.spice), one ngspice run at
    corner (name, temp C).  A leg {kind, top: replica {w, l, ns}, t: {w, l}, i}: the current i
    into (nmos) or out of (pmos) its level node g; the replica of the device on top,
    diode-connected, from g to a; the triode device t from a to the rail, its gate on g.
    {'v_below': |V(a) - rail|, 'level': |V(g) - rail|} per leg.  Other legs: 'mirror' (a
    replica `rep` at its leg current and the OTA's unit (w, l) on its gate, drain held at
    vds: v_below is the copy ratio, the unit's current over k x the leg's), 'probe' (a unit
    at its current: v_below its saturation voltage), 'diode' (a replica at its leg current:
    level is its output), 'offset' (the replica at i / k and the unit at i, each
    diode-connected over a source held vs above the rail, body at the rail: v_below is the
    replica's VGS less the unit's)."""
    from ..circuits import opcheck
    vdsat_name = opcheck.names(kit)["vdsat"]
    lines, prints = ["* level legs at forced currents (lean_bias.level_sim)"], []

    def force(j, node, i, k):
        return f"I{j}{node} vdd {node} {i:.6g}" if k == "nmos" else f"I{j}{node} {node} vss {i:.6g}"

    def held(name, node, v, k):
        return f"V{name} {node} vss {v:.6g}" if k == "nmos" else f"V{name} vdd {node} {v:.6g}"

    for j, lg in enumerate(legs):
        k = lg["kind"]
        r = RAIL[k]
        if lg.get("mirror") or lg.get("diode"):
            # the replica at its leg current: the output level, and (a mirror leg) the OTA's
            # unit on its gate, its drain held at the VDS the level gives that device
            rep = lg["rep"]
            lines += [force(j, f"g{j}", lg["i"], k)] + stack_lines(
                kit, f"p{j}", k, f"g{j}", f"g{j}", r, rep["w"], rep["l"], rep["ns"])
            prints += [f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
            if lg.get("diode"):
                prints += [f"let vb{j} = 0", f"print vb{j}"]
                continue
            lines += [kit.mos(f"m{j}", k, f"d{j}", f"g{j}", r, r, w=lg["w"], l=lg["l"]),
                      held(f"m{j}", f"d{j}", lg["vds"], k)]
            prints += [f"let vb{j} = abs(i(vm{j})) / ({lg['i']:.6g} * {rep['k']})",
                       f"print vb{j}"]
            continue
        if lg.get("offset"):
            rep, u = lg["rep"], lg["unit"]
            lines += [force(j, f"g{j}", lg["i"] / rep["k"], k), held(f"s{j}", f"s{j}", lg["vs"], k),
                      force(j, f"h{j}", lg["i"], k), held(f"u{j}", f"u{j}", lg["vs"], k),
                      kit.mos(f"o{j}", k, f"h{j}", f"h{j}", f"u{j}", r, w=u["w"], l=u["l"])]
            lines += stack_lines(kit, f"p{j}", k, f"g{j}", f"g{j}", f"s{j}", rep["w"], rep["l"],
                                 rep["ns"])
            prints += [f"let vb{j} = abs(v(g{j}) - v(s{j})) - abs(v(h{j}) - v(u{j}))",
                       f"print vb{j}", f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
            continue
        if lg.get("probe"):
            # a held device's unit, diode-connected at its unit current: its VGS, hence the
            # model's own saturation voltage, is the one it has in the OTA
            lines += [force(j, f"g{j}", lg["i"], k),
                      kit.mos(f"p{j}", k, f"g{j}", f"g{j}", r, r, w=lg["w"], l=lg["l"])]
            prints += [f"let vb{j} = {kit.op_vector(k, f'xp{j}', vdsat_name)}", f"print vb{j}",
                       f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
            continue
        # the forced current with a compliance of 50 mV from the far rail: a leg that cannot
        # carry it (its level would pass the rail) settles there instead of stalling the op
        lines.append(f"B{j} vdd g{j} I={lg['i']:.6g}*tanh(max(v(vdd)-v(g{j}),0)/0.05)"
                     if k == "nmos" else
                     f"B{j} g{j} vss I={lg['i']:.6g}*tanh(max(v(g{j})-v(vss),0)/0.05)")
        lines += stack_lines(kit, f"c{j}", k, f"g{j}", f"g{j}", f"a{j}", lg["top"]["w"],
                             lg["top"]["l"], lg["top"]["ns"])
        ns, l_seg = chain(kit, lg["t"]["l"])
        lines += stack_lines(kit, f"t{j}", k, f"a{j}", f"g{j}", r, lg["t"]["w"], l_seg, ns)
        prints += [f"let vb{j} = abs(v(a{j}) - v({r}))", f"print vb{j}",
                   f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
    return ng.Job(name=f"{corner[0]}_{corner[1]}", bench=LEVEL_BENCH, kit=kit,
                  corner=corner[0], temp=float(corner[1]), params={"vdd": f"{vdd:.6g}"},
                  includes={"dut.inc": "\n".join(lines) + "\n"},
                  subs={"PRINTS": "\n".join(prints)})


# ---- the CMFB switches: sized from the levels they pass, by simulation (module doc) -----------
SW_BENCH = ROOT / "benches" / "device" / "tg_tb-ron.spice"
SW_DV = 1e-3              # V across a switch under test (Ron = SW_DV / I: the triode's origin)
SW_STEP = 0.005           # V, step of the passed level from vss to the supply
SW_LADDER = (1, 2, 4, 8, 16, 32, 64)   # widths (x Wmin) of the first sweep
SW_POINTS = 12            # widths per confirming sweep, evenly inside the bracket
N_SW_ROUNDS = 4           # confirming sweeps at most (a bracket of up to 13^4 grid steps)
SW_TYPES = ("tg", "nmos", "pmos")
# the refresh plate's node capacitance beside the plate (parasitic allowance): the
# extracted SKY130 OTA1 carries ~7 fF on each of r1, r2 (the switches' junctions and the
# routing; icicle.sim.ota_lean_pex), more than the plan's 5 fF routing per node
C_SW_PAR = 7e-15
# the share of the OTA's settling row (ota<n>_settle) the refresh plate's own settling may take
# at the end of the window
SW_SHARE = 0.25


def _switch_job(kit, corner: str, temps: list[float], widths: list[float], l: float,
                tail: dict, supplies: list[float]) -> ng.Job:
    """benches/device/tg_tb-ron.spice at one corner, every temperature and supply in one run
    (`option temp` between them: the models load once): per width a transmission gate, a
    lone nmos and a lone pmos, each Vr<type><q> SW_DV below the swept node; the tail's
    replica (tail: {kind, i, rep}) as a diode; per temperature i and supply j the replica's
    output vbt<i>_<j> and ron<i>_<j>.txt (the swept level, then each switch's current,
    SW_TYPES order per width)."""
    lines = ["* CMFB switches under test and the tail's replica (lean_bias.switch_sim)"]
    cols = []
    for q, w in enumerate(widths):
        for t in SW_TYPES:
            far = f"{t}{q}"
            if t in ("tg", "nmos"):
                lines.append(kit.mos(f"{t}{q}n", "nmos", "pin", "vdd", far, "vss", w=w, l=l))
            if t in ("tg", "pmos"):
                lines.append(kit.mos(f"{t}{q}p", "pmos", "pin", "vss", far, "vdd", w=w, l=l))
            lines.append(f"Vr{far} pin {far} {SW_DV:g}")
            cols.append(f"i(vr{far})")
    k, rep = tail["kind"], tail["rep"]
    lines.append(f"It vdd vt {tail['i']:.6g}" if k == "nmos" else f"It vt vss {tail['i']:.6g}")
    lines += stack_lines(kit, "rt", k, "vt", "vt", RAIL[k], rep["w"], rep["l"], rep["ns"])
    runs = []
    for i, t in enumerate(temps):
        runs.append(f"option temp = {t:g}")
        for j, v in enumerate(supplies):
            runs += [f"alter vdd dc = {v:.6g}", "op", f"let vbt{i}_{j} = v(vt)",
                     f"print vbt{i}_{j}", f"dc vp 0 {v:.6g} {SW_STEP:g}",
                     f"wrdata ron{i}_{j}.txt {' '.join(cols)}"]
    return ng.Job(name=corner, bench=SW_BENCH, kit=kit, corner=corner, temp=float(temps[0]),
                  params={"vdd": f"{supplies[-1]:.6g}"},
                  includes={"dut.inc": "\n".join(lines) + "\n"},
                  subs={"RUNS": "\n".join(runs)})


def switch_sim(kit, widths: list[float], l: float, tail: dict, supplies: list[float],
               workdir: Path) -> dict:
    """The switches of widths (um, length l) and the tail's replica at every corner and
    temperature of the kit, each supply: {(corner, temp, j): {'vbt': V, 'v': levels,
    'ron': {(type, width): Ron per level}}} (one deck per corner)."""
    temps = [float(t) for t in kit.temps]
    jobs = [_switch_job(kit, c, temps, widths, l, tail, supplies) for c in kit.corners]
    res = ng.run_many(jobs, Path(workdir), progress=False)
    out = {}
    for c, r in zip(kit.corners, res):
        for i, t in enumerate(temps):
            for j in range(len(supplies)):
                a = np.loadtxt(r.dir / f"ron{i}_{j}.txt", skiprows=1, ndmin=2)
                ron = {}
                for q, w in enumerate(widths):
                    for m, typ in enumerate(SW_TYPES):
                        cur = np.abs(a[:, 1 + q * len(SW_TYPES) + m])
                        ron[(typ, w)] = SW_DV / np.maximum(cur, 1e-30)
                out[(c, f"{t:g}", j)] = {"vbt": r[f"vbt{i}_{j}"], "v": a[:, 0], "ron": ron}
    return out


def _ron_max(v: np.ndarray, ron: np.ndarray, lo: float, hi: float) -> tuple[float, float]:
    """The largest Ron over the passed levels lo..hi (the sweep's points inside, and both ends
    interpolated in log Ron): (Ron, the level)."""
    lr = np.log(ron)
    xs = np.concatenate([[lo, hi], v[(v > lo) & (v < hi)]])
    ys = np.interp(xs, v, lr)
    i = int(np.argmax(ys))
    return float(np.exp(ys[i])), float(xs[i])


def _width_for(pts: dict, tau_max: float, kit) -> float:
    """The least width on the kit's grid (>= Wmin) at which tau reaches tau_max, from the
    simulated points {W: tau}: log tau against log W between the nearest points either side
    (the two nearest passing or failing ones where none brackets it), rounded up."""
    ws = sorted(pts)
    hi = [w for w in ws if pts[w] <= tau_max]
    lo = [w for w in ws if pts[w] > tau_max]
    if hi and not lo:
        return round(kit.wmin, 6) if hi[0] <= kit.wmin else hi[0]
    a, b = ((lo[-1], hi[0]) if hi and lo else (lo[-2], lo[-1]) if len(lo) > 1 else (ws[0], ws[0]))
    if a == b:
        return round(a, 6)
    x0, x1, y0, y1 = math.log(a), math.log(b), math.log(pts[a]), math.log(pts[b])
    w = math.exp(x0 + (math.log(tau_max) - y0) * (x1 - x0) / (y1 - y0))
    g = kit.grid
    return round(max(kit.wmin, math.ceil(w / g - 1e-6) * g), 6)


def switch_levels(cm: dict, vdd: float, vbt: float, cm_err: float) -> dict:
    """The levels each CMFB switch passes at supply vdd (ota_lean: sw1 r1-vcm and sw2 r2-vbt
    on phi1, sw3 r1-out and sw4 r2-cms on phi2): vcm the output CM target, out anywhere in the
    plan's range (cm: above_vss .. vdd - below_vdd), vbt the tail's reference, cms = vbt +
    (output CM - vcm) within the cmfb_error row's cm_err: {switch: (lo, hi)}."""
    lo, hi = cm["above_vss"], vdd - cm["below_vdd"]
    vcm = (lo + hi) / 2
    return {"sw1": (vcm, vcm), "sw2": (vbt, vbt), "sw3": (lo, hi),
            "sw4": (vbt - cm_err, vbt + cm_err)}


PHASES = {"phi1": ("sw1", "sw2"), "phi2": ("sw3", "sw4")}


def switch_tau(sim: dict, t: str, w: float, cm: dict, supplies: list[float], cm_err: float,
               c_node: float) -> dict:
    """The refresh plate's time constant with switches of type t and width w: per phase the
    two switches in series with the plate (their Ron at the worst level each passes) times
    the plate and its node capacitance c_node; the worst over every corner, temperature and
    supply.  {'tau', 'phase', 'cond', 'r': {switch: (Ron, level)}, 'worst': the largest single
    Ron {switch, ron, v, cond}}."""
    best, worst = None, None
    for (c, tmp, j), x in sim.items():
        lv = switch_levels(cm, supplies[j], x["vbt"], cm_err)
        r = {s: _ron_max(x["v"], x["ron"][(t, w)], *lv[s]) for s in lv}
        cond = f"{c}/{tmp}/{supplies[j]:.4g}"
        for ph, (a, b) in PHASES.items():
            tau = (r[a][0] + r[b][0]) * c_node
            if best is None or tau > best["tau"]:
                best = {"tau": tau, "phase": ph, "cond": cond,
                        "r": {s: r[s] for s in (a, b)}, "vbt": x["vbt"]}
        s = max(r, key=lambda k: r[k][0])
        if worst is None or r[s][0] > worst["ron"]:
            worst = {"switch": s, "ron": r[s][0], "v": r[s][1], "cond": cond}
    best["worst"] = worst
    return best


def switch_error(tau: float, t_win: float, c_node: float, beta_gm: float) -> float:
    """The OTA's settling error the refresh plate leaves at the end of the window (module
    doc): the plate and its switches are a series R-C branch on the output (R = tau /
    c_node), a pole-zero doublet whose slow part decays with tau and starts at 1 / (R beta gm)
    of the step (the branch current V / R through the closed loop's output impedance 1 /
    (beta gm)), at most the whole step: min(1, c_node / (tau beta gm)) exp(-t_win / tau)."""
    return min(1.0, c_node / (tau * beta_gm)) * math.exp(-t_win / tau)


def tau_for(e_max: float, t_win: float, c_node: float, beta_gm: float) -> float:
    """The largest tau whose switch_error is e_max (the error rises with tau below t_win):
    bisection in log tau, a fixed 60 halvings between t_win / 1e4 and t_win."""
    lo, hi = math.log(t_win * 1e-4), math.log(t_win)
    for _ in range(60):
        mid = (lo + hi) / 2
        if switch_error(math.exp(mid), t_win, c_node, beta_gm) > e_max:
            hi = mid
        else:
            lo = mid
    return math.exp(lo)


def cmfb_switch(kit, tail: dict, cm: dict, c_plate: float, beta_gm: float, assume: dict,
                limit: float, workdir: Path, row: str = "ota1_settle") -> dict:
    """The CMFB switches' type and width (module doc): the least width on the kit's grid at
    Lmin whose refresh-plate time constant tau (switch_tau: both switches of the slower phase
    in series, at the worst level each passes, at every corner, temperature and supply) keeps
    the error it leaves in the OTA's output (switch_error; beta_gm: the OTA's least beta gm)
    at the end of the plan's settling window within SW_SHARE x limit (the OTA's settling
    row).  Each type (transmission gate, lone nmos, lone pmos) is swept on a ladder of widths;
    a type that passes is interpolated to its width (log tau against log W), the type of least
    channel area taken (a gate counts both devices), and its width found on the grid by sweeps
    inside the ladder's bracket (SW_POINTS widths each, N_SW_ROUNDS at most): the least
    simulated width that passes, the grid step below it simulated and failing."""
    g, wmin, l = kit.grid, kit.wmin, kit.lmin
    supplies = [assume["supply_frac"] * kit.supply, kit.supply]
    from .. import spec
    rows = {r["id"]: r for r in spec.rows_for(spec.load(), kit.name)}
    cm_err = float(rows["cmfb_error"]["limit"]) * 1e-3 if "cmfb_error" in rows else 0.0
    t_win = assume["t_settle_frac"] / assume["fs"]
    e_max = SW_SHARE * limit
    c_node = c_plate + C_SW_PAR
    tau_max = tau_for(e_max, t_win, c_node, beta_gm)
    wd = Path(workdir)
    ladder = [_snap(kit, k * wmin) for k in SW_LADDER]
    sim = switch_sim(kit, ladder, l, tail, supplies, wd / "ladder")
    types, pts = {}, {}
    for t in SW_TYPES:
        taus = [switch_tau(sim, t, w, cm, supplies, cm_err, c_node)["tau"] for w in ladder]
        pts[t] = dict(zip(ladder, taus))
        if min(taus) > tau_max:
            types[t] = {"w_est": None, "tau_ladder": {str(w): x for w, x in pts[t].items()},
                        "why": f"tau {min(taus) * 1e9:.3g} ns at {ladder[-1]} um > "
                               f"{tau_max * 1e9:.3g} ns"}
            continue
        w_est = _width_for(pts[t], tau_max, kit)
        types[t] = {"w_est": w_est, "tau_ladder": {str(w): x for w, x in pts[t].items()},
                    "area_um2": (2 if t == "tg" else 1) * w_est * l}
    fit = [t for t in SW_TYPES if types[t]["w_est"] is not None]
    if not fit:
        raise BiasPlanError(f"CMFB switch: no type meets tau <= {tau_max * 1e9:.3g} ns up to "
                            f"{ladder[-1]} um ({'; '.join(types[t]['why'] for t in SW_TYPES)})")
    # the least channel area; a gate before a lone device at equal area (its two devices'
    # injected charges are of opposite sign)
    typ = min(fit, key=lambda t: (types[t]["area_um2"], SW_TYPES.index(t)))
    # the crossing on the grid: the ladder's least passing width and the failing one below
    # it bracket it; each sweep puts up to SW_POINTS widths evenly inside the bracket (tau
    # against W is not monotonic on the grid's scale: the models' width bins)
    tc = {w: switch_tau(sim, typ, w, cm, supplies, cm_err, c_node) for w in ladder}
    hi = min(w for w in ladder if tc[w]["tau"] <= tau_max)
    lo = max((w for w in ladder if w < hi), default=None)
    rounds = []
    for it in range(N_SW_ROUNDS):
        if lo is None or hi - lo <= g * 1.5:
            break
        n = int(round((hi - lo) / g)) - 1          # grid widths inside the bracket
        m = min(n, SW_POINTS)
        ks = sorted({round(1 + q * (n - 1) / max(m - 1, 1)) for q in range(m)})
        ws = [round(lo + k * g, 6) for k in ks]
        sim_c = switch_sim(kit, ws, l, tail, supplies, wd / f"confirm{it}")
        tc.update({x: switch_tau(sim_c, typ, x, cm, supplies, cm_err, c_node) for x in ws})
        rounds.append({str(x): tc[x]["tau"] for x in ws})
        hi = min([x for x in ws if tc[x]["tau"] <= tau_max] + [hi])
        lo = max(x for x in [lo] + ws if x < hi)
    else:
        if hi - lo > g * 1.5:
            raise BiasPlanError(f"CMFB switch: the {typ} width not resolved to the grid in "
                                f"{N_SW_ROUNDS} sweeps ({lo} .. {hi} um)")
    w = hi
    x = tc[w]
    narrower = round(w - g, 6)
    return {"w": w, "l": l, "type": typ,
            "ron_worst": x["worst"]["ron"],
            "ron_worst_at": {"switch": x["worst"]["switch"], "condition": x["worst"]["cond"],
                             "v": round(x["worst"]["v"], 4)},
            "tau": x["tau"], "tau_phase": x["phase"], "tau_condition": x["cond"],
            "tau_ron": {s: {"ron": r, "v": round(v, 4)} for s, (r, v) in x["r"].items()},
            "plate_error": math.exp(-t_win / x["tau"]),
            "error": switch_error(x["tau"], t_win, c_node, beta_gm),
            "rule": {"row": row, "limit": limit, "share": SW_SHARE, "error_max": e_max,
                     "t_window": t_win, "c_plate": c_plate, "c_par": C_SW_PAR,
                     "c_node": c_node, "beta_gm": beta_gm, "tau_max": tau_max,
                     "cm_err": cm_err, "supplies": supplies, "conditions": len(sim)},
            "narrower": ({"w": narrower, "tau": tc[narrower]["tau"]} if w > wmin else None),
            "types": types, "rounds": rounds, "channel_x_min": round(w / wmin, 3)}


def size_switch(kit, p_ota: dict, assume: dict, workdir: Path, which: str = "ota1") -> dict:
    """The CMFB switches of one planned OTA `which` (p_ota with its bias record from
    :func:`size`), sized from the levels they pass by simulation at every condition of the
    OTA's full form (:func:`cmfb_switch`, module doc); written into its record
    (bias.cmfb.switch) and returned."""
    from .. import spec
    nom = "/".join(assume["nominal"])
    b = p_ota["bias"]
    row = f"{which}_settle"
    lim = next(float(r["limit"]) for r in spec.rows_for(spec.load(), kit.name) if r["id"] == row)
    # the OTA's least beta gm: its phases' least feedback factor, gm at its slowest corner (gm
    # follows the plan's unity-gain frequency over the corners at a fixed load)
    ft = p_ota["ft_corners"]
    beta_gm = (min(ph["beta"] for ph in p_ota["phases"]) * p_ota["gm"] * min(ft.values())
               / ft[nom])
    lt = b["legs"]["tail"]
    sw = cmfb_switch(kit, {"kind": lt["kind"], "i": lt["i"], "rep": lt["src"]},
                     dict(b["cm_out"]), b["cmfb"]["c_sense"], beta_gm, assume, lim,
                     Path(workdir) / "cmfb_switch", row=row)
    b["cmfb"]["switch"] = sw
    return sw


def _snap(kit, x: float) -> float:
    g = kit.grid
    return round(round(x / g) * g, 6)


def chain(kit, l: float) -> tuple[int, float]:
    """A triode device of length l as ns equal devices in series of at most the kit's lmax
    each: (ns, each one's length on the kit's grid)."""
    ns = max(1, math.ceil(l / kit.lmax - 1e-9))
    return ns, _snap(kit, l / ns)


def leg_current(limit_ua: float, n_outputs: int) -> float:
    """The current a leg aims at (A): BIAS_FILL of the spec's bias_current over the outputs,
    the reference and the master copy."""
    return BIAS_FILL * limit_ua * 1e-6 / (n_outputs + 2)


def replica(w: float, l: float, i_unit: float, i_leg: float) -> dict:
    """A leg's replica of a unit (w, l) carrying i_unit: k units in series, gates common, at
    i_unit / k, k the nearest to i_unit / i_leg: {w, l, ns = k, k} (module doc)."""
    k = max(1, round(i_unit / i_leg))
    return {"w": w, "l": l, "ns": k, "k": k}


def _units(w: float, n: int, kit) -> float:
    return _snap(kit, w / n)


def size(kit, F: dict, p_ota: dict, pol: dict, assume: dict, ccm: float,
         workdir: Path, vdd: float, i_leg: float) -> dict:
    """Bias legs, levels and CMFB plates of one planned OTA (p_ota: lean.size_ota's record),
    each leg about i_leg.  Every device a leg copies is drawn as n units of the replica's width
    (the OTA's device m = n, its replica a stack of those units): a replica of another width
    does not track (narrow-width threshold).  The levels' triode lengths come from simulation
    at three corners (module doc); the CMFB switches are left to :func:`size_switch`."""
    nom, slow = tuple(assume["nominal"]), tuple(assume["slow"])
    f_sl = F[slow]
    X, Y = pol["input"], pol["load"]
    topo = p_ota["topology"]
    devs = p_ota["devices"]
    st = {s["role"]: s for s in p_ota["stack"]}
    kind = {r: (X if r in ("in", "casc_x", "src_x", "tail") else Y) for r in devs}
    lmin, wmin = kit.lmin, kit.wmin

    def vds(role):
        """The VDS the plan gives a device: its stack entry, else (the folded OTA's tail,
        outside the output stack) its slow-corner Veff + v_margin."""
        if role in st:
            return st[role]["vds_min"]
        d = devs[role]
        return veff_i(f_sl[kind[role]], d["w"], d["l"], d["id"]) + assume["v_margin"]

    if topo == "telescopic":
        # vcmi holds the tail, so it comes before vbcx, which holds the tail and the pair
        lv = [("vbcy", Y, ("src_y",), "casc_y"), ("vcmi", X, ("tail",), "in"),
              ("vbcx", X, ("tail", "in"), "casc_x")]
    elif topo == "folded":
        lv = [("vbcy", Y, ("src_y",), "casc_y"), ("vbcx", X, ("src_x",), "casc_x"),
              ("vcmi", X, ("tail",), "in")]
    else:
        raise BiasPlanError(f"unknown topology '{topo}'")
    # ---- units: every device a leg or a level copies as n units of one width, n the most
    # the width allows with each unit carrying at least I_UNIT_AIM: the fewer units its
    # replica stack needs
    units = {}
    for r, d in devs.items():
        # a matched device at least MATCHED_UNITS units (its width allows it: size_matched)
        n = max(MATCHED_UNITS if d.get("matched") else 1,
                min(int(d["w"] / wmin + 1e-9), math.ceil(d["id"] / I_UNIT_AIM)))
        units[r] = {"n": n, "w": _units(d["w"], n, kit)}
    legs = {}
    for src in [x for x in ("src_y", "src_x", "tail") if x in devs]:
        ds, n = devs[src], units[src]["n"]
        rep = replica(units[src]["w"], ds["l"], ds["id"] / n, i_leg)
        legs[src] = {"kind": kind[src], "i": ds["id"] / n / rep["k"], "n": n, "src": rep,
                     "vds": vds(src)}
    # ---- levels (module doc): the triode device's length by simulation at three corners
    # (level_sim, a grid of lengths): the least that holds every device below at the model's
    # saturation voltage + margin at each corner and at the plan's VDS at the slow corner;
    # the VDS it gives at each corner interpolated on the grid (the benches measure it)
    wd = Path(workdir)
    ls = [_snap(kit, x) for x in np.geomspace(2 * lmin, N_CHAIN * kit.lmax, L_GRID)]
    # under a constant-gm bias every current follows the corner (the plan's factor)
    scale = {c: float(p_ota.get("i_scale_corners", {}).get("/".join(c), 1.0)) for c in CORNERS}

    def scaled(legs_, c):
        return [dict(x, i=x["i"] * scale[c]) for x in legs_]

    # the held devices' units, diode-connected at their unit currents (probes: the model's
    # own saturation voltage of each at each corner)
    held = sorted({r for _, _, below, _ in lv for r in below})
    probes = [{"probe": True, "kind": kind[r], "w": units[r]["w"], "l": devs[r]["l"],
               "i": devs[r]["id"] / units[r]["n"]} for r in held]

    def need(role, c):
        """The model's saturation voltage of a held device at corner c + margin."""
        m = (assume["v_sat_margin"] if c == slow else
             assume["v_sat_margin_tail"] if role == "tail" else assume["v_sat_margin_other"])
        return abs(grid[c][n_grid + held.index(role)]["v_below"]) + m

    # a level's replica carries the unit's current / k, so its triode device is k times as
    # long for the same VDS (module doc)
    grid_legs, ls_of, rep_of = [], {}, {}
    for name, k, below, top in lv:
        u = units[top]
        rep_of[name] = rep = replica(u["w"], devs[top]["l"], devs[top]["id"] / u["n"], i_leg)
        ls_of[name] = [_snap(kit, x * rep["k"]) for x in ls]
        grid_legs += [{"kind": k, "top": rep, "t": {"w": wmin, "l": x},
                       "i": devs[top]["id"] / u["n"] / rep["k"]} for x in ls_of[name]]
    n_grid = len(grid_legs)
    # each level's replica against the unit it copies, both over the held devices' VDS: the
    # offset of their VGS is what the held devices gain (the stack's units sit at other VDS
    # than the unit in the OTA: drain-induced barrier lowering)
    offs = [{"offset": True, "kind": k, "rep": rep_of[name],
             "unit": {"w": units[top]["w"], "l": devs[top]["l"]},
             "i": devs[top]["id"] / units[top]["n"], "vs": sum(vds(r) for r in below)}
            for name, k, below, top in lv]
    grid = level_sim(kit, CORNERS, {c: scaled(grid_legs + probes + offs, c) for c in CORNERS},
                     wd / "grid", vdd)
    off = {name: {c: float(grid[c][n_grid + len(probes) + j]["v_below"]) for c in CORNERS}
           for j, (name, _, _, _) in enumerate(lv)}
    levels = {}
    for j, (name, k, below, top) in enumerate(lv):
        lsn = ls_of[name]
        seg = {c: grid[c][j * len(ls):(j + 1) * len(ls)] for c in CORNERS}
        # the lengths at which every corner carries the current (a level short of the rail)
        okl = [all(seg[c][i]["ok"] for c in CORNERS) for i in range(len(ls))]
        ls_j = [x for x, o in zip(lsn, okl) if o]
        # the held devices' VDS: the replica's bottom plus its VGS offset from the unit
        rows = {c: np.array([x["v_below"] + off[name][c] for x, o in zip(seg[c], okl) if o])
                for c in CORNERS}
        # the VDS each corner must give: each held device's saturation; a device that an
        # earlier level holds (the telescopic tail under the pair, held by vcmi) counts
        # with the VDS that level gives it
        held_by = {levels[x]["below"][0]: x for x in levels if len(levels[x]["below"]) == 1}
        req = {c: sum(levels[held_by[r]]["v_below_at"]["/".join(c)] if r in held_by
                      else need(r, c) for r in below) for c in CORNERS}
        req[slow] = max(req[slow], sum(vds(r) for r in below))
        lreq = []
        for c in CORNERS:
            v = rows[c]
            if len(v) < 2 or not (v.min() <= req[c] <= v.max()):
                raise BiasPlanError(f"level {name}: VDS {req[c]:.3f} V at {'/'.join(c)} outside "
                                    f"the triode device's range (L {lsn[0]}..{lsn[-1]} um)")
            o = np.argsort(v)
            lreq.append(float(np.exp(np.interp(req[c], v[o], np.log(np.array(ls_j)[o])))))
        ns, l_seg = chain(kit, max(lreq) * 1.02)
        l_t = ns * l_seg
        levels[name] = {"kind": k, "i": devs[top]["id"] / units[top]["n"] / rep_of[name]["k"],
                        "below": list(below), "top": top, "top_rep": rep_of[name],
                        "offset": {"/".join(c): off[name][c] for c in CORNERS},
                        "t": {"w": wmin, "l": l_seg, "ns": ns},
                        "v_need": {"/".join(c): req[c] for c in CORNERS},
                        "v_plan_slow": sum(vds(r) for r in below),
                        "v_below_at": {"/".join(c): float(np.interp(math.log(l_t), np.log(ls_j),
                                                                    rows[c]))
                                       for c in CORNERS}}
    # ---- each mirror leg carries its unit current over the copy ratio at tt (simulated): the
    # diode sits at VDS = VGS, the OTA's source at the VDS its level gives it, where it
    # carries less (3-6 % on the benches with the leg at the unit current)
    held_lv = {lv_["below"][0]: n_ for n_, lv_ in levels.items() if len(lv_["below"]) == 1}
    # (the tail's current is the CMFB's; its replica still gives vbt, the gate voltage at
    # which the tail carries its planned current, so it is corrected too)
    mir = [m for m in legs if m in held_lv]
    if mir:
        ml = {c: [{"mirror": True, "kind": legs[m]["kind"], "w": units[m]["w"],
                   "l": devs[m]["l"], "i": legs[m]["i"] * scale[c], "rep": legs[m]["src"],
                   "vds": levels[held_lv[m]]["v_below_at"]["/".join(c)]} for m in mir]
              for c in CORNERS}
        res = level_sim(kit, CORNERS, ml, wd / "mirror", vdd)
        for j, m in enumerate(mir):
            legs[m]["ratio"] = {"/".join(c): float(res[c][j]["v_below"]) for c in CORNERS}
            legs[m]["i"] = legs[m]["i"] / legs[m]["ratio"]["/".join(nom)]
    # ---- every output as the bias block draws it (replica stacks at their leg currents, the
    # levels' triode devices at their lengths), at the three corners: the levels the block
    # must give (its bench holds it to them)
    outs = [(NODE[r], {"diode": True, "kind": lg["kind"], "rep": lg["src"], "i": lg["i"]})
            for r, lg in legs.items()]
    outs += [(n_, {"kind": x["kind"], "top": x["top_rep"], "i": x["i"],
                   "t": {"w": x["t"]["w"], "l": x["t"]["l"] * x["t"]["ns"]}})
             for n_, x in levels.items()]
    res = level_sim(kit, CORNERS, {c: [dict(o, i=o["i"] * scale[c]) for _, o in outs]
                                   for c in CORNERS}, wd / "outputs", vdd)
    outputs = {n_: {"kind": o["kind"], "i": o["i"],
                    "v": {"/".join(c): float(res[c][j]["level"]) for c in CORNERS}}
               for j, (n_, o) in enumerate(outs)}
    # ---- the output CM target: the middle of the plan's range at any supply
    below = sum(st[r]["vds_min"] for r in st if st[r]["type"] == "nmos")
    above = sum(st[r]["vds_min"] for r in st if st[r]["type"] == "pmos")
    # ---- CMFB: a minimum plate senses and refreshes on each output; its switches are sized
    # (size_switch) once the plan has chosen its option: nothing the options are weighed by
    # depends on them
    dt = devs["tail"]
    cg = cgg(F[nom][kind["tail"]], dt["w"], dt["l"])
    side = kit.plate_sides()[0]
    n_plate = max(1, round(ccm / kit.cap_value(side, side)))
    cmfb = {"control": "tail", "c_sense": ccm, "c_refresh": ccm, "plate_um": side,
            "units": n_plate, "switch": None, "cg_control": cg, "divider": ccm / (ccm + cg)}
    i_bias = sum(lg["i"] for lg in legs.values()) + sum(x["i"] for x in levels.values())
    n_mos = (sum(lg["src"]["ns"] for lg in legs.values())
             + sum(x["top_rep"]["ns"] + x["t"]["ns"] for x in levels.values()))
    return {"units": units, "legs": legs, "levels": levels, "outputs": outputs, "cmfb": cmfb,
            "i_leg": i_leg,
            "cm_out": {"above_vss": below, "below_vdd": above},
            "i_bias": i_bias, "n_mos": n_mos}


def cm_out(bias: dict, vdd: float) -> float:
    """The OTA's output CM target at supply vdd: the middle of the plan's per-side range."""
    c = bias["cm_out"]
    return (c["above_vss"] + vdd - c["below_vdd"]) / 2


# ---- the bias block: every leg fed from the one reference pin ---------------------------------
V_MIR = 0.15              # the mirrors' Veff at tt: square law still near (a copy's current
#                           follows its length), the VT mismatch's current error 2 dVT / Veff
N_MIR_ITER = 3            # length corrections of the copies (each a simulation at tt)


def _length_for(fit: dict, w: float, i: float, veff: float) -> float:
    """L at which a device of width w carries i at veff (square law with the fits' kp at
    that length; a fixed number of substitutions, kp varies slowly with L)."""
    l = 1.0
    for _ in range(12):
        l = at_l(fit, "kp", l) * w * veff ** 2 / (2 * i)
    return l


def mirror_unit(kit, fit: dict, i: float) -> dict:
    """A mirror device at current i: the widest of 4 .. 1 x Wmin whose length for V_MIR is at
    most half the kit's lmax (copies of up to twice the reference's length stay one device),
    else Wmin at that length (a lower Veff)."""
    for k in (4, 3, 2, 1):
        w = _snap(kit, k * kit.wmin)
        l = _length_for(fit, w, i, V_MIR)
        if l <= kit.lmax / 2:
            return {"w": w, "l": _snap(kit, max(l, 4 * kit.lmin))}
    return {"w": _snap(kit, kit.wmin), "l": _snap(kit, kit.lmax / 2)}


def _mirror_job(kit, corner: tuple, blk: dict, vdd: float) -> ng.Job:
    """The block's mirrors at corner: the reference current into the nmos diode, the master
    copy into the pmos diode, each output's copy with its drain held at the level that output
    has at that corner (plan).  Prints ic<j> = the copy's current."""
    c = "/".join(corner)
    ref, mas = blk["ref"], blk["master"]
    lines = ["* the bias block's mirrors, outputs held at their planned levels "
             "(lean_bias.block)", f"Iref vdd nref {blk['i_ref']:.6g}",
             kit.mos("ref", "nmos", "nref", "nref", "vss", "vss", w=ref["w"], l=ref["l"]),
             kit.mos("mas", "nmos", "pref", "nref", "vss", "vss", w=ref["w"], l=ref["l"]),
             kit.mos("pdi", "pmos", "pref", "pref", "vdd", "vdd", w=mas["w"], l=mas["l"])]
    prints = []
    for j, o in enumerate(blk["outputs"]):
        cp = o["copy"]
        g = "nref" if cp["kind"] == "nmos" else "pref"
        v = o["v"][c] if o["kind"] == "nmos" else vdd - o["v"][c]
        lines += stack_lines(kit, f"c{j}", cp["kind"], f"d{j}", g, RAIL[cp["kind"]], cp["w"],
                             cp["l"], cp["ns"])
        lines.append(f"Vc{j} d{j} vss {v:.6g}")
        prints += [f"let ic{j} = abs(i(vc{j}))", f"print ic{j}"]
    return ng.Job(name=f"{corner[0]}_{corner[1]}", bench=LEVEL_BENCH, kit=kit,
                  corner=corner[0], temp=float(corner[1]), params={"vdd": f"{vdd:.6g}"},
                  includes={"dut.inc": "\n".join(lines) + "\n"},
                  subs={"PRINTS": "\n".join(prints)})


def block(kit, F: dict, p: dict, assume: dict, workdir: Path, vdd: float) -> dict:
    """The bias block of both OTAs (module doc): the reference current (a leg's) into an nmos
    diode, a master copy into a pmos diode, and per output a copy of the other type that
    feeds its replica (an nmos leg from vdd through a pmos copy, a pmos leg into an nmos
    sink).  The copies have the reference's width and a length by current (I ~ 1/L far above
    Lmin), corrected N_MIR_ITER times by simulation at tt with each drain at its output's
    planned level (channel-length modulation); their currents at the three corners are in
    the record.  No loop references itself: the reference pin starts it, no start-up path."""
    if p.get("bias_law") != "fixed":
        raise BiasPlanError(f"the bias block draws fixed currents; the plan's law is "
                            f"'{p.get('bias_law')}'")
    nom = tuple(assume["nominal"])
    i_leg = p["ota1"]["bias"]["i_leg"]
    ref = mirror_unit(kit, F[nom]["nmos"], i_leg)
    mas = mirror_unit(kit, F[nom]["pmos"], i_leg)
    unit = {"nmos": ref, "pmos": mas}
    outs = []
    for w_ in ("ota1", "ota2"):
        for node, o in p[w_]["bias"]["outputs"].items():
            ck = "pmos" if o["kind"] == "nmos" else "nmos"
            outs.append({"ota": w_, "node": node, "kind": o["kind"], "i": o["i"], "v": o["v"],
                         "copy": {"kind": ck, "w": unit[ck]["w"],
                                  "l_total": unit[ck]["l"] * i_leg / o["i"]}})
    blk = {"i_ref": i_leg, "ref": ref, "master": mas, "outputs": outs}
    wd = Path(workdir)

    def lay(o):
        ns, l_seg = chain(kit, o["copy"]["l_total"])
        o["copy"].update(ns=ns, l=l_seg)
    for o in outs:
        lay(o)
    for it in range(N_MIR_ITER):
        r = ng.run_many([_mirror_job(kit, nom, blk, vdd)], wd / f"iter{it}", progress=False)[0]
        for j, o in enumerate(outs):
            o["copy"]["l_total"] = o["copy"]["l"] * o["copy"]["ns"] * r[f"ic{j}"] / o["i"]
            lay(o)
    res = ng.run_many([_mirror_job(kit, c, blk, vdd) for c in CORNERS], wd / "corners",
                      progress=False)
    for j, o in enumerate(outs):
        o["copy"].pop("l_total")
        o["i_copy"] = {"/".join(c): float(x[f"ic{j}"]) for c, x in zip(CORNERS, res)}
    blk["i_total"] = 2 * i_leg + sum(o["i"] for o in outs)
    blk["n_mos"] = 3 + sum(o["copy"]["ns"] for o in outs) + sum(
        p[w_]["bias"]["n_mos"] for w_ in ("ota1", "ota2"))
    # the series stacks (devices in series, gates common) as (devices, w, l): the layout draws
    # each as one diffusion with its gates in a row, so past its first device a stack costs
    # its gates' area, not a device each (lean.area)
    stacks = [(o["copy"]["ns"], o["copy"]["w"], o["copy"]["l"]) for o in outs]
    for w_ in ("ota1", "ota2"):
        b = p[w_]["bias"]
        stacks += [(lg["src"]["ns"], lg["src"]["w"], lg["src"]["l"]) for lg in b["legs"].values()]
        stacks += [(x["ns"], x["w"], x["l"]) for lv in b["levels"].values()
                   for x in (lv["top_rep"], lv["t"])]
    blk["stacks"] = [list(x) for x in stacks if x[0] > 1]
    return blk
