"""Design-rule check with the kit's own sign-off decks (kits/<kit>/signoff.yaml, `drc:`).

Every deck listed for the kit is run and its violations are merged into one report. Zero
violations is the only pass. Density / fill checks are skipped per cell; the report says so
and why (reason given by the kit's signoff.yaml).
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .config import SignoffError, config, kit_file, kit_of, kit_script, run, tool

MAX_LOCATIONS = 20      # locations kept per rule


@dataclass
class Violation:
    deck: str                   # which deck found it
    rule: str                   # rule name (e.g. met1.2, M1.b)
    description: str
    count: int
    locations: list = field(default_factory=list)   # (x1, y1, x2, y2) in um, bounding boxes
    cells: set = field(default_factory=set)          # cells the locations refer to (if known)

    def __str__(self):
        loc = ", ".join(f"({b[0]:.3f},{b[1]:.3f})-({b[2]:.3f},{b[3]:.3f})"
                        for b in self.locations[:3])
        more = " ..." if len(self.locations) > 3 else ""
        inc = f" in {','.join(sorted(self.cells))}" if self.cells else ""
        return (f"[{self.deck}] {self.rule}: {self.count} x {self.description}  at {loc}{more}"
                f"{inc}")


@dataclass
class DrcReport:
    kit: str
    cell: str
    gds: Path
    violations: list = field(default_factory=list)
    skipped: dict = field(default_factory=dict)    # check -> why it was skipped
    times: dict = field(default_factory=dict)      # deck -> seconds
    logs: dict = field(default_factory=dict)

    @property
    def errors(self) -> int:
        return sum(v.count for v in self.violations)

    @property
    def passed(self) -> bool:
        return self.errors == 0

    def rules(self) -> set:
        return {v.rule for v in self.violations}

    def summary(self) -> str:
        lines = [f"DRC {self.kit} {self.cell}: {'PASS' if self.passed else 'FAIL'} "
                 f"({self.errors} errors, {len(self.violations)} rules violated)"]
        for k, s in self.times.items():
            lines.append(f"  deck {k}: {s:.1f} s")
        for v in self.violations:
            lines.append("  " + str(v))
        for k, why in self.skipped.items():
            lines.append(f"  skipped {k}: {why}")
        return "\n".join(lines)


# ------------------------------------------------------------------------------ Magic
_MAGIC_DRC = """\
gds readonly true
gds read {gds}
load {cell}
select top cell
expand
drc style {style}
drc check
drc catchup
puts "ICICLE_SCALE [cif scale out]"
puts "ICICLE_COUNT [drc list count total]"
set r [drc listall why]
foreach {{why boxes}} $r {{ puts "ICICLE_WHY\\t$why\\t[llength $boxes]\\t[lrange $boxes 0 {maxloc}]" }}
quit -noprompt
"""

_RULE_IN_PARENS = re.compile(r"\(([^()]+)\)\s*$")


def _magic_deck(kit: Kit, deck: dict, gds: Path, cell: str, wd: Path, rep: DrcReport):
    rc = kit_file(kit, deck["rcfile"], "Magic startup file (rcfile)")
    exe = tool("magic")
    script = wd / "magic_drc.tcl"
    script.write_text(_MAGIC_DRC.format(gds=gds, cell=cell, style=deck.get("style", "drc(full)"),
                                        maxloc=MAX_LOCATIONS - 1))
    log = wd / "magic_drc.log"
    st = run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], wd,
             f"DRC {kit.name} {deck['name']} ({cell})", log)
    rep.times[deck["name"]] = st.seconds
    rep.logs[deck["name"]] = log
    text = log.read_text(errors="replace")
    if "ICICLE_COUNT" not in text:
        raise SignoffError(f"Magic DRC did not finish (see {log}):\n" + text[-2000:])
    if re.search(rf'Cell "?{re.escape(cell)}"? .*not found|No cell "?{re.escape(cell)}', text):
        raise SignoffError(f"Magic: cell {cell} not found in {gds}")
    scale = float(re.search(r"ICICLE_SCALE (\S+)", text).group(1))
    for line in text.splitlines():
        if not line.startswith("ICICLE_WHY"):
            continue
        _, why, n, boxes = line.split("\t", 3)
        m = _RULE_IN_PARENS.search(why)
        rule = m.group(1) if m else why
        nums = [float(x) * scale for x in re.findall(r"-?\d+(?:\.\d+)?", boxes)]
        locs = [tuple(nums[i:i + 4]) for i in range(0, len(nums) - 3, 4)]
        rep.violations.append(Violation(deck["name"], rule, why, int(n), locs))


# ------------------------------------------------------------------------------ KLayout
def parse_lyrdb(path: Path, deck_name: str) -> list[Violation]:
    """Violations of a KLayout report database (.lyrdb): per category, count and boxes."""
    root = ET.parse(path).getroot()
    descr = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        descr[name] = (cat.findtext("description") or "").strip()
    found: dict[str, Violation] = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "").strip().strip("'")
        v = found.get(cat)
        if v is None:
            v = found[cat] = Violation(deck_name, cat, descr.get(cat, cat), 0, [])
        v.count += 1
        c = (it.findtext("cell") or "").strip()
        if c:
            v.cells.add(c.split(":")[0])
        if len(v.locations) < MAX_LOCATIONS:
            for val in it.iter("value"):
                nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", val.text or "")]
                if len(nums) >= 2:
                    xs, ys = nums[0::2], nums[1::2]
                    v.locations.append((min(xs), min(ys), max(xs), max(ys)))
                    break
    return list(found.values())


def _klayout_deck(kit: Kit, deck: dict, gds: Path, cell: str, wd: Path, rep: DrcReport):
    rule = kit_file(kit, deck["deck"], "KLayout DRC deck")
    exe = tool("klayout")
    report = wd / f"{deck['name']}.lyrdb"
    if report.exists():
        report.unlink()
    args = [exe, "-b", "-r", str(rule),
            "-rd", f"{deck.get('input_var', 'input')}={gds}",
            "-rd", f"{deck.get('cell_var', 'top_cell')}={cell}",
            "-rd", f"{deck.get('report_var', 'report')}={report}"]
    for k, v in (deck.get("vars") or {}).items():
        args += ["-rd", f"{k}={v}"]
    log = wd / f"{deck['name']}.log"
    st = run(args, wd, f"DRC {kit.name} {deck['name']} ({cell})", log)
    rep.times[deck["name"]] = st.seconds
    rep.logs[deck["name"]] = log
    if st.returncode != 0 or not report.is_file():
        raise SignoffError(f"KLayout DRC deck {rule} failed (rc {st.returncode}, see {log}):\n"
                           + log.read_text(errors="replace")[-2000:])
    rep.violations += parse_lyrdb(report, deck["name"])


def _script_deck(kit: Kit, deck: dict, gds: Path, cell: str, wd: Path, rep: DrcReport):
    log = wd / f"{deck['name']}.log"
    rep.logs[deck["name"]] = log
    st, _, report = kit_script(kit, deck, gds, cell, wd, "DRC",
                               f"DRC {kit.name} {deck['name']} ({cell})", log)
    rep.times[deck["name"]] = st.seconds
    rep.violations += parse_lyrdb(report, deck["name"])


_RUNNERS = {"magic": _magic_deck, "klayout": _klayout_deck, "kit-script": _script_deck}


def drc(kit: Kit | str, gds, cell: str, workdir) -> DrcReport:
    """Run every DRC deck of the kit on cell `cell` of `gds`; merged report."""
    k = kit_of(kit)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"GDS file not found: {gds}")
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    cfg = config(k).get("drc") or {}
    decks = cfg.get("decks") or []
    if not decks:
        raise SignoffError(f"kit {k.name}: signoff.yaml lists no DRC deck")
    rep = DrcReport(k.name, cell, gds, skipped=dict(cfg.get("skipped") or {}))
    for deck in decks:
        fn = _RUNNERS.get(deck.get("tool"))
        if fn is None:
            raise SignoffError(f"kit {k.name}: unknown DRC tool kind '{deck.get('tool')}' "
                               f"(known: {', '.join(_RUNNERS)})")
        dd = wd / deck["name"]
        dd.mkdir(parents=True, exist_ok=True)
        fn(k, deck, gds, cell, dd, rep)
    return rep
