"""Sign off every cell of a folder (GDS + subcircuit per cell) and write a short report.

    python3 -m icicle.signoff.batch --kit sky130 --dir build/sky130/prims [--steps drc,lvs]
One line per cell: DRC errors, LVS result, seconds; LVS is run on cells whose subcircuit holds
devices (vias, taps and rings have none: they get DRC only, and the report says so).
Exits 1 when any cell fails.
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from . import drc, lvs
from .lvs import schematic_problem, subckt_ports


def has_devices(spice: Path) -> bool:
    return spice.is_file() and any(re.match(r"\s*[XMCxmc]\w*\s", l) and not l.lower().startswith(".subckt")
                                   for l in spice.read_text().splitlines())


def main(argv=None) -> int:
    from .. import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--steps", default="drc,lvs")
    ap.add_argument("--report", help="Markdown report file")
    a = ap.parse_args(argv)
    steps = a.steps.split(",")
    d = Path(a.dir)
    gdss = sorted(d.glob("*.gds"))
    if not gdss:
        print(f"no GDS in {d}", file=sys.stderr)
        return 2
    if "lvs" in steps:              # a schematic LVS cannot use: one line, before any tool
        for g in gdss:
            sp = g.with_suffix(".spice")
            bad = has_devices(sp) and schematic_problem(a.kit, sp, g.stem)
            if bad:
                ap.error(f"{sp}: {bad}")
    rows, fail, t00 = [], False, time.monotonic()
    for g in gdss:
        c = g.stem
        sp = g.with_suffix(".spice")
        row = {"cell": c, "drc": "-", "lvs": "-", "t": 0.0}
        t0 = time.monotonic()
        if "drc" in steps:
            r = drc(a.kit, g, c, d / "signoff" / c / "drc")
            row["drc"] = "0 errors" if r.passed else f"FAIL: {r.summary().splitlines()[0]}"
            fail |= not r.passed
        if "lvs" in steps:
            if has_devices(sp):
                # a primitive's subcircuit is its own declaration of the pin order
                r = lvs(a.kit, g, c, sp, d / "signoff" / c / "lvs",
                        ports=subckt_ports(sp.read_text(), c))
                row["lvs"] = "clean" if r.passed else "FAIL: " + "; ".join(
                    p for ch in r.checks for p in ch.problems)[:200]
                fail |= not r.passed
            else:
                row["lvs"] = "no devices (DRC only)"
        row["t"] = time.monotonic() - t0
        rows.append(row)
        print(f"  {c:32s} DRC {row['drc']:10s} LVS {row['lvs']:22s} {row['t']:5.1f} s "
              f"(elapsed {time.monotonic() - t00:.0f} s)", flush=True)
    md = [f"| cell | DRC | LVS | s |", "|---|---|---|---|"]
    md += [f"| {r['cell']} | {r['drc']} | {r['lvs']} | {r['t']:.1f} |" for r in rows]
    if a.report:
        Path(a.report).write_text(f"Sign-off of {d} ({a.kit}), density/fill rules skipped "
                                  f"(not a finished tile)\n\n" + "\n".join(md) + "\n")
    print(f"{a.kit}: {len(rows)} cells, {'FAIL' if fail else 'all clean'} "
          f"({time.monotonic() - t00:.0f} s)")
    return 1 if fail else 0


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
