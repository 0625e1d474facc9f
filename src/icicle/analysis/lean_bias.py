"""The lean OTAs' bias legs and CMFB, sized by the plan (part of the plan record).

Every size the lean OTA block (:mod:`icicle.circuits.ota_lean`) draws beside the OTA's own
devices comes from here, so the circuit never calls into the analysis.  Until the bias block
feeds them from the one reference, each leg's current is an ideal source at a bench pin.

* Mirror legs set the OTA's currents: the current sources (src_y; the folded OTA's src_x too)
  copy a diode-connected replica (same W/L per current).  Every device a leg copies is n
  units of its replica's width (the OTA's device m = n): a replica of another width does not
  track (narrow-width threshold: a 53 um PMOS of SG13G2 sat 120 mV above its 3.3 um
  replica).  The diode sits at VDS = VGS, the OTA's source at the VDS its level holds, where
  it carries less: the leg carries its unit current over that copy ratio, simulated at tt
  (the ratio at each corner is in the record).  (A replica stacked under its cascode's replica, the
  wide-swing mirror's input side, needs VGS - VDS of the source above the cascode's
  saturation voltage: at 125 C the SG13G2 sources' threshold left the replica cascode in
  triode.)
* The CMFB drives the tail's gate: its gate capacitance is a few fF, so one minimum MIM plate
  senses the output CM with a divider near 1 (the load sources' gates are 0.1-4 pF: a plate
  on them is a divider of 1/10-1/2000, a CM loop that needs hundreds of clocks to settle).
  The tail current then is what the mirrors leave it (2 I_src_y in the telescopic OTA, 2
  (I_src_y - I_src_x) in the folded one).  Its reference vbt (the CMFB's refresh level) is
  the tail's replica, diode-connected: the output CM sits off vcm by the tail's VGS change
  between its VDS in the OTA and in the diode (the swing bench's CM error).
* Levels make the cascode gates (vbcx, vbcy) and the input common mode (vcmi): a replica of
  the device on top (one unit at its unit current, diode-connected) over a triode device
  whose gate is the level.  The replica's VGS is the top device's, body effect included; the
  triode device's VDS, the held devices' VDS, is a multiple of the replica's Veff set by the
  two devices' W/L ratio, so it follows the corners as the held devices' saturation voltage
  does.  (A single diode in strong inversion, sized at ss 125 C, left the telescopic tail 90 mV
  lower at ff -40 C: its VGS and the pair's have other temperature coefficients.)  The triode
  device's length comes from simulation (benches/device/mos_tb-level.spice) at ss 125 C, tt
  27 C and ff -40 C: the least that keeps every held device the model's saturation voltage +
  v_sat_margin above at each corner, and the plan's VDS at the slow corner.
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

RAIL = {"nmos": "vss", "pmos": "vdd"}

I_LEG_AIM = 0.5e-6        # a mirror leg carries its device's current / n, n the largest
#                           number of units the widths allow, down to about this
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
    parallel (a sky130 run spends ~5 s reading its models, whatever the legs):
    {corner: [per leg, _level_job]}."""
    jobs = [_level_job(kit, c, legs[c], vdd) for c in corners]
    res = ng.run_many(jobs, Path(workdir), progress=False)
    return {c: [{"v_below": r[f"vb{j}"], "level": r[f"lv{j}"],
                 "ok": vdd - r[f"lv{j}"] > 0.15} for j in range(len(legs[c]))]
            for c, r in zip(corners, res)}


