"""Modulator transient benches: transistor-level runs, bitstreams, SNDR, current.

    python3 -m icicle.sim.modulator_benches --kit K [--full] [--n N] [--step S]

Short form (CI): one run per kit, tt 27 C, nominal supply, one amplitude (-3 dBFS), N_SHORT
clocks; records sndr_peak and current. Full form (make): amplitude sweep (peak SNDR, dynamic
range) at tt nominal, peak amplitude at ss/ff x {-40, 125 C} and at 90 % supply; PSD plots.

Choice of N (confidence of the SNDR figure): with a Hann window the in-band noise estimate is
the mean of K ~ N/(2 OSR) - (DC, tone and harmonic bins) periodogram bins; each bin is a
chi-square with 2 degrees of freedom (relative std 1), Hann makes neighbours ~correlated so
the effective count is ~K/1.5 (equivalent noise bandwidth 1.5 bins): the relative std of the
noise power is ~sqrt(1.5/K), i.e. sigma(SNDR) ~ 4.34 * sqrt(1.5/K) dB. N = 2048 gives K = 8
band bins (1..8), of which ~3 are noise after DC/tone: sigma ~3 dB -- too coarse. N = 4096:
16 bins, ~10 noise: ~1.7 dB. N = 8192: 32 bins, ~25 noise: ~1.1 dB; N = 16384: ~0.75 dB.
`confidence()` computes it from the bins the analyser actually used.

Every run writes build/<kit>/modulator/<tag>.bits (one bit, 0/1, per line) and <tag>.json
(kit, corner, supply, temperature, amplitude, frequency, N, skip, seed, step); a run that
records a figure is also cited in records/<kit>/runs/ (committed, sim/measured.py), and its
figures carry the command that re-makes them and the hash of the netlist simulated.
"""
from __future__ import annotations

import json
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..analysis import sndr as sa
from ..analysis.budget import budget_from_file
from ..circuits import modulator as modmod
from . import measured
from . import ngspice as ng

BENCH = ROOT / "benches" / "modulator_tb-tran.spice"
SPLIT_BENCH = ROOT / "benches" / "modulator_tb-split.spice"
FS = 2.56e6
OSR = 128
F_BW = FS / (2 * OSR)
F_TARGET = 2e3          # tone near 2 kHz at full N (see tone_target)
SKIP = 32               # start-up clocks dropped before the analysed record
T_EDGE = 1e-9           # clock pin rise/fall (ideal source at the pin)
STEP = 10e-9            # tran max step (convergence shown by step_check)
N_SHORT = 4096
# simulator options of every modulator run (docs/performance.md: measured for speed and SNDR)
OPTIONS = ".option klu"   # KLU: 2.25x less CPU per cycle than Sparse 1.3 on SKY130 (same points)
# a noise run's: Sparse 1.3. With KLU the first design's transient crawled once the noise
# sequences were at its input pins (about 0.5 ns of simulated time per second after the supply
# ramp, on both kits, with the sequences zeroed too); on Sparse it runs as the noiseless bench
# (2 us from rest: SKY130 769 time points against 757, SG13G2 782 against 778)
NOISE_OPTIONS = "* Sparse 1.3, ngspice's default solver (a noise run: with KLU it crawls)"
AMP_SHORT = -3.0        # dBFS
_BUDGETS: dict = {}


def tone_target(n: int) -> float:
    """Tone frequency target: 2 kHz (harmonics 2..5 in band) when the band holds enough bins
    (N >= 16384: 64 bins); at short N a 2 kHz tone's Hann lobes and harmonics cover the whole
    band (N = 4096: 16 bins), so the tone goes to ~0.7 of the band: harmonics fall out of band
    and ~8 of the 16 bins remain for the noise estimate."""
    return F_TARGET if n >= 16384 else 0.7 * F_BW


def get_budget(kit_name: str) -> dict:
    """The budget, with the OTA op-point trims made sure of: modulator.build() sizes the OTAs
    from the cached trims and falls back to square-law sizes without them, which would
    simulate (or lay out) other OTAs than the ones the OTA benches signed off."""
    if kit_name not in _BUDGETS:
        from .ota_benches import tune
        b = budget_from_file(kit_name)
        tune(kitmod.load(kit_name), b, verbose=False)      # cached: a no-op once run
        _BUDGETS[kit_name] = b
    return _BUDGETS[kit_name]


def out_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name / "modulator"


def confidence(res: dict) -> dict:
    """Relative std of the noise-power estimate and the SNDR std (dB) it implies."""
    k = res["noise_bins"]
    rel = math.sqrt(1.5 / k)
    return {"noise_bins": k, "rel_std": rel, "sndr_std_db": 10 * math.log10(math.e) * rel}


