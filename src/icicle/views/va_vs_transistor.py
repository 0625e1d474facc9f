"""The Verilog-A model against the transistor-level modulator, at the same input.

A *case* is one finished transistor-level run: its bitstream (one bit per line) and a JSON of
its conditions, copied from records/<kit>/runs/ (or build/<kit>/modulator/) into tests/cases/transistor/<kit>/ by
``--export`` together with the Verilog-A parameters measured at that condition on the blocks
(OTA gain and GBW from the AC bench, slew from the settling bench); the case keeps their
sources, so the comparison runs without the hours of transistor simulation behind it.

Like for like: the transistor transient has no device noise (deterministic), so the Verilog-A
model runs with ``noise_on=0`` and with no comparator offset (the netlist has no mismatch).
Both records are then quantisation- and distortion-limited, and one N = 4096 SNDR estimate
spreads ~1.8 dB (9 in-band noise bins, ``confidence`` of the analyser). The Verilog-A side is
the mean of REALISATIONS chaotic realisations (input amplitude nudged by 0.002 dB each); the
transistor side is one realisation per case, so the figure held against the required 1.5 dB is
the mean difference over all cases of a kit, reported with its standard error.

CLI::

    python3 -m icicle.views.va_vs_transistor --kit sky130 --export corner_tt_27C_180_4096
    python3 -m icicle.views.va_vs_transistor --kit sky130          # compare every case
"""
from __future__ import annotations

import json
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT
from ..analysis.sndr import analyse
from .. import kit as kitmod
from ..sim import measured
from . import veriloga as va

CASES = ROOT / "tests" / "cases" / "transistor"
REALISATIONS = 12
NUDGE_DB = 0.002
TOL_DB = 1.5            # required: Verilog-A SNDR within 1.5 dB of the transistor level


def measured_params(kit: str, corner: str, temp: float, supply: float) -> dict:
    """Verilog-A parameters measured on the blocks at (corner, temp), the record of the
    nearest supply: {name: (value, 'bench id corner temp supply')}."""
    recs = measured.read(kit)
    out = {}
    for key, rid, scale in (("gain1", "ota1_gain", "db"), ("gain2", "ota2_gain", "db"),
                            ("gbw1", "ota1_gbw", 1e6), ("gbw2", "ota2_gbw", 1e6),
                            ("sr1", "ota1_slew", 1e6), ("sr2", "ota2_slew", 1e6)):
        c = [r for r in recs if r["id"] == rid and r["corner"] == corner
             and abs(float(r["temp"]) - temp) < 0.1]
        if not c:
            raise ValueError(f"{kit}: no measured {rid} at {corner} {temp:g} C "
                             f"(run the OTA benches at that corner first)")
        r = min(c, key=lambda r: abs(r["supply"] - supply))
        v = 10 ** (r["value"] / 20) if scale == "db" else r["value"] * scale
        out[key] = (v, f"{r['bench']} {rid} {r['corner']} {r['temp']:g}C {r['supply']:g}V")
    return out


def export(kit: str, tag: str) -> Path:
    src = measured.bits_dir(kit)            # the runs the records cite
    if not (src / f"{tag}.json").is_file():
        src = ROOT / "build" / kit / "modulator"
    info = json.loads((src / f"{tag}.json").read_text())
    d = CASES / kit
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(src / f"{tag}.bits", d / f"{tag}.bits")
    mp = measured_params(kit, info["corner"], float(info["temp"]), float(info["supply"]))
    keep = ("kit", "corner", "temp", "supply", "amp_dbfs", "n", "fs", "f_in", "vref_diff",
            "step", "sndr", "itotal_uA", "cpu_s", "seconds", "ms_per_cycle", "view", "tag")
    case = {k: info[k] for k in keep if k in info}
    case["va_params"] = {k: v for k, (v, _) in mp.items()}
    case["va_params_source"] = {k: s for k, (_, s) in mp.items()}
    case["command"] = (f"python3 -m icicle.sim.modulator_benches --kit {kit} --corners "
                       f"{'--segmented ' if 'seg' in tag else ''}--conds "
                       f"{info['corner']}:{info['temp']:g}:"
                       f"{info['supply'] / va.kitmod.load(kit).supply:.2g}")
    (d / f"{tag}.json").write_text(json.dumps(case, indent=1))
    return d / f"{tag}.json"


def cases(kit: str) -> list[dict]:
    out = []
    for f in sorted((CASES / kit).glob("*.json")):
        c = json.loads(f.read_text())
        c["bits"] = np.loadtxt(f.with_suffix(".bits"), dtype=int)
        out.append(c)
    return out


def transistor_sndr(c: dict) -> float:
    return analyse(2.0 * c["bits"] - 1.0, c["fs"], c["fs"] / 256, f_in=c["f_in"])["sndr"]


