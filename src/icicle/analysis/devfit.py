"""Device characterisation: square-law hand-analysis parameters fitted to ngspice, per kit.

One kit-neutral bench, benches/device/mos_tb-char.spice, runs once per corner; it loops over
the temperatures and sweeps every geometry of both polarities at once (the devices come from
dut.inc, written here with Kit.mos; the pmos nodes are the mirrored nmos nodes). Geometries:
L = 1.5, 2, 4 x Lmin, W = 1, 2, 5 um (total width, one finger).

Methods (all voltages of the pmos are magnitudes; pmos Vt is reported as |Vt|):
  vt    sqrt(ID) extrapolation in saturation: tangent of sqrt(ID)(VGS) at its steepest point,
        VDS = VREF = supply/2, VSB = 0; Vt = VGS-intercept of that tangent.
  kp    K' = mu*Cox (A/V^2) from the same tangent: slope^2 * 2 L / W (ID = K'/2 W/L Veff^2).
        It is the square law's own (peak-slope) K'; at VREF, so it includes (1+lambda*VREF).
  gamma body effect (V^0.5): Vt(VSB) for VSB = 0..supply/3 fitted to
        Vt0 + gamma (sqrt(phi2 + VSB) - sqrt(phi2)), 2phiF = phi2 = 0.8 V (kit.yaml fit.phi2).
  n     subthreshold slope factor: n = 1 / (UT * max d ln ID / dVGS) below Vt - 0.1 V, VDS=VREF.
  lam   lambda (1/V) at Veff = 0.2 V: slope of ID(VDS) from a straight-line fit over
        VREF +- 0.1 supply, divided by ID(VREF); so gds = lam * ID at VDS = VREF.
  lam_a lambda*L coefficient (V^-1 um) of the fit lam = lam_a / L over the three lengths.
  gm_corr  the square law overestimates gm in moderate inversion / velocity saturation:
        hand analysis should use gm = 2 ID / (Veff * k) with k = gm_corr[L] (geometric mean of
        (2 ID / Veff) / gm_ngspice over Veff = 0.15, 0.2, 0.25 V; Veff = VGS - vt_L).
  vdsat saturation voltage as the output-swing row reads it (gain within -6 dB of A0): the VDS
        below VREF at which gds = dID/dVDS has risen to twice its value at VDS = VREF (the
        device's ro halved), from the ID(VDS) sweep (difference quotients at the midpoints of
        the VDS grid, crossing interpolated in log gds), per VG level, then interpolated to
        Veff = 0.15, 0.2, 0.25 V (vdsat_v); its line fit over every VG level with Veff in
        0.1..0.35 V is vds_k["2"] (the same criterion at k = 2). At W = wref, per L, every
        corner and temperature.
        Checked against ngspice's op-point gds along a 2 mV VDS sweep (benches/device/
        mos_tb-vdsat.spice, make_vdsat_job): the square-law Veff/n is far below it.
Gate capacitance and noise (second bench, benches/device/mos_tb-noise.spice, every corner and
temperature; each geometry biased at Veff = 0.2 V from its own Vt, VDS = VREF, VSB = 0):
  cox   Cgg/(W L) (F/um2) at W = wref, L = lref; Cgg = Im(I_gate)/(2 pi f) at 100 kHz with the
        drain on an ideal source. It is the *saturation* Cgg: ~2/3 of the channel Cox plus gate
        overlap and fringe (cox_L per L; cgg_fit = [F/um2, F/um] of Cgg = a W L + b W).
  gamma_noise  S_id/(4 k T gm), S_id = white drain-current noise: the .noise output density of
        a 1 V/A CCVS reading the drain ammeter, at 100 MHz, less the extrapolated flicker
        (sky130's nmos 1/f corner is ~20-30 MHz); gm from the AC run at the same bias.
  ef, kf_area, kf_v  flicker: S_id = K/f^ef fitted over 1-100 Hz; corner fc where K/fc^ef =
        white; kf_area = fc W L (Hz um2, at wref/lref; kf_area_LW table). At fixed Veff and L
        fc is ~W-independent (fc ~ gm/(W L), gm ~ W), so kf_area is NOT a device constant
        (kf_area_scatter_W = max/min over W = 1..5 um ~ 5). The constant is the
        input-referred coefficient kf_v = K/gm^2 W L (V^2 um2, S_vg = kf_v/(W L f^ef));
        the corner of a device of gm and area W L is fc = (kf_v gm / (4 k T gamma_noise W L))
        ^(1/ef). kf_v_L per L at wref; kf_v = geometric mean of all nine, kf_v_scatter max/min.
The comparison uses ngspice's own op-point gm and gds (Kit.op_vector) saved during the sweep,
and the drain current of an ammeter (kit-neutral, the op name of ID differs between models).

JSON (build/<kit>/analysis/devfit.json, read by load_fits(kit)):
  {"kit", "meta": {...methods, geometries, vref, phi2, lref, wref},
   "fits": {corner: {temp ("27", "-40", "125"): {"nmos"|"pmos": {
        "vt": V at (lref, wref), "gamma": V^0.5, "phi2": V, "kp": A/V^2 at (lref, wref),
        "n": -, "lam": {L: 1/V}, "lam_a": V^-1 um, "gm_corr": {L: k}, "gm_corr_mean": k,
        "gm_corr_lin": {L: [k1, v0 (V)]}  gm = 2 ID / (k1 Veff + v0), the accurate form,
        "lam_v": {L: {Veff: 1/V}} lambda at Veff 0.15/0.2/0.25, "lam_ab": [a, b] lam = a/L + b,
        "gm_id": {L: {Veff: gm/ID from ngspice}},
        "vdsat_v": {L: {Veff: V}} saturation voltage (gds = 2 x gds(VREF)) at Veff 0.15/0.2/0.25,
        "vds_k": {L: {k: [c1, c0]}}  the VDS where gds = k x gds(VREF), k in GDS_FACTORS, as
            a line in Veff (0.1..0.35 V): the plan's gds at a device's VDS (k = 2: vdsat),
        "kf_v_op_L": {L: V^2 um2} input-referred flicker coefficient at the widest W at the
            op-point tables' lengths (L_FACTORS and L_LONG_FACTORS),
        "jd_op": {L: {Veff_op: A}} drain current per square (ID L / W, widest W) at the
            model's op-point Veff = |VGS| - |vth| (what the matched-pair rule reads), VDS =
            VREF, Veff_op 0.10..0.30 V; L the L_FACTORS and the long L_LONG_FACTORS,
        "vdsat_op": {L: [c1, c0]} the model's op-point saturation voltage (BSIM4 vdsat, PSP
            vdss) at VDS = VREF, a line in the fits' Veff (0.1..0.35 V), the same lengths,
        "vt_L": {L: V}, "kp_L": {L: A/V^2}, "n_L": {L: -}, "gamma_L": {L: V^0.5},
        "vt_W": {W: V}, "kp_W": {W: A/V^2}     (at lref)
        "cox": F/um2, "gamma_noise": -, "kf_area": Hz um2, "kf_v": V^2 um2, "ef": -,
        "cox_L", "gamma_noise_L", "ef_L", "kf_v_L": {L: ...} (W = wref),
        "fc_LW", "kf_area_LW", "kf_v_LW": {L: {W: ...}}, "cgg_fit": [F/um2, F/um],
        "kf_area_scatter_W", "kf_v_scatter", "white_flat_L" (white S_id at 100 MHz / 1 GHz)
        }}}},
   "check": [rows of the square-law error table (tt, 27 C unless absent)]}
  L and W keys are strings of um values ("0.3"). Stable keys: vt gamma kp n lam lam_a gm_corr.
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..kit import Kit
from ..sim import ngspice as ng

BENCH = ROOT / "benches" / "device" / "mos_tb-char.spice"
NOISE_BENCH = ROOT / "benches" / "device" / "mos_tb-noise.spice"
MIM_BENCH = ROOT / "benches" / "device" / "mim_tb-ac.spice"
MIM_MC_BENCH = ROOT / "benches" / "device" / "mim_tb-mc.spice"
VDSAT_BENCH = ROOT / "benches" / "device" / "mos_tb-vdsat.spice"
L_FACTORS = (1.5, 2.0, 4.0)
# long devices (the lean OTA's current sources and noise-sized pairs reach ~45 Lmin) at the
# widest W, in the same sweep: only the op-point tables (jd_op, vdsat_op) read them; every
# other fit stays on L_FACTORS
L_LONG_FACTORS = (12.0, 40.0)
VEFF_OP = tuple(round(0.10 + 0.01 * j, 2) for j in range(21))   # jd_op's grid, 0.10..0.30 V
WIDTHS = (1.0, 2.0, 5.0)
VEFFS = (0.15, 0.2, 0.25)
VEFF_LAM = 0.2
VDSAT_LIN_RANGE = (0.1, 0.35)   # V, Veff of the vdsat line fit: the Veff an OTA has at any corner
# gds factors of the VDS table vds_k: the VDS (below VREF) at which gds = k x gds(VREF), a line
# in Veff per k, so the plan reads a device's gds at the VDS its bias gives it (and back)
GDS_FACTORS = (1.2, 1.5, 2.0, 3.0, 5.0, 8.0)
PHI2 = 0.8
KINDS = ("nmos", "pmos")
K_B_Q = 8.617333e-5  # V/K
K_B = 1.380649e-23    # J/K
VEFF_NOISE = 0.2      # V, bias of the capacitance / noise bench
F_CGG = 1e5           # Hz, AC point of the Cgg and gm read-out
F_WHITE = 1e8         # Hz, where S_id is read as white (thermal) noise (flicker subtracted)
FLICKER_BAND = (1.0, 100.0)     # Hz, where S_id is fitted as K / f^ef
NOISE_RANGE = (1.0, 1e10, 10)   # Hz from, to, points per decade
SIG_DIGITS = 6        # significant digits of every fitted number (fit())
PLOT_DIGITS = 4       # significant digits of every number drawn (plots(): < 0.1 pixel)


def key(x: float) -> str:
    return f"{x:.4g}"


def geometry(kit: Kit) -> tuple[list[float], list[float]]:
    ls = [round(f * kit.lmin, 4) for f in L_FACTORS]
    return ls, list(WIDTHS)


def long_geometry(kit: Kit) -> list[tuple[float, float]]:
    """(W, L) of the long devices, swept after the L_FACTORS x WIDTHS grid."""
    return [(WIDTHS[-1], round(f * kit.lmin, 4)) for f in L_LONG_FACTORS]


def sweep_geometry(kit: Kit) -> list[tuple[float, float]]:
    """Every (W, L) of the I-V sweep, in its index order: the grid, then the long devices."""
    ls, ws = geometry(kit)
    return [(w, l) for l in ls for w in ws] + long_geometry(kit)


def _fitcfg(kit: Kit) -> dict:
    return dict(kit.data.get("fit", {}) or {})


# ------------------------------------------------------------------------------------------
# benches
def make_job(kit: Kit, corner: str, temps: list[float]) -> ng.Job:
    geo = sweep_geometry(kit)
    lines = ["* devices under test: written by icicle.analysis.devfit"]
    iv, opv = [], []
    for i, (w, l) in enumerate(geo):
        lines.append(kit.mos(f"n{i}", "nmos", f"dn{i}", "g", "0", "b", w, l))
        lines.append(f"Vmn{i} d dn{i} 0")
        lines.append(kit.mos(f"p{i}", "pmos", f"dp{i}", "gp", "0", "bp", w, l))
        lines.append(f"Vmp{i} dp dp{i} 0")
        iv += [f"i(vmn{i})", f"i(vmp{i})"]
        for kind, inst in (("nmos", f"xn{i}"), ("pmos", f"xp{i}")):
            opv += [kit.op_vector(kind, inst, q) for q in ("gm", "gds") + op_q(kit)]
    vdd = kit.supply
    subs = dict(IV=" ".join(iv), OPV=" ".join(opv), VDD=f"{vdd:.4g}", VREF=f"{vdd / 2:.4g}",
                VSTEP="0.005", VSTEP2="0.01", VBMAX=f"{vdd / 3:.4g}", VBSTEP=f"{vdd / 9:.4g}",
                VGLO=f"{vdd / 6:.4g}", VGSTEP=f"{vdd / 48:.4g}", VDSTEP=f"{vdd / 60:.4g}",
                TEMPS=" ".join(f"{t:g}" for t in temps))
    return ng.Job(name=corner, bench=BENCH, kit=kit, corner=corner, temp=temps[0],
                  includes={"dut.inc": "\n".join(lines) + "\n"}, subs=subs)


def op_q(kit: Kit) -> tuple[str, str]:
    """The model's own operating-point threshold and saturation voltage (BSIM4 vth / vdsat,
    PSP vth / vdss): the quantities the op-point check reads (Veff = |VGS| - |vth|)."""
    from ..circuits import opcheck
    nm = opcheck.names(kit)
    return nm["vth"], nm["vdsat"]


def _read(path: Path) -> tuple[list[str], np.ndarray]:
    with open(path) as f:
        names = f.readline().split()
    return names, np.loadtxt(path, skiprows=1, ndmin=2)


@dataclass
class Sweeps:
    """Raw data of one corner and temperature (pmos currents and voltages made positive)."""
    vgs: np.ndarray                 # idvg scale
    id: dict                        # (kind, i) -> ID(vgs)
    gm: dict
    gds: dict
    vgs_b: np.ndarray               # body sweep scale
    vsb: np.ndarray                 # outer levels
    id_b: dict                      # (kind, i) -> ID[vsb_level, vgs]
    vds: np.ndarray
    vg_lv: np.ndarray
    id_d: dict                      # (kind, i) -> ID[vg_level, vds]
    vth: dict = field(default_factory=dict)     # (kind, i) -> the model's op vth(vgs)
    vdsat_op: dict = field(default_factory=dict)  # (kind, i) -> the model's op vdsat(vgs)


def load_sweeps(kit: Kit, rundir: Path, temp: float) -> Sweeps:
    ngeo = len(sweep_geometry(kit))
    vdd = kit.supply
    t = f"{temp:g}"
    names, a = _read(rundir / f"idvg_{t}.txt")
    col = {n.lower(): j for j, n in enumerate(names)}
    vgs = a[:, 0]
    idd, gm, gds, vth, vds_op = {}, {}, {}, {}, {}
    for i in range(ngeo):
        for kind, c in (("nmos", "n"), ("pmos", "p")):
            idd[kind, i] = np.abs(a[:, col[f"i(vm{c}{i})"]])
            gm[kind, i] = np.abs(a[:, col[kit.op_vector(kind, f"x{c}{i}", "gm").lower()]])
            gds[kind, i] = np.abs(a[:, col[kit.op_vector(kind, f"x{c}{i}", "gds").lower()]])
            qv, qs = op_q(kit)
            vth[kind, i] = np.abs(a[:, col[kit.op_vector(kind, f"x{c}{i}", qv).lower()]])
            vds_op[kind, i] = np.abs(a[:, col[kit.op_vector(kind, f"x{c}{i}", qs).lower()]])
    names, b = _read(rundir / f"body_{t}.txt")
    col = {n.lower(): j for j, n in enumerate(names)}
    nb = int(round(vdd / 0.01)) + 1
    nlev = b.shape[0] // nb
    vsb = np.arange(nlev) * (vdd / 9)
    id_b = {}
    for i in range(ngeo):
        for kind, c in (("nmos", "n"), ("pmos", "p")):
            id_b[kind, i] = np.abs(b[:, col[f"i(vm{c}{i})"]]).reshape(nlev, nb)
    names, d = _read(rundir / f"idvd_{t}.txt")
    col = {n.lower(): j for j, n in enumerate(names)}
    nd = int(round(60)) + 1
    nlev = d.shape[0] // nd
    vg_lv = vdd / 6 + np.arange(nlev) * (vdd / 48)
    id_d = {}
    for i in range(ngeo):
        for kind, c in (("nmos", "n"), ("pmos", "p")):
            id_d[kind, i] = np.abs(d[:, col[f"i(vm{c}{i})"]]).reshape(nlev, nd)
    return Sweeps(vgs, idd, gm, gds, b[:nb, 0], vsb, id_b, d[:nd, 0], vg_lv, id_d, vth, vds_op)


# ------------------------------------------------------------------------------------------
# capacitance / noise bench (tt, 27 C): every geometry at Veff = VEFF_NOISE, VDS = VREF
def noise_vgs(kit: Kit, sw: "Sweeps") -> dict:
    """Gate bias of each geometry: its own sqrt(ID)-tangent Vt (tt 27 C sweep) + VEFF_NOISE."""
    return {(kind, i): vt_sqrt(sw.vgs, sw.id[kind, i])[0] + VEFF_NOISE
            for kind in KINDS for i in range(len(sweep_geometry(kit)))}


def _tag(kind: str, i: int) -> str:
    return f"{kind[0]}{i}"


def make_noise_job(kit: Kit, vgs: dict, corner: str = "tt", temp: float = 27.0) -> ng.Job:
    geo = sweep_geometry(kit)
    lines = ["* devices under test: written by icicle.analysis.devfit (noise bench)"]
    lets, noise = [], []
    flo, fhi, npts = NOISE_RANGE
    for i, (w, l) in enumerate(geo):
        for kind in KINDS:
            k = _tag(kind, i)
            sgn = 1 if kind == "nmos" else -1
            drain = "d" if kind == "nmos" else "dp"
            lines += [f"Vg{k} g{k} 0 DC {sgn * vgs[kind, i]:.6g} AC 1",
                      f"Vm{k} {drain} d{k} 0",
                      kit.mos(k, kind, f"d{k}", f"g{k}", "0", "0", w, l),
                      f"H{k} o{k} 0 Vm{k} 1"]
            lets += [f"let cgg_{k} = -imag(i(vg{k})) / (2 * pi * {F_CGG:g})",
                     f"let gm_{k} = abs(real(i(vm{k})))",
                     f'echo "cgg_{k} = $&cgg_{k}"', f'echo "gm_{k} = $&gm_{k}"']
            noise += [f"noise v(o{k}) vg{k} dec {npts} {flo:g} {fhi:g}", "setplot noise1",
                      f"wrdata noise_{k}.txt onoise_spectrum", "destroy all"]
    subs = dict(VREF=f"{kit.supply / 2:.4g}", FAC=f"{F_CGG:g}", NPTS=str(npts),
                ACLETS="\n".join(lets), NOISE="\n".join(noise))
    return ng.Job(name=f"noise-{corner}-{temp:g}", bench=NOISE_BENCH, kit=kit, corner=corner,
                  temp=temp, includes={"dut.inc": "\n".join(lines) + "\n"}, subs=subs)


def load_noise(kit: Kit, rundir: Path) -> dict:
    """(kind, i) -> {"cgg": F, "gm": S, "f": Hz array, "sid": A^2/Hz array}, read from the run
    folder of one noise bench (its ngspice.log and noise_*.txt)."""
    vals = ng.parse_values((rundir / "ngspice.log").read_text())
    out = {}
    for i in range(len(sweep_geometry(kit))):
        for kind in KINDS:
            k = _tag(kind, i)
            _, a = _read(rundir / f"noise_{k}.txt")
            out[kind, i] = {"cgg": vals[f"cgg_{k}"], "gm": vals[f"gm_{k}"],
                            "f": a[:, 0], "sid": a[:, 1] ** 2}
    return out


def flicker_fit(f: np.ndarray, sid: np.ndarray) -> tuple[float, float]:
    """(K, ef) of S_id = K / f^ef, line fit of log S_id over FLICKER_BAND (pure 1/f there:
    S_id is >= 1e3 x its white level on both kits)."""
    m = (f >= FLICKER_BAND[0] * 0.999) & (f <= FLICKER_BAND[1] * 1.001)
    slope, icpt = np.polyfit(np.log10(f[m]), np.log10(sid[m]), 1)
    return float(10 ** icpt), float(-slope)


def white_level(f: np.ndarray, sid: np.ndarray, k: float, ef: float, f0: float) -> float:
    """White (thermal) S_id at f0: S_id(f0) less the extrapolated flicker K/f0^ef."""
    s = float(np.exp(np.interp(math.log(f0), np.log(f), np.log(sid))))
    return s - k / f0 ** ef


def noise_fit(kit: Kit, nz: dict, kind: str, temp: float = 27.0) -> dict:
    """Cox_eff, gamma_noise, flicker of one device kind from the noise bench data."""
    ls, ws = geometry(kit)
    lref, wref = ls[1], ws[-1]
    kt = K_B * (temp + 273.15)
    out = {"cox_L": {}, "gamma_noise_L": {}, "white_flat_L": {}, "ef_L": {},
           "fc_LW": {}, "kf_area_LW": {}, "kf_v_LW": {}}
    geo_wl, cgg, kfv = [], [], []
    for il, l in enumerate(ls):
        for tbl in ("fc_LW", "kf_area_LW", "kf_v_LW"):
            out[tbl][key(l)] = {}
        for jw, w in enumerate(ws):
            d = nz[kind, il * len(ws) + jw]
            f, sid, gm = d["f"], np.asarray(d["sid"], float), d["gm"]
            kf, ef = flicker_fit(f, sid)
            sw_ = white_level(f, sid, kf, ef, F_WHITE)
            fc = (kf / sw_) ** (1 / ef)
            out["fc_LW"][key(l)][key(w)] = fc
            out["kf_area_LW"][key(l)][key(w)] = fc * w * l
            # input-referred flicker S_vg = S_id/gm^2 = kf_v / (W L f^ef)
            out["kf_v_LW"][key(l)][key(w)] = kf / gm ** 2 * w * l
            kfv.append(kf / gm ** 2 * w * l)
            geo_wl.append((w, l))
            cgg.append(d["cgg"])
            if w == wref:
                out["cox_L"][key(l)] = d["cgg"] / (w * l)
                out["gamma_noise_L"][key(l)] = sw_ / (4 * kt * gm)
                out["white_flat_L"][key(l)] = sw_ / white_level(f, sid, kf, ef, 10 * F_WHITE)
                out["ef_L"][key(l)] = ef
                out.setdefault("kf_v_L", {})[key(l)] = kf / gm ** 2 * w * l
    # the input-referred flicker at every length the op-point tables have (the grid's at the
    # widest W, then the long devices): the lean plan's 1/f at a device's own length
    out["kf_v_op_L"] = dict(out["kf_v_L"])
    n0 = len(ls) * len(ws)
    for j, (w, l) in enumerate(long_geometry(kit)):
        d = nz.get((kind, n0 + j))
        if d is None:
            continue
        kf, _ = flicker_fit(d["f"], np.asarray(d["sid"], float))
        out["kf_v_op_L"][key(l)] = kf / d["gm"] ** 2 * w * l
    # Cgg = cox_area W L + c_w W (channel + per-width overlap/fringe), all nine geometries
    A = np.array([[w * l, w] for w, l in geo_wl])
    (ca, cw), *_ = np.linalg.lstsq(A, np.array(cgg), rcond=None)
    out["cgg_fit"] = [float(ca), float(cw)]
    r = key(lref)
    out["cox"] = out["cox_L"][r]
    out["gamma_noise"] = out["gamma_noise_L"][r]
    out["ef"] = out["ef_L"][r]
    kw = list(out["kf_area_LW"][r].values())
    out["kf_area"] = out["kf_area_LW"][r][key(wref)]
    out["kf_area_scatter_W"] = float(max(kw) / min(kw))
    out["kf_v"] = float(math.exp(np.mean(np.log(kfv))))
    out["kf_v_scatter"] = float(max(kfv) / min(kfv))
    return out


# ------------------------------------------------------------------------------------------
# saturation-voltage check bench: ngspice's own op-point gds along a fine VDS sweep
def make_vdsat_job(kit: Kit, devices: list[tuple], corner: str = "tt", temp: float = 27.0,
                   vstep: float = 0.002) -> ng.Job:
    """devices: (tag, kind, w, l, vgs) each with its own gate source (pmos: -vgs), source and
    bulk at 0, drain swept 0..supply in steps of vstep (pmos on the mirrored node)."""
    lines = ["* devices under test: written by icicle.analysis.devfit (vdsat bench)"]
    iv, opv = [], []
    for tag, kind, w, l, vgs in devices:
        sgn = 1 if kind == "nmos" else -1
        drain = "d" if kind == "nmos" else "dp"
        lines += [f"Vg{tag} g{tag} 0 {sgn * vgs:.6g}", f"Vm{tag} {drain} d{tag} 0",
                  kit.mos(tag, kind, f"d{tag}", f"g{tag}", "0", "0", w, l)]
        iv.append(f"i(vm{tag})")
        opv.append(kit.op_vector(kind, f"x{tag}", "gds"))
    subs = dict(IV=" ".join(iv), OPV=" ".join(opv), VDD=f"{kit.supply:.4g}",
                VREF=f"{kit.supply / 2:.4g}", VSTEP=f"{vstep:g}")
    return ng.Job(name=f"vdsat-{corner}-{temp:g}", bench=VDSAT_BENCH, kit=kit, corner=corner,
                  temp=temp, includes={"dut.inc": "\n".join(lines) + "\n"}, subs=subs)


def load_vdsat(kit: Kit, rundir: Path, devices: list[tuple]) -> dict:
    """tag -> {"vds": V, "id": A, "gds": S} (magnitudes) of one vdsat bench run."""
    names, a = _read(rundir / "gds.txt")
    col = {n.lower(): j for j, n in enumerate(names)}
    return {tag: {"vds": a[:, 0], "id": np.abs(a[:, col[f"i(vm{tag})".lower()]]),
                  "gds": np.abs(a[:, col[kit.op_vector(kind, f"x{tag}", "gds").lower()]])}
            for tag, kind, *_ in devices}


# ------------------------------------------------------------------------------------------
# extraction
def vt_sqrt(vgs: np.ndarray, idd: np.ndarray) -> tuple[float, float]:
    """(Vt, slope of sqrt(ID)) from the tangent at the steepest point of sqrt(ID)(VGS)."""
    s = np.sqrt(np.maximum(idd, 0.0))
    ds = np.gradient(s, vgs)
    j = int(np.argmax(ds))
    return float(vgs[j] - s[j] / ds[j]), float(ds[j])


def n_factor(vgs, idd, vt, temp) -> float:
    ut = K_B_Q * (temp + 273.15)
    lni = np.log(np.maximum(idd, 1e-30))
    d = np.gradient(lni, vgs)
    m = vgs < vt - 0.1
    return float(1.0 / (ut * np.max(d[m])))


def lam_at(sw: Sweeps, kind: str, i: int, vgs_target: float, vref: float, win: float) -> float:
    """lambda = (dID/dVDS)/ID at VDS=vref, straight-line fit over vref +- win, at VGS target
    (interpolated between the VGS levels of the ID(VDS) sweep)."""
    m = np.abs(sw.vds - vref) <= win + 1e-9
    lam = []
    for row in sw.id_d[kind, i]:
        b, a = np.polyfit(sw.vds[m], row[m], 1)
        lam.append(b / (a + b * vref))
    return float(np.interp(vgs_target, sw.vg_lv, lam))


def vdsat_rows(sw: Sweeps, kind: str, i: int, vref: float, factor: float = 2.0) -> np.ndarray:
    """Saturation voltage of each VG level of the ID(VDS) sweep: the VDS below vref where
    gds = dID/dVDS has risen to twice its value at VDS = vref (below it the device's ro has
    halved: the output-swing row's -6 dB of A0). gds is the difference quotient of
    neighbouring points, placed at their midpoint (its error is a quarter of the central
    difference's on the same grid); the crossing is interpolated in log gds, which falls about
    exponentially through saturation. nan for a level without a crossing below vref."""
    vm = (sw.vds[1:] + sw.vds[:-1]) / 2
    out = []
    for row in sw.id_d[kind, i]:
        g = np.diff(row) / np.diff(sw.vds)
        g2 = factor * float(np.interp(vref, vm, g))
        k = int(np.searchsorted(vm, vref)) - 1      # last midpoint below vref
        while k >= 0 and g[k] < g2:
            k -= 1
        if k < 0 or not g2 > 0:
            out.append(math.nan)
            continue
        la, lb = math.log(g[k]), math.log(max(g[k + 1], 1e-300))
        out.append(float(vm[k] + (math.log(g2) - la) / (lb - la) * (vm[k + 1] - vm[k])))
    return np.array(out)


def vdsat_at(sw: Sweeps, kind: str, i: int, vgs_target: float, vref: float) -> float:
    """Saturation voltage (vdsat_rows) at VGS target, interpolated between the VG levels of the
    ID(VDS) sweep (as lam_at does for lambda)."""
    v = vdsat_rows(sw, kind, i, vref)
    ok = np.isfinite(v)
    return float(np.interp(vgs_target, sw.vg_lv[ok], v[ok]))


def fit_device(kit: Kit, sw: Sweeps, kind: str, temp: float) -> dict:
    """Fits of one device kind at one corner/temperature."""
    ls, ws = geometry(kit)
    phi2 = float(_fitcfg(kit).get("phi2", PHI2))
    vref = kit.supply / 2
    lref, wref = ls[1], ws[-1]
    iw = ws.index(wref)
    out = {"phi2": phi2, "vt_L": {}, "kp_L": {}, "n_L": {}, "gamma_L": {}, "lam": {},
           "gm_corr": {}, "gm_corr_lin": {}, "lam_v": {}, "vt_W": {}, "kp_W": {},
           "gm_id": {}, "vdsat_v": {}, "vds_k": {}, "jd_op": {}, "vdsat_op": {}}
    for il, l in enumerate(ls):
        for jw, w in enumerate(ws):
            i = il * len(ws) + jw
            vt, sl = vt_sqrt(sw.vgs, sw.id[kind, i])
            kp = 2 * sl ** 2 * l / w
            if l == lref:
                out["vt_W"][key(w)] = vt
                out["kp_W"][key(w)] = kp
            if jw != iw:
                continue
            out["vt_L"][key(l)] = vt
            out["kp_L"][key(l)] = kp
            out["n_L"][key(l)] = n_factor(sw.vgs, sw.id[kind, i], vt, temp)
            vts = [vt_sqrt(sw.vgs_b, row)[0] for row in sw.id_b[kind, i]]
            x = np.sqrt(phi2 + sw.vsb) - math.sqrt(phi2)
            g, _ = np.polyfit(x, vts, 1)
            out["gamma_L"][key(l)] = float(g)
            out["lam"][key(l)] = lam_at(sw, kind, i, vt + VEFF_LAM, vref, 0.1 * kit.supply)
            ratios, gmid = [], {}
            for ve in VEFFS:
                idv = np.interp(vt + ve, sw.vgs, sw.id[kind, i])
                gmv = np.interp(vt + ve, sw.vgs, sw.gm[kind, i])
                ratios.append((2 * idv / ve) / gmv)
                gmid[key(ve)] = float(gmv / idv)
            out["gm_corr"][key(l)] = float(math.exp(np.mean(np.log(ratios))))
            # two-parameter form: ID/gm = (k1 Veff + v0) / 2, line fit over Veff 0.15..0.25
            vv = np.linspace(min(VEFFS), max(VEFFS), 11)
            idgm = (np.interp(vt + vv, sw.vgs, sw.id[kind, i])
                    / np.interp(vt + vv, sw.vgs, sw.gm[kind, i]))
            k1, v0 = np.polyfit(vv, 2 * idgm, 1)
            out["gm_corr_lin"][key(l)] = [float(k1), float(v0)]
            out["lam_v"][key(l)] = {key(ve): lam_at(sw, kind, i, vt + ve, vref, 0.1 * kit.supply)
                                    for ve in VEFFS}
            out["gm_id"][key(l)] = gmid
            if sw.vth:
                _op_tables(out, sw, kind, i, w, l, vt)
            out["vdsat_v"][key(l)] = {key(ve): vdsat_at(sw, kind, i, vt + ve, vref)
                                      for ve in VEFFS}
            # straight lines over every VG level in VDSAT_LIN_RANGE (no interpolation): the
            # plan evaluates them at the Veff a corner really has
            ve_row = sw.vg_lv - vt
            out["vds_k"][key(l)] = {}
            for fk in GDS_FACTORS:
                vrow = vdsat_rows(sw, kind, i, vref, fk)
                mk = ((ve_row >= VDSAT_LIN_RANGE[0] - 1e-9) & (ve_row <= VDSAT_LIN_RANGE[1] + 1e-9)
                      & np.isfinite(vrow))
                c1, c0 = np.polyfit(ve_row[mk], vrow[mk], 1)
                out["vds_k"][key(l)][f"{fk:g}"] = [float(c1), float(c0)]
    if sw.vth:
        n0 = len(ls) * len(ws)
        for j, (w, l) in enumerate(long_geometry(kit)):
            _op_tables(out, sw, kind, n0 + j, w, l, vt_sqrt(sw.vgs, sw.id[kind, n0 + j])[0])
    lk = [float(k) for k in out["lam"]]
    lv = np.array(list(out["lam"].values()))
    inv = 1 / np.array(lk)
    out["lam_a"] = float(np.sum(lv * inv) / np.sum(inv ** 2))
    a2, b2 = np.polyfit(inv, lv, 1)
    out["lam_ab"] = [float(a2), float(b2)]
    out["gm_corr_mean"] = float(math.exp(np.mean(np.log(list(out["gm_corr"].values())))))
    r = key(lref)
    out.update(vt=out["vt_L"][r], kp=out["kp_L"][r], n=out["n_L"][r], gamma=out["gamma_L"][r])
    return out


def check_rows(kit: Kit, sw: Sweeps, fits: dict) -> list[dict]:
    """Square-law hand formulas vs ngspice op point at Veff = 0.15, 0.2, 0.25 V (W = wref)."""
    ls, ws = geometry(kit)
    iw = len(ws) - 1
    rows = []
    for kind in KINDS:
        f = fits[kind]
        for il, l in enumerate(ls):
            i = il * len(ws) + iw
            vt = f["vt_L"][key(l)]
            lam = f["lam"][key(l)]
            k = f["gm_corr"][key(l)]
            for ve in VEFFS:
                v = vt + ve
                idv = float(np.interp(v, sw.vgs, sw.id[kind, i]))
                gm = float(np.interp(v, sw.vgs, sw.gm[kind, i]))
                gds = float(np.interp(v, sw.vgs, sw.gds[kind, i]))
                id_h = f["kp_L"][key(l)] / 2 * ws[iw] / l * ve ** 2
                gm_h = 2 * idv / ve
                k1, v0 = f["gm_corr_lin"][key(l)]
                gm_lin = 2 * idv / (k1 * ve + v0)
                gds_v = f["lam_v"][key(l)][key(ve)] * idv
                a2, b2 = f["lam_ab"]
                gds_ab = (a2 / l + b2) * idv
                gds_h = lam * idv
                gds_a = f["lam_a"] / l * idv
                rows.append(dict(
                    dev=kind, L=l, W=ws[iw], veff=ve, id=idv, gm=gm, gds=gds,
                    err_id=id_h / idv - 1, err_gm=gm_h / gm - 1, err_gm_corr=gm_h / k / gm - 1,
                    err_gm_lin=gm_lin / gm - 1, err_gds_v=gds_v / gds - 1,
                    err_gds_ab=gds_ab / gds - 1,
                    err_gds=gds_h / gds - 1, err_gds_a=gds_a / gds - 1,
                    gain=gm / gds, gain_h=2 / (lam * ve), err_gain=(2 / (lam * ve)) / (gm / gds) - 1,
                    err_gain_corr=(2 / (k * lam * ve)) / (gm / gds) - 1))
    return rows


# ------------------------------------------------------------------------------------------
@dataclass
class Fits:
    kit: str
    meta: dict
    fits: dict                       # corner -> temp key -> kind -> dict
    check: list = field(default_factory=list)
    sweeps: dict = field(default_factory=dict, repr=False)   # (corner, temp key) -> Sweeps
    times: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict, repr=False)    # (corner, temp key) -> load_noise
    workdir: Path | None = None      # the run folders fitted (fit again: --refit)

    def get(self, corner="tt", temp=27.0, kind="nmos") -> dict:
        return self.fits[corner][f"{temp:g}"][kind]

    def to_json(self) -> dict:
        return {"kit": self.kit, "meta": self.meta, "fits": self.fits, "check": self.check}


def json_path(kit_name: str) -> Path:
    return ROOT / "build" / kit_name / "analysis" / "devfit.json"


def load_fits(kit_name: str) -> dict:
    p = json_path(kit_name)
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `python3 -m icicle.analysis.devfit "
                                f"--kit {kit_name}` first")
    return json.loads(p.read_text())


def _rounded(x, digits: int = SIG_DIGITS):
    """x with every float rounded to `digits` significant digits (dicts and lists walked)."""
    if isinstance(x, float):
        return float(f"{x:.{digits - 1}e}") if math.isfinite(x) else x
    if isinstance(x, dict):
        return {k: _rounded(v, digits) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_rounded(v, digits) for v in x]
    return x


def _temp_key(t: float) -> str:
    return f"{t:g}"


def simulate(kit: Kit, workdir: Path, corners: list[str], temps: list[float],
             workers: int | None = None, progress: bool = True) -> None:
    """Run both benches into workdir: the I-V bench per corner (folder <corner>), then the
    capacitance / noise bench per corner and temperature (folder noise-<corner>-<temp>), each
    geometry biased at Veff = VEFF_NOISE from that corner's own Vt."""
    res = ng.run_many([make_job(kit, c, temps) for c in corners], workdir, workers=workers,
                      progress=progress)
    njobs = [make_noise_job(kit, noise_vgs(kit, load_sweeps(kit, r.dir, t)), c, t)
             for c, r in zip(corners, res) for t in temps]
    ng.run_many(njobs, workdir, workers=workers, progress=progress)


def run_contents(kit: Kit, workdir: Path) -> tuple[list[str], list[float]]:
    """Corners and temperatures of the characterisation in workdir (for a fit again)."""
    corners = [c for c in kit.corners if any((workdir / c).glob("idvg_*.txt"))]
    if not corners:
        raise FileNotFoundError(f"{workdir}: no characterisation run of kit {kit.name} "
                                "(no <corner>/idvg_<temp>.txt): simulate first")
    temps = sorted(float(f.stem.split("_", 1)[1]) for f in (workdir / corners[0]).glob("idvg_*.txt"))
    return corners, temps


def _op_tables(out: dict, sw: "Sweeps", kind: str, i: int, w: float, l: float,
               vt: float) -> None:
    """The model's own op quantities of sweep device i (W w, L l) at VDS = VREF: the drain
    current per square at each op-point Veff (|VGS| - the model's vth, what the matched-pair
    rule reads) of VEFF_OP (jd_op), and its saturation voltage (BSIM4 vdsat, PSP vdss), a
    line in the fits' Veff (VGS - vt) over VDSAT_LIN_RANGE (vdsat_op)."""
    veff_op = sw.vgs - sw.vth[kind, i]
    o = np.argsort(veff_op)
    out["jd_op"][key(l)] = {key(v): float(np.interp(v, veff_op[o], sw.id[kind, i][o]) * l / w)
                            for v in VEFF_OP}
    vv = np.linspace(*VDSAT_LIN_RANGE, 11)
    c1, c0 = np.polyfit(vv, np.interp(vt + vv, sw.vgs, sw.vdsat_op[kind, i]), 1)
    out["vdsat_op"][key(l)] = [float(c1), float(c0)]


def fit(kit: Kit, workdir: Path, corners: list[str], temps: list[float]) -> Fits:
    """Every fit of the runs in workdir (see the module docstring). Each number is rounded to
    SIG_DIGITS significant digits: the least-squares fits differ in their last digits (~1e-12)
    with the BLAS kernel and thread count, and the fits, the report and the plots must be the
    same on any machine."""
    ls, ws = geometry(kit)
    meta = dict(bench=str(BENCH.relative_to(ROOT)), L=ls, W=ws, lref=ls[1], wref=ws[-1],
                vref=kit.supply / 2, phi2=float(_fitcfg(kit).get("phi2", PHI2)),
                veff=list(VEFFS), veff_lam=VEFF_LAM, pmos_sign="magnitudes (|Vt|, |ID|)",
                vt_method="sqrt(ID) tangent at max slope, saturation VDS=vref, VSB=0",
                gm_corr="gm = 2 ID / (Veff * k), k = gm_corr[L]",
                lam_method="dID/dVDS / ID at VDS=vref (line fit over vref +- 0.1 supply), "
                           "Veff=0.2",
                vdsat_method="VDS below vref where dID/dVDS = 2 x its value at vref "
                             "(midpoint difference quotients, log-gds crossing), per VG level; "
                             "vdsat_v interpolated to Veff, vds_k['2'] = [c1, c0] its line fit over "
                             f"Veff {VDSAT_LIN_RANGE[0]:g}..{VDSAT_LIN_RANGE[1]:g} V; W = wref",
                noise_bench=str(NOISE_BENCH.relative_to(ROOT)),
                noise_bias=f"Veff={VEFF_NOISE} V (own Vt per geometry), VDS=vref, VSB=0",
                cox_method=f"Cgg/(W L), Cgg = Im(Ig)/(2 pi f) at {F_CGG:g} Hz, saturation: "
                           "includes overlap and fringe (cgg_fit = [area F/um2, per-W F/um])",
                gamma_noise_method=f"S_id(white)/(4 k T gm), white = S_id({F_WHITE:g} Hz) less "
                                   "the extrapolated K/f^ef; gm from AC at the same bias",
                flicker_method=f"S_id = K/f^ef fitted over {FLICKER_BAND[0]:g}-"
                               f"{FLICKER_BAND[1]:g} Hz; fc where K/f^ef = white; "
                               "kf_area = fc W L (not W-invariant at fixed Veff: fc ~ gm/(WL)); "
                               "kf_v = K/gm^2 W L (V^2 um2; S_vg = kf_v/(W L f^ef))",
                digits=f"every fitted number rounded to {SIG_DIGITS} significant digits")
    fits, sweeps, noise = {}, {}, {}
    for c in corners:
        fits[c] = {}
        for t in temps:
            tk = _temp_key(t)
            sw = load_sweeps(kit, workdir / c, t)
            sweeps[c, tk] = sw
            nz = load_noise(kit, workdir / f"noise-{c}-{tk}")
            noise[c, tk] = nz
            fits[c][tk] = {k: {**fit_device(kit, sw, k, t), **noise_fit(kit, nz, k, t)}
                           for k in KINDS}
    ck = ("tt", "27") if ("tt", "27") in sweeps else next(iter(sweeps))
    check = check_rows(kit, sweeps[ck], fits[ck[0]][ck[1]])
    meta["check_at"] = list(ck)
    return Fits(kit.name, _rounded(meta), _rounded(fits), _rounded(check), sweeps, noise=noise,
                workdir=Path(workdir))


def characterise(kit, workdir: Path | None = None, corners=None, temps=None,
                 workers: int | None = None, progress: bool = True,
                 write_json: bool = True) -> Fits:
    kit = kitmod.load(kit) if isinstance(kit, str) else kit
    corners = list(corners or kit.corners)
    temps = [float(t) for t in (temps or kit.temps)]
    workdir = Path(workdir or ROOT / "build" / kit.name / "analysis" / "device")
    t0 = time.time()
    simulate(kit, workdir, corners, temps, workers, progress)
    t1 = time.time()
    f = fit(kit, workdir, corners, temps)
    f.times = dict(simulate=t1 - t0, fit=time.time() - t1)
    if write_json:
        write_fits(f)
    return f


def write_fits(f: Fits, path: Path | None = None) -> Path:
    p = Path(path or json_path(f.kit))
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(f.to_json(), indent=1))
    return p


# ------------------------------------------------------------------------------------------
# reports
def mim_corners(kit, workdir: Path | None = None) -> dict:
    """Capacitance of a 10 x 10 um MIM plate under the kit's capacitor corner sections (low,
    high, typ; typ defaults to the tt corner), ngspice at 1 MHz; ratios to typ. Cached in
    build/<kit>/analysis/mim.json under the lines simulated."""
    import json
    corners = dict(kit.data["capacitor"].get("corners") or {})
    if "low" not in corners or "high" not in corners:
        raise ng.SimError(f"kit {kit.name}: kits/{kit.name}/kit.yaml capacitor.corners needs "
                          "'low' and 'high' library sections")
    corners.setdefault("typ", kit.data["corners"]["tt"])
    pdk = str(kit.pdk_path)
    lines = {k: [y for x in v for y in kit.section_lines(x.format(pdk=pdk))]
             for k, v in corners.items()}
    side = 10.0
    dut = _mim_dut(kit, side, side)
    f = ROOT / "build" / kit.name / "analysis" / "mim.json"
    key = {"lines": lines, "dut": dut}
    if f.is_file():
        d = json.loads(f.read_text())
        if d.get("key") == key:
            return d["mim"]
    wd = Path(workdir or f.parent / "mim")
    jobs = [ng.Job(f"mim_{k}", MIM_BENCH, kit,
                   subs={"LIBS": "\n".join(v)}, includes={"dut.inc": dut})
            for k, v in lines.items()]
    res = {j.name[4:]: r["cmim"] for j, r in zip(jobs, ng.run_many(jobs, wd, progress=False))}
    out = {"typ_F": res["typ"], "side_um": side, "low": res["low"] / res["typ"],
           "high": res["high"] / res["typ"]}
    if out["low"] > out["high"]:                # the kit names them the other way round
        out["low"], out["high"] = out["high"], out["low"]
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps({"key": key, "mim": out}, indent=1))
    return out