def job(kit, b, tag, n=N_SHORT, amp_dbfs=AMP_SHORT, corner="tt", temp=27.0, vfrac=1.0,
        step=STEP, seed=1, f_in=None, options: str | None = None, bench: Path = BENCH,
        build_kw: dict | None = None, check_n: bool = True, pex: str | None = None,
        noise: bool = False, skip: int = SKIP):
    """build_kw: modulator.build() keywords (e.g. split_supply=True with the split bench);
    check_n: refuse an N whose record the SNDR analyser cannot use (off for runs that only
    measure current or compare bit patterns); options: the simulator's option lines (default
    OPTIONS, NOISE_OPTIONS with noise); pex: 'C' or 'RC' runs the extracted top cell
    (build/<kit>/top/pex, `make pex`) in place of the schematic subcircuit; noise: the
    bench's noise sources at the input pins (noise_sources, noise_pwl), seeded by `seed`;
    skip: the start-up clocks before the record (SKIP; the input starts after them)."""
    if pex:
        if build_kw:
            raise ValueError("a post-layout run takes the extracted netlist as it is "
                             "(no build options)")
        dut = pex_dut(kit.name, pex)
    else:
        dut = modmod.build(kit, b, **(build_kw or {}))
    if f_in is None:
        f_in, cyc = sa.coherent_tone(FS, n, tone_target(n), F_BW)
    else:
        cyc = f_in * n / FS
    # the record must be analysable before it is simulated (N = 2048 leaves too few noise
    # bins in the 10 kHz band: three 2080-clock SG13G2 runs were lost to this at the end)
    try:
        if check_n:
            sa.analyse(np.sign(np.random.default_rng(0).standard_normal(n)), FS, F_BW, f_in=f_in)
    except ValueError as e:
        raise ValueError(f"{tag}: N = {n} cannot be analysed ({e}); use N >= 4096") from None
    vref = b["vref"]
    amp = vref * 10 ** (amp_dbfs / 20)
    total = n + skip
    tstop = total / FS
    vdd = vfrac * kit.supply
    nz = noise_sources(b, temp) if noise else None
    if options is None:
        options = NOISE_OPTIONS if nz else OPTIONS
    if noise and bench != BENCH:
        raise ValueError(f"{tag}: noise sources exist in {BENCH.name} only (a segmented run "
                         "would repeat each segment's noise sequence)")
    j = ng.Job(tag, bench, kit, corner, temp,
               params={"vdd": vdd, "vref": vref, "iref": modmod.I_REF, "fs": FS, "amp": amp,
                       "fin": f_in, "tdel": skip / FS, "tedge": T_EDGE},
               includes={"dut.inc": dut.spice(),
                         **({"noise.inc": noise_pwl(nz["rms_pin"], total + 2, seed)} if nz else {})},
               subs={"DUT": dut.name, "NSFX": "_s" if nz else "",
                     "NOISE": ".include noise.inc" if nz else "* no noise sources",
                     "OPTIONS": options, "TSTEP": f"{step:.4g}", "TSTOP": f"{tstop:.6g}",
                     "TFROM": f"{skip / FS:.6g}"})
    j.meta = {"view": f"post-layout ({pex})" if pex else "schematic",
              "kit": kit.name, "corner": corner, "temp": temp, "supply": vdd,
              "vref_diff": vref, "amp_dbfs": amp_dbfs, "amp_diff_peak_v": amp, "f_in": f_in,
              "cycles": cyc, "n": n, "skip": skip, "fs": FS, "step": step,
              "seed": seed, "options": options,               "noise": nz or "none (deterministic transient)", "tag": tag}
    return j


def noise_sources(b: dict, temp: float) -> dict:
    """Input-referred noise of integrator 1 per sample, as one seeded source per input pin.

    Cs1 samples the input in phi1 and the reference in phi2, on both sides: the differential
    sampled variance is 4 kT / Cs1 (the same expression as analysis/dsm.py and the Verilog-A
    model; Cs1 of the budget, b['caps']['cs1']), plus OTA1's white noise sampled through its
    closed-loop bandwidth (budget density). Integrator 2's noise is shaped by the first
    integrator's gain and left out. The source (noise_pwl) holds a new value per clock and
    interpolates; the samples are then a moving average of white values whose weights sum to
    one, so the in-band (low-frequency) density is exactly that of white samples of the
    source's variance, whatever the sampling instant. Each pin carries half the variance."""
    d = b["design"]
    cs1 = float(b["caps"]["cs1"])
    kt = 1.380649e-23 * (273.15 + temp)
    v_ktc = 4 * kt / cs1
    cp1 = float(d.get("cp1", 0.0))
    v_ota = (float(d.get("ota_psd1", 0.0)) * math.pi / 2 * float(d["beta1"]) * float(d["gbw1"])
             * ((cs1 + cp1) / cs1) ** 2)
    var = v_ktc + v_ota
    return {"cs1_F": cs1, "var_ktc_v2": v_ktc, "var_ota_v2": v_ota, "var_diff_v2": var,
            "rms_pin": math.sqrt(var / 2), "step_s": 1 / FS}


NOISE_PHASE = 0.25    # noise breakpoints a quarter period after the clock edges


def noise_pwl(rms: float, n: int, seed: int, t_clk: float = 1 / FS,
              phase: float = NOISE_PHASE) -> str:
    """Two independent white sequences (one value per clock, linear in between) drawn here with
    a fixed seed, as grounded PWL sources; each input pin is the bench's input source plus its
    sequence (a B source: v(inp) = v(inp_s) + v(np)). Their points sit at (k + phase) T.
    The simulator's trnoise cannot be seeded in this ngspice build (icicle.sim.seeding), and
    it puts its points on multiples of T, on the clock edges, where the transient aborted
    ('timestep too small' at 2 T on SKY130, all three noise runs). A noise run takes
    NOISE_OPTIONS (Sparse): with KLU it crawls (docs/performance.md)."""
    rng = np.random.default_rng(seed)
    t = (np.arange(n) + phase) * t_clk
    out = [f"* input noise: two white sequences of numpy default_rng(seed={seed}), rms {rms:.6g} V"]
    for name, node, pin in (("Vnp", "np", "inp"), ("Vnn", "nn", "inn")):
        v = rng.standard_normal(n) * rms
        pts = " ".join(f"{a:.9g} {b:.6g}" for a, b in zip(np.r_[0.0, t], np.r_[v[0], v]))
        out.append(f"{name} {node} 0 pwl({pts})")
        out.append(f"B{pin} {pin} 0 V=v({pin}_s)+v({node})")
    return "\n".join(out) + "\n"


