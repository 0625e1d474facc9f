"""Benches of the mixed-signal blocks: comparator, switches, clock generator, DAC.

    python3 -m icicle.sim.digital_benches --kit sky130 [--full]

Short form (CI): tt/27 C, ss/125 C, ss/-40 C, ff/-40 C at nominal and 90 % supply (ss/-40 C
only at 90 %: the slowest switch and the slowest comparator), comparator Monte Carlo N=20.
Full form: tt ss ff sf fs x -40/27/125 C x both supplies, Monte Carlo N=200.
Spec rows recorded (build/<kit>/measured/digital.json): comp_offset (3 sigma + |mean| of the
Monte Carlo offsets), comp_delay (clk rise to latched q at 1 mV overdrive, latch flipping),
switch_ron (max over the path range 0.2 V .. VDD-0.2 V: the OTA output range of the budget,
which contains the signal, the references and the virtual-ground CM), clock_nonoverlap (the
smallest and the largest of: phi1->phi2e and phi2->phi1e non-overlap, complement non-overlap,
early/late leads). Other figures (A_VT, tau, kickback, hold margin, injection, DAC error) go
to build/<kit>/measured/info/digital.json, block supply currents at fs to
build/<kit>/measured/currents/<block>.json (tt, 27 C, nominal supply).
"""
from __future__ import annotations

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..circuits import clockgen as cg
from ..circuits import comparator as cmp
from ..circuits import dac as dacmod
from ..circuits import modulator as modmod
from ..circuits import switches as swmod
from . import measured
from .ngspice import Job, run_many

BENCH = ROOT / "benches" / "digital"
FS = 2.56e6
OFFSET_TARGET = 20e-3       # spec comp_offset (3 sigma) the input pair is sized for
VOD = 1e-3                  # overdrive of comp_delay (spec); the loop tolerates > 150 mV offset,
                            # so 1 mV is a stress case, not a loop need
VOD_META = 10e-3            # second overdrive: regeneration time constant tau = (t(1 mV) - t(10 mV)) / ln 10
RANGE_MARGIN = 0.2          # V: path range = [0.2, VDD - 0.2] (OTA output range of the budget)
N_RON = 7                   # points over the range
LOAD_C = 100e-15            # clock-phase load (switch gates + wiring) and sampling cap
MC_BITS = 11                # binary search steps: +-60 mV / 2^11 = 0.06 mV resolution
MC_RANGE = 0.06


def conditions(kit, full: bool) -> list[tuple]:
    if full:
        return [(c, t, f) for c in ("tt", "ss", "ff", "sf", "fs") for t in kit.temps
                for f in (1.0, 0.9)]
    return [("tt", 27, 1.0), ("tt", 27, 0.9), ("ss", 125, 1.0), ("ss", 125, 0.9),
            ("ff", -40, 1.0), ("ff", -40, 0.9), ("ss", -40, 0.9)]


def _tag(c, t, f):
    return f"{c}_{t:g}C_{int(round(f * 100))}"


def _cap_sub(kit, name, ports, c):
    side = swmod.plate_for(kit, c)
    body = "\n".join(kit.cap(f"c{p}", p, ports[-1], w=side, l=side) for p in ports[:-1])
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"


BLOCKS = ("comparator", "clockgen", "switch", "dac")


def blocks(kit, w_in: float) -> dict[str, str]:
    """{block: netlist text} of the subcircuits under test (w_in: comparator input pair W, um)."""
    # switch_ron is a figure of the switch the modulator draws (one source), not of a variant
    return {"comparator": cmp.comparator(kit, w_in=w_in).spice(),
            "clockgen": cg.clockgen(kit).spice(),
            "switch": modmod.signal_switch(kit, name="sw").spice(),
            "dac": dacmod.dac(kit).spice()}


def netlist_text(blk: dict) -> str:
    """The blocks under test as one text (its hash goes with every record of the benches)."""
    return "".join(blk[b] for b in sorted(blk))


