"""Second-order, 1-bit, fully differential SC delta-sigma modulator, from the project's blocks.

Loop (analysis/dsm.py, budget.py): Boser-Wooley CIFB, two delaying integrators,
    y1[n+1] = y1[n] + a1 (u[n] - v[n])          a1 = Cs1/Ci1 = 1/4
    y2[n+1] = y2[n] + a2 y1[n] - b2 v[n]        a2 = Cs2/Ci2 = 1/2, b2 = Cd2/Ci2 = 1/4
    v[n]    = sgn(y2[n])
All values differential, in units of Vref = Vrefp - Vrefn (full scale: a differential input
sine of peak Vref is 0 dBFS).

Drawn per side s in {p, n} (s' = the other side):

  integrator 1   phi1 : Cs1 bottom <- in_s (TG, late phi1), top <- vcmi1 (TG, early phi1e)
                 phi2 : Cs1 bottom <- DAC1 (reference by the bit, late phi2),
                        top -> OTA1 input s (TG, early phi2e)
                 Ci1 from OTA1 input s to output s' (the OTA is non-inverting inp -> outp,
                 so the feedback cap crosses: negative feedback). Charge balance: the top
                 plate's charge changes by Cs1 (in_s - b1_s|phi2), taken from Ci1, so
                 d(y1p - y1n) = -a1 [(inp - inn) - (b1p - b1n)|phi2]: inverting.
  integrator 2   phi1 : Cs2 bottom <- y1_s (TG), Cd2 bottoms shorted p<->n (TG),
                        common top <- vcmi2 (TG, phi1e)
                 phi2 : Cs2 bottoms shorted p<->n (TG), Cd2 bottom <- DAC2,
                        common top -> OTA2 input s (TG, phi2e); Ci2 crossed as in int. 1:
                 d(y2p - y2n) = -a2 (y1p - y1n) + b2 (d2p - d2n)|phi2.
  DACs           the DAC block puts, for q = 1, vrefn on its 'botp' pin and vrefp on 'botn'.
                 With y1 = -y1_ideal, y2 follows y2 + a2 y1_ideal - b2 v if, for v = +1,
                 b1p - b1n = +Vref (DAC1 crossed: botp -> b1n, botn -> b1p) and
                 d2p - d2n = -Vref (DAC2 straight: botp -> d2p). The first short run showed
                 the sign error of a derivation that missed the inversion (both DACs crossed:
                 y1 ran away with the bit, 20-50-cycle runs of equal bits, railed
                 integrators). Fault 'dac_flip' swaps both (positive feedback).
  comparator     StrongARM on (y2p, y2n), evaluates on phi1 (y2 is held by OTA2 then: it
                 integrates on phi2); the SR latch holds q through phi2, when both DACs use it.
  top plates     sampled at the OTA's input common mode vcmi1/vcmi2 from the bias block: the
                 summing nodes' CM relaxes to the top-plate sampling voltage (charge balance
                 of Cs), so this sets the OTA input CM where its pair has headroom.

Timing (clockgen): clk high -> phi1 (sample, comparator evaluates), clk low -> phi2
(integrate, DAC). Bottom-plate sampling: the top-plate switches open on the early phase.

Capacitors are integer counts of the budget's unit plate (layout draws them as arrays):
Cs1 = 1, Ci1 = 4, Cs2 = 2, Cd2 = 1, Ci2 = 4 units (ratios exact by construction).

Pins: vdd vss vrefp vrefn vcm iref clk inp inn bit bitb.
"""
from __future__ import annotations

from ..kit import Kit
from . import bias as bias_mod
from . import clockgen as cg
from . import comparator as cmp
from . import dac as dac_mod
from . import ota as ota_mod
from .subckt import Subckt
from .switches import bootstrap, tg

