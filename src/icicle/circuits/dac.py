"""1-bit feedback DAC: reference switching of the DAC capacitors' bottom plates, kit-neutral.

During the DAC phase (phi, with its complement phib) the latched bit selects, on the
differential pair of bottom plates,
    q = 1: botp <- vrefn, botn <- vrefp     (negative feedback: subtract when the output is high)
    q = 0: botp <- vrefp, botn <- vrefn
Outside phi all four switches are open (the integrator's own switches set the plates).
Gating: on = NAND(phi, bit) inverted, so a switch conducts only inside phi and only for its bit.
The comparator's SR latch holds q through the whole phase, so no glitch reaches the plates.
The references sit at Vcm +- Vref/2 (SG13G2 at 90 %: 0.27 / 0.81 V; SKY130: 0.41 / 1.21 V),
away from mid-supply: at vrefn the nmos of a transmission gate sees Vgs = VDD - vrefn, at
vrefp the pmos sees Vsg = vrefp, both >= VDD/2 + Vref/2 (0.81 V on SG13G2 at 90 %), so the TG
is on at every corner where a mid-rail TG is not; and a reference is a fixed level, so Ron's
signal dependence does not matter. Hence DAC_STYLE = 'tg' (2 devices, no regenerative
turn-on; the bootstrapped variant made SG13G2 transients abort every ~10 clocks);
style='bootstrap' keeps the bootstrapped switch for comparison.
"""
from __future__ import annotations

from ..kit import Kit
from .logic import inv, nand2
from .subckt import Subckt
from .switches import bootstrap, tg

PORTS = ["q", "qb", "phi", "vrefp", "vrefn", "botp", "botn", "vdd", "vss"]
DAC_STYLE = "tg"


def dac(kit: Kit, name: str = "dac", style: str = DAC_STYLE) -> Subckt:
    s = Subckt(kit, name, list(PORTS), comment=f"1-bit reference-switching DAC ({style})")
    sw = {"bootstrap": lambda: bootstrap(kit, "dac_bsw"), "tg": lambda: tg(kit, "dac_tg")}[style]()
    g = nand2(kit, "dac_nand")
    iv = inv(kit, "dac_inv", size=2)
    pv = ["vdd", "vss"]
    for bit, name_ in (("q", "h"), ("qb", "l")):
        s.inst(f"g{name_}", g, ["phi", bit, f"onb_{name_}"] + pv)
        s.inst(f"i{name_}", iv, [f"onb_{name_}", f"on_{name_}"] + pv)
    # bit high: botp <- vrefn, botn <- vrefp; bit low: the opposite. 'a' = reference side.
    s.inst("sph", sw, ["vrefn", "botp", "on_h", "onb_h"] + pv)
    s.inst("snh", sw, ["vrefp", "botn", "on_h", "onb_h"] + pv)
    s.inst("spl", sw, ["vrefp", "botp", "on_l", "onb_l"] + pv)
    s.inst("snl", sw, ["vrefn", "botn", "on_l", "onb_l"] + pv)
    return s
