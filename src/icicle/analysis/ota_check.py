"""The lean plan's OTAs in simulation: its hand models held to ngspice runs of the planned
circuits.

The lean plan (:mod:`icicle.analysis.lean`, ``size_ota``) sizes single-stage fully
differential cascode OTAs (telescopic or folded cascode) from the device fits: DC gain, the
per-side output range from the VDS it gives each stack device at ss/125 C (``vds_min``), the
tail current from a settling model with the kick through Ci.  This module
builds each planned OTA from the plan record alone (build/<kit>/analysis/lean.json) and
simulates it at the kit's corner sections:

* the OTA: every device at the plan's W (total width) and L, nf = 1, m = 1, each body at its
  own rail (the cascodes' and the input pair's sources are NOT tied to their bodies: the plan
  states no body connection, the rail is the conservative one);
* its bias, ideal elements only: the tail and the current sources' gates from replicas of the
  same W/L fed by ideal sources at the plan's currents, each replica's drain held at the VDS
  the plan gives its device (``vds_min`` of its stack entry) by an ideal high-gain VCVS on
  its gate (a diode-connected replica would mirror at VDS = VGS, several hundred mV away from
  the planned VDS, and carry channel-length modulation into the currents under test);
  each cascode's gate is the VGS of a diode-connected replica at its current, standing on an
  ideal source equal to the VDS the plan gives the devices below it; the input common mode
  likewise (the tail's planned VDS + the input device's VGS from a diode-connected replica);
* an ideal CMFB: the load sources' (src_y) common gate = their replica's gate + K x (output
  CM - target), K = ``K_CM``, a VCVS in the bench clamped to the rails; target = the middle
  of the plan's per-side range at the condition's supply.  In the transient the bias nodes
  and that gate are held at the operating point (``R_HOLD``, ``C_HOLD``) and a CM-only
  conductance at the outputs (``GCM_GM`` x the input device's gm) holds the CM: an
  instantaneous loop through the load gates ran away on the step's kick;
* the bias law: fixed currents are the plan's at every corner; under constant gm every
  current is scaled by the factor that gives a replica of the input device (at its planned
  VDS) the gm it has at tt 27 C with the plan's current (benches/ota_plan_tb-gm.spice).

Benches (plain decks, one ngspice thread each, run in parallel):

* benches/ota_plan_tb-dc.spice: the DC transfer Vod(Vid).  The differential input is set by
  a swept DC source through an ideal unity feedback (Vid = Vset - Vod), so the points fall
  evenly in the OUTPUT (2 mV apart) over +-0.95 VDD whatever the gain; two sweeps from the
  balanced point outwards.  Derived here:
  A0 = dVod/dVid at Vod = 0, the -6 dB edges (:func:`edges_6db`: where the incremental gain
  falls to A0 x 10^(-6/20) walking out from the centre), the per-side swing = half the
  differential span; each device's VDS, Veff (|VGS| - |Vth|), op-point saturation voltage (the kit's
  ``devices.<kind>.op_vdsat``: BSIM4 vdsat, PSP vdss), current at the centre, and at each
  edge the device the swing brought nearest its saturation voltage.
* benches/ota_plan_tb-settle.spice: the integrator of the integration phase (Cs from the step
  source into each input, Ci from each output back, Cp at the inputs, the output load), one
  step of the plan's largest differential output step dy from a settled reset; the relative
  settling error at t0 + t_settle against the output 3 t_settle after the step (finite gain
  included), the static error against dy, and the wrong-way kick.
* benches/ota_plan_tb-ac.spice: open-loop differential gain and unity-gain frequency with the
  integration phase's external load at each output.

    python3 -m icicle.analysis.ota_check --kit K [--plan FILE] [--which ota1|ota2|both]
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..circuits import opcheck
from ..sim import ngspice as ng
from . import lean

BENCHES = ROOT / "benches"
DC_BENCH = BENCHES / "ota_plan_tb-dc.spice"
SETTLE_BENCH = BENCHES / "ota_plan_tb-settle.spice"
AC_BENCH = BENCHES / "ota_plan_tb-ac.spice"
GM_BENCH = BENCHES / "ota_plan_tb-gm.spice"

CONDS = [("tt", 27.0, 1.0), ("ss", 125.0, 0.9), ("ff", -40.0, 0.9)]
K_CM = 100.0              # ideal CMFB gain: src_y gate volts per volt of output-CM error
MIRROR_GAIN = 1e3         # VCVS holding a current-source replica's drain at its planned VDS:
#                           within |VG|/1e3 (< 1.3 mV) of it; 1e4 stalled the DC sweep's Newton
R_HOLD, C_HOLD = 1e6, 1e-6  # bias nodes frozen in a transient (1 s), free at DC (the gate
#                             leakage's drop on R_HOLD lies inside the mirror loop)
GCM_GM = 4.0              # transient CMFB: CM conductance at the outputs, x the input device's gm
DB6 = 10 ** (-6 / 20)     # -6 dB
V_STEP_DC = 4e-3          # output spacing of the DC transfer (V)
V_SPAN = 0.95             # the DC transfer's set-point range, x supply (differential)
X_ROLES = ("in", "casc_x", "src_x", "tail")      # the input pair's type; the rest the other
# the devices between each biased node and its rail, per topology (lean.TOPOLOGIES' stacks)
BELOW = {"telescopic": {"casc_x": ("in", "tail"), "casc_y": ("src_y",), "in": ("tail",)},
         "folded": {"casc_x": ("src_x",), "casc_y": ("src_y",), "in": ("tail",)}}
OP_PARAMS = ("vds", "vgs", "vth", "vdsat", "id", "gm", "gds")


class CheckError(RuntimeError):
    pass


# ---- the plan record ----------------------------------------------------------------------------
def load_plan(kit_name: str, path: str | Path | None = None) -> dict:
    """A plan record: the file given, else the one `make analysis` wrote (lean.load_plan)."""
    if not path:
        return lean.load_plan(kit_name)
    f = Path(path)
    if not f.is_file():
        raise CheckError(f"no plan record {f}")
    return json.loads(f.read_text())


def kinds(plan: dict, which: str) -> dict:
    """{role: 'nmos'|'pmos'} of the OTA's devices (the input type X for X_ROLES)."""
    x, y = plan["polarity"]["input"], plan["polarity"]["load"]
    return {r: (x if r in X_ROLES else y) for r in plan[which]["devices"]}


