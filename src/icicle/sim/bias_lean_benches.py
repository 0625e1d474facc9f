"""Benches of the lean bias block (benches/bias_lean_tb-{op,start}.spice), at the OTA benches'
three conditions (tt 27 C nominal, ss 125 C and ff -40 C at 90 % supply):

* op: every output's level (from its rail) against the plan's (lean_bias: the same replica at
  its planned leg current), every copy's current against the plan's at that corner, and the
  block's supply current with the reference (spec row bias_current);
* start: the supplies ramp from 0 with every node at 0 V and both OTAs on the outputs as their
  load; every output must settle to its operating point within the run (a fixed time), so the
  block has no second stable state: the time it takes is reported.

CLI: ``python3 -m icicle.sim.bias_lean_benches --kit K [--record] [--write DIR]``.
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..analysis import lean_bias
from ..circuits import opcheck
from ..circuits import ota_lean as ol
from ..circuits import subckt as sub
from . import measured
from . import ngspice as ng
from .ota_lean_benches import DESIGN, SHORT, BenchError, cond_name, load_plan

BENCH = {k: ROOT / "benches" / f"bias_lean_tb-{k}.spice" for k in ("op", "start")}
# a copy's current against the plan's at that corner (lean_bias.block: the copy with its
# drain held at the output's planned level, nominal supply; the 90 % supply moves it ~1 %);
# the plan's levels come from the same replicas at the planned leg currents, and the copies
# drift off those over the corners by up to ~5 % (the plan's record says how much): a level
# moves with its current by the replica's Veff/2 plus the triode device's VDS (~0.3 V per
# unit of relative current), 15 mV for 5 %
I_TOL = 0.03                # relative, a copy's current against the plan's at the corner
V_TOL = 0.015               # V, an output's level against the plan's
T_RAMP = 1e-6               # s, the supplies' ramp in the start-up run
T_RUN = 200e-6              # s, the start-up run (fixed): ~500 clocks of the modulator
T_STEP = 50e-9              # s, its largest time step
V_SETTLED = 2e-3            # V, an output is up once it stays this close to its final level
START_OP_TOL = 5e-3         # V, the start-up's final level against the operating point's


def outputs(plan: dict) -> list[dict]:
    """Every output of the block: name, its rail, the plan's level and copy current at each
    corner, the copy's kind and instance path (its first device)."""
    out = []
    for o in plan["bias_block"]["outputs"]:
        name = f"{o['node']}{o['ota'][-1]}"
        cp = o["copy"]
        out.append({"out": name, "kind": o["kind"], "rail": lean_bias.RAIL[o["kind"]],
                    "v": o["v"], "i": o["i_copy"], "copy_kind": cp["kind"],
                    "copy_path": f"xb.xc{name}" + ("_s0" if cp["ns"] > 1 else "")})
    return out


def netlist(kit, plan: dict, load: bool = False, vdd: float | None = None,
            texts: dict | None = None) -> dict:
    """dut.inc: the block (Xb) and the reference current; load: both OTAs on its outputs
    (the start-up bench's load, module doc).  texts: {'bias' | 'ota1' | 'ota2': subcircuit
    text} simulated in place of the generated one of the same name (a copy a test edited);
    'bias' is then the block read back from its text."""
    texts = dict(texts or {})
    bad = set(texts) - {"bias", "ota1", "ota2"}
    if bad:
        raise BenchError(f"texts: unknown block(s) {sorted(bad)} (have bias, ota1, ota2)")
    bs = ol.bias_block(kit, plan)
    bs_text = texts.get("bias") or bs.spice()
    if "bias" in texts:
        bs = sub.read(kit, bs_text, bs.name, bs)
    lines = [bs_text, f"Iref vdd iref {plan['bias_block']['i_ref']:.6g}",
             f"Xb {' '.join(ol.block_ports(plan))} {bs.name}"]
    if load:
        for w in ("ota1", "ota2"):
            k = w[-1]
            ota = ol.build(kit, plan, w)
            vcmo = lean_bias.cm_out(plan[w]["bias"], vdd)
            nodes = {"inp": f"vcmi{k}", "inn": f"vcmi{k}", "outp": f"outp{k}",
                     "outn": f"outn{k}", "vdd": "vdda", "vcm": f"vcm{k}", "cms": f"cms{k}",
                     "cmg": f"vbt{k}"}
            nodes.update({n: f"{n}{k}" for n in ol.bias_nodes(plan, w)})
            lines += [texts.get(w) or ota.spice(), f"Vcm{k} vcm{k} 0 pwl(0 0 {T_RAMP:.6g} {vcmo:.6g})",
                      f"Xo{k} {' '.join(nodes.get(p, p) for p in ol.ports(plan, w))} "
                      f"{ota.name}"]
    return {"text": "\n".join(lines) + "\n", "bias": bs}


