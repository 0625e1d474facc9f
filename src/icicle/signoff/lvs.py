"""Layout versus schematic with the kit's own decks (kits/<kit>/signoff.yaml, `lvs:`).

Every flow listed for the kit must pass: the circuits match uniquely, pins match, device
sizes match (no property errors), and no project cell is treated as a black box.
"""
from __future__ import annotations

import fnmatch
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .config import SignoffError, config, kit_file, kit_of, run, tool
from .magic import extract


@dataclass
class LvsCheck:
    name: str                    # flow name from signoff.yaml (netgen, run_lvs)
    passed: bool
    problems: list = field(default_factory=list)    # short messages, empty when passed
    seconds: float = 0.0
    report: Path | None = None


@dataclass
class LvsReport:
    kit: str
    cell: str
    checks: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.checks) and all(c.passed for c in self.checks)

    @property
    def problems(self) -> list:
        return [f"[{c.name}] {p}" for c in self.checks for p in c.problems]

    @property
    def times(self) -> dict:
        return {c.name: c.seconds for c in self.checks}

    def summary(self) -> str:
        lines = [f"LVS {self.kit} {self.cell}: {'PASS' if self.passed else 'FAIL'}"]
        for c in self.checks:
            lines.append(f"  {c.name}: {'pass' if c.passed else 'FAIL'} ({c.seconds:.1f} s)"
                         f"  report {c.report}")
            lines += [f"    {p}" for p in c.problems]
        return "\n".join(lines)


# ------------------------------------------------------------------------------ netgen
_BB = [re.compile(r"cell (\S+) is a placeholder, treated as a black box", re.I),
       re.compile(r"cell (\S+) and Circuit 2 cell (\S+) are black boxes", re.I),
       re.compile(r"(?:cell|circuit|subcircuit) '?\"?([^\s'\"]+)['\"]?.*black.?box", re.I)]


def black_boxes(text: str, device_cells: list) -> list[str]:
    """Cells compared as black boxes that are not kit device cells (signoff.yaml
    `device_cells`, fnmatch patterns): a project cell treated as a black box is a failure."""
    bad = set()
    for line in text.splitlines():
        if not re.search(r"black.?box", line, re.I):
            continue
        m = next((m for m in (p.search(line) for p in _BB) if m), None)
        names = [g for g in m.groups() if g] if m else [line.strip()]
        for n in names:
            if not any(fnmatch.fnmatchcase(n, pat) for pat in device_cells):
                bad.add(n)
    return [f"project cell compared as a black box: {n}" for n in sorted(bad)]


def parse_netgen(text: str, cell: str) -> list[str]:
    """Problems found in a netgen LVS report (empty list: clean)."""
    problems = []
    finals = re.findall(r"Final result:\s*\n?\s*([^\n]+)", text)
    if not finals:
        return ["netgen report has no 'Final result' (comparison did not run)"]
    if "Circuits match uniquely." not in text.split("Final result")[-1] and not any(
            "Circuits match uniquely" in f for f in finals[-1:]):
        problems.append(f"circuits do not match uniquely ({finals[-1].strip()})")
    if "Property errors were found" in text:
        props = []
        for m in re.finditer(r"^(\S+) vs\. (\S+):\n((?:\s+.+\n)+)", text, re.M):
            for line in m.group(3).strip().splitlines():
                if "circuit1" not in line:
                    continue
                props.append(f"{m.group(1)} vs {m.group(2)}: {line.strip()}")
        problems.append("property errors: " + ("; ".join(props[:8]) if props else "see report"))
    if re.search(r"failed pin matching|\(no matching pin\)|pin lists? .*(do not|don't) match",
                 text, re.I):
        pins = re.findall(r"^(\S+)\s+\|\s*\(no matching pin\)|^\(no matching pin\)\s+\|\s*(\S+)",
                          text, re.M)
        names = [a or b for a, b in pins]
        problems.append("pin mismatch" + (f": {', '.join(names)}" if names else ""))
    if "Netlists do not match" in text:
        # the first mismatch fragment lines help to locate the fault
        frag = re.findall(r"^(?:Net|Instance|Device|Circuit).*(?:mismatch|no match|unmatched).*$",
                          text, re.M | re.I)
        nums = re.search(r"Number of (?:devices|nets):.*\*\*Mismatch\*\*", text)
        detail = "; ".join(frag[:4]) or (nums.group(0) if nums else "")
        problems.append("netlists do not match" + (f": {detail}" if detail else ""))
        counts = re.findall(r"^Number of (devices|nets): (\d+)\s*(\*\*Mismatch\*\*)?\s*\|"
                            r"Number of \w+: (\d+)", text, re.M)
        for what, a, _, b in counts:
            if a != b:
                problems.append(f"{what}: layout {a} vs schematic {b}")
    return problems


def _netgen_flow(kit: Kit, flow: dict, gds: Path, cell: str, sch: Path, wd: Path) -> LvsCheck:
    setup = kit_file(kit, flow["setup"], "netgen setup file")
    exe = tool("netgen")
    ext, t_ext = extract(kit, flow["rcfile"], gds, cell, wd / "extract", "lvs",
                         label=f"LVS {kit.name} {flow['name']} extract ({cell})")
    report = wd / "netgen.out"
    if report.exists():
        report.unlink()
    log = wd / "netgen.log"
    st = run([exe, "-batch", "lvs", f"{ext} {cell}", f"{sch} {cell}", str(setup), str(report)],
             wd, f"LVS {kit.name} {flow['name']} compare ({cell})", log)
    if not report.is_file():
        raise SignoffError(f"netgen wrote no report (rc {st.returncode}, see {log}):\n"
                           + log.read_text(errors="replace")[-2000:])
    text = report.read_text(errors="replace")
    problems = parse_netgen(text, cell)
    problems += black_boxes(text + log.read_text(errors="replace"),
                            flow.get("device_cells") or [])
    return LvsCheck(flow["name"], not problems, problems, t_ext + st.seconds, report)


