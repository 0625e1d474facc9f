"""Analog switches for the SC paths, kit-neutral; all share the ports (a, b, on, onb, vdd, vss).

Why a bootstrapped switch and not a transmission gate: the SC paths sit around mid-supply
(signal Vcm +- Vref/2, references Vcm +- Vref/4, OTA outputs over 0.2 V .. VDD-0.2 V). At 90 %
supply a TG's nmos and pmos both see |Vgs| ~ VDD/2 there, and with body effect their
thresholds add to more than the supply at the slow/cold corner: the switch bench measures a TG
(Wn 4 um, Wp 8 um, Lmin) at 46 kOhm (SKY130) and 18 kOhm (SG13G2) at ss/-40 C, 90 % supply,
mid-rail, against spec switch_ron 10 kOhm (1.9 / 1.1 kOhm at tt). Widening does not help a
device that is below threshold.
The bootstrapped nmos switch (Abo & Gray) holds Vgs ~ VDD * Cb/(Cb+Cpar) whatever the signal,
so its Ron is flat over the range and its charge injection is signal-independent (with
bottom-plate sampling, the late switch's residual is a common-mode offset).

Bootstrap devices (on = conduct):
  off phase: m1 discharges the bottom plate cb, m3 (gate = g = 0) charges the top plate ct to
             VDD, m7/m7b pull the gate g low (m7 cascode: g reaches a+VDD, so no device sees
             more than VDD across its drain-source), m5 holds p at VDD so m8 is off;
  on phase:  m6 ties p to cb (0 at first) so m8 connects ct to g; g rises, m4 ties cb to the
             input a, so g = a + VDD*Cb/(Cb+Cpar) and ms conducts with a constant Vgs.
m3 and m8 have their bulk on ct (their own well), the highest node in both phases.
"""
from __future__ import annotations

import math

from ..analysis.budget import first_plate_sides
from ..kit import Kit
from .subckt import Subckt

PORTS = ["a", "b", "on", "onb", "vdd", "vss"]
W_MAIN = 1.0          # um, main device: bench Ron <= 1.9 kOhm (ss/125 C, 90 %) with ~1 fC injection;
                      # 2 um halves Ron but doubles the injected charge
C_BOOT = 100e-15      # F: >= 10x the gate + junction load of ms/m8/m4 (~5-8 fF), so Vgs ~ 0.9 VDD


def plate_for(kit: Kit, c: float) -> float:
    """Square MIM plate side (um) of at least c, within the first design's plate range."""
    lo, hi = first_plate_sides(kit)
    if kit.cap_value(lo, lo) >= c:
        return lo
    for _ in range(50):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if kit.cap_value(m, m) < c else (lo, m)
    return round(math.ceil(hi * 100) / 100, 2)


def bootstrap(kit: Kit, name: str = "bsw", w: float = W_MAIN, c_boot: float = C_BOOT,
              lx: float = 1.0) -> Subckt:
    s = Subckt(kit, name, list(PORTS),
               comment=f"bootstrapped nmos switch W={w} um, Cb {c_boot * 1e15:.0f} fF")
    l = s.lmin(lx)
    lm = s.lmin(1)
    wa = max(kit.wmin, 0.5)          # auxiliary devices: they only move tens of fF per phase
    s.mos("ms", "nmos", "b", "g", "a", "vss", w=w, l=l, role="switch")
    s.mos("m1", "nmos", "cb", "onb", "vss", "vss", w=2 * wa, l=lm)
    s.mos("m3", "pmos", "ct", "g", "vdd", "ct", w=2 * wa, l=lm)
    s.mos("m4", "nmos", "cb", "g", "a", "vss", w=2 * wa, l=lm)
    s.mos("m5", "pmos", "p", "on", "vdd", "vdd", w=wa, l=lm)
    s.mos("m6", "nmos", "p", "on", "cb", "vss", w=wa, l=lm)
    s.mos("m7", "nmos", "g", "vdd", "x", "vss", w=2 * wa, l=lm)
    s.mos("m7b", "nmos", "x", "onb", "vss", "vss", w=2 * wa, l=lm)
    s.mos("m8", "pmos", "g", "p", "ct", "ct", w=2 * wa, l=lm)
    side = plate_for(kit, c_boot)
    s.cap("cb", "ct", "cb", 1, (side, side), role="boost")
    return s


def tg(kit: Kit, name: str = "tg", w: float = W_MAIN, lx: float = 1.0) -> Subckt:
    """Transmission gate (pmos twice as wide): for nodes near a rail only (see module doc)."""
    s = Subckt(kit, name, list(PORTS), comment=f"transmission gate Wn={w} um")
    l = s.lmin(lx)
    s.mos("mn", "nmos", "a", "on", "b", "vss", w=w, l=l, role="switch")
    s.mos("mp", "pmos", "a", "onb", "b", "vdd", w=2 * w, l=l, role="switch")
    return s
