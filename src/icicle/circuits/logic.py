"""Static CMOS gates drawn from transistors (inverter, NAND2), kit-neutral.

Widths are multiples of W_UNIT (um), which is above both kits' Wmin; pmos widths are doubled so
rise and fall times are roughly equal (hole mobility ~ 1/2 to 1/3 of electron mobility), which
keeps the clock edges and the latch symmetric. Lengths are multiples of the kit's Lmin.
Every gate has vdd/vss ports: subcircuit nodes are local in ngspice.
"""
from __future__ import annotations

from ..kit import Kit
from .subckt import Subckt

W_UNIT = 0.5        # um: >= Wmin of both kits, narrow-width Vt shift small at 0.5 um


def inv(kit: Kit, name: str = "inv", size: float = 1.0, lx: float = 1.0,
        wn: float | None = None) -> Subckt:
    """Inverter; `size` scales both widths, `lx` the length in Lmin (a delay cell uses lx > 1:
    delay grows ~ lx^2 since drive falls as 1/L while gate load grows as L)."""
    s = Subckt(kit, name, ["a", "y", "vdd", "vss"],
               comment=f"inverter x{size}, L = {lx} Lmin")
    l = s.lmin(lx)
    wn = wn or W_UNIT * size
    s.mos("mn", "nmos", "y", "a", "vss", "vss", w=wn, l=l)
    s.mos("mp", "pmos", "y", "a", "vdd", "vdd", w=2 * wn, l=l)
    return s


def nand2(kit: Kit, name: str = "nand2", size: float = 1.0) -> Subckt:
    """NAND2: series nmos doubled in width so the pull-down matches the inverter's."""
    s = Subckt(kit, name, ["a", "b", "y", "vdd", "vss"], comment=f"NAND2 x{size}")
    l = s.lmin(1)
    w = W_UNIT * size
    s.mos("mna", "nmos", "y", "a", "x", "vss", w=2 * w, l=l)
    s.mos("mnb", "nmos", "x", "b", "vss", "vss", w=2 * w, l=l)
    s.mos("mpa", "pmos", "y", "a", "vdd", "vdd", w=2 * w, l=l)
    s.mos("mpb", "pmos", "y", "b", "vdd", "vdd", w=2 * w, l=l)
    return s


def nor2(kit: Kit, name: str = "nor2", size: float = 1.0) -> Subckt:
    """NOR2: series pmos four times the unit width (mobility x series stack)."""
    s = Subckt(kit, name, ["a", "b", "y", "vdd", "vss"], comment=f"NOR2 x{size}")
    l = s.lmin(1)
    w = W_UNIT * size
    s.mos("mna", "nmos", "y", "a", "vss", "vss", w=w, l=l)
    s.mos("mnb", "nmos", "y", "b", "vss", "vss", w=w, l=l)
    s.mos("mpa", "pmos", "y", "a", "x", "vdd", w=4 * w, l=l)
    s.mos("mpb", "pmos", "x", "b", "vdd", "vdd", w=4 * w, l=l)
    return s