def _mim_dut(kit: Kit, w: float, l: float) -> str:
    return f".subckt mimdut p n\n{kit.cap('c1', 'p', 'n', w=w, l=l)}\n.ends\n"


def mim_plates(kit: Kit, sizes: list[tuple[float, float]], workdir: Path) -> list[float]:
    """Capacitance (F) of one plate of each (w, l) um in ngspice at 1 MHz, tt sections: the
    simulation's word against the kit facts of Kit.cap_value."""
    libs = "\n".join(kit.model_lines("tt"))
    jobs = [ng.Job(f"mim_{w:g}x{l:g}", MIM_BENCH, kit, subs={"LIBS": libs},
                   includes={"dut.inc": _mim_dut(kit, w, l)}) for w, l in sizes]
    return [r["cmim"] for r in ng.run_many(jobs, workdir, progress=False)]


def mim_mismatch(kit: Kit, w: float, l: float, workdir: Path, n: int = 200,
                 seed: int = 7) -> float:
    """sigma of dC/C of one w x l um plate from a fixed-seed Monte Carlo of the kit's own
    mismatch section (two plates, sigma of their difference / sqrt(2)): the simulation's word
    against Kit.cap_mismatch."""
    job = ng.Job("mim_mc", MIM_MC_BENCH, kit, "tt", 27, includes={"dut.inc": _mim_dut(kit, w, l)},
                 subs={"NMC": n, "SEED": seed}, mismatch=True)
    r = ng.run_many([job], workdir, progress=False)[0]
    d = np.array([v for k, v in r.values.items() if k.startswith("dcc")])
    if len(d) != n:
        raise ng.SimError(f"{MIM_MC_BENCH.name}: {len(d)} of {n} samples [run folder {r.dir}]")
    return float(d.std(ddof=1) / math.sqrt(2))


