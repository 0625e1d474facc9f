"""Layout versus schematic with the kit's own decks (kits/<kit>/signoff.yaml, `lvs:`).

Every flow listed for the kit must pass: the circuits match uniquely, pins match, device
sizes match (no property errors), and no project cell is treated as a black box.

Sizes are compared exactly, per device, on the kit's grid, two ways:

* **netgen, per device, exactly:** the magic-netgen flow runs netgen with a project setup file
  (:func:`exact_setup`) that sources the kit's setup and then tightens, on every sized
  device's cell, the size properties the kit's setup leaves it from the kit's 1 % to below
  one grid step of the largest value in the schematic: W and L, or what the kit compares in
  their place (SG13G2's setup compares cap_cmim by an area and a perimeter derived from w
  and l, and deletes w and l). netgen matches each layout device to its schematic device by
  connectivity (parallel devices on the same nets merged, their W or area added, as the
  kit's setup says), so a device one grid step wide of its twin is a property error even
  where the totals per model are equal. Plates merged in parallel by added area hide a
  +-1 step pair among them: the census below holds those.
* **the finger census** (:func:`census`, check SIZES): per device model, exact L and exact W
  per finger, the number of fingers in the extracted netlist equals the schematic's (W / nf
  per finger, times nf x m). It holds the multiplicity, which netgen's parallel merge folds
  into W: two fingers of W/2 for one of W fail here.

A schematic with a size off the kit's grid (:func:`schematic_problem`) is refused before any
flow runs.

And the port order (check PORTS, :func:`port_order`): the schematic's `.subckt` line lists the
ports in the block's declared order (the order its parent connects by). Pins are matched by
name in every flow, so a swap in the `.subckt` line passes them; it fails here, naming the
ports.
"""
from __future__ import annotations

import fnmatch
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .config import SignoffError, config, kit_file, kit_of, kit_script, run, tool
from .magic import extract


SIZES = "sizes"              # the finger census's check name in an LvsReport (beside the flows)
PORTS = "ports"              # the port-order check's name
EXACT_MARK = "icicle-exact-setup"    # printed by the project setup file once it has run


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
    # netgen states property errors in its final result, or, where the final result is
    # another failure (a pin match after resolving symmetries by property), before it
    if re.search(r"Property errors were found|match uniquely with property errors|"
                 r"cells had property errors", text):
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
        # a pin row whose two sides name different nets: layout | schematic **Mismatch**
        names += [f"layout {a} vs schematic {b}" for a, b in
                  re.findall(r"^(\S+)\s+\|(\S+) \*\*Mismatch\*\*", text, re.M)]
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


# netgen properties the project setup tightens on a sized device's cell, where the kit's setup
# leaves them: the sizes, or what the kit compares in their place (an area and a perimeter
# derived from w and l, which it then deletes; netgen 1.5.321 with the perimeter at 1e-6 did
# not tell plates of 1 x 4 and 2 x 2 um apart: the area is what compares). Perimeter keys
# both ways kits spell them.
SIZE_KEYS = ("w", "l", "area", "perimeter", "perim")


def exact_tolerances(sch_text: str, cell: str, length_scale: float, grid: float) -> dict:
    """The relative tolerance netgen is given per size property (:data:`SIZE_KEYS`): below
    the least change of the largest value netgen can compare. Sizes on the grid are multiples
    of one grid step g (W, L), plate areas of g^2, perimeters of 2 g; the schematic cell's sum
    of every W and L (of every W x L) bounds any merged device's: W, L and perimeter get
    g / (4 x sum of W and L), area g^2 / (4 x sum of W x L). Float rounding of a sum of
    sizes (~1e-16) stays far below them."""
    n_wl = n_area = 0
    for (model, steps, wsteps), n in census(sch_text, cell, length_scale, grid).items():
        n_wl += n * (wsteps + steps)
        n_area += n * wsteps * steps
    if n_wl <= 0:
        raise CensusError(f"no sized device in .subckt {cell}")
    t = 1 / (4 * n_wl)
    return {"w": t, "l": t, "perimeter": t, "perim": t, "area": 1 / (4 * n_area)}


