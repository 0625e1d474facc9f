"""Bench of the lean clock generator (icicle.circuits.clock_lean) at the lean blocks' four
conditions.

    python3 -m icicle.sim.clock_lean_benches --kit K [--record] [--tune] [--workers N]

benches/clock_lean_tb-tran.spice, two clock periods at fs, the second one measured.  Per edge
(E21: clk rises, phase 2 ends, phase 1 starts; E12: clk falls, phase 1 ends, phase 2 starts):

* non-overlap, two ways: the ending late phase's fall to the starting early phase's rise at
  VDD/2, and from the ending phase reaching 10 % of VDD (off) to the starting phase leaving
  10 % (on); the same from the ending phase to the starting late phase; the complement
  (phi_kb reaching VDD/2 and 90 %) to the starting early phase;
* lead of the early phase: its fall to the late phase's fall (VDD/2), and from the early phase
  reaching 10 % to the late phase leaving 90 %;
* every node of the generator between the rails: the highest and lowest voltage of each node
  over the measured period against the rails, RAIL_TOL outside at most;
* the supply current (bias current included) over the measured period.

clock_nonoverlap (spec row, range) is recorded per condition (design 'lean') as the smallest
and the largest of the VDD/2 intervals; the 10/90 intervals must agree in sign with them,
edge by edge.

The bias current at pin ibias is chosen by simulation (`tune`, --tune): the generator's delays
are a + b / I per condition (the copies' current, plus the gates' own delay and the charge the
copy's drain takes at the start), fitted from runs at two currents, and the current is the one
whose four-condition window of non-overlaps sits in the geometric middle of 1 .. 3 ns.  It is
recorded with the generator's netlist hash (records/<kit>/clock_bias.json); every other run
takes it from there, and a record of another netlist is refused.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import ROOT
from .. import kit as kitmod
from ..analysis.lean import PlanError, load_plan
from ..circuits import clock_lean as cl
from ..circuits.subckt import Subckt
from . import measured
from . import ngspice as ng
from .ota_lean_benches import FS, SHORT, BenchError

BENCH = ROOT / "benches" / "clock_lean_tb-tran.spice"
LOAD_C = 10e-15           # F per phase line: the switch gates it drives and its wiring
RAIL_TOL = 0.05           # V: no node further outside the rails
DESIGN = "lean"
AIM = (1e-9, 3e-9)        # s: the non-overlap window aimed at (inside the spec's 1 .. 10 ns)
T_STEP = 20e-12           # s: print step and largest internal step of the transient: coarser
                          # steps (0.5 ns) moved the intervals by 5-10 % and the rails by 70 mV
CMD = "python3 -m icicle.sim.clock_lean_benches --kit {kit}"


def conditions(kit) -> list[tuple]:
    """The lean blocks' four conditions: the OTA benches' three (ota_lean_benches.SHORT) and
    the slow corner cold at the same low supply: (corner, temp, supply fraction)."""
    lo = next(f for c, _, f in SHORT if c == "ss")
    return list(SHORT) + [("ss", -40.0, lo)]


# edge -> (the phase that ends, the phase that starts)
EDGES = {"E21": ("2", "1"), "E12": ("1", "2")}


def intervals(e: str, s: str) -> list[tuple]:
    """The intervals of one edge: phase e ends, phase s starts.  (key, (sig, dir, level),
    (sig, dir, level)); the interval is t(second) - t(first)."""
    return [
        ("no_late_early_mid", (f"phi{e}", "fall", "mid"), (f"phi{s}e", "rise", "mid")),
        ("no_late_early_1090", (f"phi{e}", "fall", "lo"), (f"phi{s}e", "rise", "lo")),
        ("no_late_late_mid", (f"phi{e}", "fall", "mid"), (f"phi{s}", "rise", "mid")),
        ("no_late_late_1090", (f"phi{e}", "fall", "lo"), (f"phi{s}", "rise", "lo")),
        ("no_compl_early_mid", (f"phi{e}b", "rise", "mid"), (f"phi{s}e", "rise", "mid")),
        ("no_compl_early_1090", (f"phi{e}b", "rise", "hi"), (f"phi{s}e", "rise", "lo")),
        ("lead_mid", (f"phi{e}e", "fall", "mid"), (f"phi{e}", "fall", "mid")),
        ("lead_1090", (f"phi{e}e", "fall", "lo"), (f"phi{e}", "fall", "hi")),
    ]


def _nodes(s: Subckt, path: str = "xdut") -> list[str]:
    """Every node of the generator's hierarchy as ngspice names it (ports excluded below the
    top: they are the parent's nodes)."""
    out = []
    for d in s.devices:
        for n in d.nodes:
            if n not in s.ports and n != "0":
                out.append(f"{path}.{n}")
    for d in s.devices:
        if d.kind == "sub":
            child = next(c for c in s.children if c.name == d.role)
            out += _nodes(child, f"{path}.x{d.name}")
    return sorted(set(n.lower() for n in out))