# ------------------------------------------------------------------------------ kit script
def rewrite_schematic(text: str, elements: dict) -> str:
    """Rewrite instance lines whose model is listed in `elements` (model -> element letter),
    e.g. 'X1 d g s b sg13_lv_nmos ...' -> 'M1 d g s b sg13_lv_nmos ...' for a deck that
    reads devices by element letter."""
    if not elements:
        return text
    out = []
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][:1].upper() == "X":
            model = next((t for t in toks[1:] if "=" not in t and t in elements), None)
            if model:
                line = elements[model] + line.lstrip()[1:]
        out.append(line)
    return "\n".join(out) + "\n"


def parse_lvsdb(path: Path, cell: str) -> list[str]:
    """Mismatches of a KLayout LVS database: unmatched devices, nets, pins, circuits."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xr = lvs.xref()
    problems = []
    if xr is None:
        return ["LVS database has no cross-reference"]
    ok = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}

    def nm(o, f):
        return f(o) if o is not None else "-"
    for cp in xr.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if a is None or b is None:
            problems.append(f"circuit {cname} only in {'schematic' if a is None else 'layout'}")
            continue
        if cp.status() in ok:
            continue
        for dp in xr.each_device_pair(cp):
            if dp.status() not in ok:
                da, dbb = dp.first(), dp.second()
                def dev(d):
                    ps = {p.name: d.parameter(p.name) for p in
                          d.device_class().parameter_definitions() if p.is_primary}
                    return (f"{d.device_class().name} {d.expanded_name()} "
                            + " ".join(f"{k}={v:.4g}" for k, v in ps.items()))
                problems.append(f"unmatched device: layout {nm(da, dev)} / schematic "
                                f"{nm(dbb, dev)}")
        for np_ in xr.each_net_pair(cp):
            if np_.status() not in ok:
                problems.append(f"unmatched net: layout {nm(np_.first(), lambda n: n.expanded_name())}"
                                f" / schematic {nm(np_.second(), lambda n: n.expanded_name())}")
        for pp in xr.each_pin_pair(cp):
            if pp.status() not in ok:
                problems.append(f"unmatched pin: layout {nm(pp.first(), lambda p: p.name())} / "
                                f"schematic {nm(pp.second(), lambda p: p.name())}")
        for sp in xr.each_subcircuit_pair(cp):
            if sp.status() not in ok:
                problems.append(f"unmatched subcircuit instance in {cname}")
        if not problems:
            problems.append(f"circuit {cname}: {cp.status()}")
    return problems


def _script_flow(kit: Kit, flow: dict, gds: Path, cell: str, sch: Path, wd: Path) -> LvsCheck:
    script = kit_file(kit, flow["script"], "LVS runner script")
    py = tool(flow.get("python", "python3"))
    for t in flow.get("requires") or []:
        tool(t)
    run_dir = wd / "run"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    sch2 = wd / f"{cell}.schematic.spice"
    sch2.write_text(rewrite_schematic(sch.read_text(), flow.get("schematic_elements") or {}))
    kw = dict(gds=gds, cell=cell, workdir=run_dir, gds_stem=gds.stem, schematic=sch2)
    args = [py, str(script)] + [a.format(**kw) for a in flow.get("args", [])]
    log = wd / f"{flow['name']}.log"
    st = run(args, wd, f"LVS {kit.name} {flow['name']} ({cell})", log)
    text = log.read_text(errors="replace")
    report = run_dir / flow["report"].format(**kw)
    if not report.is_file():
        raise SignoffError(f"LVS runner {script} produced no database {report} "
                           f"(rc {st.returncode}, see {log}):\n" + text[-2000:])
    ok_sig, bad_sig = flow.get("pass_text"), flow.get("fail_text")
    problems = parse_lvsdb(report, cell)
    if bad_sig and bad_sig in text and not problems:
        problems.append(f"runner says: {bad_sig}")
    if ok_sig and ok_sig not in text and not problems:
        problems.append(f"runner did not report '{ok_sig}' (see {log})")
    problems += black_boxes(text, flow.get("device_cells") or [])
    return LvsCheck(flow["name"], not problems, problems, st.seconds, report)


_RUNNERS = {"magic-netgen": _netgen_flow, "kit-script": _script_flow}


def lvs(kit: Kit | str, gds, cell: str, schematic_spice, workdir) -> LvsReport:
    """Compare cell `cell` of `gds` with subcircuit `cell` of `schematic_spice` with every
    LVS flow of the kit."""
    k = kit_of(kit)
    gds = Path(gds).resolve()
    sch = Path(schematic_spice).resolve()
    for p, what in ((gds, "GDS file"), (sch, "schematic netlist")):
        if not p.is_file():
            raise SignoffError(f"{what} not found: {p}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", sch.read_text(), re.I | re.M):
        raise SignoffError(f"schematic {sch} defines no .subckt {cell}")
    flows = config(k).get("lvs") or []
    if not flows:
        raise SignoffError(f"kit {k.name}: signoff.yaml lists no LVS flow")
    wd = Path(workdir).resolve()
    rep = LvsReport(k.name, cell)
    for flow in flows:
        fn = _RUNNERS.get(flow.get("tool"))
        if fn is None:
            raise SignoffError(f"kit {k.name}: unknown LVS tool kind '{flow.get('tool')}' "
                               f"(known: {', '.join(_RUNNERS)})")
        d = wd / flow["name"]
        d.mkdir(parents=True, exist_ok=True)
        rep.checks.append(fn(k, flow, gds, cell, sch, d))
    return rep