def fit_table(f: Fits, corner="tt", temp=27.0) -> str:
    ls = f.meta["L"]
    hdr = ("| dev | Vt (V) | gamma (V^0.5) | K' (uA/V^2) | n | "
           + " | ".join(f"lambda L={l:g} (1/V)" for l in ls) + " | lam_a (um/V) | "
           + " | ".join(f"k L={l:g}" for l in ls) + " |")
    out = [f"Fits {f.kit} {corner} {temp:g} C (L={f.meta['lref']:g} W={f.meta['wref']:g} um "
           f"for Vt, gamma, K', n; 2phiF={f.meta['phi2']} V)", "", hdr,
           "|" + "---|" * (hdr.count("|") - 1)]
    for kind in KINDS:
        d = f.get(corner, temp, kind)
        out.append(f"| {kind} | {d['vt']:.3f} | {d['gamma']:.3f} | {d['kp'] * 1e6:.0f} | "
                   f"{d['n']:.2f} | " + " | ".join(f"{d['lam'][key(l)]:.3f}" for l in ls)
                   + f" | {d['lam_a']:.4f} | "
                   + " | ".join(f"{d['gm_corr'][key(l)]:.2f}" for l in ls) + " |")
    out += ["", "gm correction, two-parameter form gm = 2 ID / (k1 Veff + v0) (Veff 0.15..0.25 V)"
            " and lambda = a/L + b:", "",
            "| dev | " + " | ".join(f"k1, v0 (V) L={l:g}" for l in ls) + " | a (um/V), b (1/V) |",
            "|---|" + "---|" * (len(ls) + 1)]
    for kind in KINDS:
        d = f.get(corner, temp, kind)
        out.append(f"| {kind} | " + " | ".join(
            "{:.3f}, {:.4f}".format(*d["gm_corr_lin"][key(l)]) for l in ls)
            + " | {:.4f}, {:+.4f} |".format(*d["lam_ab"]))
    d0 = f.get(corner, temp, "nmos")
    if "cox" in d0:
        ws = f.meta["W"]
        out += ["", f"Gate capacitance and noise (Veff = {VEFF_NOISE} V, VDS = {f.meta['vref']:g} V; "
                "cox = saturation Cgg/(W L), incl. overlap; kf_area = fc W L at W = "
                f"{f.meta['wref']:g} um with its max/min over W = {ws[0]:g}..{ws[-1]:g} um; "
                "kf_v = S_vg f W L, max/min over all nine geometries):", "",
                "| dev | " + " | ".join(f"cox L={l:g} (fF/um2)" for l in ls)
                + " | Cgg = a WL + b W: a (fF/um2), b (fF/um) | "
                + " | ".join(f"gamma_noise L={l:g}" for l in ls)
                + " | ef | " + " | ".join(f"fc L={l:g} (MHz)" for l in ls)
                + " | kf_area (Hz um2) | over W | kf_v (V^2 um2) | scatter |",
                "|---|" + "---|" * (3 * len(ls) + 6)]
        for kind in KINDS:
            d = f.get(corner, temp, kind)
            wr = key(f.meta["wref"])
            out.append(
                f"| {kind} | " + " | ".join(f"{d['cox_L'][key(l)] * 1e15:.2f}" for l in ls)
                + " | {:.2f}, {:.3f} | ".format(d["cgg_fit"][0] * 1e15, d["cgg_fit"][1] * 1e15)
                + " | ".join(f"{d['gamma_noise_L'][key(l)]:.2f}" for l in ls)
                + f" | {d['ef']:.2f} | "
                + " | ".join(f"{d['fc_LW'][key(l)][wr] / 1e6:.3g}" for l in ls)
                + f" | {d['kf_area']:.3g} | x{d['kf_area_scatter_W']:.1f} | {d['kf_v']:.3g} | "
                  f"x{d['kf_v_scatter']:.2f} |")
    return "\n".join(out)