def dut(kit, plan: dict, text: str | None = None) -> str:
    """dut.inc: the generator (or `text`, a generator's netlist text simulated in its place:
    a copy a test edited) and the phase-line loads (its hash goes with every record)."""
    side = kit.square_plate(LOAD_C)
    lines = ["phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e"]
    loads = Subckt(kit, "loads", lines + ["vss"], comment="phase-line loads (kit capacitors)")
    for n in lines:
        loads.cap(f"c{n}", n, "vss", 1, (side, side))
    return (text if text is not None else cl.clockgen(kit, plan).spice()) + loads.spice()


def job(kit, plan: dict, cond, i_bias: float, tag: str = "", text: str | None = None,
        t_step: float = T_STEP) -> tuple:
    c, t, f = cond
    vdd = kit.supply * f
    T = 1 / FS
    t0 = T
    gen = cl.clockgen(kit, plan)
    meas = []
    for edge, (e, s_) in EDGES.items():
        # E21 after clk rises at 1.25 T, E12 after it falls at 1.75 T: each edge's window opens
        # a tenth of a period before its clock edge
        td = t0 + (0.25 if edge == "E21" else 0.75) * T - 0.1 * T
        for key, a, b in intervals(e, s_):
            for ab, (sig, dr, lv) in (("a", a), ("b", b)):
                meas.append(f"meas tran {edge}_{key}_{ab} when v({sig})={lv} {dr}=1 td={td:.6g}")
            meas.append(f"let {edge}_{key} = {edge}_{key}_b - {edge}_{key}_a")
            meas.append(f"print {edge}_{key}")
    rails = []
    nodes = ["phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e", "ibias"] + _nodes(gen)
    for i, n in enumerate(nodes):
        rails += [f"meas tran nmax{i} max v({n}) from={t0:.6g} to={2 * T:.6g}",
                  f"meas tran nmin{i} min v({n}) from={t0:.6g} to={2 * T:.6g}"]
    return ng.Job(name=f"clock{tag}_{c}_{t:g}C_{int(round(f * 100))}".replace("-", "m"),
                  bench=BENCH, kit=kit, corner=c, temp=t,
                  params={"vdd": f"{vdd:.6g}", "fs": f"{FS:.6g}", "ibias": f"{i_bias:.6g}"},
                  includes={"dut.inc": dut(kit, plan, text)},
                  subs={"TSTEP": f"{t_step:.3g}", "TSTOP": f"{2 * T:.6g}", "T0": f"{t0:.6g}",
                        "MEAS": "\n".join(meas), "RAILS": "\n".join(rails)}), nodes


def result(r, nodes: list[str], vdd: float) -> dict:
    """One condition's figures from a run's values (r[name]): each edge's intervals, every
    node's lowest and highest voltage against the rails, the supply current."""
    out = {"idd": r["idd"], "edges": {}}
    for edge, (e, s_) in EDGES.items():
        out["edges"][edge] = {key: r[f"{edge}_{key}"] for key, _, _ in intervals(e, s_)}
    out["rail"] = {n: (r[f"nmin{i}"], r[f"nmax{i}"] - vdd) for i, n in enumerate(nodes)}
    out["rail_worst"] = max(max(-lo, hi) for lo, hi in out["rail"].values())
    mids = [v for ed in out["edges"].values() for k, v in ed.items() if k.endswith("_mid")]
    out["nonoverlap_min"], out["nonoverlap_max"] = min(mids), max(mids)
    return out


