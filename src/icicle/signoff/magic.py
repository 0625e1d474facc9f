"""Magic extraction shared by LVS and PEX."""
from __future__ import annotations

from pathlib import Path

from ..kit import Kit
from .config import SignoffError, kit_file, run, tool

def extract_head(gds, cell: str, options: tuple = ("do local",)) -> str:
    """The Magic script's head every extraction shares: read the GDS read-only, load the cell,
    expand it, set the extraction options (`extract <option>` lines, in order) and extract
    the whole hierarchy."""
    return "\n".join(["gds readonly true", f"gds read {gds}", f"load {cell}",
                      "select top cell", "expand"] + [f"extract {o}" for o in options]
                     + ["extract all", ""])


_LVS = """\
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""
_PEX_C = """\
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""
_PEX_RC = """\
ext2sim labels on
ext2sim
extresist tolerance {tol}
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def extract(kit: Kit, rcfile: str, gds: Path, cell: str, wd: Path, mode: str = "lvs",
            tolerance: float = 10, label: str = "") -> tuple[Path, float]:
    """Magic extraction of `cell`: mode 'lvs' (devices + connectivity), 'C' or 'RC'.
    Returns (netlist, seconds)."""
    rc = kit_file(kit, rcfile, "Magic startup file (rcfile)")
    exe = tool("magic")
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{cell}_{mode}.spice"
    if out.exists():
        out.unlink()
    tail = {"lvs": _LVS, "C": _PEX_C, "RC": _PEX_RC}[mode]
    script = wd / f"magic_{mode}.tcl"
    script.write_text(extract_head(gds, cell) + tail.format(out=out, tol=tolerance))
    log = wd / f"magic_{mode}.log"
    st = run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], wd,
             label or f"extract {kit.name} {mode} ({cell})", log)
    text = log.read_text(errors="replace")
    if not out.is_file():
        raise SignoffError(f"Magic extraction ({mode}) of {cell} produced no netlist "
                           f"(see {log}):\n" + text[-2000:])
    if f".subckt {cell}" not in out.read_text() and f".SUBCKT {cell}" not in out.read_text():
        raise SignoffError(f"Magic extraction: no subcircuit {cell} in {out}; is the cell in "
                           f"{gds}? (see {log})")
    return out, st.seconds