def targets(plan: dict, which: str) -> dict:
    """Per role the plan's own figures: veff_slow (ss/125 C), veff_tt, vds_min (the VDS it
    counts in the range) and vds_bias (the VDS the bias gives it: vds_min for a stack device).
    A role outside the output's stack (the folded OTA's input pair and tail) has no VDS in the
    record: its bias VDS is its tt Veff + v_margin (marked from='veff_tt')."""
    o = plan[which]
    vm = float(plan["assumptions"]["v_margin"])
    st = {s["role"]: s for s in o["stack"]}
    out = {}
    for role, d in o["devices"].items():
        if role in st:
            s = st[role]
            out[role] = {"in_stack": True, "veff_slow": s["veff_slow"],
                         "veff_tt": s.get("veff_tt", d["veff"]), "vds_min": s["vds_min"],
                         "vds_bias": s["vds_min"], "from": "stack"}
        else:
            out[role] = {"in_stack": False, "veff_slow": None,
                         "veff_tt": d["veff"], "vds_min": None, "vds_bias": d["veff"] + vm,
                         "from": "veff_tt"}
    return out


def plan_range(plan: dict, which: str, vdd: float) -> tuple[float, float]:
    """The plan's per-side output range (V, absolute) at supply vdd: from the rail below
    plus the stack's nmos devices' vds_min to the rail above less its pmos devices'."""
    tg, kd = targets(plan, which), kinds(plan, which)
    lo = sum(tg[r]["vds_min"] for r in tg if tg[r]["in_stack"] and kd[r] == "nmos")
    hi = vdd - sum(tg[r]["vds_min"] for r in tg if tg[r]["in_stack"] and kd[r] == "pmos")
    return lo, hi


