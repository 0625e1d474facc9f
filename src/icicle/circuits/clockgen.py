"""Two-phase non-overlapping clock generator with early/late phases, from one clock pin.

Cross-coupled NAND pair: phase k's NAND takes the clock (or its complement) and the *late*
complement of the other phase, so a phase can only rise after the other one's late copy has
fallen. Each branch is a chain of slow inverters (delay cells, long L):

    NAND -> D1 -> e (early, +) -> D2 -> D3 -> l (late, +) -> D4 -> lb (late, -) -> other NAND

- early/late lead (phi_e falls before phi, bottom-plate sampling) = D2 + D3,
- non-overlap (phi late falls -> other phi early rises) = D4 + NAND + D1.
Both are two delay cells; the delay cell length is chosen so both stay inside 1..10 ns over
the corners (spec clock_nonoverlap). Outputs go through buffers (2 inverters true, 3
complement); the complement skew is one fast inverter (~0.1 ns), small against the
non-overlap. `delay_lx` is the delay cells' length in Lmin (DELAY_LX).
"""
from __future__ import annotations

from ..kit import Kit
from .logic import inv, nand2
from .subckt import Subckt

PORTS = ["clk", "phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb",
         "vdd", "vss"]
DELAY_LX = 12.0      # delay-cell length in Lmin: two cells give >= 1.8 ns at ff/-40 C (SG13G2, the
                     # fastest) and <= 5.5 ns at ss (SKY130): inside 1..10 ns with margin both sides
BUF_SIZE = 4.0       # output buffer drive: bootstrap-switch and TG gates, ~100 fF per phase


def clockgen(kit: Kit, name: str = "clockgen", delay_lx: float = DELAY_LX,
             buf: float = BUF_SIZE) -> Subckt:
    s = Subckt(kit, name, list(PORTS), comment=f"non-overlap clock generator, delay cells "
                                                   f"L = {delay_lx} Lmin")
    g_inv = inv(kit, "cg_inv")
    g_nand = nand2(kit, "cg_nand")
    g_dly = inv(kit, f"cg_dly{str(delay_lx).replace('.', 'p')}", lx=delay_lx)
    g_b1 = inv(kit, f"cg_buf1", size=buf / 2)
    g_b2 = inv(kit, f"cg_buf2", size=buf)
    pv = ["vdd", "vss"]
    s.inst("iclkb", g_inv, ["clk", "clkb"] + pv)
    for k, cin, other in ((1, "clk", "lb2"), (2, "clkb", "lb1")):
        s.inst(f"nand{k}", g_nand, [cin, other, f"n{k}"] + pv)
        s.inst(f"d1_{k}", g_dly, [f"n{k}", f"e{k}"] + pv)
        s.inst(f"d2_{k}", g_dly, [f"e{k}", f"m{k}"] + pv)
        s.inst(f"d3_{k}", g_dly, [f"m{k}", f"l{k}"] + pv)
        s.inst(f"d4_{k}", g_dly, [f"l{k}", f"lb{k}"] + pv)
        for src, out in ((f"e{k}", f"phi{k}e"), (f"l{k}", f"phi{k}")):
            s.inst(f"b1{out}", g_b1, [src, f"{out}_n"] + pv)
            s.inst(f"b2{out}", g_b2, [f"{out}_n", out] + pv)
            s.inst(f"b3{out}", g_b2, [out, f"{out}b"] + pv)
    return s
