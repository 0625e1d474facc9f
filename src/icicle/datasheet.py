"""Datasheet of the modulator for one kit: what was measured here, against the specification.

    python3 -m icicle.datasheet --kit sky130 [--out docs/datasheet/sky130.md]
    python3 -m icicle.datasheet --kit sky130 --netlist   # write the netlist and its facts first

Reads only the committed records (records/<kit>/: figures, cited runs, current split,
Verilog-A comparison, netlist facts), the spec table and the unmet list, so it regenerates
byte-identical from the repository alone; every spec row appears, with its worst measured
margin and the condition where it occurs, or 'not measured' (never a number that was not
simulated here). `--netlist` writes the modulator netlist (build/<kit>/modulator/
modulator.spice, from the same source the benches simulate) and its facts
(records/<kit>/netlist.json: ports, device counts, loop, hash).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import ROOT
from . import check as chk
from . import kit as kitmod
from . import spec
from . import unmet
from .sim import measured

PIN_ROLE = {
    "vdd": "supply", "vss": "ground", "vrefp": "positive reference (Vcm + Vref/2)",
    "vrefn": "negative reference (Vcm - Vref/2)", "vcm": "common-mode voltage (VDD/2)",
    "iref": "reference current in (1 uA, sunk by the bias block)",
    "clk": "sampling clock, 2.56 MHz (phi1 while high)", "inp": "differential input +",
    "inn": "differential input -", "bit": "bitstream out (latched, valid through phi2)",
    "bitb": "complement of bit",
}


def _conf(w: dict) -> str:
    """SNDR records carry their own estimate's spread (noise bins of the run)."""
    return (f" (+-{w['sndr_std_db']:.1f} dB 1 sigma, N {w['n']}, {w['amp_dbfs']:g} dBFS)"
            if w.get("sndr_std_db") and str(w.get("id", "")).startswith("sndr") else
            (f" (mean over N {w['n']} clocks)" if w.get("n") and w.get("id") == "current" else ""))


def netlist(kit_name: str) -> dict:
    """Write the modulator netlist (the generator the benches include) and record its facts
    (records/<kit>/netlist.json); needs the budget and the OTA trims (simulates once)."""
    from .circuits import modulator as modmod
    from .sim.modulator_benches import get_budget
    k = kitmod.load(kit_name)
    b = get_budget(kit_name)
    s = modmod.build(k, b)
    text = s.spice()
    p = ROOT / "build" / kit_name / "modulator" / "modulator.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    facts = {"kit": kit_name, "pdk": k.data["pdk"], "supply": k.supply, "ports": list(s.ports),
             "counts": modmod.device_counts(s),
             "nmos_model": k.data["devices"]["nmos"]["model"],
             "pmos_model": k.data["devices"]["pmos"]["model"],
             "cap_model": k.data["capacitor"]["model"],
             "loop": {x: b["loop"][x] for x in ("a1", "a2", "b2")}, "vref": b["vref"],
             "unit_cap_fF": round(b["caps"]["unit"] * 1e15, 3),
             "netlist": measured.netlist_hash(text),
             "command": f"python3 -m icicle.datasheet --kit {kit_name} --netlist"}
    measured.write_doc(kit_name, "netlist", facts)
    return facts