def integrator(plan: dict, which: str) -> dict:
    """The integration phase's capacitors (F) and step of OTA `which` (ota1 / ota2): the
    switched input capacitance c_in (Cs, + Cd for the second integrator), Ci, the external
    part of Cp (the plan's Cp less its estimate of the OTA's own gate capacitance, which the
    simulated devices bring themselves), the output load (c_out + 2 ccm + the routing c_route
    the plan adds to the drains), dy (V, differential output step) and t_settle (s)."""
    d, o, a = plan["design"], plan[which], plan["assumptions"]
    n = which[-1]
    c_in = float(d[f"cs{n}"]) + float(d.get(f"cd{n}", 0.0) or 0.0)
    ci, cp = float(d[f"ci{n}"]), float(d[f"cp{n}"])
    cp_ext = max(cp - float(o.get("cgs_in", 0.0)), 0.0)
    c_route = float(a.get("c_route", 0.0))
    c_load = float(a["c_out"]) + 2 * float(d["ccm"]) + c_route
    ph = o["phases"][0]
    return {"c_in": c_in, "ci": ci, "cp": cp, "cp_ext": cp_ext, "c_load": c_load,
            "cl_ac": float(ph["cl"]), "dy": float(ph["dy"]), "beta": ci / (ci + c_in + cp),
            "t_settle": float(a["t_settle_frac"]) / float(a["fs"]), "eps": float(ph["eps"]),
            "kick": ph.get("kick", o.get("kick"))}


# ---- netlist ------------------------------------------------------------------------------------
_RAIL = {"nmos": "vss", "pmos": "vdd"}


def _level(name: str, node: str, kind: str, v: float) -> str:
    """Ideal source putting node v volts from kind's rail (towards the other rail)."""
    return (f"V{name} {node} vss {v:.6g}" if kind == "nmos" else f"V{name} vdd {node} {v:.6g}")


def _feed(name: str, node: str, kind: str, i: float) -> str:
    """Ideal current i into the drain node of a `kind` device, from the other rail."""
    return (f"I{name} vdd {node} {i:.6g}" if kind == "nmos" else f"I{name} {node} vss {i:.6g}")


def device_paths(plan: dict, which: str) -> dict:
    """{label: (role, kind, instance path)} of the OTA's devices (instance Xo)."""
    kd = kinds(plan, which)
    out = {}
    for role in plan[which]["devices"]:
        for side in (("",) if role == "tail" else ("_a", "_b")):
            out[role + side] = (role, kd[role], f"xo.x{role}{side}")
    return out