def jobs_for(kit, plan: dict, cond, tag: str = "", texts: dict | None = None) -> list:
    c, t, f = cond
    vdd = kit.supply * f
    outs = outputs(plan)
    i_name = opcheck.names(kit)["id"]
    prints = []
    for o in outs:
        prints += [f"let lv_{o['out']} = abs(v({o['out']}) - v({o['rail']}))",
                   f"print lv_{o['out']}",
                   f"let ic_{o['out']} = abs({kit.op_vector(o['copy_kind'], o['copy_path'], i_name)})",
                   f"print ic_{o['out']}"]
    name = f"{tag}bias_{cond_name(*cond)}"
    return [ng.Job(name=name + "_op", bench=BENCH["op"], kit=kit, corner=c, temp=t,
                   params={"vdd": f"{vdd:.6g}"},
                   includes={"dut.inc": netlist(kit, plan, texts=texts)["text"]},
                   subs={"PRINTS": "\n".join(prints)}),
            ng.Job(name=name + "_start", bench=BENCH["start"], kit=kit, corner=c, temp=t,
                   params={"vdd": f"{vdd:.6g}", "tramp": f"{T_RAMP:.6g}"},
                   includes={"dut.inc": netlist(kit, plan, load=True, vdd=vdd,
                                                   texts=texts)["text"]},
                   subs={"OUTS": " ".join(f"v({o['out']})" for o in outs),
                         "TSTEP": f"{T_STEP:.6g}", "TSTOP": f"{T_RUN:.6g}"})]


def start_result(res: ng.Result, outs: list[dict], vdd: float) -> dict:
    """Per output: its final level (from its rail) and the time after which it stays within
    V_SETTLED of it; None where it never does before the run's last tenth."""
    d = np.loadtxt(res.dir / "start.txt")
    t = d[:, 0]
    out = {}
    for j, o in enumerate(outs):
        v = d[:, 2 * j + 1]
        lv = np.abs(v - (vdd if o["rail"] == "vdd" else 0.0))
        fin = float(np.mean(lv[t >= 0.95 * T_RUN]))
        off = np.nonzero(np.abs(lv - fin) > V_SETTLED)[0]
        ts = float(t[off[-1] + 1]) if len(off) else 0.0
        out[o["out"]] = {"final": fin, "t_up": ts if ts < 0.9 * T_RUN else None}
    return out


def output_ok(x: dict) -> dict:
    """An output against the plan: its level within V_TOL, its copy's current within I_TOL."""
    return {"v": abs(x["v"] - x["v_plan"]) <= V_TOL,
            "i": abs(x["i"] / x["i_plan"] - 1) <= I_TOL}