class _Extracted:
    def __init__(self, name, text):
        self.name, self.text = name, text

    def spice(self):
        return self.text


def pex_dut(kit_name: str, mode: str) -> _Extracted:
    """The extracted top cell (subckt modulator_pex, the schematic's port order)."""
    f = ROOT / "build" / kit_name / "top" / "pex" / "pex" / f"modulator_pex_{mode}.spice"
    if not f.is_file():
        raise FileNotFoundError(f"{f} missing: run 'make KIT={kit_name} top pex' first")
    return _Extracted("modulator_pex", f.read_text())


def bits_from(run_dir: Path, n: int, skip: int = SKIP, phase: float = 0.75) -> np.ndarray:
    """Sample v(bit) once per clock at phase*T (the bit is latched shortly after the rising
    clock edge and held for the whole period); returns 0/1 ints, start-up dropped."""
    d = np.loadtxt(run_dir / "bit.txt")
    t, v = d[:, 0], d[:, 1]
    vdd = float(np.max(v))
    ts = (np.arange(n + skip) + phase) / FS
    b = (np.interp(ts, t, v) > vdd / 2).astype(int)
    return b[skip:]


def states_from(run_dir: Path, skip: int = SKIP) -> dict:
    d = np.loadtxt(run_dir / "states.txt")
    t = d[:, 0]
    m = t >= skip / FS
    out = {}
    for i, k in enumerate(("y1d", "y2d", "y1c", "y2c")):
        x = d[m, 2 * i + 1]
        out[k] = {"max": float(np.max(np.abs(x))) if k.endswith("d") else float(np.max(x)),
                  "min": float(np.min(x)), "rms": float(np.sqrt(np.mean(x ** 2)))}
    return out


def run_conditions(run_dir: Path) -> tuple[str, str, float, dict]:
    """Kit, corner, temperature and .param values of a run folder, from its models.inc (the
    header ngspice.prepare writes)."""
    mi = (Path(run_dir) / "models.inc").read_text()
    m = re.search(r"models for kit (\S+), corner (\S+), T = ([-\d.]+) C", mi)
    if not m:
        raise ValueError(f"{run_dir}/models.inc: no kit/corner/temperature header")
    par = {k: float(v) for k, v in re.findall(r"^\.param (\w+)=(\S+)", mi, re.M)}
    return m.group(1), m.group(2), float(m.group(3)), par


def command(kit_name: str, info: dict) -> str:
    """The command line that re-makes a run of these conditions."""
    kit = kitmod.load(kit_name)
    f = round(float(info["supply"]) / kit.supply, 4)
    c = f"python3 -m icicle.sim.modulator_benches --kit {kit_name}"
    tag = str(info.get("tag", ""))
    if tag.startswith("step_"):
        return c + f" --step-check --n {info['n']}"
    if tag.startswith("short_"):
        c += f" --n {info['n']}"
    elif tag.startswith("full_"):
        c += f" --full --n {info['n']}"
    else:
        c += f" --corners --conds {info['corner']}:{float(info['temp']):g}:{f:g} --n {info['n']}"
        if info.get("segmented"):
            c += " --segmented"
    if str(info.get("view", "")).startswith("post-layout"):
        c += f" --pex {str(info['view']).split('(')[-1].rstrip(')').strip() or 'C'}"
    if isinstance(info.get("noise"), dict):
        c += " --noise"
    return c


def rel(p) -> str:
    """A path as the records keep it: relative to the repository."""
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT.resolve()))
    except ValueError:
        return str(p)


def cite(kit_name: str, info: dict) -> None:
    """Cite an analysed run in records/<kit>/runs: its bits (from build/<kit>/modulator) and
    its conditions, without machine paths or the analyser's internals."""
    tag = info["tag"]
    bits = (out_dir(kit_name) / f"{tag}.bits").read_text().split()
    keep = {k: v for k, v in info.items()
            if not k.startswith("_") and k not in ("cm", "netlist_text")}
    if "run_dir" in keep:
        keep["run_dir"] = rel(keep["run_dir"])
    keep["command"] = command(kit_name, info)
    measured.write_run(kit_name, tag, bits, keep)


CM_STARTUP = 128      # clocks allowed for the SC CMFB's start-up (sky130 ff/-40 C: < 100)


def cm_error(run_dir: Path) -> dict:
    """Settled integrator output common mode in the running modulator: |(y+ + y-)/2 - VDD/2|
    of either integrator at the end of each half period (0.45 T and 0.95 T, where the next
    stage and the comparator take the outputs), over the record after CM_STARTUP clocks; in
    mV. The cmfb_error row's own bench (ota_tb-swing) steps the OTA alone; this is the same
    figure in situ, with the SC integrators' floating summing nodes and the real bitstream.
    The CM glitches at the phase edges (up to ~0.4 V for a few ns) are not the settled CM and
    are not counted; the start-up excursion is reported beside the figure."""
    run_dir = Path(run_dir)
    kit_name, corner, temp, par = run_conditions(run_dir)
    d = np.loadtxt(run_dir / "states.txt")
    t, T = d[:, 0], 1 / par["fs"]
    skip = int(round(par["tdel"] * par["fs"]))
    n_end = int(t[-1] / T) - 1
    vcm = par["vdd"] / 2

    def excursion(n0, n1):
        n = np.arange(n0, n1)
        ts = np.concatenate([(n + 0.45) * T, (n + 0.95) * T])
        return {k: 1e3 * (np.interp(ts, t, d[:, col]) - vcm) for k, col in (("y1c", 5), ("y2c", 7))}

    ex = excursion(max(skip, CM_STARTUP), n_end)
    su = excursion(skip, max(skip + 1, CM_STARTUP))
    worst = {k: float(np.max(np.abs(v))) for k, v in ex.items()}
    which = max(worst, key=worst.get)
    return {"id": "cmfb_error", "corner": corner, "temp": temp,
            "supply": par["vdd"], "value": worst[which], "unit": "mV", "form": "in situ",
            "integrator": which,
            "y1c_mV": [float(ex["y1c"].min()), float(ex["y1c"].max())],
            "y2c_mV": [float(ex["y2c"].min()), float(ex["y2c"].max())],
            "startup_mV": float(max(np.max(np.abs(v)) for v in su.values())),
            "run_dir": str(run_dir), "kit": kit_name}