def avt_job(kit, n=40):
    l = round(cmp.PAIR_LX * kit.lmin, 4)
    w = 4.0
    inc = f".subckt pairdev d g s b\n{kit.mos('m', 'nmos', 'd', 'g', 's', 'b', w=w, l=l)}\n.ends\n"
    return Job("avt", BENCH / "comparator_tb-avt.spice", kit, "tt", 27,
               params={"vdd": kit.supply, "idev": 2e-6}, includes={"dut.inc": inc},
               subs={"NMC": n, "SEED": 11}, mismatch=True), w * l


def jobs(kit, full: bool, blk: dict, which=BLOCKS, conds=None) -> list[Job]:
    """Bench jobs of the blocks in `which`; blk: {block: netlist text} (blocks())."""
    T = 1 / FS
    conds = conds or conditions(kit, full)
    out = []
    inc_cmp = blk["comparator"] + _cap_sub(kit, "qload", ["p", "n"], 10e-15)
    for c, t, f in conds:
        v = kit.supply * f
        p = {"vdd": v, "fs": FS, "vcm": v / 2}
        tg = _tag(c, t, f)
        if "comparator" in which:
            for vod, lab in ((VOD, "od1"), (VOD_META, "od10")):
                out.append(Job(f"comparator_{lab}_{tg}", BENCH / "comparator_tb-tran.spice",
                               kit, c, t, params={**p, "vod": vod},
                               includes={"dut.inc": inc_cmp},
                               subs={"TSTOP": f"{4 * T:.5g}", "VDD": v, "TD2": f"{1.4 * T:.5g}",
                                     "TD3": f"{2.4 * T:.5g}", "TH1": f"{2.5 * T - 2e-9:.5g}",
                                     "TH0": f"{3.5 * T - 2e-9:.5g}", "TK0": f"{1.5 * T - 1e-9:.5g}",
                                     "TK1": f"{1.5 * T + 30e-9:.5g}"}))
        if "clockgen" in which:
            inc = blk["clockgen"] + _cap_sub(kit, "loads", cg.PORTS[1:9] + ["vss"], LOAD_C)
            out.append(Job(f"clockgen_{tg}", BENCH / "clockgen_tb-tran.spice", kit, c, t,
                           params=p, includes={"dut.inc": inc},
                           subs={"TSTOP": f"{2 * T:.5g}", "T0": f"{T:.5g}", "VDD": v}))
        if "switch" in which:
            inc = blk["switch"] + _cap_sub(kit, "csamp", ["p", "n"], LOAD_C)
            lo, hi = RANGE_MARGIN, v - RANGE_MARGIN
            vins = " ".join(f"{lo + (hi - lo) * i / (N_RON - 1):.4f}" for i in range(N_RON))
            out.append(Job(f"switch_{tg}", BENCH / "switch_tb-ron.spice", kit, c, t, params=p,
                           includes={"dut.inc": inc},
                           subs={"VINS": vins, "TSTOP": f"{2 * T:.5g}",
                                 "TMEAS": f"{T - 3e-9:.5g}", "TAFTER": f"{1.1 * T:.5g}",
                                 "TI0": f"{T / 2:.5g}", "TI1": f"{1.5 * T:.5g}"}))
        if "dac" in which:
            inc = blk["dac"] + _cap_sub(kit, "cdac", ["p", "n"], LOAD_C)
            out.append(Job(f"dac_{tg}", BENCH / "dac_tb-tran.spice", kit, c, t,
                           params={**p, "vref": _vref(kit, v)}, includes={"dut.inc": inc},
                           subs={"TSTOP": f"{2 * T:.5g}", "T1": f"{T - 2e-9:.5g}",
                                 "T2": f"{2 * T - 2e-9:.5g}"}))
    return out


def _vref(kit, v):
    """Differential reference of the budget (Vref <= 0.5 * 0.9 VDD), scaled with the supply."""
    try:
        from ..analysis import budget
        return float(budget.ASSUME["vref_frac"]) * 0.9 * v
    except Exception:            # the budget module is optional here: same rule
        return 0.45 * v


