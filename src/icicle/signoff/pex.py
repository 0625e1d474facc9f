"""Parasitic extraction with Magic and the kit's tech (kits/<kit>/signoff.yaml, `pex:`).

mode 'C': devices + coupling/ground capacitances (cthresh 0); 'RC': plus wire resistances
(extresist). The netlist's subcircuit is renamed <cell><suffix> (default <cell>_pex) with the
same ports, so a bench can include it in place of the schematic subcircuit.
"""
from __future__ import annotations

import re
from pathlib import Path

from .config import SignoffError, config, kit_of
from .magic import extract


def rename_subckt(text: str, old: str, new: str) -> str:
    text = re.sub(rf"^(\s*\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text,
                  flags=re.I | re.M)
    return re.sub(rf"^(\s*\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", text, flags=re.I | re.M)


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Port names of .subckt `cell` in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        return None
    return [t for t in m.group(1).split() if "=" not in t]


def reorder_ports(text: str, cell: str, ports: list[str]) -> str:
    have = subckt_ports(text, cell)
    if have is None:
        raise SignoffError(f"extracted netlist has no .subckt {cell}")
    if sorted(have) != sorted(ports):
        raise SignoffError(f"extracted ports of {cell} {have} differ from the schematic's "
                           f"{ports}: fix the pin labels (run LVS)")
    text = re.sub(r"\n\+", " ", text)
    return re.sub(rf"^(\s*\.subckt\s+{re.escape(cell)})\s+[^\n]*$",
                  lambda m: m.group(1) + " " + " ".join(ports), text, count=1,
                  flags=re.I | re.M)


def sorted_parasitics(text: str) -> str:
    """The parasitic elements (C, R lines) in one order, each with its two nodes in name order,
    renamed C0.. / R0.. in it: Magic writes them, and the two nodes of each, in an order that
    changes from run to run, so one layout would give netlist texts of different hashes (and a
    simulator, summing in another order, figures a few 1e-4 apart)."""
    lines = text.split("\n")
    at = {k: [i for i, ln in enumerate(lines) if ln[:1].upper() == k] for k in "CR"}
    for k, idx in at.items():
        body = []
        for i in idx:
            _, a, b, rest = lines[i].split(None, 3)
            body.append(" ".join(sorted((a, b)) + [rest]))
        for n, (i, b) in enumerate(zip(idx, sorted(body))):
            lines[i] = f"{k}{n} {b}"
    return "\n".join(lines)


def pex(kit, gds, cell: str, workdir, mode: str = "C", suffix: str = "_pex",
        schematic_spice=None, ports: list[str] | None = None) -> Path:
    """Extract cell `cell` of `gds`; returns the netlist path (subckt <cell><suffix>).
    Ports follow `ports`, or the order of .subckt `cell` in `schematic_spice` when given,
    so the netlist drops in for the schematic subcircuit; else Magic's order."""
    if mode not in ("C", "RC"):
        raise SignoffError(f"pex mode must be 'C' or 'RC', not {mode!r}")
    k = kit_of(kit)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"GDS file not found: {gds}")
    cfg = config(k).get("pex") or {}
    if cfg.get("tool") != "magic":
        raise SignoffError(f"kit {k.name}: unknown PEX tool '{cfg.get('tool')}' (known: magic)")
    wd = Path(workdir).resolve() / f"pex_{mode}"
    net, _ = extract(k, cfg["rcfile"], gds, cell, wd, mode,
                     tolerance=cfg.get("extresist_tolerance", 10),
                     label=f"PEX {k.name} {mode} ({cell})")
    out = Path(workdir).resolve() / f"{cell}{suffix}_{mode}.spice"
    text = net.read_text()
    if ports is None and schematic_spice is not None:
        ports = subckt_ports(Path(schematic_spice).read_text(), cell)
        if ports is None:
            raise SignoffError(f"schematic {schematic_spice} defines no .subckt {cell}")
    if ports:
        text = reorder_ports(text, cell, list(ports))
    text = sorted_parasitics(rename_subckt(text, cell, cell + suffix))
    out.write_text(f"* parasitic extraction ({mode}) of {cell}, kit {k.name}, by Magic\n" + text)
    return out
