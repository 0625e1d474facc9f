"""Post-layout view of the lean OTA1: drawn, extracted, its AC and settling benches at tt.

    python3 -m icicle.sim.ota_lean_pex --kit K [--record]

The OTA (icicle.circuits.ota_lean, from the lean plan) is drawn by the layout engine with the
options of its lean block (icicle.layout.blocks.LEAN_BLOCKS, as its sign-off draws it), written
to GDS and extracted by Magic with the kit's tech
(icicle.signoff.pex, mode C: devices, coupling and ground capacitances).  The AC and settling
benches of icicle.sim.ota_lean_benches then run at tt 27 C nominal supply (CONDITION) for two
views in one run folder, build/<kit>/ota_lean_pex/: the schematic OTA, and the extracted OTA
in its place.  The extracted subcircuit takes the schematic's name and ports, so only the OTA's
definition in dut.inc changes: the bias circuit, its source and the bench around them stay as
they are.

The AC job prints the operating point of the extracted devices (`units`): every gate of the
OTA is one of its pins, so each extracted unit is named by the schematic device of its kind,
length and gate pin.  The op check then holds every extracted unit, and the units' currents and
conductances sum into their schematic device (the pair's gm, the tail's current, the branch
currents), so the cross-checks of ota_lean_benches apply to the extracted view unchanged.

`--record` writes the extracted view's figures (view 'extracted', form 'nominal', design
'lean') into records/<kit>/figures/ota_lean.json beside the schematic's (a re-run replaces
only the records of its own view and conditions), and the extraction's facts with both views'
figures into records/<kit>/ota_lean_pex.json.
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from .. import ROOT
from .. import check as chk
from .. import kit as kitmod
from ..circuits import ota_lean as ol
from ..layout.blocks import LEAN_BLOCKS, layout
from ..layout.tech import Tech
from ..signoff.pex import pex
from . import measured
from . import ngspice as ng
from . import ota_lean_benches as ob

CONDITION = ("tt", 27.0, 1.0)          # corner, temperature (C), supply over the kit's nominal
SCHEMATIC = measured.DEFAULT_VIEW
VIEW = "extracted"
FORM = "nominal"                        # tt 27 C nominal supply only
BENCHES = ("ac", "settle")
SUMMED = ("id", "gm", "gds")            # op quantities that add over a device's parallel units
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# ---- the extracted netlist --------------------------------------------------------------------
def _um(v: str) -> float:
    """A length of a netlist in um: '0.42' (the kit's scale is 1 um) or '0.42u'."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(u?)", v)
    if not m:
        raise ob.BenchError(f"length {v!r}: neither um nor a number with 'u'")
    return float(m.group(1))


def _farad(v: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([afpnum]?)", v, re.I)
    if not m:
        raise ob.BenchError(f"capacitance {v!r} is not a number")
    return float(m.group(1)) * _SI.get(m.group(2).lower(), 1.0)


def elements(kit, text: str) -> dict:
    """The MOSFETs and the capacitors of an extracted subcircuit: {'mos': [{name, kind, d, g,
    s, b, w, l}], 'c': [(a, b, farad)]} (the kit's MIM devices are neither: drawn devices)."""
    model = {kit.data["devices"][k]["model"]: k for k in ("nmos", "pmos")}
    mos, caps = [], []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        t = line.split()
        if not t or t[0].startswith(("*", ".")):
            continue
        if t[0][0] in "Cc":
            caps.append((t[1], t[2], _farad(t[3])))
        elif t[0][0] in "XxMm" and len(t) > 5 and t[5] in model:
            p = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            mos.append({"name": t[0], "kind": model[t[5]], "d": t[1], "g": t[2], "s": t[3],
                        "b": t[4], "w": _um(p["w"]), "l": _um(p["l"])})
    return {"mos": mos, "c": caps}


def merged(devs) -> list[tuple]:
    """MOSFETs as LVS compares them: parallel devices (kind, L, gate, bulk and the pair of
    source/drain nodes alike) are one, of their summed width.  A sorted list of (kind, L, W);
    devs: (kind, d, g, s, b, w_total, l) tuples."""
    acc = {}
    for kind, d, g, s, b, w, l in devs:
        k = (kind, round(l, 4), g, b, frozenset((d, s)))
        acc[k] = acc.get(k, 0.0) + w
    return sorted((k[0], k[1], round(w, 4)) for k, w in acc.items())


def schematic_mos(ota) -> list[tuple]:
    return [(d.kind, *d.nodes, d.w * d.m, d.l) for d in ota.devices if d.kind in ("nmos", "pmos")]


def extracted_mos(el: dict) -> list[tuple]:
    return [(x["kind"], x["d"], x["g"], x["s"], x["b"], x["w"], x["l"]) for x in el["mos"]]


def node_caps(el: dict, nodes) -> dict:
    """Total parasitic capacitance (F) at each node: every capacitor with a terminal on it
    (coupling and to ground)."""
    return {n: sum(c for a, b, c in el["c"] if n in (a, b)) for n in nodes}


def units(kit, ota, el: dict) -> list[dict]:
    """The extracted MOSFETs in the form of ob.device_list (label, kind, path, role, match, l,
    w), each named by the schematic device of its kind, length and gate pin ('device': that
    device's name, or its role where one gate pin drives the role's devices of both sides)."""
    sch = {}
    for d in ota.devices:
        if d.kind in ("nmos", "pmos"):
            sch.setdefault((d.kind, round(d.l, 4), d.nodes[1]), []).append(d)
    out = []
    for x in el["mos"]:
        cand = sch.get((x["kind"], round(x["l"], 4), x["g"]))
        if not cand or len({d.role for d in cand}) != 1:
            raise ob.BenchError(
                f"extracted {x['name']} ({x['kind']} L {x['l']} gate {x['g']}): no one "
                f"schematic role of that kind, length and gate pin in {ota.name}")
        d0 = cand[0]
        out.append({"label": f"xo.{x['name']}".lower(), "kind": x["kind"],
                    "path": f"xo.{x['name']}".lower(), "role": d0.role, "match": d0.match,
                    "l": x["l"], "w": x["w"],
                    "device": d0.name if len(cand) == 1 else d0.role})
    return out


def oriented(op: dict, res: ng.Result, devs: list[dict]) -> dict:
    """op (ob.op_values) with each extracted unit read from its real source: Magic lists a
    unit's drain and source in no particular order, and a unit the simulator runs in reverse
    (its VDS, in the model's n-type sign, below 0) reports VGS from the listed source, the
    drain.  There VGS is the listed VGS less VDS (VDS's magnitude, the model's VTH and VDSAT
    stand)."""
    out = dict(op)
    for d in devs:
        tag = "op_" + d["label"].replace(".", "_").lower()
        if "device" in d and res[f"{tag}_vds"] < 0:
            out[d["label"]] = dict(op[d["label"]],
                                   vgs=abs(res[f"{tag}_vgs"] - res[f"{tag}_vds"]))
    return out


def summed(op: dict, devs: list[dict]) -> dict:
    """The units' currents and conductances summed into their schematic device ('xo.<device>'),
    the labels the checks of ota_lean_benches read."""
    out = {}
    for d in devs:
        if "device" in d:
            s = out.setdefault(f"xo.{d['device']}", dict.fromkeys(SUMMED, 0.0))
            for q in SUMMED:
                s[q] += op[d["label"]][q]
    return out


def extract(kit, plan: dict, which: str, wd: Path) -> dict:
    """Draw OTA `which`, write its GDS and flat netlist under wd/layout, extract it (C) under
    wd/pex.  {'ota', 'gds', 'pex' (path), 'text' (the extracted subcircuit under the
    schematic's name and ports), 'elements'}."""
    ota = ol.build(kit, plan, which)
    cell, flat = layout(Tech(kit), ota, **LEAN_BLOCKS[ota.name][1])
    d = wd / "layout"
    d.mkdir(parents=True, exist_ok=True)
    gds, sp = d / f"{ota.name}.gds", d / f"{ota.name}.spice"
    cell.layout().write(str(gds))
    sp.write_text(flat)
    p = pex(kit, gds, ota.name, wd / "pex", mode="C", suffix="", schematic_spice=sp)
    text = p.read_text()
    return {"ota": ota, "gds": gds, "pex": p, "text": text, "elements": elements(kit, text)}


def extracted_net(net: dict, x: dict) -> dict:
    """The bench's dut.inc with the extracted OTA in place of the schematic one."""
    old = net["ota"].spice()
    if net["text"].count(old) != 1:
        raise ob.BenchError(f"dut.inc does not hold the schematic {net['ota'].name} once")
    return dict(net, text=net["text"].replace(old, x["text"] + "\n"))


# ---- the run --------------------------------------------------------------------------------
def _row(kit, plan, which, cond, got: dict, devs: list[dict], view: str) -> dict:
    """One view's figures at one condition from its AC and settle results (the same checks as
    ota_lean_benches.run)."""
    c, t, f = cond
    vdd = kit.supply * f
    b = plan[which]["bias"]
    r = {"kit": kit.name, "which": which, "view": view, "corner": c, "temp": t,
         "supply_frac": f, "vdd": vdd,
         "vcm_out": (b["cm_out"]["above_vss"] + vdd - b["cm_out"]["below_vdd"]) / 2,
         "integrator": ob.integrator(plan, which)}
    x = got["ac"]
    op = oriented(ob.op_values(x, devs), x, devs)
    op.update(summed(op, devs))
    r.update({"a0_ac": x["a0_ac"], "ugf": x["ugf"], "fu_loop": x["fu"], "pm": x["pm"],
              "pm_cm": x["pm_cm"], "tcm_dc": x["tcm_dc"], "beta_ac": x["beta_ac"],
              "isup": x["isup_op"], "ibias": x["ibias_op"], "voc_op": x["voc_op"], "op": op,
              "gm_in": op["xo.in_a"]["gm"], "i_tail": op["xo.tail"]["id"],
              "i_branches": ob.branch_current(kit, plan, which, op),
              "opcheck": ob.op_rows(kit, devs, op, c, t)})
    r.update(ob.settle_result(got["settle"], r["integrator"]))
    r["xc"] = ob.cross_checks(r)
    return r


def run(kit_name: str, which: str = "ota1", plan: dict | None = None,
        workdir: str | Path | None = None, workers: int = 2, progress: bool = True) -> dict:
    """Draw and extract OTA `which`, run its AC and settle benches at CONDITION with the
    schematic and with the extracted OTA.  {'rows': {view: row}, 'records': [the extracted
    view's], 'facts': the extraction's, 'nets': {view: dut.inc text}, 'plan'}."""
    kit = kitmod.load(kit_name)
    plan = plan or ob.load_plan(kit_name)
    wd = Path(workdir) if workdir else ROOT / "build" / kit_name / "ota_lean_pex"
    t0 = time.time()
    x = extract(kit, plan, which, wd)
    cd = CONDITION
    net = ob.netlist(kit, plan, which)
    el = x["elements"]
    bias = [d for d in ob.device_list(net) if d["label"].startswith("xb.")]
    views = {SCHEMATIC: (net, ob.device_list(net)),
             VIEW: (extracted_net(net, x), bias + units(kit, x["ota"], el))}
    jobs, idx = [], []
    for v, (n, devs) in views.items():
        js = ob.jobs_for(kit, plan, which, cd, n, tag="" if v == SCHEMATIC else f"{v}_",
                         benches=BENCHES, devs=devs)
        jobs += js
        idx += [(v, j.name.rsplit("_", 1)[1]) for j in js]
    res = dict(zip(idx, ng.run_many(jobs, wd, workers=workers, progress=progress)))
    rows = {v: _row(kit, plan, which, cd, {b: res[(v, b)] for b in BENCHES}, devs, v)
            for v, (_, devs) in views.items()}
    ports = ol.ports(plan, which)
    facts = {"kit": kit_name, "ota": which, "cell": x["ota"].name, "mode": "C",
             "c_count": len(el["c"]), "c_total_fF": sum(c for _, _, c in el["c"]) * 1e15,
             "mos_units": len(el["mos"]),
             "mos_schematic_units": sum(d.m for d in x["ota"].devices
                                        if d.kind in ("nmos", "pmos")),
             "mos_merged": len(merged(extracted_mos(el))),
             "mos_schematic": len(merged(schematic_mos(x["ota"]))),
             "node_c_fF": {n: c * 1e15 for n, c in
                           node_caps(el, [p for p in ports if p in ("outp", "outn", "inp",
                                                                     "inn")]).items()}}
    recs = ob.records(kit, which, rows[VIEW], FORM, view=VIEW)
    # the layout's cost in unity-gain frequency: the extracted over the schematic, same run
    recs.append(dict({k: recs[0][k] for k in ("corner", "temp", "supply", "form", "design",
                                               "view", "kit")},
                     id="pex_gbw_ratio", value=rows[VIEW]["ugf"] / rows[SCHEMATIC]["ugf"],
                     unit="", bench="ota_lean_tb-ac",
                     note=f"{which}: extracted / schematic, both in this run"))
    return {"kit": kit_name, "which": which, "rows": rows, "facts": facts, "plan": plan,
            "records": recs,
            "nets": {v: n["text"] for v, (n, _) in views.items()}, "extracted": x,
            "seconds": time.time() - t0}


# ---- report -----------------------------------------------------------------------------------
COMPARED = (("ugf", "ugf MHz", 1e-6, ".3f"), ("pm", "PM deg", 1, ".1f"),
            ("pm_cm", "CM PM deg", 1, ".1f"), ("settle_error", "settle err", 1, ".3g"),
            ("step_rate", "slew V/us", 1e-6, ".2f"), ("isup", "I OTA uA", 1e6, ".3f"))


def table(out: dict) -> str:
    """Both views side by side (and extracted / schematic), then the extraction's facts."""
    rs, rx = out["rows"][SCHEMATIC], out["rows"][VIEW]
    c, t, f = CONDITION
    L = [f"### {out['kit']}: {out['which']} (lean), schematic and extracted (C) at {c} {t:g} C "
         f"{f:.0%} supply", "", "| figure | schematic | extracted | extracted / schematic |",
         "|---|---|---|---|"]
    for k, name, sc, fmt in COMPARED:
        a, b = rs[k] * sc, rx[k] * sc
        L.append(f"| {name} | {a:{fmt}} | {b:{fmt}} | {b / a:.3f} |")
    fx = out["facts"]
    L += ["", f"Extracted netlist: {fx['c_count']} parasitic capacitors, "
          f"{fx['c_total_fF']:.1f} fF in all; MOSFETs {fx['mos_units']} units "
          f"({fx['mos_merged']} merged as LVS does; schematic {fx['mos_schematic_units']} "
          f"units, {fx['mos_schematic']} merged); at the pins: "
          + ", ".join(f"{n} {v:.2f} fF" for n, v in fx["node_c_fF"].items())]
    for v in (SCHEMATIC, VIEW):
        bad = [f"{o['device']}: {'; '.join(o['flags'])}" for o in out["rows"][v]["opcheck"]
               if not o["ok"]]
        xc = ", ".join(f"{k} {x['ratio']:.3f}{'' if x['ok'] else ' FAIL'}"
                       for k, x in out["rows"][v]["xc"].items() if x["ratio"] is not None)
        L.append(f"- {v}: op check {'ok' if not bad else '; '.join(bad)}; cross-checks {xc}")
    L.append("  (the cross-checks' predictions take the plan's C_L: the layout's parasitics "
             "are not in them)")
    return "\n".join(L)


def summary(out: dict) -> dict:
    """The committed facts of a run: the extraction and both views' figures."""
    keep = ("a0_ac", "ugf", "fu_loop", "pm", "pm_cm", "isup", "i_tail", "gm_in",
            "settle_error", "step_rate", "decay_rate", "t_settle_sim", "xc")
    c, t, f = CONDITION
    return {"kit": out["kit"], "ota": out["which"], "corner": c, "temp": t, "supply_frac": f,
            "extraction": out["facts"],
            "views": {v: {k: r[k] for k in keep if k in r} for v, r in out["rows"].items()},
            "command": command(out["kit"])}


def command(kit_name: str) -> str:
    return f"python3 -m icicle.sim.ota_lean_pex --kit {kit_name} --record"


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--record", action="store_true",
                    help="write the extracted view's figures to records/<kit>")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    out = run(a.kit, workers=a.workers)
    print(table(out))
    for r in chk.evaluate(a.kit, recs=out["records"]):
        print(chk.fmt(r))
    if a.record:
        measured.write(a.kit, "ota_lean", out["records"], command=command(a.kit),
                       netlist=out["nets"][VIEW])
        measured.write_doc(a.kit, "ota_lean_pex", summary(out))
    return 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
