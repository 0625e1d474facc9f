"""Layout versus schematic with the kit's own decks (kits/<kit>/signoff.yaml, `lvs:`).

Every flow listed for the kit must pass: the circuits match uniquely, pins match, device
sizes match (no property errors), and no project cell is treated as a black box.

Beside the kit decks, the project's size census (:func:`census`, stricter than any deck,
never looser): per device model and exact L on the kit's grid, the total W of the extracted
netlist (the magic-netgen flow's ext2spice output) equals the schematic's within half a grid
step. The kit decks may compare sizes with a tolerance (SKY130's netgen setup: 1 %, so an L
one grid step off on a 1.35 um device passes it) or find a W mismatch only as an unmatched
device; the census names the sizes that differ.
"""
from __future__ import annotations

import fnmatch
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .config import SignoffError, config, kit_file, kit_of, run, tool
from .magic import extract


SIZES = "sizes"              # the size census's check name in an LvsReport (beside the flows)


@dataclass
class LvsCheck:
    name: str                    # flow name from signoff.yaml (netgen, run_lvs), or SIZES
    passed: bool
    problems: list = field(default_factory=list)    # short messages, empty when passed
    seconds: float = 0.0
    report: Path | None = None
    netlist: Path | None = None  # the layout's extracted netlist (magic-netgen flows)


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
    return LvsCheck(flow["name"], not problems, problems, t_ext + st.seconds, report, ext)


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


# ------------------------------------------------------------------------------ size census
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class CensusError(ValueError):
    """A netlist the census cannot read (a size that is no number, a missing subcircuit)."""


def spice_number(tok: str, bare: float) -> float:
    """A SPICE length in metres: a scale suffix (u, n, meg ...) applies, letters after it are
    ignored as SPICE does; a bare number is multiplied by `bare` (the netlist's `.option
    scale`, else the kit's :attr:`Kit.length_scale`)."""
    m = _NUM.match(tok.strip())
    if not m:
        raise CensusError(f"not a number: {tok!r}")
    v = float(m.group(1))
    return v * (_SI[m.group(2).lower()] if m.group(2) else bare)


def _cards(text: str) -> list[str]:
    """Netlist cards: continuation lines joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:]
            continue
        out.append(line)
    return out


def census(text: str, cell: str, length_scale: float, grid: float) -> dict:
    """Device sizes of subcircuit `cell` of a netlist, child subcircuits expanded:
    {(model, L in grid steps): total W in um}. W is a device's total width over its fingers
    (BSIM4's W and PSP's w with ng fingers both are; Kit.mos writes so), so an instance adds
    W x m; nf / ng only say how that W is split, and a layout's fingers may be extracted as
    one device or one device each. Devices without W and L (none in the project's blocks)
    are left to the kit decks. An L off the kit grid is an error."""
    cards = _cards(text)
    bare = length_scale
    for c in cards:
        m = re.match(r"^\.options?\b.*\bscale\s*=\s*(\S+)", c, re.I)
        if m:
            bare = spice_number(m.group(1), 1.0)
    subs: dict = {}
    cur = None
    for c in cards:
        low = c.lower()
        if low.startswith(".subckt"):
            cur = c.split()[1].lower()
            subs[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not low.startswith("."):
            subs[cur].append(c)
    if cell.lower() not in subs:
        raise CensusError(f"no .subckt {cell} in the netlist")
    memo: dict = {}

    def one(name: str, stack: tuple) -> dict:
        if name in memo:
            return memo[name]
        if name in stack:
            raise CensusError(f"subcircuit {name} instantiates itself")
        tot: dict = {}
        for c in subs[name]:
            toks = c.split()
            kv = {}
            pos = []
            for tk in toks[1:]:
                if "=" in tk:
                    k, v = tk.split("=", 1)
                    kv[k.lower()] = v
                else:
                    pos.append(tk)
            if not pos:
                continue
            model = pos[-1].lower()
            mult = 1.0
            for k in ("m", "mult"):
                if k in kv:
                    mult *= spice_number(kv[k], 1.0)
            if model in subs and toks[0][:1].upper() == "X":
                for key, w in one(model, stack + (name,)).items():
                    tot[key] = tot.get(key, 0.0) + w * mult
                continue
            if "w" not in kv or "l" not in kv:
                continue
            w = spice_number(kv["w"], bare) * 1e6
            l_um = spice_number(kv["l"], bare) * 1e6
            steps = l_um / grid
            if abs(steps - round(steps)) > 1e-3:
                raise CensusError(f"{toks[0]} ({model}): L={l_um:.6g} um is off the "
                                  f"{grid} um grid")
            key = (model, int(round(steps)))
            tot[key] = tot.get(key, 0.0) + w * mult
        memo[name] = tot
        return tot
    return one(cell.lower(), ())


def compare_census(layout: dict, schematic: dict, grid: float, first: int = 8) -> list[str]:
    """Differences of two censuses (:func:`census`): every (model, L) whose total W differs
    by more than half a grid step; the first `first` named, the rest counted."""
    diff = []
    for key in sorted(set(layout) | set(schematic)):
        a, b = layout.get(key, 0.0), schematic.get(key, 0.0)
        if abs(a - b) > grid / 2:
            model, steps = key
            diff.append(f"{model} L={round(steps * grid, 6):g} um: total W layout "
                        f"{round(a, 6):g} um, schematic {round(b, 6):g} um")
    if len(diff) > first:
        diff = diff[:first] + [f"... and {len(diff) - first} more sizes differ"]
    return diff


def size_census(kit: Kit, extracted: Path, cell: str, sch: Path) -> LvsCheck:
    """The size census of the extracted netlist against the schematic (module doc)."""
    t0 = time.monotonic()
    try:
        lay = census(extracted.read_text(errors="replace"), cell, kit.length_scale, kit.grid)
        ref = census(sch.read_text(errors="replace"), cell, kit.length_scale, kit.grid)
        problems = [f"sizes differ: {d}" for d in compare_census(lay, ref, kit.grid)]
    except CensusError as e:
        problems = [f"size census: {e}"]
    return LvsCheck(SIZES, not problems, problems, time.monotonic() - t0, extracted)


_RUNNERS = {"magic-netgen": _netgen_flow, "kit-script": _script_flow}


def lvs(kit: Kit | str, gds, cell: str, schematic_spice, workdir) -> LvsReport:
    """Compare cell `cell` of `gds` with subcircuit `cell` of `schematic_spice` with every
    LVS flow of the kit, then the size census of the extracted netlist (:func:`size_census`,
    check SIZES): the verdict fails if any of them does."""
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
    ext = next((c.netlist for c in rep.checks if c.netlist), None)
    if ext is None:
        raise SignoffError(f"kit {k.name}: no LVS flow extracts the layout's netlist "
                           "(magic-netgen): the size census needs it")
    rep.checks.append(size_census(k, ext, cell, sch))
    return rep
