"""1-bit feedback DAC: reference switching of the DAC capacitors' bottom plates, kit-neutral.

During the DAC phase (phi, with its complement phib) the latched bit selects, on the
differential pair of bottom plates,
    q = 1: botp <- vrefn, botn <- vrefp     (negative feedback: subtract when the output is high)
    q = 0: botp <- vrefp, botn <- vrefn
Outside phi all four switches are open (the integrator's own switches set the plates).
Gating: on = NAND(phi, bit) inverted, so a switch conducts only inside phi and only for its bit.
The comparator's SR latch holds q through the whole phase, so no glitch reaches the plates.
The references sit near mid-supply (Vcm +- Vref/4), where a TG does not meet switch_ron at
90 % supply (see switches.py): the reference switches are the bootstrapped switch.
"""
from __future__ import annotations

from ..kit import Kit
from .logic import inv, nand2
from .subckt import Subckt
from .switches import bootstrap

PORTS = ["q", "qb", "phi", "vrefp", "vrefn", "botp", "botn", "vdd", "vss"]


def dac(kit: Kit, name: str = "dac", sw: Subckt | None = None) -> Subckt:
    s = Subckt(kit, name, list(PORTS), comment="1-bit reference-switching DAC")
    sw = sw or bootstrap(kit, "dac_bsw")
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