def record_cm(run_dirs) -> list[dict]:
    """cmfb_error records (bench 'modulator_cm') from finished continuous runs; a condition
    recorded before is replaced."""
    recs = [cm_error(d) for d in run_dirs]
    for r, d in zip(recs, run_dirs):
        r["run_dir"] = rel(d)
        measured.write(r["kit"], "modulator_cm", [r],
                       command=f"python3 -m icicle.sim.modulator_benches --kit {r['kit']} "
                               f"--cm-error {rel(d)}",
                       netlist=(Path(d) / "dut.inc").read_text())
    return recs


def analyse_run(r: ng.Result) -> dict:
    meta = r.job.meta
    bits = bits_from(r.dir, meta["n"])
    x = 2.0 * bits - 1.0
    res = sa.analyse(x, FS, F_BW, f_in=meta["f_in"])
    od = out_dir(meta["kit"])
    od.mkdir(parents=True, exist_ok=True)
    tag = meta["tag"]
    (od / f"{tag}.bits").write_text("\n".join(map(str, bits.tolist())) + "\n")
    info = dict(meta, run_dir=str(r.dir), seconds=r.seconds,
                ms_per_cycle=1e3 * r.seconds / (meta["n"] + meta["skip"]),
                itotal_uA=r["itotal"] * 1e6, sndr=res["sndr"], snr=res["snr"],
                thd=res["thd"], signal_dbfs=res["signal_dbfs"], noise_dbfs=res["noise_dbfs"],
                confidence=confidence(res), ones_frac=float(bits.mean()),
                states=states_from(r.dir))
    (od / f"{tag}.json").write_text(json.dumps(info, indent=1))
    info["_res"] = res
    return info


def run_segmented(j, seg_clocks: int | None = None) -> dict:
    """The job as a segmented run (sim/segmented.py: checkpoints every SEG_CLOCKS clocks,
    restart from the last checkpoint after an abort); analysed and written like a continuous
    run (<tag>.bits, <tag>.json)."""
    from . import segmented
    meta = j.meta
    kit = j.kit
    wd = ROOT / "build" / kit.name / "sim" / "modulator" / j.name
    r = segmented.run(j, wd, meta["n"] + meta["skip"], FS, meta["skip"] / FS, T_EDGE,
                      meta["step"], seg_clocks=seg_clocks or segmented.SEG_CLOCKS)
    n_clk = np.rint(r["bit_t"] * FS - 0.75).astype(int)
    if not np.array_equal(n_clk, np.arange(len(n_clk))):
        raise ng.SimError(f"{j.name}: segmented run lost clocks (have {len(n_clk)})")
    bits = (r["bit_v"] > meta["supply"] / 2).astype(int)[meta["skip"]:]
    # the bitstream and its conditions first: hours of simulation are never lost to analysis
    od = out_dir(kit.name)
    od.mkdir(parents=True, exist_ok=True)
    (od / f"{meta['tag']}.bits").write_text("\n".join(map(str, bits.tolist())) + "\n")
    (wd / "bits.txt").write_text("\n".join(map(str, bits.tolist())) + "\n")
    (wd / "segmented.json").write_text(json.dumps(
        dict(meta, restarts=r["restarts"], segments=r["segments"], seconds=r["seconds"],
             itotal_uA=r["itotal"] * 1e6), indent=1, default=str))
    return segmented_info(wd)


def segmented_info(wd: Path) -> dict:
    """Analyse a finished segmented run from its folder (bits.txt, segmented.json, dut.inc);
    writes <tag>.bits / <tag>.json under build/<kit>/modulator."""
    wd = Path(wd)
    meta = json.loads((wd / "segmented.json").read_text())
    bits = np.array([int(x) for x in (wd / "bits.txt").read_text().split()])
    res = sa.analyse(2.0 * bits - 1.0, FS, F_BW, f_in=meta["f_in"])
    info = dict({k: v for k, v in meta.items() if k not in ("restarts", "segments")},
                run_dir=str(wd), netlist_text=(wd / "dut.inc").read_text(),
                ms_per_cycle=1e3 * meta["seconds"] / (meta["n"] + meta["skip"]),
                sndr=res["sndr"], snr=res["snr"], thd=res["thd"],
                signal_dbfs=res["signal_dbfs"], noise_dbfs=res["noise_dbfs"],
                confidence=confidence(res), ones_frac=float(bits.mean()),
                segmented={"restarts": meta["restarts"], "segments": meta["segments"]})
    od = out_dir(meta["kit"])
    od.mkdir(parents=True, exist_ok=True)
    (od / f"{meta['tag']}.bits").write_text("\n".join(map(str, bits.tolist())) + "\n")
    (od / f"{meta['tag']}.json").write_text(json.dumps(
        {k: v for k, v in info.items() if k != "netlist_text"}, indent=1, default=str))
    return info


