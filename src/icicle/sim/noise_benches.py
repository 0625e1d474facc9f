"""kT/C noise of integrator 1's sampling network: .noise, and a transient with a sized, seeded
random source.

    python3 -m icicle.sim.noise_benches --kit sky130 [--temps 27 125] [--runs 8]

The modulator's transient has no device noise (ngspice transients are noiseless); its noise
runs add kT/C and OTA noise as sources sized against .noise.  This module holds the method to
a check on the simplest case, integrator 1's sampling network (the modulator's bootstrapped
input switch, its TG top-plate switch to a fixed level, the budget's Cs1 drawn as the kit MIM;
bottom-plate sampling):

1. benches/sampling_tb-noise.spice: .noise of v(b,t) (the voltage the top switch freezes on
   Cs) with both switches on, input-referred to a 0 V source Vl in series with the loop (where
   the transient puts its noise source), and the loop impedance Z seen by Vl (AC): R_loop =
   Re Z, C_loop from Im Z (Cs with the switches' parasitics), tau = R_loop C_loop.
   Density: at Vds = 0 the switches are in thermal equilibrium, so the series density is
   Nyquist's S = 4kT R_loop and its integral kT/C_loop, whatever the Ron.  The kits' .noise
   does not obey it: the density at the low end is 0.91x (sky130, BSIM4 tnoimod=1) and 1.78x
   (sg13g2, PSP) 4kT R_loop at tt/27 C (model_vs_nyq in the table), so its integral is not
   kT/C; the source is sized from S = 4kT R_loop and the model's figure is reported beside.
2. The equivalent source: one seeded ``trrandom`` per network in series with the loop, white
   density S (``trnoise`` cannot be seeded in this ngspice build: icicle.sim.seeding).  It
   holds a Gaussian value for one step dt: the one-sided density at low frequency is
   2 sigma^2 dt, so sigma = sqrt(S / (2 dt)).  Through the one-pole loop the held source gives
   the loop's variance less up to dt / (2 tau) between its steps (2.5 % at dt = tau/DT_DIV).
   The source keeps the on-state density while a switch opens, where a real switch's noise
   rises with its resistance: an opening slow against tau lowers the sampled variance (edges
   of tau/4: 0.898 of kT/Cs1 against 0.952 with edges of tau/20, SKY130, the same four seeds
   of 240 samples), so the phase edges take one noise step, dt = tau/DT_DIV.
   The loop's capacitance holds the switches' parasitics besides Cs1 (c_loop in the .noise
   bench, 6 % above Cs1 on SKY130): the sampled variance is near kT/c_loop, reported against
   kT/Cs1 as the row asks.
3. benches/sampling_tb-ktc.spice: K_COPIES networks, each with its own source, clocked by ideal
   phases, n_per periods, every time a whole number of noise steps plus half a step; the
   variance of the frozen samples v(b,t) against kT/Cs1.  `runs` such transients, each with
   its own seed (SEED, SEED + 1, ...), run in parallel and are pooled.  A variance estimate
   from N Gaussian samples has a relative std of sqrt(2/N): N >= 4500 for 2 %.  The same
   deck gives the same samples on every run (tests/test_noise_repeats.py).

Recorded: records/<kit>/figures/sampling_ktc.json, row ktc_match (ratio = sampled variance /
(kT/Cs1)), with the seeds, the number of samples and the spread of the runs' ratios.
"""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path


from .. import ROOT
from .. import kit as kitmod
from ..circuits import modulator as modmod
from ..circuits.subckt import Subckt
from . import measured
from .ngspice import Job, run_many

