"""Datasheet of the modulator for one kit: what was measured here, against the specification.

    python3 -m icicle.datasheet --kit sky130 [--out docs/datasheet/sky130.md]

Reads only what the benches recorded (build/<kit>/measured/*.json, written by the bench
drivers) and the spec table; every spec row appears, with its worst measured margin and the
condition where it occurs, or 'not measured' (never a number that was not simulated here).
The modulator netlist it describes is written beside it (build/<kit>/modulator/modulator.spice)
from the same source the benches simulate.
"""
from __future__ import annotations

import argparse
import datetime
import sys
from pathlib import Path

from . import ROOT
from . import check as chk
from . import kit as kitmod
from . import spec
from .sim import measured

# how each bench's records are reproduced (the bench driver that wrote build/<kit>/measured/<bench>.json)
COMMANDS = {
    "ota_ac": [("python3 -m icicle.sim.ota_benches --kit {kit}", "")],
    "ota_settle": [("python3 -m icicle.sim.ota_benches --kit {kit}", "integrator settling bench")],
    "digital": [("python3 -m icicle.sim.digital_benches --kit {kit}", "")],
    "layout_top": [("make KIT={kit} top", "top cell built, DRC and LVS signed off")],
    "modulator_corners": [("python3 -m icicle.sim.modulator_benches --kit {kit} --corners "
                           "--conds tt:27:1.0,tt:27:0.9", "tt, nominal and 90 % supply"),
                          ("python3 -m icicle.sim.modulator_benches --kit {kit} --corners "
                           "[--segmented]", "ss/125, ff/-40 C, 90 % supply; segmented on SG13G2")],
    "modulator_pex": [("make KIT={kit} top pex && python3 -m icicle.sim.modulator_benches "
                       "--kit {kit} --corners --pex C --conds tt:27:1.0,tt:27:0.9 [--segmented]",
                       "extracted top cell (Magic, C)")],
    "modulator_cm": [("python3 -m icicle.sim.modulator_benches --kit {kit} --corners", "in-situ "
                      "integrator CM of every continuous corner run (or --cm-error RUN_DIR...)")],
    "modulator_noise": [("python3 -m icicle.sim.modulator_benches --kit {kit} --noise "
                         "[--fault cs_half|tail_starved]", "kT/C + OTA1 noise as trnoise")],
    "modulator": [("python3 -m icicle.sim.modulator_benches --kit {kit}", "short form"),
                  ("python3 -m icicle.sim.modulator_benches --kit {kit} --step-check --n 4096",
                   "10 and 5 ns max step; records the 5 ns run")],
}
PIN_ROLE = {
    "vdd": "supply", "vss": "ground", "vrefp": "positive reference (Vcm + Vref/2)",
    "vrefn": "negative reference (Vcm - Vref/2)", "vcm": "common-mode voltage (VDD/2)",
    "iref": "reference current in (1 uA, sunk by the bias block)",
    "clk": "sampling clock, 2.56 MHz (phi1 while high)", "inp": "differential input +",
    "inn": "differential input -", "bit": "bitstream out (latched, valid through phi2)",
    "bitb": "complement of bit",
}


def _lim(r: dict) -> str:
    sym = {"min": ">=", "max": "<=", "eq": "=", "range": "in"}
    lim = r["limit"]
    return f"{lim[0]} .. {lim[1]}" if isinstance(lim, list) else f"{sym[r['kind']]} {lim}"


def _conf(w: dict) -> str:
    """SNDR records carry their own estimate's spread (noise bins of the run)."""
    return (f" (+-{w['sndr_std_db']:.1f} dB 1 sigma, N {w['n']}, {w['amp_dbfs']:g} dBFS)"
            if w.get("sndr_std_db") and str(w.get("id", "")).startswith("sndr") else
            (f" (mean over N {w['n']} clocks)" if w.get("n") and w.get("id") == "current" else ""))


def netlist(kit_name: str) -> tuple[Path, dict, object]:
    """Write the modulator netlist (same generator the benches include); returns path, counts."""
    from .circuits import modulator as modmod
    from .sim.modulator_benches import get_budget
    k = kitmod.load(kit_name)
    b = get_budget(kit_name)
    s = modmod.build(k, b)
    p = ROOT / "build" / kit_name / "modulator" / "modulator.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(s.spice())
    return p, modmod.device_counts(s), (k, b, s)


def _runs(kit_name: str) -> list[dict]:
    """Every analysed modulator run of the kit (build/<kit>/modulator/<tag>.json)."""
    import json
    out = []
    for f in sorted((ROOT / "build" / kit_name / "modulator").glob("*.json")):
        d = json.loads(f.read_text())
        if isinstance(d, dict) and "sndr" in d and (f.with_suffix(".bits")).is_file():
            d["_bits"] = f.with_suffix(".bits")
            out.append(d)
    return out