def netlist(kit, plan: dict, which: str, scale: float = 1.0,
            fault: dict | None = None) -> str:
    """dut.inc of the planned OTA `which` and its ideal bias (see the module doc).  scale:
    every bias current x scale (the bias law at a corner).  fault: {'w_<role>': factor} the
    OTA's devices' W (their replicas keep the plan's), {'i_<role>': factor} that role's
    bias current.  Top-level nodes: inp inn outp outn vdd vss, vbsy (src_y gate, from the
    bench's CMFB), vsyr (src_y replica's gate), vcmi (planned input CM)."""
    fault = fault or {}
    o = plan[which]
    topo = o["topology"]
    if topo not in BELOW:
        raise CheckError(f"{which}: unknown topology '{topo}'")
    devs, kd, tg = o["devices"], kinds(plan, which), targets(plan, which)

    def wl(role, in_ota=True):
        d = devs[role]
        return d["w"] * (fault.get(f"w_{role}", 1.0) if in_ota else 1.0), d["l"]

    def cur(role):
        return devs[role]["id"] * scale * fault.get(f"i_{role}", 1.0)

    def mos(name, role, d, g, s, in_ota=True):
        w, l = wl(role, in_ota)
        return kit.mos(name, kd[role], d, g, s, _RAIL[kd[role]], w=w, l=l)

    x_rail = _RAIL[kd["in"]]
    y_rail = _RAIL[kd["src_y"]]
    lines = [f"* {which} of the lean plan ({plan.get('kit', kit.name)}): {topo}, input "
             f"{kd['in']}, bias law {o.get('bias_law')}, currents x {scale:.4g}"
             + (f", fault {fault}" if fault else ""),
             "* every body at its own rail (sources of cascodes and input pair not tied)",
             ".subckt ota_plan inp inn outp outn vdd vss vbt vbsx vbsy vbcx vbcy",
             "* side a: input inp, output outn; side b: input inn, output outp",
             mos("tail", "tail", "ntail", "vbt", x_rail)]
    for side, gin, out in (("_a", "inp", "outn"), ("_b", "inn", "outp")):
        if topo == "telescopic":
            lines += [mos("in" + side, "in", "nx" + side, gin, "ntail"),
                      mos("casc_x" + side, "casc_x", out, "vbcx", "nx" + side),
                      mos("casc_y" + side, "casc_y", out, "vbcy", "ny" + side),
                      mos("src_y" + side, "src_y", "ny" + side, "vbsy", y_rail)]
        else:
            lines += [mos("in" + side, "in", "nf" + side, gin, "ntail"),
                      mos("src_y" + side, "src_y", "nf" + side, "vbsy", y_rail),
                      mos("casc_y" + side, "casc_y", out, "vbcy", "nf" + side),
                      mos("casc_x" + side, "casc_x", out, "vbcx", "nx" + side),
                      mos("src_x" + side, "src_x", "nx" + side, "vbsx", x_rail)]
    lines += [".ends ota_plan", "",
              ".subckt bias_plan vdd vss vbt vbsx vsyr vbcx vbcy vcmi",
              "* current sources: replica held at its planned VDS by an ideal VCVS on its gate "
              "(clamped to the rails)",
              f"* every bias node held by {C_HOLD:g} F (through {R_HOLD:g} Ohm from a VCVS): "
              "the operating point is",
              "* untouched, a transient sees the bias frozen at it (no fast ideal loops)"]

    def mirror(role, gate):
        k = kd[role]
        return [_level(f"t_{role}", f"t_{role}", k, tg[role]["vds_bias"]),
                _feed(f"r_{role}", f"d_{role}", k, cur(role)),
                mos(f"r_{role}", role, f"d_{role}", gate, _RAIL[k], in_ota=False),
                f"E{role} e_{role} 0 vol='max(min({MIRROR_GAIN:g}*(v(d_{role})-v(t_{role})), "
                f"v(vdd)), v(vss))'",
                f"Rf_{role} e_{role} {gate} {R_HOLD:g}", f"Cf_{role} {gate} vss {C_HOLD:g}"]

    def diode(name, role, node, below, i):
        k = kd[role]
        v = sum(tg[r]["vds_bias"] for r in below)
        return [_level(f"s_{name}", f"s_{name}", k, v),
                _feed(f"r_{name}", node, k, i),
                mos(f"r_{name}", role, node, node, f"s_{name}", in_ota=False),
                f"Cf_{name} {node} vss {C_HOLD:g}"]

    lines += mirror("tail", "vbt") + mirror("src_y", "vsyr")
    if "src_x" in devs:
        lines += mirror("src_x", "vbsx")
    else:
        lines += ["* no fold source in this topology: pin vbsx unused", "Rbsx vbsx vss 1k"]
    lines.append("* cascode gates: replica VGS on the planned VDS of the devices below")
    lines += diode("casc_x", "casc_x", "vbcx", BELOW[topo]["casc_x"], cur("casc_x"))
    lines += diode("casc_y", "casc_y", "vbcy", BELOW[topo]["casc_y"], cur("casc_y"))
    lines.append("* input common mode: the tail's planned VDS + the input device's VGS")
    lines += diode("cmi", "in", "vcmi", BELOW[topo]["in"], devs["in"]["id"] * scale)
    lines += [".ends bias_plan", "",
              "Xo inp inn outp outn vdd vss vbt vbsx vbsy vbcx vbcy ota_plan",
              "Xb vdd vss vbt vbsx vsyr vbcx vbcy vcmi bias_plan", ""]
    return "\n".join(lines)


def op_names(kit) -> dict:
    """Operating-point parameter names of the kit's models: vdsat from kit.yaml
    (devices.<kind>.op_vdsat), the rest as opcheck finds them."""
    nm = dict(opcheck.names(kit))
    for kind in ("nmos", "pmos"):
        v = kit.data["devices"][kind].get("op_vdsat")
        if v and v != nm["vdsat"]:
            raise CheckError(f"kit {kit.name}: devices.{kind}.op_vdsat = {v}, the model "
                             f"has {nm['vdsat']}")
    nm.update({"gm": "gm", "gds": "gds"})
    return nm


def op_vectors(kit, plan: dict, which: str) -> list[tuple[str, str, str]]:
    """[(label, param, ngspice vector)] saved by the DC bench, in column order."""
    nm = op_names(kit)
    out = []
    for label, (role, kind, path) in device_paths(plan, which).items():
        for p in OP_PARAMS:
            out.append((label, p, kit.op_vector(kind, path, nm[p])))
    return out