def problems(row: dict) -> list[str]:
    """What a condition's figures break: an interval at VDD/2 outside AIM, its 10/90
    counterpart of the other sign (edge by edge), a node more than RAIL_TOL outside the
    rails."""
    out = []
    for edge, d in row["edges"].items():
        for k, v in d.items():
            if not k.endswith("_mid"):
                continue
            w = d[k.replace("_mid", "_1090")]
            if not AIM[0] <= v <= AIM[1]:
                out.append(f"{edge} {k} {v * 1e9:.3f} ns outside {AIM[0] * 1e9:g} .. "
                           f"{AIM[1] * 1e9:g} ns")
            if (v > 0) != (w > 0):
                out.append(f"{edge} {k}: {v * 1e9:.3f} ns at VDD/2, {w * 1e9:.3f} ns at "
                           "10/90: the two ways disagree in sign")
    for n, (lo, hi) in row["rail"].items():
        if -lo > RAIL_TOL or hi > RAIL_TOL:
            out.append(f"node {n} from {lo * 1e3:.0f} mV to VDD{hi * 1e3:+.0f} mV: more than "
                       f"{RAIL_TOL * 1e3:.0f} mV outside the rails")
    return out


def _rows(kit, plan, conds, i_bias, root, workers, progress, tag="", text=None):
    jn = [job(kit, plan, cd, i_bias, tag, text=text) for cd in conds]
    res = ng.run_many([j for j, _ in jn], root, workers=workers, progress=progress)
    return [dict(result(r, nodes, kit.supply * cd[2]), corner=cd[0], temp=cd[1],
                 supply_frac=cd[2], vdd=kit.supply * cd[2], seconds=r.seconds, i_bias=i_bias)
            for cd, (j, nodes), r in zip(conds, jn, res)]


def window(rows: list[dict]) -> tuple[float, float]:
    """The smallest and the largest VDD/2 interval over the conditions' rows."""
    return min(r["nonoverlap_min"] for r in rows), max(r["nonoverlap_max"] for r in rows)


def bias_record(kit_name: str) -> Path:
    return measured.COMMITTED / kit_name / "clock_bias.json"


def recorded_current(kit, plan: dict) -> float:
    """The bias current recorded by --tune for this generator's netlist."""
    p = bias_record(kit.name)
    shown = p.relative_to(ROOT) if p.is_relative_to(ROOT) else p
    if not p.is_file():
        raise BenchError(f"no {shown}: run {CMD.format(kit=kit.name)} --tune")
    d = json.loads(p.read_text())
    h = measured.netlist_hash(dut(kit, plan))
    if d.get("netlist") != h:
        raise BenchError(f"{shown} is of netlist {d.get('netlist')}, the "
                         f"generator is {h} now: run {CMD.format(kit=kit.name)} --tune")
    return float(d["i_bias"])


def tune(kit_name: str, workers: int | None = None, progress: bool = True) -> dict:
    """The bias current whose window of non-overlaps over the four conditions sits in the
    geometric middle of AIM: each condition's smallest and largest interval fitted as
    a + b / I from runs at the model current and at 1/1.5 of it, then solved (bisection on
    the fits) and run once at the answer."""
    kit = kitmod.load(kit_name)
    plan = load_plan(kit_name)
    conds = conditions(kit)
    root = ROOT / "build" / kit_name / "clock_lean" / "tune"
    i0 = cl.model_current(kit, plan)
    runs = {i: _rows(kit, plan, conds, i, root, workers, progress, tag=f"_{q}")
            for q, i in enumerate((i0, i0 / 1.5))}
    (ia, ra), (ib, rb) = runs.items()
    fits = []
    for x, y in zip(ra, rb):
        for k in ("nonoverlap_min", "nonoverlap_max"):
            b = (x[k] - y[k]) / (1 / ia - 1 / ib)
            fits.append((k, x[k] - b / ia, b))
    aim = (AIM[0] * AIM[1]) ** 0.5

    def centre(i):
        lo = min(a + b / i for k, a, b in fits if k == "nonoverlap_min")
        hi = max(a + b / i for k, a, b in fits if k == "nonoverlap_max")
        return (lo * hi) ** 0.5
    lo_i, hi_i = i0 / 10, i0 * 10
    if not (centre(hi_i) < aim < centre(lo_i)):
        raise BenchError(f"{kit_name}: no bias current between {lo_i:.3g} and {hi_i:.3g} A "
                         f"centres the window (model {i0:.3g} A)")
    for _ in range(60):
        m = (lo_i * hi_i) ** 0.5
        lo_i, hi_i = (m, hi_i) if centre(m) > aim else (lo_i, m)
    i_bias = float(f"{(lo_i * hi_i) ** 0.5:.4g}")
    rows = _rows(kit, plan, conds, i_bias, root, workers, progress, tag="_t")
    return {"i_bias": i_bias, "model": i0, "rows": rows, "window": window(rows),
            "netlist": measured.netlist_hash(dut(kit, plan))}