def va_params(kit: str, c: dict, **override) -> dict:
    p = va.params_for_kit(kit, measured=dict(c["va_params"], vref=c["vref_diff"]))
    p["supply"] = c["supply"]
    # like for like with the deterministic, mismatch-free transistor run (module doc)
    return va.with_values(p, noise_on=0.0, comp_offset=0.0, temp_k=273.15 + c["temp"],
                          **override)


def compare_case(kit: str, c: dict, workdir: Path, realisations: int = REALISATIONS,
                 workers: int = 2, **override) -> dict:
    p = va_params(kit, c, **override)

    def one(k):
        r = va.run(kit, p, workdir / f"{c['tag']}_r{k}", c["amp_dbfs"] + NUDGE_DB * k,
                   c["n"], seed=1 + k, f_target=c["f_in"])
        if abs(r["f_in"] - c["f_in"]) > 1e-6:
            raise ValueError(f"{c['tag']}: Verilog-A tone {r['f_in']} Hz, transistor "
                             f"{c['f_in']} Hz")
        return r
    va.compile_va(ROOT / "build" / kit / "veriloga" / "dsm2.osdi")   # once, before threads
    with ThreadPoolExecutor(max_workers=workers) as ex:
        runs = list(ex.map(one, range(realisations)))
    s = np.array([r["sndr"] for r in runs])
    tr = transistor_sndr(c)
    return {"tag": c["tag"], "corner": c["corner"], "temp": c["temp"], "supply": c["supply"],
            "view": c.get("view", "schematic"), "transistor_db": tr,
            "va_mean_db": float(s.mean()), "va_std_db": float(s.std(ddof=1)),
            "diff_db": float(s.mean() - tr),
            "va_ms_per_cycle": float(np.mean([r["ms_per_cycle"] for r in runs])),
            "transistor_ms_per_cycle": (1e3 * c["cpu_s"] / (c["n"] + 32)) if c.get("cpu_s")
            else c.get("ms_per_cycle")}


def compare(kit: str, workdir: Path, max_cases: int | None = None,
            realisations: int = REALISATIONS, **override) -> dict:
    cs = cases(kit)[:max_cases]
    if not cs:
        raise ValueError(f"no transistor cases under {CASES / kit}")
    rows = [compare_case(kit, c, workdir, realisations, **override) for c in cs]
    d = np.array([r["diff_db"] for r in rows])
    # the transistor estimate dominates the spread: ~1.8 dB per case (analyser confidence)
    se = 1.8 / math.sqrt(len(d))
    return {"kit": kit, "rows": rows, "mean_diff_db": float(d.mean()), "std_err_db": se,
            "tol_db": TOL_DB, "realisations": realisations, "ok": bool(abs(d.mean()) <= TOL_DB), "override": override}


def table(res: dict) -> str:
    lines = [f"| case | view | transistor SNDR | Verilog-A SNDR (mean of {res['realisations']}) | "
             "difference | ms/clock transistor / VA |", "|---|---|---|---|---|---|"]
    for r in res["rows"]:
        tm = r["transistor_ms_per_cycle"]
        lines.append(f"| {r['tag']} | {r['view']} | {r['transistor_db']:.1f} dB | "
                     f"{r['va_mean_db']:.1f} dB (+-{r['va_std_db']:.1f}) | "
                     f"{r['diff_db']:+.1f} dB | {f'{tm:.0f}' if tm else 'n/a'} / "
                     f"{r['va_ms_per_cycle']:.2f} |")
    lines.append(f"\nmean difference {res['mean_diff_db']:+.2f} dB (standard error "
                 f"{res['std_err_db']:.2f} dB over {len(res['rows'])} cases), limit "
                 f"+-{res['tol_db']} dB: {'PASS' if res['ok'] else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--export", nargs="*", default=None, metavar="TAG",
                    help="copy finished transistor runs (build/<kit>/modulator/TAG) as cases")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    if a.export:
        for t in a.export:
            print("case", export(a.kit, t))
        return
    t0 = time.time()
    res = compare(a.kit, ROOT / "build" / a.kit / "veriloga" / "vs_transistor")
    res["command"] = f"python3 -m icicle.views.va_vs_transistor --kit {a.kit}"
    out = measured.write_doc(a.kit, "vs_transistor", res)        # cited by the datasheet
    k = kitmod.load(a.kit)
    measured.write(a.kit, "va_vs_transistor", [{
        "id": "va_match", "corner": "tt", "temp": 27.0, "supply": k.supply,
        "value": res["mean_diff_db"], "unit": "dB", "form": "cases",
        "cases": [r["tag"] for r in res["rows"]], "std_err_db": res["std_err_db"]}],
        command=res["command"], netlist=va.VA_SRC.read_text())
    print(table(res))
    print(f"[{time.time() - t0:.0f} s] {out}")
    raise SystemExit(0 if res["ok"] else 1)


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