def run_jobs(jobs, workers=None) -> list[dict]:
    kit_name = jobs[0].kit.name
    res = ng.run_many(jobs, ROOT / "build" / kit_name / "sim" / "modulator", workers=workers)
    return [analyse_run(r) for r in res]


def _rec(info, id_, value, unit, form):
    r = {"id": id_, "corner": info["corner"], "temp": info["temp"],
         "supply": info["supply"], "value": value, "unit": unit, "form": form,
         "n": info["n"], "amp_dbfs": info["amp_dbfs"], "view": info.get("view", "schematic"),
         "sndr_std_db": info["confidence"]["sndr_std_db"], "bits": info["tag"] + ".bits"}
    if isinstance(info.get("noise"), dict):
        r["noise"] = "pwl"          # seeded white sequences at the input pins (noise_pwl)
    return r


def run_figures(info: dict, **extra) -> list[dict]:
    """The figures of one short-form run: SNDR (sndr_peak at the nominal supply, sndr_90pct
    below it) and, at the nominal supply, the supply current."""
    nominal = abs(info["supply"] - kitmod.load(info["kit"]).supply) < 1e-9
    recs = [dict(_rec(info, "sndr_peak" if nominal else "sndr_90pct", info["sndr"], "dB",
                      "short"), **extra)]
    if nominal:
        recs.append(dict(_rec(info, "current", info["itotal_uA"], "uA", "short"), **extra))
    return recs


def bench_of(info: dict) -> str:
    """The record file of a run's figures: the same file whichever command analysed it."""
    if str(info.get("view", "")).startswith("post-layout"):
        return "modulator_pex"
    if str(info.get("tag", "")).startswith("corner_"):
        return "modulator_corners"
    return "modulator_noise" if isinstance(info.get("noise"), dict) else "modulator"


def record_runs(kit_name: str, bench: str, infos: list[dict], recs: list[dict]) -> None:
    """Write the figures of analysed runs and cite the runs (one write per netlist
    simulated)."""
    by: dict = {}
    for i in infos:
        text = i.get("netlist_text") or (Path(i["run_dir"]) / "dut.inc").read_text()
        by.setdefault(text, []).append(i)
    for text, group in by.items():
        tags = {i["tag"] + ".bits" for i in group}
        mine = [r for r in recs if r["bits"] in tags]
        if not mine:
            continue
        measured.write(kit_name, bench, mine, netlist=text,
                       command=" ; ".join(sorted({command(kit_name, i) for i in group})))
        for i in group:
            cite(kit_name, i)


def short(kit_name: str, n: int = N_SHORT, record: bool = True,
          workers: int | None = None, step: float = STEP, options: str | None = None,
          tag_suffix: str = "", noise: bool = False) -> dict:
    """One transistor-level run (tt 27 C, nominal supply, AMP_SHORT): sndr_peak, current."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    tag = (f"short_tt_27C_{int(round(kit.supply * 100))}_{n}"
           + ("_noise" if noise else "") + tag_suffix)
    info = run_jobs([job(kit, b, tag, n=n, step=step, options=options,
                         noise=noise)],
                    workers)[0]
    recs = [_rec(info, "sndr_peak", info["sndr"], "dB", "short"),
            _rec(info, "current", info["itotal_uA"], "uA", "short")]
    if record:
        record_runs(kit_name, "modulator_noise" if noise else "modulator", [info], recs)
    info.pop("_res")
    return {"info": info, "records": recs}


def bench(kit_name: str, clocks: int = 60) -> dict:
    """`make bench`: ms per simulated clock of the full modulator on one ngspice thread, and
    the model load time (the same deck stopped after 1 ns). A run that aborts (SG13G2) is
    timed up to the abort."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    root = ROOT / "build" / kit_name / "sim" / "bench"
    jl = job(kit, b, "load", n=1, check_n=False, f_in=10e3)
    jl.subs.update(TSTOP="1e-9", TFROM="0")
    t0 = time.time()
    try:
        ng.run(jl, root / "load")
    except ng.SimError:
        pass                            # 1 ns of tran: measures must fail; the load is timed
    t_load = time.time() - t0
    js = job(kit, b, "speed", n=clocks - SKIP, check_n=False, f_in=10e3)
    t0 = time.time()
    note = "continuous"
    try:
        ng.run(js, root / "speed")
    except ng.SimError as e:
        # the continuous run aborts (SG13G2): time the segmented runner instead, restarts
        # included, as the SNDR runs of this kit are made
        from . import segmented
        m = re.search(r"time = ([\d.eE+-]+)", str(e))
        t0 = time.time()
        r = segmented.run(js, root / "speed_seg", clocks, FS, SKIP / FS, T_EDGE, STEP,
                          seg_clocks=segmented.SEG_CLOCKS, progress=False)
        note = (f"continuous run aborted at clock {float(m.group(1)) * FS:.1f}" if m else
                "continuous run aborted") + f"; segmented, {r['restarts']} restarts"
    wall = time.time() - t0
    out = {"kit": kit_name, "clocks": clocks, "note": note,
           "model_load_s": round(t_load, 2), "wall_s": round(wall, 1),
           "ms_per_clock": round(1e3 * (wall - t_load) / clocks, 1),
           "cores": os.cpu_count(), "load_avg": os.getloadavg()[0]}
    root.mkdir(parents=True, exist_ok=True)
    (root / "bench.json").write_text(json.dumps(out, indent=1))
    print(f"[bench] {kit_name}: {out['ms_per_clock']} ms per clock ({note}, {clocks} clocks, "
          f"one thread), model load {out['model_load_s']} s; {out['cores']} cores, load "
          f"{out['load_avg']:.1f}", flush=True)
    return out


