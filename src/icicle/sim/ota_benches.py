"""OTA and bias benches: build the netlists from the budget, run, record the figures.

    python3 -m icicle.sim.ota_benches --kit K [--full] [--fault F]

Short form (CI): tt 27 C, ss 125 C, ff -40 C at 90 % supply, tt 27 C nominal supply.
Full form: every corner x every temperature x {90 %, 100 %} supply.
Records (spec ids) go to build/<kit>/measured/ota_ac.json; supply currents of the blocks to
build/<kit>/measured/currents/<block>.json (no spec row: summed later).
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from .. import ROOT
from .. import kit as kitmod
from ..analysis.budget import budget
from ..circuits import bias as bias_mod
from ..circuits import opcheck
from ..circuits import ota as ota_mod
from ..circuits.subckt import Subckt
from . import measured
from . import ngspice as ng

BENCHES = ROOT / "benches"
I_REF = 1e-6


def conditions(kit, full: bool) -> list[tuple[str, float, float]]:
    v90 = 0.9 * kit.supply
    if full:
        return [(c, t, v) for c in kit.corners for t in kit.temps
                for v in (v90, kit.supply)]
    return [("tt", 27.0, v90), ("ss", 125.0, v90), ("ff", -40.0, v90),
            ("tt", 27.0, kit.supply)]


def netlist(kit, b: dict, fault: str | None = None, fault_ota: str = "ota1"):
    z1, z2 = ota_mod.size_pair(kit, b)
    subs = {}
    for z in (z1, z2):
        w = z["which"]
        subs[w] = ota_mod.build(kit, b, w, z, fault=fault if w == fault_ota else None)
        subs[w].name = w
    bs = bias_mod.build(kit, [z1, z2], i_ref=I_REF)
    text = bs.spice()
    loads = {}
    for z in (z1, z2):
        s = Subckt(kit, f"cload_{z['which']}", ["p", "n"],
                   comment="integrator load C_L of the budget (kit MIM)")
        side, m = ota_mod._plate(kit, z["cl"] - 2 * z["c_cm"])
        s.cap("CL", "p", "n", m, (side, side))
        loads[z["which"]] = s.name
        text += s.spice()
    for w in ("ota1", "ota2"):
        text += subs[w].spice()
    return {"sizes": {"ota1": z1, "ota2": z2}, "subs": subs, "bias": bs, "text": text,
            "loads": loads}


def ac_jobs(kit, net, full: bool, tag: str = ""):
    jobs = []
    for which, vc in (("ota1", "vcmi1"), ("ota2", "vcmi2")):
        z = net["sizes"][which]
        lines = opcheck.control_lines(kit, net["subs"][which], "xo")
        for c, t, v in conditions(kit, full):
            jobs.append(ng.Job(
                f"ac{tag}_{which}_{c}_{t:g}_{v:.3g}", BENCHES / "ota_tb-ac.spice", kit, c, t,
                params={"vdd": v, "iref": I_REF},
                includes={"dut.inc": net["text"]},
                subs={"OTA": which, "CLOAD": net["loads"][which], "VCMI": vc,
                      "BETA": f"{z['beta']:.5g}", "OPCHECK": "\n".join(lines)}))
    return jobs


def run(kit_name: str, full: bool = False, fault: str | None = None, record: bool = True,
        workers: int | None = None) -> dict:
    kit = kitmod.load(kit_name)
    b = budget(kit_name, confirm=False)
    net = netlist(kit, b, fault)
    form = "full" if full else "short"
    root = ROOT / "build" / kit_name / "sim" / ("ota" + (f"_{fault}" if fault else ""))
    t0 = time.time()
    jobs = ac_jobs(kit, net, full)
    res = ng.run_many(jobs, root, workers=workers)
    recs, cur, ops = [], [], {}
    for r in res:
        j = r.job
        which = "ota1" if "_ota1_" in j.name else "ota2"
        v = j.params["vdd"]
        cond = {"kit": kit_name, "corner": j.corner, "temp": j.temp, "supply": v,
                "bench": "ota_tb-ac",
                "form": form}
        vcm = v / 2
        recs += [dict(cond, id=f"{which}_gain", value=r["a0_db"], unit="dB"),
                 dict(cond, id=f"{which}_gbw", value=r["gbw"] / 1e6, unit="MHz"),
                 dict(cond, id="ota_pm", value=r["pm"], unit="deg", ota=which),
                 dict(cond, id="cmfb_pm", value=min(r["pm_co"], r["pm_c1"]), unit="deg",
                      ota=which),
                 # DC output-CM error of the SC CMFB steady state at zero differential swing
                 dict(cond, id="cmfb_error", value=abs(r["voc_op"] - vcm) * 1e3, unit="mV",
                      ota=which, note="zero swing, op of the AC bench")]
        cur.append(dict(cond, id=f"current_{which}", value=r["isup_op"] * 1e6, unit="uA",
                        note="OTA + bias generator supply current from the AC bench op"))
        if j.corner == "tt" and j.temp == 27.0 and abs(v - 0.9 * kit.supply) < 1e-9:
            ops[which] = opcheck.rows(kit, net["subs"][which], r.values, "xo")
    if record and not fault:
        measured.write(kit_name, "ota_ac", recs)
        p = measured.folder(kit_name) / "currents"
        p.mkdir(parents=True, exist_ok=True)
        for w in ("ota1", "ota2"):
            (p / f"{w}.json").write_text(json.dumps([c for c in cur if c["id"].endswith(w)],
                                                    indent=1))
    print(f"{kit_name} {form}{' fault ' + fault if fault else ''}: {len(res)} runs in "
          f"{time.time() - t0:.0f} s")
    return {"records": recs, "currents": cur, "opcheck": ops, "net": net}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--fault", help="planted fault (cc_half, no_cmfb, pair_lmin, pair_wide)")
    a = ap.parse_args(argv)
    out = run(a.kit, a.full, a.fault, record=not a.fault)
    for r in out["records"]:
        print(f"  {r['id']:11s} {r.get('ota', ''):5s} {r['corner']:>3s} {r['temp']:>5g}C "
              f"{r['supply']:.3g}V {r['value']:10.4g} {r['unit']}")
    for c in out["currents"]:
        print(f"  {c['id']:13s} {c['corner']:>3s} {c['temp']:>5g}C {c['supply']:.3g}V "
              f"{c['value']:.2f} uA")
    for w, rs in out["opcheck"].items():
        print(f"\nopcheck {a.kit} {w} (tt 27 C, 90 % supply):")
        print(opcheck.table(rs))


if __name__ == "__main__":
    main()