# ---- measurements -------------------------------------------------------------------------------
def gain_curve(vod: np.ndarray, vid: np.ndarray) -> np.ndarray:
    """Incremental gain dVod/dVid (central differences, non-uniform Vid)."""
    return np.gradient(vod, vid)


def edges_6db(vod, vid, a0_ref: float | None = None) -> dict:
    """A0 at Vod = 0 and the -6 dB edges of a DC transfer sampled in order of Vod: walking out
    from the centre, the first Vod at which dVod/dVid falls to A0 x 10^(-6/20), linearly
    interpolated between samples.  An edge the data do not reach is None.  a0_ref: the
    edges against that gain's -6 dB instead (another circuit's A0, e.g. the unfaulted)."""
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    keep = np.concatenate([[True], np.diff(vod) > 0])        # repeated points once
    vod, vid = vod[keep], vid[keep]
    g = gain_curve(vod, vid)
    if not (vod[0] < 0 < vod[-1]):
        raise CheckError("DC transfer does not cross Vod = 0")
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


def _read_cols(f: Path, ncol: int) -> np.ndarray:
    a = np.loadtxt(f, skiprows=1, ndmin=2)
    if a.shape[1] != ncol:
        raise CheckError(f"{f}: {a.shape[1]} columns, expected {ncol}")
    return a


# ---- jobs ---------------------------------------------------------------------------------------
def _cond_name(c, t, f) -> str:
    return f"{c}_{t:g}C_{f:g}vdd".replace("-", "m")


def _gm_job(kit, plan, which, cond, root_name) -> ng.Job:
    c, t, f = cond
    vdd = kit.supply * f
    kd, devs, tg = kinds(plan, which), plan[which]["devices"], targets(plan, which)
    k = kd["in"]
    d = devs["in"]
    inc = ["* input device replica at its planned VDS, gate swept from its rail",
           _level("d", "d", k, tg["in"]["vds_bias"]),
           (f"Eg g vss sw 0 1" if k == "nmos" else f"Eg g vdd sw 0 -1"),
           kit.mos("ref", k, "d", "g", _RAIL[k], _RAIL[k], w=d["w"], l=d["l"])]
    nm = op_names(kit)
    opv = " ".join(kit.op_vector(k, "xref", nm[p]) for p in ("id", "gm"))
    return ng.Job(name=f"{root_name}gm_{_cond_name(*cond)}", bench=GM_BENCH, kit=kit,
                  corner=c, temp=t, params={"vdd": vdd}, includes={"dut.inc": "\n".join(inc)},
                  subs={"OPV": opv, "VMAX": f"{vdd:.6g}"})


def _gm_at(res: ng.Result) -> tuple[np.ndarray, np.ndarray]:
    a = _read_cols(res.dir / "gm.txt", 3)
    i, gm = np.abs(a[:, 1]), np.abs(a[:, 2])
    keep = np.concatenate([[True], np.diff(i) > 0])
    return i[keep], gm[keep]


def bias_scales(kit, plan, which, conds, workdir, workers=None, progress=False) -> dict:
    """Current factor per condition under the plan's bias law (module doc)."""
    o = plan[which]
    if o.get("bias_law") != "constant_gm":
        return {cond: 1.0 for cond in conds}
    conds_all = list(dict.fromkeys([("tt", 27.0, 1.0)] + list(conds)))
    jobs = [_gm_job(kit, plan, which, cd, f"{which}_") for cd in conds_all]
    res = ng.run_many(jobs, Path(workdir), workers=workers, progress=progress)
    curves = dict(zip(conds_all, (_gm_at(r) for r in res)))
    i0 = o["devices"]["in"]["id"]
    i_tt, g_tt = curves[("tt", 27.0, 1.0)]
    gm0 = float(np.interp(i0, i_tt, g_tt))
    out = {}
    for cd in conds:
        i, g = curves[cd]
        j = np.argsort(g)
        out[cd] = float(np.interp(gm0, g[j], i[j])) / i0
    return out