def run(kit_name: str, plan: dict | None = None, conds=None,
        workdir: str | Path | None = None, workers: int | None = None,
        progress: bool = True, texts: dict | None = None) -> dict:
    """The block's benches at each condition; texts: subcircuit texts simulated in place of
    the generated ones (:func:`netlist`)."""
    kit = kitmod.load(kit_name)
    plan = plan or load_plan(kit_name)
    if "bias_block" not in plan:
        raise BenchError(f"plan record of {kit_name} has no bias block: run make "
                         f"KIT={kit_name} analysis")
    conds = [(c, float(t), float(f)) for c, t, f in (conds or SHORT)]
    wd = Path(workdir) if workdir else ROOT / "build" / kit_name / "bias_lean"
    outs = outputs(plan)
    net = netlist(kit, plan, texts=texts)["text"]          # bad texts fail before any run
    jobs = [j for cd in conds for j in jobs_for(kit, plan, cd, texts=texts)]
    t0 = time.time()
    res = ng.run_many(jobs, wd, workers=workers, progress=progress)
    rows = []
    for q, cd in enumerate(conds):
        c, t, f = cd
        vdd = kit.supply * f
        op, st = res[2 * q], start_result(res[2 * q + 1], outs, vdd)
        key = f"{c}/{t:g}"
        per = []
        for o in outs:
            lv, ic = op[f"lv_{o['out']}"], op[f"ic_{o['out']}"]
            x = {"out": o["out"], "v": lv, "v_plan": o["v"][key], "i": ic,
                 "i_plan": o["i"][key]}
            ok = output_ok(x)
            per.append(dict(x, v_ok=ok["v"], i_ok=ok["i"],
                        final=st[o["out"]]["final"], t_up=st[o["out"]]["t_up"],
                        start_ok=(st[o["out"]]["t_up"] is not None
                                  and abs(st[o["out"]]["final"] - lv) <= START_OP_TOL)))
        rows.append({"corner": c, "temp": t, "supply_frac": f, "vdd": vdd,
                     "isup": op["isup"], "outputs": per,
                     "t_up": max((x["t_up"] or T_RUN) for x in per)})
    return {"kit": kit_name, "rows": rows, "records": records(rows), "netlist": net,
            "seconds": time.time() - t0, "texts": sorted(texts or {})}


def records(rows: list[dict]) -> list[dict]:
    """The spec figure of each condition: the block's supply current (design 'lean')."""
    return [{"id": "bias_current", "corner": r["corner"], "temp": r["temp"],
             "supply": round(r["vdd"], 4), "value": r["isup"] * 1e6, "unit": "uA",
             "form": "short", "design": DESIGN, "bench": "bias_lean_tb-op",
             "note": "reference included"} for r in rows]


def table(kit_name: str, out: dict) -> str:
    L = [f"### {kit_name}: lean bias block", "",
         "| condition | supply uA | slowest start-up us | output | level V (plan) | "
         "copy nA (plan) | start-up us |", "|---" * 7 + "|"]
    for r in out["rows"]:
        for j, x in enumerate(r["outputs"]):
            head = (f"{r['corner']} {r['temp']:g} C {r['supply_frac']:.0%} | "
                    f"{r['isup'] * 1e6:.3f} | {r['t_up'] * 1e6:.1f}" if j == 0 else " | | ")
            L.append(f"| {head} | {x['out']} | {x['v']:.4f} ({x['v_plan']:.4f})"
                     f"{'' if x['v_ok'] else ' OFF'} | {x['i'] * 1e9:.1f} "
                     f"({x['i_plan'] * 1e9:.1f}){'' if x['i_ok'] else ' OFF'} | "
                     + ("never" if x["t_up"] is None else f"{x['t_up'] * 1e6:.1f}")
                     + ("" if x["start_ok"] else " FAIL") + " |")
    return "\n".join(L)


def write_decks(kit_name: str, out_dir: str | Path) -> list[Path]:
    """Every deck of the three conditions, filled, beside its includes (run by hand)."""
    kit = kitmod.load(kit_name)
    plan = load_plan(kit_name)
    return [ng.prepare(j, Path(out_dir) / j.name) for cd in SHORT
            for j in jobs_for(kit, plan, cd)]


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description="lean bias block benches (op, start-up)")
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--record", action="store_true",
                    help="write records/<kit>/figures/bias_lean.json")
    ap.add_argument("--write", help="write the filled decks here and stop")
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    try:
        if a.write:
            for p in write_decks(a.kit, a.write):
                print(p)
            return 0
        out = run(a.kit, workers=a.workers)
    except BenchError as e:
        print(f"bias_lean_benches: {e}", file=sys.stderr)
        return 2
    print(table(a.kit, out))
    if a.record:
        p = measured.write(a.kit, "bias_lean", out["records"],
                           command=f"python3 -m icicle.sim.bias_lean_benches --kit {a.kit} "
                                   "--record", netlist=out["netlist"])
        print(f"records: {p}")
    ok = all(x["v_ok"] and x["i_ok"] and x["start_ok"] for r in out["rows"]
             for x in r["outputs"])
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