def mc_jobs(kit, blk, n: int, chunks: int = 2) -> list[Job]:
    inc = blk["comparator"]
    v = kit.supply
    per = math.ceil(n / chunks)
    out = []
    for i in range(chunks):
        out.append(Job(f"comparator_mc{i}", BENCH / "comparator_tb-mc.spice", kit, "tt", 27,
                       params={"vdd": v, "vcm": v / 2}, includes={"dut.inc": inc},
                       subs={"SEED": 101 + i, "NMC": per, "VRANGE": MC_RANGE, "NBIT": MC_BITS,
                             "TSTOP": "60n", "TREAD": "58n"}, mismatch=True))
    return out


def _cond(r):
    j = r.job
    f = j.params["vdd"] / j.kit.supply
    return {"corner": j.corner, "temp": j.temp, "supply": round(j.params["vdd"], 4), "frac": f}


def collect(results, mc_results=None) -> tuple[list, list, dict]:
    recs, info, cur = [], [], {}
    by = {r.job.name: r for r in results}
    for r in results:
        n, c = r.job.name, _cond(r)
        base = {k: c[k] for k in ("corner", "temp", "supply")}
        nominal = c["corner"] == "tt" and c["temp"] == 27 and abs(c["frac"] - 1) < 1e-6
        if n.startswith("comparator_od1_"):
            recs.append({**base, "id": "comp_delay", "value": r["delay"] * 1e9, "unit": "ns"})
            m = by.get(n.replace("od1_", "od10_"))
            tau = ((r["delay"] - m["delay"]) / math.log(VOD_META / VOD)) if m else float("nan")
            info.append({**base, "block": "comparator", "delay_1mV_ns": r["delay"] * 1e9,
                         "delay_10mV_ns": m["delay"] * 1e9 if m else None,
                         "tau_ns": tau * 1e9, "hold_margin_V": r["hold_margin"],
                         "kickback_diff_fC": r["qkick"] * 1e15,
                         "kickback_cm_fC": r["qkick_cm"] * 1e15})
            if nominal:
                cur["comparator"] = r["idd"]
        elif n.startswith("clockgen_"):
            ivs = [r[k] for k in ("no12", "no21", "no12b", "lead1", "lead2")]
            recs.append({**base, "id": "clock_nonoverlap", "value": min(ivs) * 1e9, "unit": "ns",
                         "what": "smallest of non-overlap / early-late lead"})
            recs.append({**base, "id": "clock_nonoverlap", "value": max(ivs) * 1e9, "unit": "ns",
                         "what": "largest of non-overlap / early-late lead"})
            if nominal:
                cur["clockgen"] = r["idd"]
        elif n.startswith("switch_"):
            recs.append({**base, "id": "switch_ron", "value": r["ron_max"] / 1e3, "unit": "kOhm"})
            info.append({**base, "block": "switch", "ron_min_kohm": r["ron_min"] / 1e3,
                         "inj_step_mV": [r["dv_inj_min"] * 1e3, r["dv_inj_max"] * 1e3]})
            if nominal:
                cur["switch"] = r["idd"]
        elif n.startswith("dac_"):
            info.append({**base, "block": "dac", "plate_error_mV": r["dac_err"] * 1e3})
            if nominal:
                cur["dac"] = r["idd"]
    if mc_results:
        offs = np.array([v for r in mc_results for k, v in r.values.items()
                         if k.startswith("off")])
        if len(offs) == 0:
            raise RuntimeError("comparator Monte Carlo gave no samples")
        # a sample at the edge of the search range has |offset| >= the range: the figure is
        # then a lower bound of the true one (still a valid FAIL), flagged in the record
        sat = int(np.sum(np.abs(offs) > 0.98 * MC_RANGE))
        j = mc_results[0].job
        val = (3 * offs.std(ddof=1) + abs(offs.mean())) * 1e3
        recs.append({"id": "comp_offset", "corner": "tt", "temp": 27.0,
                     "supply": j.params["vdd"], "value": val, "unit": "mV",
                     "n_mc": int(len(offs)), "sigma_mV": offs.std(ddof=1) * 1e3,
                     "mean_mV": offs.mean() * 1e3, "saturated": sat})
    return recs, info, cur


def measure_avt(kit, root: Path) -> float:
    job, wl = avt_job(kit)
    r = run_many([job], root)[0]
    d = np.array([v for k, v in r.values.items() if k.startswith("dvgs")])
    return float(d.std(ddof=1) * math.sqrt(wl))          # V*um, sigma(dVT) * sqrt(WL)