BENCHES = ROOT / "benches"
KB = 1.380649e-23
TOL = 0.10            # |sampled / (kT/C) - 1| allowed
DT_DIV = 20           # noise step = tau / DT_DIV (held-source bias up to 1 / (2 DT_DIV))
K_COPIES = 8          # independent networks per transient (same time points, more samples)
N_PER = 76            # clock periods per transient
N_SKIP = 5            # start-up periods dropped (boost caps charging from zero)
RUNS = 8              # transients pooled: 8 x 8 x (76 - 5) = 4544 samples
SEED = 7              # .option seed of run i: SEED + i
# phase lengths in units of tau (the run time is in time points: dt = tau/DT_DIV each):
# phi1e (t1 - te = 8 tau) for the loop's noise to build up from the clean phi2 state
# (1 - exp(-16): exact), top-plate lead te for the bottom plate to settle on the clean input
# (its node is Cs in series with the top plate's ~fF: far faster than tau), phi2 for the
# reset and the bootstrap's recharge (vboost checked against the .noise bench's), gaps for
# non-overlap
PH = {"t1": 10, "te": 2, "t2": 4, "tg": 0.5}


def _tag(t):
    return f"{t:g}C".replace("-", "m")


def network(s: dict) -> dict:
    """dut.inc text: the modulator's switches, their on-state variant, Cs as drawn."""
    kit = s["kit"]
    sw = modmod.signal_switch(kit)
    tsw = modmod.top_switch(kit)
    boost = [d for d in sw.devices if d.kind == "cap"]
    if len(boost) != 1:
        raise ValueError(f"{sw.name}: expected one boost capacitor, found {len(boost)}")
    ct, cb = boost[0].nodes
    # on-state variant: the same lines, boost-cap nodes as ports (the bench forces its voltage)
    text = sw.spice()
    hdr = f".subckt {sw.name} {' '.join(sw.ports)}"
    body = text[text.index(hdr) + len(hdr):text.index(f".ends {sw.name}")]
    swon = (f"* {sw.name} in its on state, boost-cap nodes {ct} {cb} as ports (bench only)\n"
            f".subckt {sw.name}_on {' '.join(sw.ports)} {ct} {cb}{body}.ends {sw.name}_on\n")
    c = Subckt(kit, "cs", ["t", "b"], comment="Cs1 as the modulator draws it (units x plate)")
    side = round(s["side"], 2)            # as modulator.build() rounds the unit plate
    c.cap("Cs", "t", "b", s["units"], (side, side))
    return {"text": text + "\n" + swon + "\n" + tsw.spice() + "\n" + c.spice(),
            "sw": sw.name, "swon": f"{sw.name}_on", "tsw": tsw.name}


def setup(kit_name: str) -> dict:
    from .modulator_benches import get_budget
    from ..circuits import ota as ota_mod
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    z1, _ = ota_mod.size_pair(kit, b)
    v = kit.supply
    hv = float(z1["headroom"]["vcm_in"])
    return {"kit": kit, "cs": float(b["caps"]["cs1"]), "side": float(b["unit_side_um"]),
            "units": modmod.unit_counts(b)["cs1"],
            # top-plate level: OTA1's input common mode of the design (the bias block's vcmi1;
            # it sets the TG's Ron, not the kT/C), measured from the pair's tail rail
            "vcmi": (hv if ota_mod.rails(ota_mod.pol_of(b))["input"] == "vss" else v - hv),
            "vin": v / 2, "vref": v / 2 + float(b["vref"]) / 2, "vdd": v}


def noise_job(s: dict, temp: float, net: dict, corner: str = "tt") -> Job:
    """The .noise bench of the network `net` (network(s))."""
    tper = 400e-9          # boost-voltage run: generous half periods (the modulator's T/2)
    return Job(f"noise_{corner}_{_tag(temp)}",
               BENCHES / "sampling_tb-noise.spice", s["kit"], corner, temp,
               params={"vdd": s["vdd"], "vin": s["vin"], "vcmi": s["vcmi"]},
               includes={"dut.inc": net["text"]},
               subs={"SW": net["sw"], "SWON": net["swon"], "TSW": net["tsw"],
                     "TPER": f"{tper:.4g}", "TSTOP": f"{tper:.4g}",
                     "TMEAS": f"{tper - 5e-9:.4g}", "NPD": 40, "FSTART": "1e3",
                     "FSTOP": "1e13", "FZ": "1e7", "FZ2": "2e7"})