def jobs_for(kit, plan, which, cond, scale, fault=None, tag="", benches=("dc", "settle", "ac")):
    c, t, f = cond
    vdd = kit.supply * f
    lo, hi = plan_range(plan, which, vdd)
    vcmt = (lo + hi) / 2
    inc = {"dut.inc": netlist(kit, plan, which, scale, fault)}
    base = {"vdd": f"{vdd:.6g}", "vcmt": f"{vcmt:.6g}", "kcm": f"{K_CM:g}"}
    name = f"{tag}{which}_{_cond_name(*cond)}"
    jobs = []
    if "dc" in benches:
        ov = op_vectors(kit, plan, which)
        jobs.append(ng.Job(name=name + "_dc", bench=DC_BENCH, kit=kit, corner=c, temp=t,
                           params=base, includes=inc,
                           subs={"OPV": " ".join(v for _, _, v in ov),
                                 "VLO": f"{-V_SPAN * vdd:.6g}", "VHI": f"{V_SPAN * vdd:.6g}",
                                 "VSTEP": f"{V_STEP_DC:g}"}))
    it = integrator(plan, which)
    if "settle" in benches:
        ts = it["t_settle"]
        t0 = 5e-9
        tr = 2e-9
        vstep = it["dy"] * it["ci"] / it["c_in"]
        gcm = GCM_GM * plan[which]["devices"]["in"]["gm"]
        par = dict(base, gcm=f"{gcm:.6g}", cs=f"{it['c_in']:.6g}", ci=f"{it['ci']:.6g}",
                   cp=f"{it['cp_ext']:.6g}", cl=f"{it['c_load']:.6g}",
                   vstep=f"{vstep:.6g}", t0=f"{t0:.6g}", tr=f"{tr:.6g}")
        jobs.append(ng.Job(name=name + "_settle", bench=SETTLE_BENCH, kit=kit, corner=c,
                           temp=t, params=par, includes=inc,
                           subs={"T0": f"{t0:.6g}", "TW": f"{t0 + ts:.6g}",
                                 "T2": f"{t0 + 2 * ts:.6g}", "TEND": f"{t0 + 3 * ts:.6g}",
                                 "TMAX": f"{ts / 2000:.4g}", "TPRINT": f"{ts / 2000:.4g}"}))
    if "ac" in benches:
        jobs.append(ng.Job(name=name + "_ac", bench=AC_BENCH, kit=kit, corner=c, temp=t,
                           params=dict(base, cl=f"{it['cl_ac']:.6g}"), includes=inc))
    return jobs


# ---- results ------------------------------------------------------------------------------------
def dc_result(kit, plan, which, res: ng.Result) -> dict:
    ov = op_vectors(kit, plan, which)
    # the two sweeps from the centre outwards share their first point
    a = np.vstack([_read_cols(res.dir / "dcn.txt", 4 + len(ov))[1:],
                   _read_cols(res.dir / "dcp.txt", 4 + len(ov))])
    vod, vid, voc = a[:, 1], a[:, 2], a[:, 3]
    e = edges_6db(vod, vid)
    cols = {(lab, p): a[:, 4 + j] for j, (lab, p, _) in enumerate(ov)}
    order = np.argsort(vod)

    def at(v, col):
        return float(np.interp(v, vod[order], col[order]))
    devs = {}
    for lab, (role, kind, path) in device_paths(plan, which).items():
        q = {p: abs(at(0.0, cols[(lab, p)])) for p in OP_PARAMS}
        devs[lab] = {"role": role, "vds": q["vds"], "vdsat": q["vdsat"],
                     "veff": q["vgs"] - q["vth"], "id": q["id"], "gm": q["gm"],
                     "gds": q["gds"]}
    # at each edge, the device nearest its saturation voltage among those the swing moved
    # towards it (its VDS - vdsat fell by > 20 mV from the centre; a device held by the bias,
    # e.g. the tail, stays where it was), else the nearest of all
    lim = {}
    for edge in ("edge_lo", "edge_hi"):
        v = e[edge]
        if v is None:
            lim[edge] = None
            continue
        m = {lab: abs(at(v, cols[(lab, "vds")])) - abs(at(v, cols[(lab, "vdsat")]))
             for lab in devs}
        moved = {lab: x for lab, x in m.items()
                 if x < devs[lab]["vds"] - devs[lab]["vdsat"] - 0.02}
        worst = min(moved or m, key=(moved or m).get)
        lim[edge] = {"device": worst, "vds_minus_vdsat": m[worst]}
    return {"a0": e["a0"], "edge_lo": e["edge_lo"], "edge_hi": e["edge_hi"],
            "swing_per_side": e["swing_per_side"], "voc_centre": at(0.0, voc),
            "transfer": {"vod": vod[order], "vid": vid[order]},
            "vod_min": float(vod.min()), "vod_max": float(vod.max()),
            "limiting": lim, "devices": devs}