def psd_png(kit_name: str, run: dict, out: Path) -> Path:
    """PSD of one run's bitstream (the analyser's window) with the 10 kHz band marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from .analysis import sndr as sa
    bits = np.loadtxt(run["_bits"])
    x = 2.0 * bits - 1.0
    n, fs = len(x), run.get("fs", 2.56e6)
    w = np.hanning(n)
    X = np.abs(np.fft.rfft(x * w)) ** 2 / (np.sum(w) ** 2 / 4)     # full-scale sine = 0 dB
    f = np.fft.rfftfreq(n, 1 / fs)
    r = sa.analyse(x, fs, fs / 256, f_in=run["f_in"])
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=90)
    ax.semilogx(f[1:], 10 * np.log10(X[1:] + 1e-30), lw=0.7)
    ax.axvline(fs / 256, color="k", ls="--", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Hann, per bin)")
    ax.set_title(f"{kit_name} {run['tag']}: SNDR {r['sndr']:.1f} dB, N {n}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def runs_section(kit_name: str) -> list[str]:
    import json
    L = ["", "## Modulator runs (transistor level)", "",
         "Every analysed run of this kit: its bitstream (one bit per line) and conditions are "
         f"`build/{kit_name}/modulator/<run>.bits` / `.json`. SNDR at -3 dBFS, 6.9 kHz tone; "
         "+- is the 1-sigma spread of one estimate (in-band noise bins of N). Noise 'trnoise': "
         "kT/C and OTA1 noise as bench sources at the input pins; otherwise the transient is "
         "noiseless (quantisation, distortion and settling only).", "",
         "| run | view | corner | T | supply | noise | fault | N | SNDR | current | ms/clock |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    runs = _runs(kit_name)
    for d in runs:
        ms = d.get("ms_per_cycle") or (1e3 * d["cpu_s"] / (d["n"] + d.get("skip", 32))
                                       if d.get("cpu_s") else None)
        nz = d.get("noise")
        L.append(f"| {d['tag']} | {d.get('view', 'schematic')} | {d['corner']} | "
                 f"{d['temp']:g} C | {d['supply']:.3g} V | "
                 f"{'trnoise' if isinstance(nz, dict) else 'none'} | {d.get('fault') or '-'} | "
                 f"{d['n']} | {d['sndr']:.1f} dB (+-{d['confidence']['sndr_std_db']:.1f}) | "
                 f"{d['itotal_uA']:.1f} uA | {f'{ms:.0f}' if ms else 'n/a'} |")
    if not runs:
        L.append("| (none recorded) | | | | | | | | | | |")
    nom = [d for d in runs if d["corner"] == "tt" and d.get("view", "schematic") == "schematic"
           and not d.get("fault") and abs(d["supply"] - kitmod.load(kit_name).supply) < 1e-6]
    if nom:
        png = psd_png(kit_name, nom[0], ROOT / "docs" / "datasheet" / f"{kit_name}-psd.png")
        L += ["", f"![PSD]({png.name})", "",
              f"PSD of `{nom[0]['tag']}` (`python3 -m icicle.datasheet --kit {kit_name}` draws "
              "it from the run's bits)."]
    sp = ROOT / "build" / kit_name / "modulator" / "current_split.json"
    if sp.is_file():
        c = json.loads(sp.read_text())
        L += ["", f"## Current by block ({c['corner']} {c['temp']:g} C {c['supply']:g} V, "
              f"{c['n']} clocks, split-supply bench)", "", "| block | current |", "|---|---|"]
        L += [f"| {k} | {v:.2f} uA |" for k, v in c["blocks_uA"].items()]
        L += [f"| total | {c['itotal_uA']:.1f} uA |", "",
              f"`python3 -m icicle.sim.modulator_benches --kit {kit_name} --split`"]
    va = ROOT / "build" / kit_name / "veriloga" / "vs_transistor.json"
    if va.is_file():
        from .views import va_vs_transistor as vt
        L += ["", "## Verilog-A model against the transistor level", "",
              vt.table(json.loads(va.read_text())), "",
              f"`python3 -m icicle.views.va_vs_transistor --kit {kit_name}`"]
    png = ROOT / "docs" / "layout" / f"{kit_name}-top.png"
    if png.is_file():
        L += ["", "## Layout", "", f"![top](../layout/{png.name})", "",
              f"`make KIT={kit_name} top` (DRC and LVS with the kit's decks; area in the table "
              "above)."]
    return L


def render(kit_name: str) -> str:
    k = kitmod.load(kit_name)
    rows = spec.rows_for(spec.load(), kit_name)
    res = chk.evaluate(kit_name)
    path, cnt, (_, b, s) = netlist(kit_name)
    worst = chk.worst(res)
    n_meas = {}
    for r in res:
        n_meas[r["id"]] = n_meas.get(r["id"], 0) + 1
    L = [f"# icicle-loop second-order modulator: datasheet, {kit_name} ({k.data['pdk']})", "",
         f"Generated by `python3 -m icicle.datasheet --kit {kit_name}` on "
         f"{datetime.date.today().isoformat()} from the figures the benches recorded in "
         f"`build/{kit_name}/measured/`. A row without a measurement says so; nothing here is "
         "estimated.", "",
         "## Block", "",
         f"- Second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator "
         f"(Boser-Wooley CIFB, a1 {b['loop']['a1']}, a2 {b['loop']['a2']}, b2 {b['loop']['b2']}), "
         f"fs 2.56 MHz, OSR 128, 10 kHz band.",
         f"- Supply {k.supply} V; full scale (differential) Vref = {b['vref']:.3g} V.",
         f"- Devices: {cnt['mos']} MOSFETs ({cnt['nmos']} {k.data['devices']['nmos']['model']}, "
         f"{cnt['pmos']} {k.data['devices']['pmos']['model']}), {cnt['cap']} "
         f"{k.data['capacitor']['model']} capacitors ({cnt['cap_units']} unit plates of "
         f"{b['caps']['unit'] * 1e15:.1f} fF).",
         f"- Netlist: `build/{kit_name}/modulator/modulator.spice` (`make KIT={kit_name} "
         "datasheet` writes it).", "",
         "| pin | role |", "|---|---|"]
    L += [f"| {p} | {PIN_ROLE.get(p, '')} |" for p in s.ports]
    L += ["", "## Specification against measurement", "",
          "Worst margin over every recorded condition (corner, temperature, supply); "
          "'n' = number of recorded conditions.", "",
          "| id | figure | limit | brief | worst measured | at | margin | n | status | form |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    from .sim import modulator_benches as mb
    # rows that are settings of the design and its benches, not measurements
    design = {"osr": mb.OSR, "bandwidth": mb.F_BW / 1e3, f"supply_{kit_name}": k.supply}
    seen = set()
    for r in rows:
        if r["id"] in seen:
            continue
        seen.add(r["id"])
        brief = "" if r.get("brief") is None else str(r["brief"])
        w = worst.get(r["id"])
        if w is None and r["id"] in design:
            v = design[r["id"]]
            L.append(f"| {r['id']} | {r['figure']} | {_lim(r)} {r['unit']} | {brief} | "
                     f"{v:g} {r['unit']} | bench setting | {chk.margin(r, v) + 0.0:+.3g} | - | "
                     "BY DESIGN | |")
            continue
        if w is None:
            L.append(f"| {r['id']} | {r['figure']} | {_lim(r)} {r['unit']} | {brief} | "
                     "not measured | | | 0 | OPEN | |")
            continue
        at = f"{w['corner']} {w['temp']:g} C {w['supply']:.3g} V"
        L.append(f"| {r['id']} | {r['figure']} | {_lim(r)} {r['unit']} | {brief} | "
                 f"{w['value']:.4g} {w['unit']}{_conf(w)} | {at} | {w['margin']:+.3g} | "
                 f"{n_meas[r['id']]} | {'PASS' if w['ok'] else 'FAIL'} | "
                 f"{w.get('form', '')} |")
    L += runs_section(kit_name)
    files = sorted(p.stem for p in measured.folder(kit_name).glob("*.json"))
    L += ["", "## Reproduce", ""]
    for f in files:
        cmds = " or ".join(f"`{c.format(kit=kit_name)}`" + (f" ({note})" if note else "")
                           for c, note in COMMANDS.get(f, []))
        L.append(f"- {cmds or '(no driver known)'}: writes `build/{kit_name}/measured/{f}.json`")
    L += [f"- `python3 -m icicle.check --kit {kit_name}`: every figure, one line each", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", help="markdown file (default docs/datasheet/<kit>.md)")
    a = ap.parse_args(argv)
    if not measured.read(a.kit):
        print(f"datasheet: no measured figures in {measured.folder(a.kit)}: run the benches "
              f"first (make KIT={a.kit} sim)", file=sys.stderr)
        return 1
    out = Path(a.out) if a.out else ROOT / "docs" / "datasheet" / f"{a.kit}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(a.kit))
    print(f"[datasheet] {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
