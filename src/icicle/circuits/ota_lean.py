"""Lean OTA: single-stage fully differential cascode OTA with one switched-capacitor CMFB, and
its bias legs, every size from the lean plan's record (build/<kit>/analysis/lean.json).

Drawn from the record alone (no call into the analysis).  Per side (a: input inp, output
outn; b: input inn, output outp; the pair's type X, the other Y):

  telescopic   tail X (gate cmg) -> ntail; in X (gate inp) -> nx; casc_x X (gate vbcx) ->
               out; casc_y Y (gate vbcy) -> ny; src_y Y (gate vbsy) -> Y rail.
  folded       tail X (gate cmg) -> ntail; in X -> fold node nf; src_y Y (gate vbsy) feeds
               nf from the Y rail; casc_y Y (gate vbcy) nf -> out; casc_x X (gate vbcx)
               out -> nx; src_x X (gate vbsx) nx -> X rail.
  bodies       every body at its own rail (the plan's gain and range count body effect so).
  CMFB         Castello: per side a sense plate from the output to cms and a refresh plate
               that phi1 charges between vcm (the output CM target) and vbt (the tail
               reference) and phi2 puts beside the sense plate.  Steady state: cms = vbt +
               (output CM - vcm).  cms drives the tail's gate cmg (joined outside, so a bench
               can break the loop): the tail's gate is a few fF against one plate, so the
               divider is near 1 (lean_bias module doc).  TG switches at the kit's minimum.

Bias legs (``bias``): the current sources' mirrors (one unit of each source, diode-connected),
the tail reference vbt (one unit of the tail, diode-connected) and the levels vbcx, vbcy and
vcmi (a replica of the device on top, diode-connected, over a triode device whose gate is the
level).  Each leg's
current enters (an nmos leg) or leaves (a pmos leg) at its output node: until the bias block
feeds them, a bench puts an ideal current source at each (``bias_pins``).
"""
from __future__ import annotations

from ..kit import Kit
from .subckt import Subckt

X_ROLES = ("in", "casc_x", "src_x", "tail")
RAIL = {"nmos": "vss", "pmos": "vdd"}
CLOCKS = ["phi1", "phi1b", "phi2", "phi2b"]


class OtaError(ValueError):
    pass


def kinds(plan: dict, which: str) -> dict:
    """{role: 'nmos'|'pmos'}: the input pair's type for X_ROLES, the load type otherwise."""
    x, y = plan["polarity"]["input"], plan["polarity"]["load"]
    return {r: (x if r in X_ROLES else y) for r in plan[which]["devices"]}


def bias_nodes(plan: dict, which: str) -> list[str]:
    """The OTA's bias inputs (the bias legs' outputs), in port order."""
    folded = plan[which]["topology"] == "folded"
    return ["vbt"] + (["vbsx"] if folded else []) + ["vbsy", "vbcx", "vbcy"]


def ports(plan: dict, which: str) -> list[str]:
    return (["inp", "inn", "outp", "outn", "vdd", "vss"] + bias_nodes(plan, which)
            + ["vcm"] + CLOCKS + ["cms", "cmg"])


def bias_ports(plan: dict, which: str) -> list[str]:
    return ["vdd", "vss"] + bias_nodes(plan, which) + ["vcmi"]


def _check(plan: dict, which: str) -> dict:
    o = plan.get(which)
    if not o or "bias" not in o:
        raise OtaError(f"plan record has no {which} bias legs: run make KIT="
                       f"{plan.get('kit', '<kit>')} analysis")
    if o["topology"] not in ("telescopic", "folded"):
        raise OtaError(f"{which}: unknown topology '{o['topology']}'")
    return o


def _tg(s: Subckt, name, a, b, on, onb, w, l):
    s.mos(f"{name}n", "nmos", a, on, b, "vss", w, l, role="CMFB switch")
    s.mos(f"{name}p", "pmos", a, onb, b, "vdd", w, l, role="CMFB switch")