def avt(kit) -> float:
    """A_VT of the kit's nmos at the comparator pair's L (V*um): measured once by the fixed-seed
    Monte Carlo and cached in build/<kit>/comparator/avt.json under the job's parameters, so the
    comparator's size never depends on which bench ran first."""
    job, wl = avt_job(kit)
    key = {"bench": job.bench.name, "params": job.params, "subs": job.subs, "wl": wl,
           "dut": job.includes["dut.inc"]}
    f = ROOT / "build" / kit.name / "comparator" / "avt.json"
    from ..filelock import locked
    with locked(f.with_suffix(".lock")):          # one builder at a time (icicle.filelock)
        if f.is_file():
            d = json.loads(f.read_text())
            if d.get("key") == key:
                return float(d["avt_V_um"])
        a = measure_avt(kit, f.parent / "run")
        f.write_text(json.dumps({"key": key, "avt_V_um": a}, indent=1))
    return a


def run(kit_name: str, full: bool = False, which=None, conds=None, mc=True,
        write: bool = True, workers: int | None = None, root: Path | None = None,
        texts: dict | None = None):
    """Benches of the blocks in `which` (default all); returns (records, info, currents).
    texts: {block: netlist text} simulated in place of the generated block's text (e.g. a copy
    a test edited); keys among BLOCKS. Nothing is written when texts is given."""
    bad = sorted(set(texts or ()) - set(BLOCKS))
    if bad:
        raise ValueError(f"unknown block(s) {bad} in texts (have {list(BLOCKS)})")
    kit = kitmod.load(kit_name)
    root = root or ROOT / "build" / kit_name / "digital" / ("full" if full else "short")
    t0 = time.time()
    a_vt = avt(kit)
    w_in = cmp.pair_width(kit, a_vt, OFFSET_TARGET)
    print(f"{kit_name}: A_VT {a_vt * 1e3:.2f} mV*um -> input pair W {w_in} um, "
          f"L {cmp.PAIR_LX} Lmin", flush=True)
    blk = {**blocks(kit, w_in), **(texts or {})}
    which = which or BLOCKS
    js = jobs(kit, full, blk, which, conds)
    mcj = mc_jobs(kit, blk, 200 if full else 20) if (mc and "comparator" in which) else []
    res = run_many(mcj + js, root, workers=workers)
    mres, tres = res[:len(mcj)], res[len(mcj):]
    recs, info, cur = collect(tres, mres)
    for r in recs:
        r["form"] = "full" if full else "short"
    info.append({"block": "comparator", "avt_mV_um": a_vt * 1e3, "w_in_um": w_in,
                 "l_in_um": round(cmp.PAIR_LX * kit.lmin, 4)})
    if write and texts is None:
        measured.write(kit_name, "digital", recs,
                       command=f"python3 -m icicle.sim.digital_benches --kit {kit_name}"
                               + (" --full" if full else ""),
                       netlist=netlist_text(blk))
        d = measured.scratch(kit_name)
        (d / "info").mkdir(parents=True, exist_ok=True)
        (d / "info" / "digital.json").write_text(json.dumps(info, indent=1))
        (d / "currents").mkdir(parents=True, exist_ok=True)
        for b, i in cur.items():
            (d / "currents" / f"{b}.json").write_text(json.dumps(
                {"block": b, "current_A": i, "fs": FS, "corner": "tt", "temp": 27,
                 "supply": kit.supply, "note": "bench load included (see bench header)"},
                indent=1))
    print(f"{kit_name}: {len(res) + 1} runs in {time.time() - t0:.0f} s", flush=True)
    return recs, info, cur


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--workers", type=int)
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    recs, info, cur = run(a.kit, a.full, workers=a.workers)
    for r in recs:
        print(f"  {r['id']:16s} {r['corner']:>3s} {r['temp']:>5g}C {r['supply']:.3g}V "
              f"{r['value']:9.4g} {r['unit']}")
    for b, i in cur.items():
        print(f"  current {b:10s} {i * 1e6:8.3f} uA")
    return 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