def exact_tolerance(sch_text: str, cell: str, length_scale: float, grid: float) -> float:
    """The W / L tolerance of :func:`exact_tolerances`: grid / (4 x the sum of every W and
    L of the schematic's cell)."""
    return exact_tolerances(sch_text, cell, length_scale, grid)["w"]


def exact_setup(kit_setup: Path, tols: dict, models, out: Path) -> Path:
    """A netgen setup file: the kit's setup (sourced as is), then, on each cell of both
    circuits that is one of `models` (the schematic's sized device models; other cells keep
    the kit's setup), each size property (:data:`SIZE_KEYS`) the kit's setup left on it
    tightened to its tolerance in `tols` (relative). Where the kit's setup deleted w or l, a
    line names the cell and what was tightened in their place; a cell with none left is an
    error line and is not counted. It prints EXACT_MARK with the number of cells it
    tightened; the flow fails without the mark or with an error line."""
    out.write_text(_SETUP.format(
        setup=kit_setup, mark=EXACT_MARK, keys=" ".join(SIZE_KEYS),
        tols=" ".join(f"{k} {tols[k]:.6g}" for k in SIZE_KEYS), tol=f"{tols['w']:.6g}",
        area=f"{tols['area']:.6g}", models=" ".join(sorted({str(m).lower() for m in models}))))
    return out


_SETUP = """\
# Project setup: the kit's netgen setup, then every size property it compares made exact
# (see icicle.signoff.lvs: below one grid step of the largest value).
source {{{setup}}}
array set icicle_tol {{{tols}}}
set icicle_models {{{models}}}
set icicle_n 0
foreach icicle_c [list {{-circuit1}} {{-circuit2}}] {{
  foreach icicle_d [cells list -all $icicle_c] {{
    if {{[lsearch -exact $icicle_models [string tolower $icicle_d]] < 0}} continue
    if {{[catch {{property "$icicle_c $icicle_d"}} icicle_p]}} {{
      puts "{mark} error: $icicle_d: $icicle_p"
      continue
    }}
    set icicle_have {{}}
    foreach icicle_k $icicle_p {{ lappend icicle_have [string tolower [lindex $icicle_k 0]] }}
    set icicle_done {{}}
    foreach icicle_k {{{keys}}} {{
      if {{[lsearch -exact $icicle_have $icicle_k] < 0}} continue
      set icicle_t [list $icicle_k $icicle_tol($icicle_k)]
      if {{[catch {{property "$icicle_c $icicle_d" tolerance $icicle_t}} err]}} {{
        puts "{mark} error: $icicle_d: $icicle_k: $err"
      }} else {{ lappend icicle_done $icicle_k }}
    }}
    if {{$icicle_done eq {{}}}} {{
      puts "{mark} error: $icicle_d: the kit's setup left no size property (it keeps: $icicle_have)"
      continue
    }}
    incr icicle_n
    if {{[lsearch -exact $icicle_done w] < 0 || [lsearch -exact $icicle_done l] < 0}} {{
      puts "{mark}: $icicle_c $icicle_d: w, l deleted by the kit's setup; tightened $icicle_done"
    }}
  }}
}}
puts "{mark}: tolerance {tol} on $icicle_n cells (area {area})"
"""


def _netgen_flow(kit: Kit, flow: dict, gds: Path, cell: str, sch: Path, wd: Path) -> LvsCheck:
    kit_setup = kit_file(kit, flow["setup"], "netgen setup file")
    exe = tool("netgen")
    try:
        text = sch.read_text(errors="replace")
        tols = exact_tolerances(text, cell, kit.length_scale, kit.grid)
        models = {m for m, _, _ in census(text, cell, kit.length_scale, kit.grid)}
    except CensusError as e:
        raise SignoffError(f"schematic {sch}: {e}") from None
    setup = exact_setup(kit_setup, tols, models, wd / "exact_setup.tcl")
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
    logtext = log.read_text(errors="replace")
    problems = parse_netgen(text, cell)
    problems += black_boxes(text + logtext, flow.get("device_cells") or [])
    problems += setup_problems(logtext)
    return LvsCheck(flow["name"], not problems, problems, t_ext + st.seconds, report, ext)


