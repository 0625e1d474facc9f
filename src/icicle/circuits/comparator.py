"""Dynamic comparator: StrongARM latch + SR NOR latch holding the bit, kit-neutral.

StrongARM (nmos input, the comparator input CM is VDD/2 from integrator 2):
  clk low  (reset): pmos resets pull outp/outn, the pair drains x/y and the tail to VDD;
  clk high (evaluate): the tail conducts, the pair discharges x/y at rates set by inp/inn, the
  cross-coupled inverters regenerate; the side with the larger input falls first.
  inp > inn -> outn falls -> SR latch sets q = 1.
Each StrongARM output drives one inverter (equal, state-independent load); the inverted
outputs (both low in reset) set/reset an SR NOR latch, which holds q through the reset phase, so the DAC sees the bit for the whole next phase.

Sizing: a dynamic comparator has no bias point, so the Veff 0.15..0.25 V rule of static
matched pairs does not apply. What is applied instead:
  - input pair L = PAIR_LX Lmin (>= 1.5 Lmin: short-channel Vt roll-off and its spread stay
    off the offset), W from Pelgrom: sigma(dVT) = A_VT / sqrt(W L) <= SIGMA_PAIR_FRAC of
    the offset budget (spec comp_offset 20 mV = 3 sigma), A_VT measured by the Monte Carlo
    pair bench (comparator_tb-avt); the remainder of the budget is for the latch pairs,
    whose offset is divided by the pair's gain at the time of regeneration;
  - latch pairs at 2 Lmin, matched groups so layout draws them common-centroid.
"""
from __future__ import annotations

import math

from ..kit import Kit
from .logic import W_UNIT, inv, nor2
from .subckt import Subckt

PORTS = ["inp", "inn", "clk", "q", "qb", "vdd", "vss"]
PAIR_LX = 3.0               # input pair L in Lmin
SIGMA_PAIR_FRAC = 0.6       # input pair's share of the 1-sigma offset budget (rss with latch)
LATCH_LX = 2.0
TAIL_LX = 4.0       # weak tail: a slow x/y discharge integrates the input longer before the
                    # latch regenerates, so the latch pairs' offset is divided by a larger gain
TAIL_W_FRAC = 0.25  # tail width / pair width
LATCH_W_FRAC = 1.0  # latch pairs as wide as the input pair (their Pelgrom sigma at 2 Lmin)


def pair_width(kit: Kit, avt: float, offset_3sigma: float, lx: float = PAIR_LX) -> float:
    """Width (um) of each input device for sigma(dVT) = frac * offset/3 (avt in V*um)."""
    sigma = SIGMA_PAIR_FRAC * offset_3sigma / 3
    l = round(lx * kit.lmin, 4)
    w = (avt / sigma) ** 2 / l
    return max(round(math.ceil(w * 10) / 10, 1), 2 * W_UNIT)


def comparator(kit: Kit, w_in: float, name: str = "comparator", lx: float = PAIR_LX) -> Subckt:
    s = Subckt(kit, name, list(PORTS),
               comment=f"StrongARM + SR NOR latch, input pair W={w_in} um L={lx} Lmin")
    lp = s.lmin(lx)
    ll = s.lmin(LATCH_LX)
    lm = s.lmin(1)
    wl = max(2 * W_UNIT, w_in * LATCH_W_FRAC)
    s.mos("m1", "nmos", "x", "inp", "tail", "vss", w=w_in, l=lp, match="pair", role="input")
    s.mos("m2", "nmos", "y", "inn", "tail", "vss", w=w_in, l=lp, match="pair", role="input")
    s.mos("m0", "nmos", "tail", "clk", "vss", "vss", w=max(2 * W_UNIT, w_in * TAIL_W_FRAC),
          l=s.lmin(TAIL_LX), role="tail")
    s.mos("m3", "nmos", "outn", "outp", "x", "vss", w=wl, l=ll, match="latn", role="latch")
    s.mos("m4", "nmos", "outp", "outn", "y", "vss", w=wl, l=ll, match="latn", role="latch")
    s.mos("m5", "pmos", "outn", "outp", "vdd", "vdd", w=wl, l=ll, match="latp", role="latch")
    s.mos("m6", "pmos", "outp", "outn", "vdd", "vdd", w=wl, l=ll, match="latp", role="latch")
    # Every internal node is reset: outn, outp, x, y and the tail. The tail was left to the
    # input pair, but with one input near VDD and the other near ground (integrator 2 at its
    # swing limit) neither input device conducts in reset (x, y at VDD, tail above Vin - Vt),
    # m0 is off, so the tail floated: the SG13G2 dump shows it pumped to 1.87 V on a 1.2 V
    # supply, and the runs aborted at the next phase edge. A pmos precharges the tail to VDD in
    # reset: x, y and tail are then all at VDD, the pair has Vds = 0 (no static current), and
    # no charge of the previous decision is left on the tail (no memory between decisions).
    for i, node in enumerate(("outn", "outp", "x", "y", "tail")):
        s.mos(f"mr{i}", "pmos", node, "clk", "vdd", "vdd", w=2 * W_UNIT, l=lm, role="reset")
    g = nor2(kit, "cmp_nor")
    bi = inv(kit, "cmp_in")
    b = inv(kit, "cmp_buf", size=2)
    pv = ["vdd", "vss"]
    # StrongARM outputs see one identical inverter each, in the same state at every decision
    # (both outputs high in reset): a NAND latch loading them directly gave a state-dependent
    # load (its other input holds the old bit), i.e. hysteresis > 10 mV in the tran bench.
    s.inst("is", bi, ["outn", "set"] + pv)
    s.inst("ir", bi, ["outp", "rst"] + pv)
    # SR NOR latch (active-high set/reset, both low in reset): set -> ql = 1
    s.inst("sr1", g, ["rst", "qlb", "ql"] + pv)
    s.inst("sr2", g, ["set", "ql", "qlb"] + pv)
    # output inverters: equal load on both latch nodes, drive for the DAC gating
    s.inst("bq", b, ["qlb", "q"] + pv)
    s.inst("bqb", b, ["ql", "qb"] + pv)
    return s