def records(kit, rows: list[dict]) -> list[dict]:
    """clock_nonoverlap per condition: the smallest and the largest VDD/2 interval."""
    out = []
    for r in rows:
        base = {"id": "clock_nonoverlap", "corner": r["corner"], "temp": r["temp"],
                "supply": round(r["vdd"], 4), "unit": "ns", "form": "short",
                "design": DESIGN, "bench": "clock_lean_tb-tran"}
        out += [dict(base, value=r["nonoverlap_min"] * 1e9,
                     what="smallest of non-overlap / early-late lead (VDD/2)"),
                dict(base, value=r["nonoverlap_max"] * 1e9,
                     what="largest of non-overlap / early-late lead (VDD/2)")]
    return out


def run(kit_name: str, conds=None, workers: int | None = None, root: Path | None = None,
        progress: bool = True, i_bias: float | None = None, text: str | None = None) -> dict:
    """The bench at each condition at the recorded bias current (or i_bias); text: a
    generator's netlist simulated in place of the generated one (:func:`dut`; its figures
    are not the design's: main never records them)."""
    kit = kitmod.load(kit_name)
    plan = load_plan(kit_name)
    i_bias = i_bias if i_bias is not None else recorded_current(kit, plan)
    conds = conds or conditions(kit)
    root = root or ROOT / "build" / kit_name / "clock_lean"
    t0 = time.time()
    rows = _rows(kit, plan, conds, i_bias, root, workers, progress, text=text)
    if progress:
        print(f"{kit_name}: {len(rows)} runs in {time.time() - t0:.0f} s")
    gen = cl.clockgen(kit, plan)
    return {"rows": rows, "records": records(kit, rows), "netlist": dut(kit, plan, text),
            "i_bias": i_bias, "mosfets": cl.mosfets(gen), "kit": kit_name}


def table(out: dict) -> str:
    L = [f"### {out['kit']}: lean clock generator ({out['mosfets']} MOSFETs, bias "
         f"{out['i_bias'] * 1e9:.1f} nA)", "",
         "| condition | edge | no. late->early ns (mid / 10-90) | late->late | compl.->early | "
         "lead | rails mV | supply uA |", "|---" * 8 + "|"]
    for r in out["rows"]:
        for edge, d in r["edges"].items():
            f = lambda k: f"{d[k + '_mid'] * 1e9:.3f} / {d[k + '_1090'] * 1e9:.3f}"
            L.append(f"| {r['corner']} {r['temp']:g} C {r['supply_frac']:.0%} | {edge} | "
                     f"{f('no_late_early')} | {f('no_late_late')} | {f('no_compl_early')} | "
                     f"{f('lead')} | {r['rail_worst'] * 1e3:.0f} | {r['idd'] * 1e6:.3f} |")
    return "\n".join(L)


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--workers", type=int)
    ap.add_argument("--tune", action="store_true",
                    help="choose the bias current and record it (records/<kit>/clock_bias.json)")
    ap.add_argument("--record", action="store_true",
                    help="record clock_nonoverlap (records/<kit>/figures/clock_lean.json)")
    a = ap.parse_args(argv)
    cli.need("ngspice")
    kit = kitmod.load(a.kit)
    try:
        load_plan(a.kit)
    except PlanError as e:
        raise cli.InputError(str(e)) from None
    if a.tune:
        tn = tune(a.kit, workers=a.workers)
        p = bias_record(a.kit)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"i_bias": tn["i_bias"], "model": tn["model"],
                                 "window_ns": [x * 1e9 for x in tn["window"]],
                                 "aim_ns": [x * 1e9 for x in AIM],
                                 "netlist": tn["netlist"],
                                 "command": CMD.format(kit=a.kit) + " --tune"}, indent=1) + "\n")
        print(f"{a.kit}: bias {tn['i_bias'] * 1e9:.2f} nA (model {tn['model'] * 1e9:.2f}); "
              f"window {tn['window'][0] * 1e9:.3f} .. {tn['window'][1] * 1e9:.3f} ns -> {p}")
    else:
        try:
            recorded_current(kit, load_plan(a.kit))    # before any run: one line
        except BenchError as e:
            raise cli.InputError(str(e)) from None
    out = run(a.kit, workers=a.workers)
    print(table(out))
    if a.record:
        measured.write(a.kit, "clock_lean", out["records"], command=CMD.format(kit=a.kit),
                       netlist=out["netlist"])
    return 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
