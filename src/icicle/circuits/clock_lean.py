"""The lean clock generator: two non-overlapping phases and their early versions from the one
clock pin, each delay set by a copy of a bias current discharging a node of known
capacitance; no long-L delay cells.

Per phase k (j the other; c_1 = clk, c_2 = its complement clkb):

    u_k = starved NAND(phi_jb, c_k)    falls slowly once the clock allows phase k and phase j
                                       (late) is off; rises at once otherwise
    phi_ke = INV(u_k)                  early phase: rises D1 after phi_j fell (non-overlap)
    w_k = starved INV(u_k)             falls slowly once u_k has risen (phase k ends): D2
    phi_kb = INV(w_k), phi_k = INV(phi_kb)
                                       late phase: falls D2 after phi_ke (early/late lead)

A starved gate's pull-down runs through a copy of the bias diode (N_COPY units of the diode's
own geometry, under the input devices); its output carries a kit plate (the plan's unit
plate, at least C_NODE_MIN), so each delay is about C (VDD/2) / (N_COPY I_bias), and a fast
input edge couples into the node through the gate-drain overlaps only a few percent of the
supply.  Only the falling edge of a starved node is slow: its rising edge is a plain gate's.
The bias current into pin ibias is the modulator's bias block's to give (one leg); its value
is chosen by simulation (icicle.sim.clock_lean_benches.tune: the non-overlap window of the
four conditions centred in 1 .. 3 ns) and recorded (records/<kit>/clock_bias.json).
`model_current` is where that search starts.

Ports: clk ibias phi1 phi1b phi1e phi2 phi2b phi2e vdd vss.
"""
from __future__ import annotations

from ..kit import Kit
from .logic import W_UNIT, inv
from .subckt import Subckt

PORTS = ["clk", "ibias", "phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e", "vdd", "vss"]
N_COPY = 16           # units of the bias diode in each starving copy
L_BIAS_X = 4          # bias diode and its copies: this x Lmin (mirror accuracy, not delay)
C_NODE_MIN = 8e-15    # F: a starved node's plate at least this: the fast input edge's kick
                      # through the gate-drain overlaps (~0.3 fF) stays near 3 % of the supply
C_DEVICES = 1.0e-15   # F: the gates' own share of a starved node (the model's estimate)
D_MODEL = 1.73e-9     # s: the model's delay, the geometric middle of the 1 .. 3 ns aim


def plate(kit: Kit, plan: dict) -> float:
    """Side (um) of the square plate on each starved node: the smallest of at least the
    plan's unit capacitance and C_NODE_MIN."""
    return kit.square_plate(max(float(plan["design"]["plate_min"]), C_NODE_MIN))


def model_current(kit: Kit, plan: dict) -> float:
    """The bias current (A) at which the copies discharge a starved node (plate plus the
    devices' share) to VDD/2 in D_MODEL at the nominal supply: the start of the search."""
    side = plate(kit, plan)
    c = kit.cap_value(side, side) + C_DEVICES
    return c * kit.supply / 2 / D_MODEL / N_COPY


def _starved(kit: Kit, name: str, n_in: int, l_bias: float) -> Subckt:
    """Starved NAND (n_in = 2) or inverter (1): parallel pull-ups, series input devices over a
    copy of the bias diode (gate vbn, N_COPY units of its geometry: a wider device would copy
    a different threshold)."""
    ins = ["a", "b"][:n_in]
    s = Subckt(kit, name, ins + ["y", "vbn", "vdd", "vss"],
               comment=f"starved {'NAND2' if n_in == 2 else 'inverter'}: pull-down "
                       f"{N_COPY} x the bias current")
    l = s.lmin(1)
    for i in ins:
        s.mos(f"mp{i}", "pmos", "y", i, "vdd", "vdd", w=2 * W_UNIT, l=l)
    nodes = ["y"] + [f"x{q}" for q in range(n_in)]
    for q, i in enumerate(ins):
        s.mos(f"mn{i}", "nmos", nodes[q], i, nodes[q + 1], "vss", w=W_UNIT, l=l)
    s.mos("ms", "nmos", nodes[-1], "vbn", "vss", "vss", w=W_UNIT, l=l_bias, m=N_COPY,
          role="starving copy of the bias diode")
    return s


def clockgen(kit: Kit, plan: dict, name: str = "clock_lean") -> Subckt:
    """The clock generator subcircuit (module doc)."""
    side = plate(kit, plan)
    s = Subckt(kit, name, list(PORTS), comment=(
        f"lean clock generator: a starved NAND and a starved inverter per phase, copies of "
        f"{N_COPY} x the bias current at ibias, one {side} um plate per starved node"))
    lb = s.lmin(L_BIAS_X)
    g_inv = inv(kit, "clk_inv")
    g_nand = _starved(kit, "clk_snand", 2, lb)
    g_sinv = _starved(kit, "clk_sinv", 1, lb)
    pv = ["vdd", "vss"]
    s.mos("mbias", "nmos", "ibias", "ibias", "vss", "vss", w=W_UNIT, l=lb, role="bias diode")
    s.inst("iclk", g_inv, ["clk", "clkb"] + pv)
    for k, ck, other in ((1, "clk", "phi2b"), (2, "clkb", "phi1b")):
        # the other phase's complement arrives last: its device next to the output
        s.inst(f"su{k}", g_nand, [other, ck, f"u{k}", "ibias"] + pv)
        s.cap(f"cu{k}", f"u{k}", "vss", 1, (side, side), role="starved node plate")
        s.inst(f"ie{k}", g_inv, [f"u{k}", f"phi{k}e"] + pv)
        s.inst(f"sw{k}", g_sinv, [f"u{k}", f"w{k}", "ibias"] + pv)
        s.cap(f"cw{k}", f"w{k}", "vss", 1, (side, side), role="starved node plate")
        s.inst(f"ib{k}", g_inv, [f"w{k}", f"phi{k}b"] + pv)
        s.inst(f"il{k}", g_inv, [f"phi{k}b", f"phi{k}"] + pv)
    return s


def mosfets(s: Subckt) -> int:
    """MOSFET instances of a subcircuit, children counted where instantiated (a device of
    m units is one instance)."""
    n = 0
    for d in s.devices:
        if d.kind in ("nmos", "pmos"):
            n += 1
        elif d.kind == "sub":
            n += mosfets(next(c for c in s.children if c.name == d.role))
    return n