def settle_result(res: ng.Result, it: dict) -> dict:
    v = res.values
    v0, ve, v2, vf = v["v0"], v["ve"], v["v2"], v["vf"]
    step = vf - v0
    # wrong-way kick: the largest excursion opposite the final step within the window
    away = (v["vmin"] - v0) if step > 0 else (v0 - v["vmax"])
    return {"settle_error": abs(ve - vf) / abs(step), "final_step": step,
            "static_error": abs(abs(step) - it["dy"]) / it["dy"],
            "drift_2_3": abs(vf - v2) / abs(step), "kick": max(-away, 0.0),
            "voc_end": v["vocf"]}


def check(kit_name: str, plan: dict, which: str = "ota1", conds=CONDS,
          workdir: str | Path | None = None, fault: dict | None = None,
          benches=("dc", "settle", "ac"), workers: int | None = None,
          progress: bool = False) -> list[dict]:
    """Simulate the planned OTA `which` at each condition (corner, temp C, supply factor);
    one dict per condition with the simulated figures and the plan's beside them.  fault:
    see :func:`netlist` (a planted fault)."""
    return check_many(kit_name, plan, which, {"": (fault, benches)}, conds, workdir,
                      workers, progress)[""]


def check_many(kit_name: str, plan: dict, which: str, variants: dict, conds=CONDS,
               workdir: str | Path | None = None, workers: int | None = None,
               progress: bool = False) -> dict:
    """:func:`check` of several variants in one parallel run: variants {name: (fault or
    None, benches)} -> {name: rows}."""
    kit = kitmod.load(kit_name)
    conds = [(c, float(t), float(f)) for c, t, f in conds]
    wd = Path(workdir) if workdir else ROOT / "build" / kit_name / "ota_check"
    scales = bias_scales(kit, plan, which, conds, wd / "bias", workers, progress)
    jobs, idx = [], []
    for name, (fault, benches) in variants.items():
        tag = f"{name}_" if name else ""
        for cd in conds:
            js = jobs_for(kit, plan, which, cd, scales[cd], fault, tag, benches)
            jobs += js
            idx += [(name, cd, j.name.rsplit("_", 1)[1]) for j in js]
    res = ng.run_many(jobs, wd, workers=workers, progress=progress)
    by = dict(zip(idx, res))
    o = plan[which]
    tg = targets(plan, which)
    it = integrator(plan, which)
    out = {}
    for name, (fault, benches) in variants.items():
        rows = out[name] = []
        for cd in conds:
            c, t, f = cd
            vdd = kit.supply * f
            lo, hi = plan_range(plan, which, vdd)
            row = {"kit": kit_name, "which": which, "corner": c, "temp": t,
                   "supply_frac": f, "vdd": vdd, "current_scale": scales[cd],
                   "fault": fault or {}, "vcm_target": (lo + hi) / 2, "plan_range": (lo, hi),
                   "plan": {"a0_nom": o["a0_nom"], "a0_worst": o["a0_worst"],
                            "a0_worst_at": o.get("a0_worst_at"), "swing": o["swing"],
                            "eps": it["eps"], "kick": it["kick"], "dy": it["dy"],
                            "slow_scale": o.get("slow_scale"), "ft_open": o.get("ft_open"),
                            "t_settle": it["t_settle"], "beta": it["beta"], "stack": tg},
                   "integrator": it}
            if (name, cd, "dc") in by:
                row.update(dc_result(kit, plan, which, by[(name, cd, "dc")]))
            if (name, cd, "settle") in by:
                row.update(settle_result(by[(name, cd, "settle")], it))
            if (name, cd, "ac") in by:
                v = by[(name, cd, "ac")].values
                row.update({"a0_ac": v["a0_ac"], "ugf": v["ugf"], "pm": v["pm"]})
            rows.append(row)
    return out