def psd_png(kit_name: str, run: dict, out: Path) -> Path:
    """PSD of one cited run's bitstream (the analyser's window) with the 10 kHz band marked.
    No metadata in the PNG (no tool version, no date): the file depends on the bits only."""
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
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def runs_section(kit_name: str, assets: Path) -> list[str]:
    from .views import va_vs_transistor as vt
    L = ["", "## Modulator runs (transistor level)", "",
         "Every run the records cite: its bitstream (one bit per line) and conditions are "
         f"`records/{kit_name}/bitstreams/<run>.bits` / `.json`. SNDR at -3 dBFS; +- is the 1-sigma "
         "spread of one estimate (in-band noise bins of N). Noise 'pwl': kT/C and OTA1 "
         "noise as seeded bench sources at the input pins; otherwise the transient is noiseless "
         "(quantisation, distortion and settling only). 'netlist' is the hash of the netlist "
         "simulated.", "",
         "| run | view | corner | T | supply | noise | fault | N | SNDR | current | ms/clock "
         "| netlist |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    runs = measured.runs(kit_name)
    figs = {r.get("bits"): r.get("netlist") for r in
            measured.read(kit_name) + measured.read(kit_name, planted=True)}
    for d in runs:
        ms = d.get("ms_per_cycle") or (1e3 * d["cpu_s"] / (d["n"] + d.get("skip", 32))
                                       if d.get("cpu_s") else None)
        nz = d.get("noise")
        seg = d.get("segmented")
        seg = f" (segmented, {seg['restarts']} restarts)" if isinstance(seg, dict) else ""
        L.append(f"| {d['tag']} | {d.get('view', 'schematic')} | {d['corner']} | "
                 f"{d['temp']:g} C | {d['supply']:.3g} V | "
                 f"{'pwl' if isinstance(nz, dict) else 'none'} | {d.get('fault') or '-'} | "
                 f"{d['n']} | {d['sndr']:.1f} dB (+-{d['confidence']['sndr_std_db']:.1f}) | "
                 f"{d['itotal_uA']:.1f} uA | {f'{ms:.0f}' if ms else 'n/a'}{seg} | "
                 f"{figs.get(d['tag'] + '.bits', '-')} |")
    if not runs:
        L.append("| (none recorded) | | | | | | | | | | | |")
    k = kitmod.load(kit_name)
    nom = [d for d in runs if d["corner"] == "tt" and d.get("view", "schematic") == "schematic"
           and not d.get("fault") and abs(d["supply"] - k.supply) < 1e-6]
    if nom:
        png = psd_png(kit_name, nom[0], assets / f"{kit_name}-psd.png")
        L += ["", f"![PSD]({png.name})", "",
              f"PSD of `{nom[0]['tag']}` (`python3 -m icicle.datasheet --kit {kit_name}` draws "
              "it from the run's bits)."]
    c = measured.read_doc(kit_name, "current_split")
    if c:
        L += ["", f"## Current by block ({c['corner']} {c['temp']:g} C {c['supply']:g} V, "
              f"{c['n']} clocks, split-supply bench)", "", "| block | current |", "|---|---|"]
        L += [f"| {b} | {v:.2f} uA |" for b, v in c["blocks_uA"].items()]
        L += [f"| total | {c['itotal_uA']:.1f} uA |", "", f"`{c['command']}` (netlist "
              f"{c['netlist']})"]
    va = measured.read_doc(kit_name, "vs_transistor")
    if va:
        L += ["", "## Verilog-A model against the transistor level", "", vt.table(va), "",
              f"`{va['command']}`"]
    png = ROOT / "docs" / "layout" / f"{kit_name}-top.png"
    if png.is_file():
        L += ["", "## Layout", "", f"![top](../layout/{png.name})", "",
              f"`make KIT={kit_name} top` (DRC and LVS with the kit's decks; area in the table "
              "above)."]
    return L


def _same(r: dict) -> tuple:
    """A record's condition but for its view and form (where two views are compared)."""
    return (r["id"], r["corner"], float(r["temp"]), round(float(r["supply"]), 4), r.get("ota"),
            r.get("what"))


def design_section(d: str, dres: list[dict], rows: list[dict], listed: dict) -> list[str]:
    """The table of a later design's blocks: per spec row and view (the schematic first) the
    worst evaluated record; then each other view's figures beside the schematic's at the same
    condition."""
    views = sorted({unmet.view_of(r) for r in dres}, key=lambda v: (v != unmet.SCHEMATIC, v))
    L = ["", f"## Blocks of design '{d}' (their own records)", "",
         "Worst margin over every recorded condition of the blocks measured so far, per view: "
         "the schematic, or a netlist extracted from the block's layout (measured at the "
         "conditions its command runs).", "",
         "| id | figure | view | limit | worst measured | at | margin | n | status |",
         "|---|---|---|---|---|---|---|---|---|"]
    mine = {v: [r for r in dres if unmet.view_of(r) == v] for v in views}
    worst = {v: chk.worst(mine[v]) for v in views}
    for r in rows:
        for v in views:
            w = worst[v].pop(r["id"], None)
            if w is None:
                continue
            n = sum(1 for x in mine[v] if x["id"] == r["id"])
            on = " (unmet list)" if any(unmet.design_of(e) == d and unmet.view_of(e) == v
                                        for e in listed.get(r["id"], [])) else ""
            L.append(f"| {r['id']} | {r['figure']} | {v} | {spec.limit_str(r)} {r['unit']} | "
                     f"{w['value']:.4g} {w['unit']} | {w['corner']} {w['temp']:g} C "
                     f"{w['supply']:.3g} V | {w['margin']:+.3g} | {n} | "
                     f"{'PASS' if w['ok'] else 'FAIL'}{on} |")
    order = {r["id"]: i for i, r in enumerate(rows)}
    sch = {_same(r): r for r in mine.get(unmet.SCHEMATIC, [])}
    for v in views[1:]:
        L += ["", f"The {v} view beside the schematic at the same condition (each record "
              "names the netlist it simulated):", "",
              f"| id | at | schematic | {v} | {v} / schematic | netlists (schematic, {v}) |",
              "|---|---|---|---|---|---|"]
        for x in sorted(mine[v], key=lambda r: (order.get(r["id"], len(order)), _same(r))):
            s = sch.get(_same(x))
            at = (f"{x['corner']} {x['temp']:g} C {x['supply']:.3g} V"
                  + (f", {x['ota']}" if x.get("ota") else ""))
            L.append(f"| {x['id']} | {at} | "
                     + (f"{s['value']:.4g} {s['unit']}" if s else "not measured") + " | "
                     + f"{x['value']:.4g} {x['unit']} | "
                     + (f"{x['value'] / s['value']:.3f}" if s and s["value"] else "-")
                     + f" | {s['netlist'] if s else '-'}, {x['netlist']} |")
    return L


def render(kit_name: str, assets: Path | None = None) -> str:
    """The datasheet's Markdown; its PSD plot is written to `assets` (default: beside it)."""
    rows = spec.rows_for(spec.load(), kit_name)
    # the modulator this sheet is of is the first design; a later design's block records
    # (design 'lean') stand in their own table below
    allres = chk.evaluate(kit_name, recs=measured.read(kit_name)
                          + unmet.setting_records(kit_name, spec.load()))
    res = [r for r in allres if unmet.design_of(r) == unmet.FIRST]
    nl = measured.read_doc(kit_name, "netlist")
    if nl is None:
        raise FileNotFoundError(f"records/{kit_name}/netlist.json missing: run "
                                f"'make KIT={kit_name} netlist' first")
    listed = {}
    for e in unmet.load():
        if e["kit"] == kit_name and e.get("row"):
            listed.setdefault(e["row"], []).append(e)
    worst = chk.worst(res)
    n_meas = {}
    for r in res:
        n_meas[r["id"]] = n_meas.get(r["id"], 0) + 1
    cnt, lp = nl["counts"], nl["loop"]
    L = [f"# icicle-loop second-order modulator: datasheet, {kit_name} ({nl['pdk']})", "",
         f"Generated by `python3 -m icicle.datasheet --kit {kit_name}` from the committed "
         f"records (`records/{kit_name}/`). A row without a measurement says so; nothing here "
         "is estimated. Rows that fail or have no record stand on the unmet list "
         "(`spec/unmet.yaml`, printed by `python3 -m icicle.unmet`).", "",
         "## Block", "",
         f"- Second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator "
         f"(Boser-Wooley CIFB, a1 {lp['a1']}, a2 {lp['a2']}, b2 {lp['b2']}), "
         f"fs 2.56 MHz, OSR 128, 10 kHz band.",
         f"- Supply {nl['supply']} V; full scale (differential) Vref = {nl['vref']:.3g} V.",
         f"- Devices: {cnt['mos']} MOSFETs ({cnt['nmos']} {nl['nmos_model']}, "
         f"{cnt['pmos']} {nl['pmos_model']}), {cnt['cap']} "
         f"{nl['cap_model']} capacitors ({cnt['cap_units']} unit plates of "
         f"{nl['unit_cap_fF']:.1f} fF).",
         f"- Netlist {nl['netlist']}: `build/{kit_name}/modulator/modulator.spice` "
         f"(`{nl['command']}` writes it).", "",
         "| pin | role |", "|---|---|"]
    L += [f"| {p} | {PIN_ROLE.get(p, '')} |" for p in nl["ports"]]
    L += ["", "## Specification against measurement", "",
          "Worst margin over every recorded condition (corner, temperature, supply); "
          "'n' = number of recorded conditions.", "",
          "| id | figure | limit | required | worst measured | at | margin | n | status | form |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    seen = set()
    for r in rows:
        if r["id"] in seen:
            continue
        seen.add(r["id"])
        req = "" if r.get("required") is None else str(r["required"])
        w = worst.get(r["id"])
        on = " (unmet list)" if r["id"] in listed else ""
        if w is None:
            L.append(f"| {r['id']} | {r['figure']} | {spec.limit_str(r)} {r['unit']} | {req} | "
                     f"not measured | | | 0 | OPEN{on} | |")
            continue
        if w.get("form") == "setting":
            L.append(f"| {r['id']} | {r['figure']} | {spec.limit_str(r)} {r['unit']} | {req} | "
                     f"{w['value']:g} {r['unit']} | bench setting | {w['margin'] + 0.0:+.3g} | "
                     f"- | {'BY DESIGN' if w['ok'] else 'FAIL'}{on} | |")
            continue
        at = f"{w['corner']} {w['temp']:g} C {w['supply']:.3g} V"
        L.append(f"| {r['id']} | {r['figure']} | {spec.limit_str(r)} {r['unit']} | {req} | "
                 f"{w['value']:.4g} {w['unit']}{_conf(w)} | {at} | {w['margin']:+.3g} | "
                 f"{n_meas[r['id']]} | {'PASS' if w['ok'] else 'FAIL'}{on} | "
                 f"{w.get('form', '')} |")
    for d in sorted({unmet.design_of(r) for r in allres} - {unmet.FIRST}):
        L += design_section(d, [r for r in allres if unmet.design_of(r) == d], rows, listed)
    mine = [e for e in unmet.load() if e["kit"] == kit_name]
    L += ["", f"## Unmet ({len(mine)} entries of spec/unmet.yaml for {kit_name})", "",
          unmet.table(mine, spec.load())]
    L += runs_section(kit_name, Path(assets or ROOT / "docs" / "datasheet"))
    L += ["", "## Reproduce", "",
          "Each record file and the commands that made its records:", ""]
    for f in sorted(measured.folder(kit_name).glob("*.json")) + \
            sorted(measured.planted_folder(kit_name).glob("*.json")):
        cmds = sorted({r["command"] for r in json.loads(f.read_text())})
        L.append(f"- `records/{kit_name}/{f.parent.name}/{f.name}`: "
                 + "; ".join(f"`{c}`" for c in cmds))
    L += [f"- `python3 -m icicle.check --kit {kit_name}`: every figure, one line each", ""]
    return "\n".join(L)


def main(argv=None):
    from . import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.kit)
    ap.add_argument("--out", help="markdown file (default docs/datasheet/<kit>.md)")
    ap.add_argument("--netlist", action="store_true",
                    help="write the netlist and records/<kit>/netlist.json, then stop")
    a = ap.parse_args(argv)
    kitmod.load(a.kit)
    if a.netlist:
        f = netlist(a.kit)
        print(f"[netlist] {a.kit}: {f['counts']['mos']} MOSFETs, {f['counts']['cap']} "
              f"capacitors, hash {f['netlist']}")
        return 0
    if not measured.read(a.kit):
        print(f"datasheet: no committed figures in {measured.folder(a.kit)}: run the benches "
              f"first (make KIT={a.kit} sim)", file=sys.stderr)
        return 1
    out = Path(a.out) if a.out else ROOT / "docs" / "datasheet" / f"{a.kit}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(a.kit))
    print(f"[datasheet] {out}")
    return 0


if __name__ == "__main__":
    import sys
    from . import cli
    sys.exit(cli.run(main))