def noise_figures(r) -> dict:
    kt = KB * (r.job.temp + 273.15)
    s_model, v2 = r["s_low"], r["v2_total"]
    if r["s_high"] > 1e-4 * s_model:
        raise RuntimeError(f"{r.dir}: density at the sweep's end {r['s_high']:.3g} is not "
                           f"far below the white level {s_model:.3g}: integral incomplete")
    r1, r2 = r["r_loop_1"], r["r_loop_2"]
    if not (r1 > 0 and abs(r2 / r1 - 1) < 0.02):
        raise RuntimeError(f"{r.dir}: loop resistance {r1:.4g} / {r2:.4g} Ohm at the two "
                           f"frequencies: not a series RC loop")
    enbw = v2 / s_model          # of the model's noise spectrum (its shape, not its level)
    return {"S_model": s_model, "S_nyq": 4 * kt * r1, "r_loop": r1, "c_loop": r["c_loop"],
            "v2_noise": v2, "enbw": enbw, "tau_noise": 1 / (4 * enbw),
            "tau": r1 * r["c_loop"], "vboost": r["vboost"],
            "model_vs_nyq": s_model / (4 * kt * r1)}


def noise_source(S: float, tau: float) -> tuple[float, float]:
    """(sigma, dt) of a held Gaussian source of white one-sided density S (V^2/Hz) at low
    frequency; dt = tau / DT_DIV rounded to 4 digits (the deck's times are whole steps)."""
    dt = float(f"{tau / DT_DIV:.4g}")
    return math.sqrt(S / (2 * dt)), dt


def ktc_job(s: dict, temp: float, nf: dict, net: dict, corner: str = "tt",
            n_per: int = N_PER, k: int = K_COPIES, seed: int = SEED, run: int = 0) -> Job:
    """The sampled-variance transient of the network `net` (network(s)), seeded by `seed`."""
    tau = nf["tau"]
    rms, dt = noise_source(nf["S_nyq"], tau)
    # phase lengths in whole noise steps; every edge half a step off the sources' steps
    t1, te, t2, tg = (round(PH[x] * DT_DIV) * dt for x in ("t1", "te", "t2", "tg"))
    tr = dt                  # edges: one noise step (the switches open fast against tau)
    tper = t1 + t2 + 2 * tg
    toff = dt / 2
    t_end1 = t2 + 2 * tg + t1 + toff     # phi1 falls (in each period)
    nets = []
    for i in range(1, k + 1):
        nets += [f"Vn{i} cmi n{i} trrandom(2 {dt:.12g} 0 {rms:.6g} 0)",
                 f"Xi{i} in b{i} phi1 phi1b vdd 0 {net['sw']}",
                 f"Xt{i} n{i} t{i} phi1e phi1eb vdd 0 {net['tsw']}",
                 f"Xr{i} ref b{i} phi2 phi2b vdd 0 {net['sw']}",
                 f"Xg{i} t{i} vg phi2 phi2b vdd 0 {net['tsw']}",
                 f"Xc{i} t{i} b{i} cs"]
    ns = n_per - N_SKIP
    smp = [f"let d{i} = v(b{i}) - v(t{i})" for i in range(1, k + 1)]
    smp += [f"let x{i} = vector({ns})" for i in range(1, k + 1)]
    smp += ["let j = 0", f"while j < {ns}",
            f"  let ts = {N_SKIP * tper + t_end1 - tr:.12g} + j*{tper:.12g}"]
    for i in range(1, k + 1):
        smp += [f"  meas tran s{i} find d{i} at=$&ts", f"  let x{i}[j] = s{i}"]
    smp += ["  let j = j + 1", "end"]
    # each copy's mean removed (charge injection is a fixed offset), variances pooled
    smp += [f"let var{i} = mean((x{i} - mean(x{i}))^2) * {ns}/{ns - 1}" for i in range(1, k + 1)]
    smp += ["let var_pool = (" + " + ".join(f"var{i}" for i in range(1, k + 1)) + f")/{k}",
            f"let n_samp = {k * ns}", "print var_pool n_samp"]
    # the samples to a file, against their index (in a plot of their own: wrdata writes every
    # vector against its plot's scale, and the transient's is the time)
    smp += ["setplot new", f"let sample = vector({ns})", "setscale sample"]
    smp += [f"let y{i} = tran1.x{i}" for i in range(1, k + 1)]
    smp += ["wrdata samples.txt " + " ".join(f"y{i}" for i in range(1, k + 1))]
    return Job(f"ktc_{corner}_{_tag(temp)}_r{run}",
               BENCHES / "sampling_tb-ktc.spice", s["kit"], corner, temp,
               params={"vdd": s["vdd"], "vin": s["vin"], "vcmi": s["vcmi"], "vref": s["vref"]},
               includes={"dut.inc": net["text"]},
               subs={"K": k, "SW": net["sw"], "TSW": net["tsw"], "NRMS": f"{rms:.6g}",
                     "NDT": f"{dt:.12g}", "TE": f"{te:.12g}", "TPER": f"{tper:.12g}",
                     "TG": f"{tg:.12g}", "T1": f"{t1:.12g}", "T2": f"{t2:.12g}",
                     "TR": f"{tr:.12g}", "TOFF": f"{toff:.12g}", "SEED": seed,
                     "NETS": "\n".join(nets),
                     "TSTEP": f"{dt:.12g}", "TMAX": f"{dt:.12g}",
                     "TSTOP": f"{n_per * tper + toff:.12g}",
                     "TBOOST": f"{(n_per - 1) * tper + t_end1 - tr:.12g}",
                     "SAMPLE": "\n".join(smp)})