def _level_job(kit, corner: tuple, legs: list[dict], vdd: float) -> ng.Job:
    """Level legs at forced currents (benches/device/mos_tb-level.spice), one ngspice run at
    corner (name, temp C).  A leg {kind, top: {w, l}, t: {w, l}, i}: the current i into
    (nmos) or out of (pmos) its level node g; the top device's replica, diode-connected, from
    g to a; the triode device t from a to the rail, its gate on g.  {'v_below': |V(a) - rail|
    (the held devices' VDS it gives), 'level': |V(g) - rail|} per leg."""
    from ..circuits import opcheck
    vdsat_name = opcheck.names(kit)["vdsat"]
    lines, prints = ["* level legs at forced currents (lean_bias.level_sim)"], []
    for j, lg in enumerate(legs):
        k = lg["kind"]
        r = RAIL[k]
        if lg.get("mirror"):
            # a mirror leg's diode at its unit current and the OTA's unit on its gate, its
            # drain held at the VDS the level gives the OTA's device: the copied current
            lines += [f"I{j} vdd g{j} {lg['i']:.6g}" if k == "nmos" else
                      f"I{j} g{j} vss {lg['i']:.6g}",
                      kit.mos(f"p{j}", k, f"g{j}", f"g{j}", r, r, w=lg["w"], l=lg["l"]),
                      kit.mos(f"m{j}", k, f"d{j}", f"g{j}", r, r, w=lg["w"], l=lg["l"]),
                      (f"Vm{j} d{j} vss {lg['vds']:.6g}" if k == "nmos" else
                       f"Vm{j} vdd d{j} {lg['vds']:.6g}")]
            prints += [f"let vb{j} = abs(i(vm{j})) / {lg['i']:.6g}", f"print vb{j}",
                       f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
            continue
        if lg.get("probe"):
            # a held device's unit, diode-connected at its unit current: its VGS, hence the
            # model's own saturation voltage, is the one it has in the OTA
            lines += [f"I{j} vdd g{j} {lg['i']:.6g}" if k == "nmos" else
                      f"I{j} g{j} vss {lg['i']:.6g}",
                      kit.mos(f"p{j}", k, f"g{j}", f"g{j}", r, r, w=lg["w"], l=lg["l"])]
            prints += [f"let vb{j} = {kit.op_vector(k, f'xp{j}', vdsat_name)}", f"print vb{j}",
                       f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
            continue
        # the forced current with a compliance of 50 mV from the far rail: a leg that cannot
        # carry it (its level would pass the rail) settles there instead of stalling the op
        lines.append(f"B{j} vdd g{j} I={lg['i']:.6g}*tanh(max(v(vdd)-v(g{j}),0)/0.05)"
                     if k == "nmos" else
                     f"B{j} g{j} vss I={lg['i']:.6g}*tanh(max(v(g{j})-v(vss),0)/0.05)")
        lines.append(kit.mos(f"c{j}", k, f"g{j}", f"g{j}", f"a{j}", r, w=lg["top"]["w"],
                             l=lg["top"]["l"]))
        ns, l_seg = chain(kit, lg["t"]["l"])
        nodes = [f"a{j}"] + [f"a{j}_{q}" for q in range(1, ns)] + [r]
        lines += [kit.mos(f"t{j}_{q}", k, nodes[q], f"g{j}", nodes[q + 1], r,
                          w=lg["t"]["w"], l=l_seg) for q in range(ns)]
        prints += [f"let vb{j} = abs(v(a{j}) - v({r}))", f"print vb{j}",
                   f"let lv{j} = abs(v(g{j}) - v({r}))", f"print lv{j}"]
    return ng.Job(name=f"{corner[0]}_{corner[1]}", bench=LEVEL_BENCH, kit=kit,
                  corner=corner[0], temp=float(corner[1]), params={"vdd": f"{vdd:.6g}"},
                  includes={"dut.inc": "\n".join(lines) + "\n"},
                  subs={"PRINTS": "\n".join(prints)})


def _snap(kit, x: float) -> float:
    g = kit.grid
    return round(round(x / g) * g, 6)


def chain(kit, l: float) -> tuple[int, float]:
    """A triode device of length l as ns equal devices in series of at most the kit's lmax
    each: (ns, each one's length on the kit's grid)."""
    ns = max(1, math.ceil(l / kit.lmax - 1e-9))
    return ns, _snap(kit, l / ns)


def _units(w: float, n: int, kit) -> float:
    return _snap(kit, w / n)


def size(kit, F: dict, p_ota: dict, pol: dict, assume: dict, ccm: float,
         workdir: Path, vdd: float) -> dict:
    """Bias legs, levels and CMFB of one planned OTA (p_ota: lean.size_ota's record).
    Every device a leg copies is drawn as n units of the replica's width (the OTA's device
    m = n, its replica one unit):
    a replica of another width does not track (narrow-width threshold).  The levels' triode
    lengths come from simulation at three corners (module doc)."""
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
        pairs = [("src_y", "casc_y"), ("tail", "in")]
    elif topo == "folded":
        lv = [("vbcy", Y, ("src_y",), "casc_y"), ("vbcx", X, ("src_x",), "casc_x"),
              ("vcmi", X, ("tail",), "in")]
        pairs = [("src_y", "casc_y"), ("src_x", "casc_x"), ("tail", "in")]
    else:
        raise BiasPlanError(f"unknown topology '{topo}'")
    # ---- units: every leg's source and its partner (the device on it, whose one unit a
    # level's diode copies) as n units of one width each
    units = {r: {"n": 1, "w": _snap(kit, devs[r]["w"])} for r in devs}
    legs = {}
    for src, part in pairs:
        ds, dp = devs[src], devs[part]
        n_w = min(int(ds["w"] / wmin + 1e-9), int(dp["w"] / wmin + 1e-9))
        n = max(1, min(n_w, math.ceil(ds["id"] / I_LEG_AIM)))
        units[src] = {"n": n, "w": _units(ds["w"], n, kit)}
        units[part] = {"n": n, "w": _units(dp["w"], n, kit)}
        legs[src] = {"kind": kind[src], "i": ds["id"] / n, "n": n,
                     "src": {"w": units[src]["w"], "l": ds["l"], "m": 1}, "vds": vds(src)}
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

    grid_legs = []
    for name, k, below, top in lv:
        u = units[top]
        grid_legs += [{"kind": k, "top": {"w": u["w"], "l": devs[top]["l"]},
                       "t": {"w": wmin, "l": x}, "i": devs[top]["id"] / u["n"]} for x in ls]
    n_grid = len(grid_legs)
    grid = level_sim(kit, CORNERS, {c: scaled(grid_legs + probes, c) for c in CORNERS},
                     wd / "grid", vdd)
    levels = {}
    for j, (name, k, below, top) in enumerate(lv):
        seg = {c: grid[c][j * len(ls):(j + 1) * len(ls)] for c in CORNERS}
        # the lengths at which every corner carries the current (a level short of the rail)
        okl = [all(seg[c][i]["ok"] for c in CORNERS) for i in range(len(ls))]
        ls_j = [x for x, o in zip(ls, okl) if o]
        rows = {c: np.array([x["v_below"] for x, o in zip(seg[c], okl) if o]) for c in CORNERS}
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
                                    f"the triode device's range (L {ls[0]}..{ls[-1]} um)")
            o = np.argsort(v)
            lreq.append(float(np.exp(np.interp(req[c], v[o], np.log(np.array(ls_j)[o])))))
        ns, l_seg = chain(kit, max(lreq) * 1.02)
        l_t = ns * l_seg
        levels[name] = {"kind": k, "i": devs[top]["id"] / units[top]["n"], "below": list(below),
                        "top": top, "top_unit": {"w": units[top]["w"], "l": devs[top]["l"]},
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
    mir = [m for m in legs if m != "tail" and m in held_lv]
    if mir:
        ml = {c: [{"mirror": True, "kind": legs[m]["kind"], "w": units[m]["w"],
                   "l": devs[m]["l"], "i": legs[m]["i"] * scale[c],
                   "vds": levels[held_lv[m]]["v_below_at"]["/".join(c)]} for m in mir]
              for c in CORNERS}
        res = level_sim(kit, CORNERS, ml, wd / "mirror", vdd)
        for j, m in enumerate(mir):
            legs[m]["ratio"] = {"/".join(c): float(res[c][j]["v_below"]) for c in CORNERS}
            legs[m]["i"] = legs[m]["i"] / legs[m]["ratio"]["/".join(nom)]
    # ---- CMFB: a minimum plate senses and refreshes on each output, TG switches
    dt = devs["tail"]
    cg = cgg(F[nom][kind["tail"]], dt["w"], dt["l"])
    side = kit.plate_sides()[0]
    n_plate = max(1, round(ccm / kit.cap_value(side, side)))
    cmfb = {"control": "tail", "c_sense": ccm, "c_refresh": ccm, "plate_um": side,
            "units": n_plate, "switch": {"w": wmin, "l": lmin, "type": "tg"},
            "cg_control": cg, "divider": ccm / (ccm + cg)}
    # ---- the output CM target: the middle of the plan's range at any supply
    below = sum(st[r]["vds_min"] for r in st if st[r]["type"] == "nmos")
    above = sum(st[r]["vds_min"] for r in st if st[r]["type"] == "pmos")
    i_bias = sum(lg["i"] for lg in legs.values()) + sum(x["i"] for x in levels.values())
    n_mos = len(legs) + sum(1 + x["t"]["ns"] for x in levels.values())
    return {"units": units, "legs": legs, "levels": levels, "cmfb": cmfb,
            "cm_out": {"above_vss": below, "below_vdd": above},
            "i_bias": i_bias, "n_mos": n_mos}


def cm_out(bias: dict, vdd: float) -> float:
    """The OTA's output CM target at supply vdd: the middle of the plan's per-side range."""
    c = bias["cm_out"]
    return (c["above_vss"] + vdd - c["below_vdd"]) / 2