PORTS = ["vdd", "vss", "vrefp", "vrefn", "vcm", "iref", "clk", "inp", "inn", "bit", "bitb"]
SPLIT_BLOCKS = ["clk", "bias", "ota1", "ota2", "cmp", "dac", "sw"]   # split_supply pins vdd_<b>
I_REF = 1e-6
# unit counts per side, from the loop coefficients: Cs1 = 1 unit (kT/C-sized by the budget)
VCM_DECAP = 16      # units of the unit plate on each top-plate CM reference (see build())
UNITS = {"cs1": 1, "ci1": 4, "cs2": 2, "cd2": 1, "ci2": 4}


def unit_counts(b: dict) -> dict:
    """Integer unit counts from the budget's caps; checks they reproduce its values."""
    u = b["caps"]["unit"]
    out = {}
    for k in UNITS:
        n = b["caps"][k] / u
        if abs(n - round(n)) > 1e-6 or round(n) < 1:
            raise ValueError(f"budget cap {k} = {b['caps'][k]:.3g} F is not an integer count "
                             f"of the unit {u:.3g} F")
        out[k] = int(round(n))
    return out


def comparator_width(kit: Kit) -> float:
    """Input-pair width from the kit's measured A_VT (Pelgrom: comparator.pair_width for the
    comp_offset budget). The A_VT Monte Carlo (fixed seed, ~6 s) runs on first use and is
    cached (digital_benches.avt), so the netlist, the layout and every bench draw the same pair
    whatever ran before (a fallback width used to apply until the comparator benches had run:
    the runs of 2026-12-16 before commit 3ccad9a simulated a 4.0 um pair and laid out a 4.6 um
    one)."""
    from ..sim import digital_benches as db      # the bench measures; the circuit sizes from it
    return cmp.pair_width(kit, db.avt(kit), db.OFFSET_TARGET)


SIGNAL_SWITCH = "bootstrap"   # style of the signal-path switches (see build())


def top_switch(kit: Kit, name: str = "tgsw") -> Subckt:
    """The top-plate / bottom-short switch at a fixed CM level, as build() draws it."""
    return tg(kit, name)


def signal_switch(kit: Kit, style: str = SIGNAL_SWITCH, name: str | None = None) -> Subckt:
    """The sampling switch of the signal paths (input, Cs2) as build() draws it; the switch
    bench (sim.digital_benches, spec switch_ron) measures this same subcircuit."""
    if style == "bootstrap":
        return bootstrap(kit, name or "bsw")
    return tg(kit, name or "tgin")