# ---- report -------------------------------------------------------------------------------------
def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def table(rows: list[dict]) -> str:
    """Markdown: plan vs simulation per condition, then each device at the centre."""
    r0 = rows[0]
    p = r0["plan"]
    s = [f"### {r0['kit']} {r0['which']}: plan A0 {p['a0_nom']:.4g} (tt) / {p['a0_worst']:.4g} "
         f"(worst, {p['a0_worst_at']}), swing {p['swing']:.3f} V per side (ss 125 C, 90 %), "
         f"eps {p['eps']:.3g}, kick {_f(p['kick'], '.3g')} V, dy {p['dy']:.3f} V, "
         f"t_settle {p['t_settle'] * 1e9:.1f} ns, ft {_f(p['ft_open'], '.3g')} Hz", "",
         "| condition | I x | A0 (DC) | A0 (AC 1 Hz) | ugf (Hz) | PM | Vcm target / sim | "
         "-6 dB edges Vod (V) | swing/side (V) | plan range/side | limits (lo / hi) | "
         "settle err | static err | kick (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lim = r.get("limiting") or {}
        ls = " / ".join(f"{x['device']} ({x['vds_minus_vdsat'] * 1e3:+.0f} mV)" if x else "-"
                        for x in (lim.get("edge_lo"), lim.get("edge_hi")))
        lo, hi = r["plan_range"]
        s.append(f"| {r['corner']} {r['temp']:g} C {r['supply_frac'] * 100:.0f} % | "
                 f"{r['current_scale']:.3f} | {_f(r.get('a0'), '.4g')} | "
                 f"{_f(r.get('a0_ac'), '.4g')} | {_f(r.get('ugf'), '.3g')} | "
                 f"{_f(r.get('pm'), '.0f')} | {r['vcm_target']:.3f} / "
                 f"{_f(r.get('voc_centre'), '.3f')} | {_f(r.get('edge_lo'), '+.3f')} .. "
                 f"{_f(r.get('edge_hi'), '+.3f')} | {_f(r.get('swing_per_side'), '.3f')} | "
                 f"{hi - lo:.3f} | {ls} | {_f(r.get('settle_error'), '.3g')} | "
                 f"{_f(r.get('static_error'), '.3g')} | {_f(r.get('kick'), '.3g')} |")
    s += ["", "Devices at the centre (Vod = 0), side a and tail: VDS, op vdsat, Veff = |VGS| - "
          "|Vth| (V), ID, gds/ID (1/V) | plan: vds_min, Veff tt / slow (V)", "",
          "| device | " + " | ".join(f"{r['corner']} {r['temp']:g} C" for r in rows) +
          " | plan |", "|---" * (len(rows) + 2) + "|"]
    tg = p["stack"]
    for lab, d in (rows[0].get("devices") or {}).items():
        if lab.endswith("_b"):
            continue
        role = d["role"]
        cells = []
        for r in rows:
            q = r["devices"][lab]
            cells.append(f"{q['vds']:.3f} / {q['vdsat']:.3f} / {q['veff']:.3f} / "
                         f"{q['id'] * 1e6:.3g} uA / {q['gds'] / max(q['id'], 1e-30):.3g}")
        t = tg[role]
        cells.append(f"{_f(t['vds_min'], '.3f')} / {t['veff_tt']:.3f} / "
                     f"{_f(t['veff_slow'], '.3f')}")
        s.append(f"| {lab} | " + " | ".join(cells) + " |")
    return "\n".join(s)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the lean plan's OTAs in simulation")
    ap.add_argument("--kit", required=True, choices=kitmod.available())
    ap.add_argument("--plan", help="plan record (default build/<kit>/analysis/lean.json)")
    ap.add_argument("--which", choices=("ota1", "ota2", "both"), default="both")
    ap.add_argument("--workdir")
    ap.add_argument("--workers", type=int)
    ap.add_argument("--json", help="write the rows here")
    a = ap.parse_args(argv)
    try:
        plan = load_plan(a.kit, a.plan)
    except (CheckError, lean.PlanError) as e:     # one line, before any simulation
        print(f"ota_check: {e}")
        return 2
    allrows = []
    for w in (("ota1", "ota2") if a.which == "both" else (a.which,)):
        wd = Path(a.workdir) / w if a.workdir else None
        rows = check(a.kit, plan, w, workdir=wd, workers=a.workers, progress=True)
        print(table(rows), flush=True)
        print()
        allrows += rows
    if a.json:
        rows = [{k: v for k, v in r.items() if k != "transfer"} for r in allrows]
        Path(a.json).write_text(json.dumps(rows, indent=1, default=float))


if __name__ == "__main__":
    raise SystemExit(main())