def step_check(kit_name: str, n: int = 300, step: float = STEP, workers: int | None = None,
               n_analyse: int | None = None) -> dict:
    """Same run at `step` and `step/2`: bit-exact fraction (and SNDR change when n allows)."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    f_in = None if n >= 4096 else 0.7 * F_BW
    jobs = [job(kit, b, f"step_{s * 1e9:g}n_{n}", n=n, step=s, f_in=f_in, check_n=n >= 4096)
            for s in (step, step / 2)]
    res = ng.run_many(jobs, ROOT / "build" / kit_name / "sim" / "modulator", workers=workers)
    if n >= N_SHORT:
        # both runs are the short form's deck (same tone, amplitude); the finer step is the
        # more accurate one, and the lower SNDR of the two so far: record it
        reanalyse(res[1].dir)
    bits = [bits_from(r.dir, n) for r in res]
    same = bits[0] == bits[1]
    first = int(np.argmin(same)) if not same.all() else n
    out = {"kit": kit_name, "n": n, "steps": [step, step / 2], "equal_frac": float(same.mean()),
           "first_difference": first,
           "ms_per_cycle": [1e3 * r.seconds / (n + SKIP) for r in res]}
    if n >= 4096:
        ss = [sa.analyse(2.0 * x - 1, FS, F_BW, f_in=j.meta["f_in"])["sndr"]
              for x, j in zip(bits, jobs)]
        out["sndr"] = ss
        out["sndr_change_db"] = ss[1] - ss[0]
    od = out_dir(kit_name)
    od.mkdir(parents=True, exist_ok=True)
    (od / "step_check.json").write_text(json.dumps(out, indent=1))
    return out


def reanalyse(run_dir: Path, record: bool = True) -> dict:
    """SNDR and current of a finished run folder, from the folder alone (its models.inc
    parameters, deck and ngspice.log): a long run is analysed again, or recorded, without
    being simulated again. The record names the folder."""
    run_dir = Path(run_dir)
    if (run_dir / "segmented.json").is_file():
        info = segmented_info(run_dir)
        if record:
            record_runs(info["kit"], bench_of(info), [info],
                        run_figures(info, run_dir=rel(run_dir)))
        return info
    kit_name, corner, temp, par = run_conditions(run_dir)
    deck = (run_dir / "deck.spice").read_text()
    tstep, tstop = (float(x) for x in re.search(r"^tran (\S+) (\S+)", deck, re.M).groups())
    fs = par["fs"]
    skip = int(round(par["tdel"] * fs))
    n = int(round(tstop * fs)) - skip
    log = (run_dir / "ngspice.log").read_text()
    if re.search(r"timestep too small|simulation\(s\) aborted", log, re.I):
        raise ValueError(f"{run_dir}: the run did not complete")
    vals = ng.parse_values(log)
    bits = bits_from(run_dir, n, skip)
    res = sa.analyse(2.0 * bits - 1.0, fs, F_BW, f_in=par["fin"])
    info = {"kit": kit_name, "corner": corner, "temp": temp, "supply": par["vdd"],
            "amp_dbfs": round(20 * math.log10(par["amp"] / par["vref"]), 2), "n": n,
            "step": tstep, "sndr": res["sndr"], "itotal_uA": vals["itotal"] * 1e6,
            "cpu_s": float(c.group(1)) if (c := re.search(r"Transient analysis time\s*=\s*([\d.]+)",
                                                             log)) else None,
            "confidence": confidence(res),
            "tag": run_dir.name, "run_dir": str(run_dir), "f_in": par["fin"], "fs": fs,
            "vref_diff": par["vref"], "skip": skip,
            "view": (f"post-layout ({m.group(1)})" if (m := re.search(r"_pex(RC|C)\b",
                                                                       run_dir.name))
                     else "post-layout" if "modulator_pex" in deck else "schematic")}
    # every analysed run leaves its bitstream (one bit per line) and conditions under build/
    od = out_dir(kit_name)
    od.mkdir(parents=True, exist_ok=True)
    (od / f"{run_dir.name}.bits").write_text("\n".join(map(str, bits.tolist())) + "\n")
    (od / f"{run_dir.name}.json").write_text(json.dumps(info, indent=1))
    if record:
        record_runs(kit_name, bench_of(info), [info],
                    run_figures(info, run_dir=rel(run_dir), step=tstep))
    return info


def split(kit_name: str, n: int = 300, corner: str = "tt", temp: float = 27.0,
          vfrac: float = 1.0, options: str = OPTIONS) -> dict:
    """Current breakdown by block: the split-supply bench (every block on its own source, the
    circuit otherwise identical), n clocks after the start-up clocks. Writes
    records/<kit>/current_split.json; records no figure (the current row is the single-supply
    run's)."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    tag = f"split_{corner}_{temp:g}C_{int(round(vfrac * kit.supply * 100))}_{n}"
    j = job(kit, b, tag, n=n, corner=corner, temp=temp, vfrac=vfrac, options=options,
            bench=SPLIT_BENCH, build_kw={"split_supply": True}, f_in=0.7 * F_BW,
            check_n=False)
    r = ng.run_many([j], ROOT / "build" / kit_name / "sim" / "modulator")[0]
    blocks = {k: abs(r[f"i_{k}"]) * 1e6 for k in modmod.SPLIT_BLOCKS}
    blocks["refs_cm"] = (abs(r["irp_avg"]) + abs(r["irn_avg"]) + abs(r["icm_avg"])) * 1e6
    blocks["iref"] = abs(r["idd_avg"]) * 1e6     # the main vdd pin feeds only Iref's source
    out = {"kit": kit_name, "corner": corner, "temp": temp, "supply": vfrac * kit.supply,
           "n": n, "itotal_uA": r["itotal"] * 1e6, "blocks_uA": blocks,
           "budget_uA": {k: v * 1e6 for k, v in b["currents"].items()}, "cpu_s": r.seconds,
           "run_dir": rel(r.dir), "netlist": measured.netlist_hash(j.includes["dut.inc"]),
           "command": f"python3 -m icicle.sim.modulator_benches --kit {kit_name} --split"
                      + (f" --n {n}" if n != 300 else "")}
    measured.write_doc(kit_name, "current_split", out)     # cited by the datasheet
    return out


# extreme corners of the short form: the speed extremes (slow/hot, fast/cold) at nominal and
# at 90 % supply, and typical at 90 % (tt nominal is the short run itself)
CORNERS = [("ss", 125.0, 1.0), ("ff", -40.0, 1.0), ("tt", 27.0, 0.9), ("ss", 125.0, 0.9),
           ("ff", -40.0, 0.9)]


def usable_n(n: int) -> None:
    """InputError unless the analyser can use a record of n clocks: a prime tone bin in band
    and enough noise bins (the same test job() makes before it simulates), before any work."""
    from .. import cli
    try:
        f_in, _ = sa.coherent_tone(FS, n, tone_target(n), F_BW)
        sa.analyse(np.sign(np.random.default_rng(0).standard_normal(n)), FS, F_BW, f_in=f_in)
    except ValueError as e:
        raise cli.InputError(f"N = {n} cannot be analysed ({e}); use N >= 4096") from None


def parse_conds(text: str, kit) -> list:
    """--conds 'corner:temp:vfrac,...' -> [(corner, temp, vfrac)]: every corner the kit's,
    temp a number, vfrac a number in 0.5 .. 1.2; InputError naming the item otherwise."""
    from .. import cli
    out = []
    for item in [x for x in text.split(",") if x.strip()] or [""]:
        parts = item.strip().split(":")
        if len(parts) != 3:
            raise cli.InputError(f"--conds item {item!r} is not corner:temp:vfrac")
        c, t, f = parts
        if c not in kit.corners:
            raise cli.InputError(f"--conds item {item!r}: unknown corner '{c}' (kit "
                                 f"{kit.name}: {', '.join(kit.corners)})")
        try:
            t, f = float(t), float(f)
        except ValueError:
            raise cli.InputError(f"--conds item {item!r}: temp and vfrac must be numbers") \
                from None
        if not 0.5 <= f <= 1.2:
            raise cli.InputError(f"--conds item {item!r}: vfrac {f:g} is no supply fraction "
                                 "(0.5 .. 1.2)")
        out.append((c, t, f))
    return out


def corners(kit_name: str, n: int = N_SHORT, workers: int | None = None,
            options: str = OPTIONS, conds=None, segmented: bool = False,
            pex: str | None = None) -> list[dict]:
    """The short form's run (AMP_SHORT, N clocks) at CORNERS; records sndr_peak (nominal
    supply), sndr_90pct and current (nominal) under bench 'modulator_corners', or
    'modulator_pex' for the extracted top cell (pex 'C'/'RC'), so the check shows both."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    jobs = [job(kit, b, f"corner_{c}_{t:g}C_{int(round(f * kit.supply * 100))}_{n}"
                        + ("_seg" if segmented else "") + (f"_pex{pex}" if pex else ""), n=n,
                corner=c, temp=t, vfrac=f, options=options, pex=pex)
            for c, t, f in (conds or CORNERS)]
    root = ROOT / "build" / kit_name / "sim" / "modulator"
    t0 = time.time()

    def one(j):       # a run that does not converge is reported, the others still count
        try:
            if segmented:
                info = run_segmented(j)
            else:
                ng.run(j, root / j.name)
                info = reanalyse(root / j.name, record=False)
                if not pex:
                    info["cm"] = record_cm([root / j.name])[0]
        except (ValueError, ng.SimError) as e:
            info = {"tag": j.name, "error": str(e)}
        print(f"  {j.name}: " + (f"SNDR {info['sndr']:.1f} dB "
              f"(+-{info['confidence']['sndr_std_db']:.1f}), {info['itotal_uA']:.1f} uA"
              if "sndr" in info else info["error"][:200]) +
              f" (elapsed {time.time() - t0:.0f} s)", flush=True)
        return info
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as ex:
        infos = list(ex.map(one, jobs))
    recs, out = [], []
    for info in infos:
        out.append(info)
        if "sndr" in info:
            recs += run_figures(info, run_dir=rel(info["run_dir"]))
    record_runs(kit_name, "modulator_pex" if pex else "modulator_corners",
                [i for i in infos if "sndr" in i], recs)
    return out


AMPS_FULL = [-60, -40, -20, -10, -6, -4, -3, -2, -1]
N_FULL = 16384


def full(kit_name: str, n: int = N_FULL, workers: int | None = None) -> dict:
    """Amplitude sweep (tt, 27 C, nominal) + the peak-region amplitude at ss/ff x -40/125 C
    (nominal) and tt/ss/ff at 90 % supply; PSD plots; records sndr_peak, sndr_90pct,
    current; dynamic range = mean(SNDR - amplitude) over the amplitudes <= -20 dBFS."""
    kit = kitmod.load(kit_name)
    b = get_budget(kit_name)
    v100 = int(round(kit.supply * 100))
    jobs = [job(kit, b, f"full_tt_27C_{v100}_{a}dB_{n}", n=n, amp_dbfs=a) for a in AMPS_FULL]
    conds = [(c, t, 1.0) for c in ("ss", "ff") for t in (-40.0, 125.0)] + \
            [(c, 27.0, 0.9) for c in ("tt", "ss", "ff")]
    for a in (-3, -2):
        for c, t, f in conds:
            jobs.append(job(kit, b, f"full_{c}_{t:g}C_{int(round(f * kit.supply * 100))}_"
                                    f"{a}dB_{n}", n=n, amp_dbfs=a, corner=c, temp=t, vfrac=f))
    infos = run_jobs(jobs, workers)
    recs = []
    od = out_dir(kit_name)
    groups: dict = {}
    for i in infos:
        groups.setdefault((i["corner"], i["temp"], i["supply"]), []).append(i)
        sa.plot_psd(i["_res"], od / f"{i['tag']}.png",
                    title=f"{kit_name} {i['corner']} {i['temp']:g} C {i['supply']:.3g} V "
                          f"{i['amp_dbfs']} dBFS: SNDR {i['sndr']:.1f} dB")
    summary = []
    for (c, t, v), g in groups.items():
        best = max(g, key=lambda i: i["sndr"])
        nominal = abs(v - kit.supply) < 1e-9
        recs.append(_rec(best, "sndr_peak" if nominal else "sndr_90pct", best["sndr"], "dB",
                         "full"))
        if nominal:
            recs.append(_rec(best, "current", float(np.mean([i["itotal_uA"] for i in g])),
                             "uA", "full"))
        summary.append({"corner": c, "temp": t, "supply": v, "peak_sndr": best["sndr"],
                        "at_dbfs": best["amp_dbfs"]})
    low = [i for i in groups[("tt", 27.0, kit.supply)] if i["amp_dbfs"] <= -20]
    dr = float(np.mean([i["sndr"] - i["amp_dbfs"] for i in low])) if low else None
    for i in infos:
        i.pop("_res")
    record_runs(kit_name, "modulator", infos, recs)
    (od / "full_summary.json").write_text(json.dumps({"summary": summary, "dr_db": dr,
                                                      "runs": infos}, indent=1))
    return {"records": recs, "summary": summary, "dr_db": dr}


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--step-check", action="store_true")
    ap.add_argument("--n", type=int)
    ap.add_argument("--bench", action="store_true",
                    help="ms per clock (one thread) and model load time, N clocks (default 60)")
    ap.add_argument("--noise", action="store_true",
                    help="kT/C + OTA noise as seeded PWL sources at the input pins (short form only)")
    ap.add_argument("--pex", choices=("C", "RC"),
                    help="with --corners: the extracted top cell (make top pex) instead")
    ap.add_argument("--step", type=float, default=STEP)
    ap.add_argument("--options", help="simulator option line(s), ';'-separated (default: "
                    f"'{OPTIONS}', a noise run Sparse)")
    ap.add_argument("--tag", default="", help="suffix of the run tag")
    ap.add_argument("--corners", action="store_true",
                    help="short-form run at the extreme corners and 90 %% supply (CORNERS)")
    ap.add_argument("--segmented", action="store_true",
                    help="with --corners: segmented runs (restart after an abort; SG13G2)")
    ap.add_argument("--conds", help="with --corners: corner:temp:vfrac,... instead of CORNERS")
    ap.add_argument("--split", action="store_true",
                    help="current breakdown by block (split-supply bench, N clocks, default 300)")
    ap.add_argument("--cm-error", nargs="+", metavar="RUN_DIR",
                    help="record the in-situ integrator CM error (cmfb_error) of finished runs")
    ap.add_argument("--reanalyse", metavar="RUN_DIR",
                    help="analyse and record a finished run folder instead of simulating")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    opts = a.options.replace(";", "\n") if a.options else None
    # bad input fails here, before any work (one line: icicle.cli.run)
    if a.n is not None and not (a.bench or a.split or a.step_check):
        usable_n(a.n)
    conds = parse_conds(a.conds, kitmod.load(a.kit)) if a.conds else None
    if a.conds and not a.corners:
        raise cli.InputError("--conds needs --corners")
    t0 = time.time()
    if a.bench:
        bench(a.kit, a.n or 60)
        return
    if a.cm_error:
        for r in record_cm([Path(d) for d in a.cm_error]):
            print(f"  {Path(r['run_dir']).name}: cmfb_error {r['value']:.0f} mV ({r['integrator']}; "
                  f"y1c {r['y1c_mV'][0]:+.0f}..{r['y1c_mV'][1]:+.0f} mV, "
                  f"y2c {r['y2c_mV'][0]:+.0f}..{r['y2c_mV'][1]:+.0f} mV about VDD/2 after "
                  f"{CM_STARTUP} clocks; start-up {r['startup_mV']:.0f} mV)")
        return
    if a.reanalyse:
        print(json.dumps(reanalyse(Path(a.reanalyse)), indent=1))
    elif a.corners:
        print(json.dumps(corners(a.kit, a.n or N_SHORT, options=opts or OPTIONS,
                                 conds=conds, segmented=a.segmented, pex=a.pex), indent=1,
                         default=str))
    elif a.split:
        print(json.dumps(split(a.kit, a.n or 300, options=opts or OPTIONS), indent=1))
    elif a.step_check:
        print(json.dumps(step_check(a.kit, a.n or 300, a.step), indent=1))
    elif a.full:
        out = full(a.kit, a.n or N_FULL)
        print(json.dumps(out["summary"], indent=1), "\nDR", out["dr_db"])
    else:
        out = short(a.kit, a.n or N_SHORT, step=a.step,
                    options=opts, tag_suffix=a.tag, noise=a.noise)
        i = out["info"]
        print(json.dumps({k: v for k, v in i.items() if k != "states"}, indent=1))
        print("states", json.dumps(i["states"]))
    print(f"wall {time.time() - t0:.0f} s")


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