def build(kit: Kit, b: dict, name: str | None = None,
          i_ref: float = I_REF, top_sw: str = "tg", in_sw: str = SIGNAL_SWITCH,
          dac_style: str = dac_mod.DAC_STYLE, split_supply: bool = False,
          clk_delay_lx: float | None = None, vcm_decap: int | None = None,
          clk_buf: float | None = None) -> Subckt:
    """The modulator subcircuit from the budget dict b (analysis.budget.budget()).

    split_supply: bench-only variant for the current breakdown: each block's vdd is its own
    pin (SPLIT_PINS, after PORTS), so the bench measures every block with its own source; the
    circuit is otherwise identical."""
    n = unit_counts(b)
    side = float(b["unit_side_um"])
    unit = (round(side, 2), round(side, 2))
    z1, z2 = ota_mod.size_pair(kit, b)
    o1 = ota_mod.build(kit, b, "ota1", z1)
    o2 = ota_mod.build(kit, b, "ota2", z2)
    w1, w2 = ota_mod.wrapper(kit, o1), ota_mod.wrapper(kit, o2)
    bs = bias_mod.build(kit, [z1, z2], i_ref=i_ref)
    clk = cg.clockgen(kit, delay_lx=clk_delay_lx or cg.DELAY_LX, buf=clk_buf or cg.BUF_SIZE)
    comp = cmp.comparator(kit, w_in=comparator_width(kit))
    # Signal-path switches (input, Cs2 bottom plates): bootstrapped nmos switches. (The DAC
    # switches pass the references, away from mid-supply: TGs, see dac.py.)
    # The signal paths sit around mid-supply (input Vcm +- Vref/2, OTA1 outputs) where a TG's
    # nmos and pmos both see |Vgs| ~ VDD/2: at 90 % supply and ss/-40 C their
    # thresholds (body effect included) add to more than the supply, and the switch bench
    # measured the 1 um TG at 403 kOhm (SKY130) / 117 kOhm (SG13G2) against spec switch_ron
    # 10 kOhm (widening does not help a device below threshold). The bootstrapped switch
    # holds Vgs ~ VDD whatever the signal: 1.94 / 1.79 kOhm worst (ss/125 C, 90 %), flat over
    # the range, so its Ron and charge injection are signal-independent too.
    # Cost, measured before (docs/performance.md): 9 MOS + a MIM per switch, more time
    # points per clock edge; on SG13G2 the switch's regenerative turn-on made transients
    # abort earlier. in_sw/dac_style='tg' keep the TG variant for comparison.
    sw = signal_switch(kit, in_sw)
    # top-plate and bottom-plate-short switches sit at a fixed common-mode level (vcmi, Vcm):
    # their Ron does not depend on the signal (no distortion); a TG is 2 devices against the
    # bootstrap's 9. OPEN: their worst Ron (ss/-40 C, 90 %) at vcmi/Vcm is not yet measured
    # against the settling they take part in.
    tsw = sw if top_sw == "bootstrap" else top_switch(kit)
    dac = dac_mod.dac(kit, style=dac_style)

    s = Subckt(kit, name or "modulator",
               list(PORTS) + ([f"vdd_{k}" for k in SPLIT_BLOCKS] if split_supply else []),
               comment=(f"2nd-order 1-bit FD SC delta-sigma modulator (a1 {b['loop']['a1']}, "
                        f"a2 {b['loop']['a2']}, b2 {b['loop']['b2']}); unit cap "
                        f"{b['caps']['unit'] * 1e15:.1f} fF ({side:.2f} um plate); "
                        f"units Cs1 {n['cs1']} Ci1 {n['ci1']} Cs2 {n['cs2']} Cd2 {n['cd2']} "
                        f"Ci2 {n['ci2']}"))
    def pv_(block):
        return [f"vdd_{block}" if split_supply else "vdd", "vss"]
    pv = pv_("sw")
    s.inst("clkgen", clk, ["clk", "phi1", "phi1b", "phi1e", "phi1eb",
                           "phi2", "phi2b", "phi2e", "phi2eb"] + pv_("clk"))
    s.inst("bias", bs, pv_("bias") + ["iref", "vbp", "vb1", "vx1", "vb2", "vcmi1", "vcmi2"])
    ph1, ph1e, ph2e = ["phi1", "phi1b"], ["phi1e", "phi1eb"], ["phi2e", "phi2eb"]
    ph2 = ["phi2", "phi2b"]
    other = {"p": "n", "n": "p"}
    for sd in ("p", "n"):
        o = other[sd]
        # ---- integrator 1
        s.inst(f"s1in{sd}", sw, [f"in{sd}", f"b1{sd}"] + ph1 + pv)
        s.inst(f"s1cm{sd}", tsw, ["vcmi1", f"t1{sd}"] + ph1e + pv)
        s.inst(f"s1sum{sd}", tsw, [f"t1{sd}", f"g1{sd}"] + ph2e + pv)
        s.cap(f"Cs1{sd}", f"t1{sd}", f"b1{sd}", n["cs1"], unit, match="c1", role="Cs1")
        s.cap(f"Ci1{sd}", f"g1{sd}", f"y1{o}", n["ci1"], unit, match="c1", role="Ci1")
        # ---- integrator 2
        s.inst(f"s2in{sd}", sw, [f"y1{sd}", f"b2{sd}"] + ph1 + pv)
        s.inst(f"s2cm{sd}", tsw, ["vcmi2", f"t2{sd}"] + ph1e + pv)
        s.inst(f"s2sum{sd}", tsw, [f"t2{sd}", f"g2{sd}"] + ph2e + pv)
        s.cap(f"Cs2{sd}", f"t2{sd}", f"b2{sd}", n["cs2"], unit, match="c2", role="Cs2")
        s.cap(f"Cd2{sd}", f"t2{sd}", f"d2{sd}", n["cd2"], unit, match="c2", role="Cd2")
        s.cap(f"Ci2{sd}", f"g2{sd}", f"y2{o}", n["ci2"], unit, match="c2", role="Ci2")
    # bottom plates shorted p<->n in the phase they carry no signal (one switch per pair)
    s.inst("s2sh", tsw, ["b2p", "b2n"] + ph2 + pv)
    s.inst("sdsh", tsw, ["d2p", "d2n"] + ph1 + pv)
    # ---- top-plate CM references: reservoir capacitors. vcmi1/vcmi2 come from diode-connected
    # devices of a few uA in the bias block (output impedance ~100 kOhm); the top plates
    # connected at each phi1e edge kicked them by up to 0.19 V (SG13G2 dump), and vcmi2 also
    # sets the OTA bias (vbp, vb1), so the kick modulated both OTAs every cycle. A reservoir of
    # VCM_DECAP units (>= 2.7x all top-plate caps switched onto it) bounds the kick by charge
    # sharing; the diode device restores it in ~ Cdec/gm < 1 us. The same kicks were where
    # every SG13G2 transient aborted (docs/performance.md).
    nd = VCM_DECAP if vcm_decap is None else vcm_decap
    if nd:
        s.cap("Cdcm1", "vcmi1", "vss", nd, unit, role="vcmi1 reservoir")
        s.cap("Cdcm2", "vcmi2", "vss", nd, unit, role="vcmi2 reservoir")
    # ---- OTAs (CM loops closed inside the wrapper); CMFB refresh on phi1/phi2
    cm_pins = ["vbp", "vb1", "vx1", "vb2", "vcm", "phi1", "phi1b", "phi2", "phi2b"]
    s.inst("ota1", w1, ["g1p", "g1n", "y1p", "y1n"] + pv_("ota1") + cm_pins)
    s.inst("ota2", w2, ["g2p", "g2n", "y2p", "y2n"] + pv_("ota2") + cm_pins)
    # ---- comparator + latch: evaluates on phi1
    s.inst("cmp", comp, ["y2p", "y2n", "phi1", "bit", "bitb"] + pv_("cmp"))
    # ---- DACs on phi2 (crossed: see module doc)
    x = ("b1n", "b1p", "d2p", "d2n")
    s.inst("dac1", dac, ["bit", "bitb", "phi2", "vrefp", "vrefn", x[0], x[1]] + pv_("dac"))
    s.inst("dac2", dac, ["bit", "bitb", "phi2", "vrefp", "vrefn", x[2], x[3]] + pv_("dac"))
    s.units = n
    s.sizes = {"ota1": z1, "ota2": z2}
    s.bias_current = bs.design_current
    return s


def device_counts(s: Subckt) -> dict:
    """Flattened counts of MOSFETs and capacitor instances (caps: plates incl. m)."""
    cnt = {"nmos": 0, "pmos": 0, "cap": 0, "cap_units": 0}

    def walk(c: Subckt, mult=1):
        for d in c.devices:
            if d.kind == "sub":
                ch = next(x for x in c.children if x.name == d.role)
                walk(ch, mult)
            elif d.kind == "cap":
                cnt["cap"] += mult
                cnt["cap_units"] += mult * d.m
            else:
                cnt[d.kind] += mult * d.m
    walk(s)
    cnt["mos"] = cnt["nmos"] + cnt["pmos"]
    return cnt