def run_kit(kit_name: str, temps=(27.0,), workers: int = 2, root: Path | None = None,
            record: bool = True, verbose: bool = True, n_per: int = N_PER,
            runs: int = RUNS, k: int = K_COPIES, text: str | None = None) -> list[dict]:
    """Both benches at tt for each temperature: `runs` seeded transients of `k` copies each
    (seeds SEED ... SEED + runs - 1), pooled; rows of the table (and the record).
    text: dut.inc text simulated in place of network(s)["text"] (e.g. a copy a test edited);
    nothing is recorded when it is given."""
    s = setup(kit_name)
    root = root or ROOT / "build" / kit_name / "sim" / "noise"
    t0 = time.time()
    net = network(s)
    if text is not None:
        net = {**net, "text": text}
    nres = run_many([noise_job(s, t, net) for t in temps], root, workers, progress=verbose)
    nfs = [noise_figures(r) for r in nres]
    seeds = [SEED + i for i in range(runs)]
    kjobs = [ktc_job(s, t, nf, net, n_per=n_per, k=k, seed=sd, run=i)
             for t, nf in zip(temps, nfs) for i, sd in enumerate(seeds)]
    kres = run_many(kjobs, root, workers, progress=verbose)
    rows = []
    for ti, (t, nf, nr) in enumerate(zip(temps, nfs, nres)):
        krs = kres[ti * runs:(ti + 1) * runs]
        ktc = KB * (t + 273.15) / s["cs"]          # kT / Cs1 as the budget sized it
        ns = [int(r["n_samp"]) for r in krs]
        var = sum(r["var_pool"] * n for r, n in zip(krs, ns)) / sum(ns)
        n = sum(ns)
        ratio = var / ktc
        per_run = [r["var_pool"] / ktc for r in krs]
        sd_runs = (math.sqrt(sum((x - ratio) ** 2 for x in per_run) / (runs - 1))
                   if runs > 1 else float("nan"))
        rms, dt = noise_source(nf["S_nyq"], nf["tau"])
        rows.append({"kit": kit_name, "temp": t, "cs": s["cs"], "ktc": ktc,
                     "v2_noise": nf["v2_noise"], "S_nyq": nf["S_nyq"],
                     "S_model": nf["S_model"], "model_vs_nyq": nf["model_vs_nyq"],
                     "r_loop": nf["r_loop"], "tau": nf["tau"], "vboost_noise": nf["vboost"],
                     "vboost_tran": krs[0]["vboost"], "var": var, "n": n,
                     "rel_std": math.sqrt(2 / n), "ratio": ratio, "seeds": seeds,
                     "ratio_runs": per_run, "sd_runs": sd_runs,
                     "dev_pct": abs(ratio - 1) * 100, "margin_pct": TOL * 100 - abs(ratio - 1) * 100,
                     "rms": rms, "dt": dt,
                     "sec_noise": nr.seconds, "sec_tran": sum(r.seconds for r in krs)})
    if verbose:
        print(table(rows))
        print(f"  total {time.time() - t0:.0f} s")
    if record and text is None:
        measured.write(kit_name, "sampling_ktc", [
            {"id": "ktc_match", "corner": "tt", "temp": r["temp"], "supply": s["vdd"],
             "value": r["ratio"], "unit": "", "form": "short",
             "ktc_v2": r["ktc"], "noise_v2": r["v2_noise"],
             "sampled_v2": r["var"], "n_samples": r["n"], "rel_std": r["rel_std"],
             "seeds": r["seeds"], "ratio_runs": [round(x, 4) for x in r["ratio_runs"]],
             "ratio_sd_runs": r["sd_runs"], "source": "trrandom (held Gaussian, .option seed)",
             "noise_sigma": r["rms"], "noise_dt": r["dt"], "tau": r["tau"]} for r in rows],
            command=f"python3 -m icicle.sim.noise_benches --kit {kit_name} --temps "
                    + " ".join(f"{t:g}" for t in temps)
                    + (f" --n-per {n_per}" if n_per != N_PER else "")
                    + (f" --runs {runs}" if runs != RUNS else ""),
            netlist=kres[0].job.includes["dut.inc"])
    return rows