def vdsat_table(f: Fits, corner: str, temp: float) -> str:
    """vdsat (gds = 2 x gds(VREF)) against the square law's Veff/n (n = n_L), W = wref."""
    ls = f.meta["L"]
    out = [f"Saturation voltage {f.kit} {corner} {temp:g} C (W={f.meta['wref']:g} um): vdsat / "
           "Veff/n (V), n = n_L; vdsat = c1 Veff + c0", "",
           "| dev | L | " + " | ".join(f"Veff={ve:g}" for ve in VEFFS) + " | c1, c0 (V) |",
           "|---|---|" + "---|" * (len(VEFFS) + 1)]
    for kind in KINDS:
        d = f.get(corner, temp, kind)
        for l in ls:
            n = d["n_L"][key(l)]
            out.append(f"| {kind} | {l:g} | " + " | ".join(
                f"{d['vdsat_v'][key(l)][key(ve)]:.3f} / {ve / n:.3f}" for ve in VEFFS)
                + " | {:.3f}, {:+.3f} |".format(*d["vds_k"][key(l)]["2"]))
    return "\n".join(out)


def corner_table(f: Fits, temp=27.0) -> str:
    out = [f"Vt (V) and K' (uA/V^2) by corner, {temp:g} C", "",
           "| corner | nmos Vt | nmos K' | pmos Vt | pmos K' |", "|---|---|---|---|---|"]
    for c in f.fits:
        if f"{temp:g}" not in f.fits[c]:
            continue
        n, p = f.get(c, temp, "nmos"), f.get(c, temp, "pmos")
        out.append(f"| {c} | {n['vt']:.3f} | {n['kp'] * 1e6:.0f} | {p['vt']:.3f} | "
                   f"{p['kp'] * 1e6:.0f} |")
    return "\n".join(out)