def build(kit: Kit, plan: dict, which: str = "ota1", fault: dict | None = None) -> Subckt:
    """The OTA subcircuit `<which>_lean` (ports: :func:`ports`).  fault (planted, tests
    only): {'w_<role>': factor} scales that role's W, {'l_<role>': factor} its L."""
    o = _check(plan, which)
    fault = fault or {}
    kd = kinds(plan, which)
    devs = o["devices"]
    topo = o["topology"]
    name = f"{which}_lean" + ("_fault" if fault else "")
    s = Subckt(kit, name, ports(plan, which), comment=(
        f"{which} (lean plan, {plan.get('kit', kit.name)}): {topo} cascode OTA, "
        f"{kd['in']} input pair, one SC CMFB on the tail; plan tail "
        f"{o['i_tail'] * 1e6:.3g} uA, ft {o['ft_open'] / 1e6:.3g} MHz (tt)"
        + (f"; planted fault {fault}" if fault else "")))

    units = o["bias"]["units"]

    def mos(dev, role, d, g, src, match=None):
        # n units of the replica's width (lean_bias): the legs copy one unit
        u = units[role]
        w = u["w"] * fault.get(f"w_{role}", 1.0)
        l = devs[role]["l"] * fault.get(f"l_{role}", 1.0)
        s.mos(dev, kd[role], d, g, src, RAIL[kd[role]], w, l, m=u["n"], match=match,
              role=role)

    xr, yr = RAIL[kd["in"]], RAIL[kd["src_y"]]
    mos("tail", "tail", "ntail", "cmg", xr, match=None)
    for side, gin, out in (("_a", "inp", "outn"), ("_b", "inn", "outp")):
        if topo == "telescopic":
            mos("in" + side, "in", "nx" + side, gin, "ntail", match="in")
            mos("casc_x" + side, "casc_x", out, "vbcx", "nx" + side)
            mos("casc_y" + side, "casc_y", out, "vbcy", "ny" + side)
            mos("src_y" + side, "src_y", "ny" + side, "vbsy", yr, match="src_y")
        else:
            mos("in" + side, "in", "nf" + side, gin, "ntail", match="in")
            mos("src_y" + side, "src_y", "nf" + side, "vbsy", yr, match="src_y")
            mos("casc_y" + side, "casc_y", out, "vbcy", "nf" + side)
            mos("casc_x" + side, "casc_x", out, "vbcx", "nx" + side)
            mos("src_x" + side, "src_x", "nx" + side, "vbsx", xr, match="src_x")
    # the CMFB (module doc)
    c = o["bias"]["cmfb"]
    side_um = c["plate_um"]
    sw = c["switch"]
    for side, out in (("a", "outn"), ("b", "outp")):
        s.cap(f"ccs{side}", out, "cms", c["units"], (side_um, side_um), match="cmfb",
              role="CMFB sense")
        s.cap(f"ccr{side}", f"r1{side}", f"r2{side}", c["units"], (side_um, side_um),
              match="cmfb", role="CMFB refresh")
        _tg(s, f"sw1{side}", f"r1{side}", "vcm", "phi1", "phi1b", sw["w"], sw["l"])
        _tg(s, f"sw2{side}", f"r2{side}", "vbt", "phi1", "phi1b", sw["w"], sw["l"])
        _tg(s, f"sw3{side}", f"r1{side}", out, "phi2", "phi2b", sw["w"], sw["l"])
        _tg(s, f"sw4{side}", f"r2{side}", "cms", "phi2", "phi2b", sw["w"], sw["l"])
    return s


def bias(kit: Kit, plan: dict, which: str = "ota1") -> Subckt:
    """The bias legs of OTA `which`: `<which>_lean_bias` (ports :func:`bias_ports`)."""
    o = _check(plan, which)
    b = o["bias"]
    kd = kinds(plan, which)
    s = Subckt(kit, f"{which}_lean_bias", bias_ports(plan, which), comment=(
        f"bias legs of {which} (lean plan): the sources' and the tail's replicas (diodes), "
        f"the levels; {b['i_bias'] * 1e6:.3g} uA in {len(b['legs']) + len(b['levels'])} legs"))
    # each copied device's replica, diode-connected: always saturated at every corner (a
    # replica stacked under its cascode's replica, the wide-swing mirror's input side, left
    # that cascode in triode at 125 C where the source's threshold is low)
    for src, node in (("src_y", "vbsy"), ("src_x", "vbsx"), ("tail", "vbt")):
        lg = b["legs"].get(src)
        if lg is None:
            continue
        k, r = lg["kind"], lg["src"]
        s.mos(f"r{src}", k, node, node, RAIL[k], RAIL[k], r["w"], r["l"], m=r["m"],
              role=f"{src} replica (diode" + (", the CMFB reference vbt)" if src == "tail"
                                              else ")"))
    for node, lv in b["levels"].items():
        k = lv["kind"]
        s.mos(f"l{node}", k, node, node, f"{node}_a", RAIL[k], lv["top_unit"]["w"],
              lv["top_unit"]["l"], role=f"level {node}: {lv['top']} replica (diode)")
        # the triode device, a chain of ns equal devices in series where it is long
        ns = lv["t"].get("ns", 1)
        chain = [f"{node}_a"] + [f"{node}_t{q}" for q in range(1, ns)] + [RAIL[k]]
        for q in range(ns):
            s.mos(f"l{node}_t" + (f"{q}" if ns > 1 else ""), k, chain[q], node, chain[q + 1],
                  RAIL[k], lv["t"]["w"], lv["t"]["l"],
                  role=f"level {node}: triode device (its VDS the held devices')")
    return s


def bias_pins(plan: dict, which: str) -> list[tuple[str, str, float]]:
    """(node, kind, current A) of every bias leg: an nmos leg's current flows from vdd into
    its node, a pmos leg's from its node to vss."""
    b = plan[which]["bias"]
    node = {"src_y": "vbsy", "src_x": "vbsx", "tail": "vbt"}
    out = [(node[r], lg["kind"], lg["i"]) for r, lg in b["legs"].items()]
    out += [(n, lv["kind"], lv["i"]) for n, lv in b["levels"].items()]
    return out


def current_sources(plan: dict, which: str, prefix: str = "Ib", scale: float = 1.0) -> list[str]:
    """Bench lines: an ideal current source at each bias pin (the reference of the bias
    block to come), each current x scale."""
    lines = []
    for node, k, i in bias_pins(plan, which):
        a, b = ("vdd", node) if k == "nmos" else (node, "vss")
        lines.append(f"{prefix}{node} {a} {b} {i * scale:.6g}")
    return lines
