"""Antenna check with the kit's own tool (kits/<kit>/signoff.yaml, `antenna:`).

The kit says what runs, by `tool` kind:

* ``kit-script``: the kit's DRC runner with its antenna deck only (SG13G2: run_drc.py
  --antenna_only); its KLayout report database is read per category. Every category the
  config lists under `expect` (fnmatch patterns) must be in the report, or the deck did not
  run as configured;
* ``magic``: Magic's ``antennacheck`` on the extracted cell (SKY130: the antenna rules of the
  kit's Magic technology file). Run with ``antennacheck debug``, Magic writes one group of
  lines per violation (``Cell:``, ``Antenna violation detected at plane P [contact]``,
  ``Effective antenna ratio R > limit L``, ``Gate rect (..)``, ``Antenna rect (..)``) and one
  feedback entry per shape involved (the extraction's own feedback is cleared first); every
  group is read, and the feedback count must agree (feedback without a readable group is an
  error).

Zero violations is the only pass. A missing tool, deck, input cell or report, a report without
the expected sections, and a violation line that cannot be read are errors (SignoffError),
never a pass. The tools name no net: a violation carries its rule, the ratio and limit where
the tool states them, and the gate's place (um).
"""
from __future__ import annotations

import fnmatch
import re
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .config import SignoffError, config, kit_file, kit_of, kit_script, run, tool
from .magic import extract_head


@dataclass
class AntennaViolation:
    rule: str                        # the tool's rule / plane (Ant.b_Metal3, metal3, ...)
    location: tuple | None = None    # (x1, y1, x2, y2) um: the gate the tool reports
    ratio: float | None = None       # the net's ratio as the tool states it
    limit: float | None = None
    net: str | None = None           # the net, where the tool names it
    detail: str = ""

    def __str__(self):
        loc = ("at ({:.3f},{:.3f})-({:.3f},{:.3f})".format(*self.location)
               if self.location else "")
        r = f" ratio {self.ratio:.4g}" if self.ratio is not None else ""
        lim = f" > limit {self.limit:g}" if self.limit is not None else ""
        net = f" net {self.net}" if self.net else ""
        return f"{self.rule}:{net}{r}{lim} {loc}".rstrip()


@dataclass
class AntennaReport:
    kit: str
    cell: str
    gds: Path
    tool: str = ""
    violations: list = field(default_factory=list)
    seconds: float = 0.0
    report: Path | None = None       # the tool's report (database or log)
    log: Path | None = None

    @property
    def errors(self) -> int:
        return len(self.violations)

    @property
    def passed(self) -> bool:
        return not self.violations

    @property
    def counts(self) -> dict:
        """{rule: number of violations}."""
        out: dict = {}
        for v in self.violations:
            out[v.rule] = out.get(v.rule, 0) + 1
        return out

    def summary(self, first: int = 12) -> str:
        lines = [f"ANTENNA {self.kit} {self.cell}: {'PASS' if self.passed else 'FAIL'} "
                 f"({self.errors} violations, {self.seconds:.1f} s, {self.tool})  report "
                 f"{self.report}"]
        for rule, n in sorted(self.counts.items()):
            lines.append(f"  {rule}: {n}")
        for v in self.violations[:first]:
            lines.append("    " + str(v))
        if len(self.violations) > first:
            lines.append(f"    ... and {len(self.violations) - first} more")
        return "\n".join(lines)


def _nums(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", text)]


# ------------------------------------------------------------------------------ Magic
# after the shared head (magic.extract_head, options "do local" then "no all")
_MAGIC = """\
feedback clear
antennacheck debug
antennacheck
puts "ICICLE_SCALE [cif scale out]"
puts "ICICLE_FEEDBACK [feedback count]"
quit -noprompt
"""

_MAGIC_BAD = ("Creating new cell", "couldn't be read", "There is nothing here to extract",
              "No such file or directory")
_VLINES = ("Cell: ", "Antenna violation", "Effective antenna ratio", "Gate rect",
           "Antenna rect", "Antenna error")
_GROUP = re.compile(
    r"^Cell: (?P<cell>\S+)\n"
    r"Antenna violation detected at plane (?P<plane>\S+)(?P<contact> contact)?\n"
    r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)\n"
    r"Gate rect \((?P<g>[-\d ]+)\) to \((?P<g2>[-\d ]+)\)\n"
    r"Antenna rect \((?P<a>[-\d ]+)\) to \((?P<a2>[-\d ]+)\)$", re.M)