def error_table(f: Fits) -> str:
    out = [f"Square law vs ngspice op point ({f.kit} {' '.join(f.meta['check_at'])} C, "
           f"W={f.meta['wref']:g} um, VDS={f.meta['vref']:g} V); errors in % (hand/sim - 1)", "",
           "| dev | L | Veff | ID (uA) | gm/ID sim | ID=K'/2 W/L Veff^2 | gm=2ID/Veff | "
           "gm=2ID/(k Veff) | gm=2ID/(k1 Veff+v0) | gds=lam ID | gds=lam(Veff) ID | "
           "gds=lam_a/L ID | gds=(a/L+b) ID | A=2/(lam Veff) | A/k | A sim |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in f.check:
        out.append(f"| {r['dev']} | {r['L']:g} | {r['veff']:g} | {r['id'] * 1e6:.1f} | "
                   f"{r['gm'] / r['id']:.2f} | {100 * r['err_id']:+.0f} | "
                   f"{100 * r['err_gm']:+.0f} | {100 * r['err_gm_corr']:+.1f} | "
                   f"{100 * r['err_gm_lin']:+.1f} | "
                   f"{100 * r['err_gds']:+.1f} | {100 * r['err_gds_v']:+.1f} | "
                   f"{100 * r['err_gds_a']:+.0f} | {100 * r['err_gds_ab']:+.0f} | "
                   f"{100 * r['err_gain']:+.0f} | {100 * r['err_gain_corr']:+.1f} | "
                   f"{r['gain']:.1f} |")
    return "\n".join(out)


def _q(x):
    """x (a number or an array) at PLOT_DIGITS significant digits: the plots draw only what
    is the same on every machine (see fit())."""
    if np.ndim(x) == 0:
        return _rounded(float(x), PLOT_DIGITS)
    return np.array([_rounded(float(v), PLOT_DIGITS) for v in np.ravel(x)]).reshape(np.shape(x))


def plots(kit, fits: Fits, outdir: Path) -> list[Path]:
    """The three report figures (gm/ID, intrinsic gain, ID(VDS)), drawn from the fits and the
    sweeps at PLOT_DIGITS significant digits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    kit = kitmod.load(kit) if isinstance(kit, str) else kit
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    c, t = fits.meta["check_at"]
    sw = fits.sweeps[c, t]
    ls, ws = fits.meta["L"], fits.meta["W"]
    iw = len(ws) - 1
    files = []
    # gm/ID vs Veff
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ax, kind in zip(axs, KINDS):
        d = fits.fits[c][t][kind]
        for il, l in enumerate(ls):
            i = il * len(ws) + iw
            ve = sw.vgs - d["vt_L"][key(l)]
            m = (ve > -0.1) & (ve < 0.6)
            ax.plot(_q(ve[m]), _q((sw.gm[kind, i] / sw.id[kind, i])[m]), label=f"sim L={l:g}")
        v = np.linspace(0.08, 0.6, 100)
        ax.plot(_q(v), _q(2 / v), "k--", label="2/Veff")
        k = d["gm_corr_mean"]
        ax.plot(_q(v), _q(2 / (k * v)), "k:", label=f"2/(k Veff), k={k:.2f}")
        ax.axvspan(min(VEFFS), max(VEFFS), color="0.9")
        ax.set_ylim(0, 30)
        ax.set_xlabel("Veff = VGS - Vt (V)")
        ax.set_title(f"{kit.name} {kind} {c} {t} C")
        ax.grid(alpha=.3)
    axs[0].set_ylabel("gm/ID (1/V)")
    axs[1].legend(fontsize=7)
    fig.tight_layout()
    p = outdir / f"{kit.name}-gmid.png"
    fig.savefig(p, dpi=100)
    plt.close(fig)
    files.append(p)
    # intrinsic gain vs L
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for kind, col in zip(KINDS, ("C0", "C3")):
        d = fits.fits[c][t][kind]
        a_sim = [r["gain"] for r in fits.check if r["dev"] == kind and r["veff"] == VEFF_LAM]
        a_h = [2 / (d["lam"][key(l)] * VEFF_LAM) for l in ls]
        lx = np.linspace(min(ls) * 0.9, max(ls) * 1.1, 50)
        ax.plot(_q(ls), _q(a_sim), "o-", color=col, label=f"{kind} sim gm/gds")
        ax.plot(_q(ls), _q(a_h), "x--", color=col, label=f"{kind} 2/(lam(L) Veff)")
        ax.plot(_q(lx), _q(2 * lx / (d["lam_a"] * VEFF_LAM)), ":", color=col,
                label=f"{kind} lam=a/L, a={d['lam_a']:.3f}")
    ax.set_xlabel("L (um)")
    ax.set_ylabel(f"intrinsic gain at Veff={VEFF_LAM} V")
    ax.set_title(f"{kit.name} {c} {t} C, W={ws[iw]:g} um")
    ax.grid(alpha=.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    p = outdir / f"{kit.name}-gain.png"
    fig.savefig(p, dpi=100)
    plt.close(fig)
    files.append(p)
    # ID vs VDS with the fitted model
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4))
    il = ls.index(fits.meta["lref"])
    i = il * len(ws) + iw
    l, w = ls[il], ws[iw]
    vref = fits.meta["vref"]
    for ax, kind in zip(axs, KINDS):
        d = fits.fits[c][t][kind]
        vt = d["vt_L"][key(l)]
        kp, lam = d["kp_L"][key(l)], d["lam"][key(l)]
        for ve, col in zip(VEFFS, ("C0", "C1", "C2")):
            j = int(np.argmin(np.abs(sw.vg_lv - (vt + ve))))
            vel = sw.vg_lv[j] - vt
            ax.plot(_q(sw.vds), _q(sw.id_d[kind, i][j] * 1e6), color=col, label=f"sim Veff={vel:.3f}")
            vd = sw.vds
            core = np.where(vd < vel, kp * w / l * (vel * vd - vd ** 2 / 2), kp / 2 * w / l * vel ** 2)
            ax.plot(_q(vd), _q(core * (1 + lam * (vd - vref)) * 1e6), "--", color=col)
        ax.set_xlabel("|VDS| (V)")
        ax.set_ylabel("|ID| (uA)")
        ax.set_title(f"{kind} W={w:g} L={l:g}: sim (solid), K', lam fit (dashed)", fontsize=8)
        ax.grid(alpha=.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    p = outdir / f"{kit.name}-idvd.png"
    fig.savefig(p, dpi=100)
    plt.close(fig)
    files.append(p)
    return files


def main(argv=None) -> int:
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--quick", action="store_true", help="tt, ss, ff, sf, fs at 27 C only")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--plots", default=str(ROOT / "docs" / "analysis"))
    ap.add_argument("--refit", metavar="RUN_DIR", type=Path,
                    help="fit again from the run folders of an earlier characterisation "
                         "(its corners and temperatures), without simulating")
    ap.add_argument("--json", type=Path, help="where the fits go (default "
                    "build/<kit>/analysis/devfit.json)")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    t0 = time.time()
    kit = kitmod.load(a.kit)
    if a.refit:
        try:
            corners, temps = run_contents(kit, a.refit)
        except FileNotFoundError as e:
            print(f"devfit: {e}")
            return 2
        f = fit(kit, a.refit, corners, temps)
        f.times = dict(simulate=0.0, fit=time.time() - t0)
    else:
        f = characterise(kit, corners=None, temps=[27.0] if a.quick else None,
                         workers=a.workers, write_json=False)
    jp = write_fits(f, a.json)
    print(f"\n[devfit] simulate: {f.times['simulate']:.1f} s, fit: {f.times['fit']:.1f} s")
    print()
    print(fit_table(f))
    print()
    print(corner_table(f))
    print()
    print(error_table(f))
    for c, t in (("tt", 27.0), ("ss", 125.0)):
        if f"{t:g}" in f.fits.get(c, {}):
            print()
            print(vdsat_table(f, c, t))
    t1 = time.time()
    files = plots(kit, f, Path(a.plots))
    print(f"\n[devfit] plots: {time.time() - t1:.1f} s -> {', '.join(str(p) for p in files)}")
    print(f"[devfit] json: {jp}")
    print(f"[devfit] total: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