def setup_problems(log: str) -> list[str]:
    """The project setup's own verdict from netgen's log: it must have run (EXACT_MARK with
    a count of at least one cell) and set every cell's tolerance."""
    errs = [ln.strip() for ln in log.splitlines() if ln.startswith(f"{EXACT_MARK} error")]
    m = re.search(rf"^{EXACT_MARK}: tolerance \S+ on (\d+) cells", log, re.M)
    if m is None:
        return ["netgen: the project setup (exact W/L tolerance) did not run"] + errs
    if int(m.group(1)) == 0:
        errs.append("netgen: the project setup tightened no cell")
    return errs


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
    sch2 = wd / f"{cell}.schematic.spice"
    sch2.write_text(rewrite_schematic(sch.read_text(), flow.get("schematic_elements") or {}))
    log = wd / f"{flow['name']}.log"
    st, _, report = kit_script(kit, flow, gds, cell, wd, "LVS",
                               f"LVS {kit.name} {flow['name']} ({cell})", log, schematic=sch2)
    text = log.read_text(errors="replace")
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
    """Device fingers of subcircuit `cell` of a netlist, child subcircuits expanded:
    {(model, L in grid steps, W per finger in grid steps): number of fingers}. W is a
    device's total width over its fingers (BSIM4's W and PSP's w with ng fingers both are;
    Kit.mos writes so), so an instance adds nf x m fingers of W / nf (nf or ng, 1 if absent);
    an extracted netlist lists every drawn finger as its own device. Devices without W and L
    (none in the project's blocks) are left to the kit decks. An L or a W per finger off the
    kit grid is an error."""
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

    def steps(um: float, what: str, name: str, model: str) -> int:
        n = um / grid
        if abs(n - round(n)) > 1e-3:
            raise CensusError(f"{name} ({model}): {what}={um:.6g} um is off the {grid} um grid")
        return int(round(n))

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
            if mult != int(mult) or mult < 1:
                raise CensusError(f"{toks[0]} ({model}): multiplicity {mult:g} is no count")
            if model in subs and toks[0][:1].upper() == "X":
                for key, n in one(model, stack + (name,)).items():
                    tot[key] = tot.get(key, 0) + n * int(mult)
                continue
            if "w" not in kv or "l" not in kv:
                continue
            nf = 1.0
            for k in ("nf", "ng"):
                if k in kv:
                    nf = spice_number(kv[k], 1.0)
            if nf != int(nf) or nf < 1:
                raise CensusError(f"{toks[0]} ({model}): finger count {nf:g} is no count")
            w = spice_number(kv["w"], bare) * 1e6
            l_um = spice_number(kv["l"], bare) * 1e6
            key = (model, steps(l_um, "L", toks[0], model),
                   steps(w / nf, "W per finger", toks[0], model))
            tot[key] = tot.get(key, 0) + int(nf) * int(mult)
        memo[name] = tot
        return tot
    return one(cell.lower(), ())


def compare_census(layout: dict, schematic: dict, grid: float, first: int = 8) -> list[str]:
    """Differences of two censuses (:func:`census`): every (model, L, W per finger) whose
    number of fingers differs; the first `first` named, the rest counted."""
    diff = []
    for key in sorted(set(layout) | set(schematic)):
        a, b = layout.get(key, 0), schematic.get(key, 0)
        if a != b:
            model, ls, ws = key
            diff.append(f"{model} L={round(ls * grid, 6):g} um W={round(ws * grid, 6):g} um "
                        f"per finger: layout {a}, schematic {b} fingers")
    if len(diff) > first:
        diff = diff[:first] + [f"... and {len(diff) - first} more sizes differ"]
    return diff


def size_census(kit: Kit, extracted: Path, cell: str, sch: Path) -> LvsCheck:
    """The finger census of the extracted netlist against the schematic (module doc)."""
    t0 = time.monotonic()
    try:
        lay = census(extracted.read_text(errors="replace"), cell, kit.length_scale, kit.grid)
        ref = census(sch.read_text(errors="replace"), cell, kit.length_scale, kit.grid)
        problems = [f"sizes differ: {d}" for d in compare_census(lay, ref, kit.grid)]
        if not ref:
            problems.append(f"size census: no sized device in the schematic's {cell}")
    except CensusError as e:
        problems = [f"size census: {e}"]
    return LvsCheck(SIZES, not problems, problems, time.monotonic() - t0, extracted)