def parse_magic(text: str, cell: str) -> list[AntennaViolation]:
    """Violations of a Magic antennacheck log (run with `antennacheck debug`); SignoffError
    if the check did not run or a violation line is not read."""
    for bad in _MAGIC_BAD:
        if bad in text:
            raise SignoffError(f"Magic could not load cell {cell}: '{bad}'")
    if "Running antenna checks." not in text or "antennacheck finished." not in text:
        raise SignoffError("Magic antennacheck did not run to its end (no 'Running antenna "
                           "checks.' / 'antennacheck finished.')")
    m = re.search(r"^ICICLE_SCALE (\S+)$", text, re.M)
    f = re.search(r"^ICICLE_FEEDBACK (\d+)$", text, re.M)
    if not m or not f:
        raise SignoffError("Magic antennacheck log lacks the scale / feedback count lines")
    scale = float(m.group(1))
    # the violation lines only (Magic writes them to stderr, other messages to stdout: in
    # one log the two may interleave)
    vtext = "\n".join(ln for ln in text.splitlines() if ln.startswith(_VLINES)) + "\n"
    out = []
    spans = []
    for g in _GROUP.finditer(vtext):
        spans.append(g.span())
        try:
            gx = [int(x) * scale for x in (g.group("g") + " " + g.group("g2")).split()]
            if len(gx) != 4:
                raise ValueError(g.group(0))
            out.append(AntennaViolation(
                g.group("plane") + (" contact" if g.group("contact") else ""),
                (gx[0], gx[1], gx[2], gx[3]), float(g.group("ratio")),
                float(g.group("limit")), None, f"cell {g.group('cell')}"))
        except ValueError:
            raise SignoffError(f"Magic antennacheck: unreadable violation:\n{g.group(0)}") \
                from None
    # any violation line outside a read group
    for mm in re.finditer(r"^.+$", vtext, re.M):
        if not any(a <= mm.start() < b for a, b in spans):
            raise SignoffError(f"Magic antennacheck: unread violation line: "
                               f"'{mm.group(0).strip()}'")
    nfb = int(f.group(1))
    if nfb and not out:
        raise SignoffError(f"Magic antennacheck: {nfb} feedback entries but no violation "
                           "read")
    if out and not nfb:
        raise SignoffError("Magic antennacheck: violations printed but no feedback entry")
    return out


def _magic(kit: Kit, cfg: dict, gds: Path, cell: str, wd: Path, rep: AntennaReport):
    rc = kit_file(kit, cfg["rcfile"], "Magic startup file (rcfile)")
    exe = tool("magic")
    script = wd / "magic_antenna.tcl"
    script.write_text(extract_head(gds, cell, ("do local", "no all")) + _MAGIC)
    log = wd / "magic_antenna.log"
    st = run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], wd,
             f"ANTENNA {kit.name} magic ({cell})", log)
    rep.seconds, rep.log, rep.report, rep.tool = st.seconds, log, log, "magic antennacheck"
    if not log.is_file():
        raise SignoffError(f"Magic wrote no log {log}")
    text = log.read_text(errors="replace")
    try:
        rep.violations += parse_magic(text, cell)
    except SignoffError as e:
        raise SignoffError(f"{e} (rc {st.returncode}, see {log})") from None