def table(rows) -> str:
    h = (f"{'kit':7} {'T/C':>5} {'Cs1/fF':>7} {'kT/C uV2':>9} {'.noise':>8} {'sampled':>8} "
         f"{'ratio':>6} {'margin%':>8} {'N':>5} {'sd%':>5} {'tau/ps':>7} {'dt/ps':>6} "
         f"{'rms/mV':>7} {'Vb n/t':>11}")
    out = [h]
    for r in rows:
        if len(r["ratio_runs"]) > 1:
            out.append(f"  {r['kit']} {r['temp']:g} C: runs (seeds {r['seeds'][0]}.."
                       f"{r['seeds'][-1]}) ratio " + " ".join(f"{x:.3f}" for x in r["ratio_runs"])
                       + f"; sd of one run {r['sd_runs']:.3f}, of the pooled ratio "
                       f"{r['sd_runs'] / math.sqrt(len(r['ratio_runs'])):.3f} "
                       f"(sqrt(2/N): {r['rel_std']:.3f})")
        out.append(f"{r['kit']:7} {r['temp']:5g} {r['cs'] * 1e15:7.1f} {r['ktc'] * 1e12:9.4g} "
                   f"{r['v2_noise'] * 1e12:8.4g} {r['var'] * 1e12:8.4g} {r['ratio']:6.3f} "
                   f"{r['margin_pct']:8.1f} {r['n']:5d} {r['rel_std'] * 100:5.1f} "
                   f"{r['tau'] * 1e12:7.1f} {r['dt'] * 1e12:6.1f} {r['rms'] * 1e3:7.2f} "
                   f"{r['vboost_noise']:5.3f}/{r['vboost_tran']:5.3f}")
    return "\n".join(out)


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default="sky130", type=cli.installed_kit)
    ap.add_argument("--temps", type=float, nargs="+", default=[27.0])
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--n-per", type=int, default=N_PER,
                    help="clock periods per copy (samples = runs x copies x (n_per - skip))")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"seeded transients pooled (seeds {SEED}, {SEED + 1}, ...)")
    a = ap.parse_args(argv)
    if a.n_per <= N_SKIP + 1 or a.runs < 1:
        ap.error(f"--n-per must exceed {N_SKIP + 1} and --runs be at least 1")
    cli.need("ngspice")                        # before any work: one line
    rows = run_kit(a.kit, a.temps, a.workers, n_per=a.n_per, runs=a.runs)
    bad = [r for r in rows if r["dev_pct"] > TOL * 100]
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