# ------------------------------------------------------------------------------ port order
def subckt_ports(text: str, cell: str) -> list[str]:
    """The ports of `.subckt cell` in a netlist, in their order (continuation lines joined;
    parameters `k=v` left out)."""
    for c in _cards(text):
        toks = c.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == cell.lower():
            return [t for t in toks[2:] if "=" not in t]
    raise CensusError(f"no .subckt {cell} in the netlist")


def port_order(sch_ports: list, declared: list, cell: str) -> list[str]:
    """Problems of the schematic's `.subckt` port order against the block's declared order:
    ports missing or extra by name, then every position where the two orders differ (two
    ports that traded places are named as a swap)."""
    sch, dec = [str(p) for p in sch_ports], [str(p) for p in declared]
    if not dec:
        return [f"no declared port order for {cell}"]
    probs = []
    dup = sorted({p for p in sch if sch.count(p) > 1} | {p for p in dec if dec.count(p) > 1})
    if dup:
        probs.append(f"ports listed twice: {', '.join(dup)}")
    extra = [p for p in sch if p not in dec]
    miss = [p for p in dec if p not in sch]
    if extra:
        probs.append(f"the schematic's .subckt {cell} has ports the block does not declare: "
                     f"{', '.join(extra)}")
    if miss:
        probs.append(f"the schematic's .subckt {cell} lacks declared ports: {', '.join(miss)}")
    if probs:
        return probs
    bad = [i for i, (a, b) in enumerate(zip(sch, dec)) if a != b]
    if len(bad) == 2 and sch[bad[0]] == dec[bad[1]] and sch[bad[1]] == dec[bad[0]]:
        i, j = bad
        return [f"ports {dec[i]} and {dec[j]} swapped: the schematic's .subckt {cell} lists "
                f"{sch[i]} at position {i + 1} and {sch[j]} at position {j + 1}; the block "
                f"declares {dec[i]} at {i + 1} and {dec[j]} at {j + 1}"]
    return [f"port order differs at position {i + 1}: the schematic's .subckt {cell} lists "
            f"{sch[i]}, the block declares {dec[i]}" for i in bad]


def port_check(sch: Path, cell: str, declared) -> LvsCheck:
    t0 = time.monotonic()
    try:
        problems = port_order(subckt_ports(sch.read_text(errors="replace"), cell),
                              list(declared), cell)
    except CensusError as e:
        problems = [f"port order: {e}"]
    return LvsCheck(PORTS, not problems, problems, time.monotonic() - t0, sch)


def schematic_problem(kit: Kit | str, sch, cell: str) -> str | None:
    """What makes a schematic unusable for LVS of `cell`, in one line, or None: no .subckt
    `cell`, or a size the census cannot read, e.g. off the kit's grid (it names the device
    and the grid). Checked before any flow runs."""
    k = kit_of(kit)
    try:
        census(Path(sch).read_text(errors="replace"), cell, k.length_scale, k.grid)
    except CensusError as e:
        return str(e)
    return None


_RUNNERS = {"magic-netgen": _netgen_flow, "kit-script": _script_flow}


def lvs(kit: Kit | str, gds, cell: str, schematic_spice, workdir, *, ports) -> LvsReport:
    """Compare cell `cell` of `gds` with subcircuit `cell` of `schematic_spice` with every
    LVS flow of the kit (netgen with the exact setup), then the finger census of the
    extracted netlist (check SIZES) and the schematic's port order against `ports`, the
    block's declared order (check PORTS): the verdict fails if any of them does."""
    k = kit_of(kit)
    gds = Path(gds).resolve()
    sch = Path(schematic_spice).resolve()
    for p, what in ((gds, "GDS file"), (sch, "schematic netlist")):
        if not p.is_file():
            raise SignoffError(f"{what} not found: {p}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", sch.read_text(), re.I | re.M):
        raise SignoffError(f"schematic {sch} defines no .subckt {cell}")
    bad = schematic_problem(k, sch, cell)
    if bad:                     # before any flow runs
        raise SignoffError(f"schematic {sch}: {bad}")
    if isinstance(ports, str) or not ports:
        raise SignoffError(f"LVS of {cell} needs the block's declared port order (a list)")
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
    rep.checks.append(port_check(sch, cell, ports))
    return rep