# ------------------------------------------------------------------------------ KLayout
def parse_lyrdb(path: Path, expect=(), ratio_values: dict | None = None
                ) -> list[AntennaViolation]:
    """Violations of the antenna deck's report database: one per item, its category the
    rule, its polygon the gate, its values the ratios (ratio_values {category pattern: value
    name pattern}: the largest matching value is the item's ratio), the limit the number
    that ends the category's description. Every `expect` pattern must match a category of
    the report; an item without a readable shape is an error."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"antenna report {path} is no readable database: {e}") from None
    descr = {}
    for c in root.iter("category"):
        name = (c.findtext("name") or "").strip().strip("'")
        if name:
            descr[name] = (c.findtext("description") or "").strip()
    cats = set(descr)
    missing = [p for p in expect if not any(fnmatch.fnmatchcase(c, p) for c in cats)]
    if missing:
        raise SignoffError(f"antenna report {path} lacks the expected sections "
                           f"{', '.join(missing)} (has: {', '.join(sorted(cats)) or 'none'})")
    items = root.find("items")
    out = []
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "").strip().strip("'")
        if cat not in cats:
            raise SignoffError(f"antenna report {path}: item of unknown category '{cat}'")
        loc, vals = None, {}
        for val in it.iter("value"):
            txt = (val.text or "").strip()
            mv = re.match(r"^\[#?(\w+)\]\s*float:\s*(\S+)$", txt)
            if mv:
                vals[mv.group(1)] = float(mv.group(2))
                continue
            if re.match(r"^(polygon|box|edge|edge-pair|path):", txt):
                xy = _nums(txt.split(":", 1)[1])
                if len(xy) >= 4 and len(xy) % 2 == 0:
                    xs, ys = xy[0::2], xy[1::2]
                    loc = loc or (min(xs), min(ys), max(xs), max(ys))
                    continue
            raise SignoffError(f"antenna report {path}: unread value '{txt}' in {cat}")
        if loc is None:
            raise SignoffError(f"antenna report {path}: a {cat} item without a shape")
        ratio = None
        for cp, vp in (ratio_values or {}).items():
            if fnmatch.fnmatchcase(cat, cp):
                got = [v for k, v in vals.items() if fnmatch.fnmatchcase(k, vp)]
                ratio = max(got) if got else None
                break
        lim = re.search(r"[=:]\s*([0-9]+(?:\.[0-9]+)?)\.?\s*$", descr.get(cat, ""))
        out.append(AntennaViolation(cat, loc, ratio, float(lim.group(1)) if lim else None,
                                    None, " ".join(f"{k}={v:.4g}"
                                                   for k, v in sorted(vals.items()))))
    return out


def _script(kit: Kit, cfg: dict, gds: Path, cell: str, wd: Path, rep: AntennaReport):
    log = wd / "antenna.log"
    rep.log = log
    rep.tool = cfg.get("name", Path(cfg["script"]).name)
    st, _, report = kit_script(kit, cfg, gds, cell, wd, "antenna",
                               f"ANTENNA {kit.name} {cfg.get('name', 'deck')} ({cell})", log)
    rep.seconds, rep.report = st.seconds, report
    viols = parse_lyrdb(report, cfg.get("expect") or [], cfg.get("ratio_values"))
    ok_rc = cfg.get("exit_codes") or {"pass": 0, "fail": 1}
    if st.returncode not in (ok_rc["pass"], ok_rc["fail"]):
        raise SignoffError(f"antenna runner exited {st.returncode} (see {log})")
    if st.returncode == ok_rc["fail"] and not viols:
        raise SignoffError(f"antenna runner reports violations (rc {st.returncode}) that "
                           f"its report {report} does not hold (see {log})")
    rep.violations += viols


_RUNNERS = {"magic": _magic, "kit-script": _script}


def _cell_has_shapes(gds: Path, cell: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise SignoffError(f"GDS {gds} unreadable: {e}") from None
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"GDS {gds} has no cell {cell}")
    if c.bbox().empty():
        raise SignoffError(f"cell {cell} of {gds} is empty: nothing to check")


def antenna(kit: Kit | str, gds, cell: str, workdir) -> AntennaReport:
    """Run the kit's antenna check on cell `cell` of `gds` (module doc)."""
    k = kit_of(kit)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"GDS file not found: {gds}")
    _cell_has_shapes(gds, cell)
    cfg = config(k).get("antenna")
    if not cfg:
        raise SignoffError(f"kit {k.name}: signoff.yaml has no antenna section")
    fn = _RUNNERS.get(cfg.get("tool"))
    if fn is None:
        raise SignoffError(f"kit {k.name}: unknown antenna tool kind '{cfg.get('tool')}' "
                           f"(known: {', '.join(_RUNNERS)})")
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    rep = AntennaReport(k.name, cell, gds)
    t0 = time.monotonic()
    fn(k, cfg, gds, cell, wd, rep)
    rep.seconds = rep.seconds or time.monotonic() - t0
    return rep
