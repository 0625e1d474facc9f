"""CLI: python3 -m icicle.signoff drc|antenna|lvs|pex --kit K --gds G --cell C [--spice S]
[--ports p1,p2,...]. LVS needs the schematic (--spice) and the cell's declared port order
(--ports, the order a parent connects it by). Prints a short report; exits 1 on a failed
check, 2 when the step could not run."""
from __future__ import annotations

import sys
import time
from pathlib import Path

from . import SignoffError, antenna, drc, lvs, pex
from .config import step_tools, tool
from .lvs import schematic_problem


def main(argv=None) -> int:
    from .. import cli
    ap = cli.ArgumentParser(prog="python3 -m icicle.signoff", description=__doc__)
    ap.add_argument("step", choices=["drc", "antenna", "lvs", "pex"])
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--spice", help="schematic netlist (LVS: required; PEX: port order)")
    ap.add_argument("--ports", help="LVS: the cell's declared port order, comma separated")
    ap.add_argument("--workdir", help="default build/signoff/<kit>/<cell>")
    ap.add_argument("--mode", choices=["C", "RC"], default="C", help="PEX mode")
    a = ap.parse_args(argv)
    from .. import ROOT
    wd = Path(a.workdir) if a.workdir else ROOT / "build" / "signoff" / a.kit / a.cell
    t0 = time.monotonic()
    try:
        for t in step_tools(a.kit, a.step):       # every tool, before any folder is made
            tool(t)
        for f, what in ((a.gds, "GDS file"), (a.spice, "schematic netlist")):
            if f and not Path(f).is_file():
                raise SignoffError(f"{what} not found: {f}")
        if a.step == "drc":
            r = drc(a.kit, a.gds, a.cell, wd / "drc")
            print(r.summary())
            ok = r.passed
        elif a.step == "antenna":
            r = antenna(a.kit, a.gds, a.cell, wd / "antenna")
            print(r.summary())
            ok = r.passed
        elif a.step == "lvs":
            if not a.spice:
                ap.error("lvs needs --spice (the schematic netlist)")
            if not a.ports:
                ap.error("lvs needs --ports (the cell's declared port order)")
            bad = schematic_problem(a.kit, a.spice, a.cell)   # a size off the grid: before
            if bad:                                            # any tool runs, one line
                ap.error(f"--spice {a.spice}: {bad}")
            r = lvs(a.kit, a.gds, a.cell, a.spice, wd / "lvs",
                    ports=[p for p in a.ports.split(",") if p])
            print(r.summary())
            ok = r.passed
        else:
            p = pex(a.kit, a.gds, a.cell, wd / "pex", mode=a.mode, schematic_spice=a.spice)
            print(f"PEX {a.kit} {a.cell} ({a.mode}): {p}")
            ok = True
    except SignoffError as e:
        print(f"signoff {a.step}: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"[signoff] {a.step} total: {time.monotonic() - t0:.1f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
