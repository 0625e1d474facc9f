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
               divider is near 1 (lean_bias module doc).  Its switches of the type and
               size the plan simulated from the levels they pass (lean_bias.cmfb_switch).

Bias block (``bias_block``, both OTAs, one reference pin iref): the reference current into an
nmos diode, a master copy into a pmos diode, and per output a copy of the other type feeding
that output's replica: the current sources' and the tail's replicas (diodes; vbt is the CMFB
reference) and the levels vbcx, vbcy and vcmi (a replica of the device on top over a triode
device whose gate is the level).  A replica is k units of the device it copies in series,
gates common, so each leg carries 0.1-0.3 uA (lean_bias module doc).  No loop references
itself: the reference pin starts the block, no start-up path is needed.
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


def _check(plan: dict, which: str) -> dict:
    o = plan.get(which)
    if not o or "bias" not in o:
        raise OtaError(f"plan record has no {which} bias legs: run make KIT="
                       f"{plan.get('kit', '<kit>')} analysis")
    if o["topology"] not in ("telescopic", "folded"):
        raise OtaError(f"{which}: unknown topology '{o['topology']}'")
    return o


def _tg(s: Subckt, name, a, b, on, onb, w, l, typ="tg"):
    """A CMFB switch of the plan's type (lean_bias.cmfb_switch): a transmission gate ('tg':
    nmos gate on the phase, pmos on its complement), or a lone 'nmos' or 'pmos'."""
    if typ not in ("tg", "nmos", "pmos"):
        raise OtaError(f"CMFB switch: unknown type '{typ}'")
    if typ in ("tg", "nmos"):
        s.mos(f"{name}n", "nmos", a, on, b, "vss", w, l, role="CMFB switch")
    if typ in ("tg", "pmos"):
        s.mos(f"{name}p", "pmos", a, onb, b, "vdd", w, l, role="CMFB switch")


def build(kit: Kit, plan: dict, which: str = "ota1") -> Subckt:
    """The OTA subcircuit `<which>_lean` (ports: :func:`ports`)."""
    o = _check(plan, which)
    kd = kinds(plan, which)
    devs = o["devices"]
    topo = o["topology"]
    name = f"{which}_lean"
    s = Subckt(kit, name, ports(plan, which), comment=(
        f"{which} (lean plan, {plan.get('kit', kit.name)}): {topo} cascode OTA, "
        f"{kd['in']} input pair, one SC CMFB on the tail; plan tail "
        f"{o['i_tail'] * 1e6:.3g} uA, ft {o['ft_open'] / 1e6:.3g} MHz (tt)"))

    units = o["bias"]["units"]

    def mos(dev, role, d, g, src, match=None):
        # n units of the replica's width (lean_bias): the legs copy one unit
        u = units[role]
        s.mos(dev, kd[role], d, g, src, RAIL[kd[role]], u["w"], devs[role]["l"], m=u["n"],
              match=match,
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
    # the CMFB (module doc). Its plates are no matched group: each is one plate (two single
    # units share no centroid), and the loop does not rest on their ratio: in steady state
    # each sense plate holds its refresh plate's voltage whatever their sizes; a mismatch d
    # of the sense pair turns a differential output v_d into a CM ripple d v_d / 2 on cms
    c = o["bias"]["cmfb"]
    side_um = c["plate_um"]
    sw = c["switch"]
    for side, out in (("a", "outn"), ("b", "outp")):
        s.cap(f"ccs{side}", out, "cms", c["units"], (side_um, side_um), role="CMFB sense")
        s.cap(f"ccr{side}", f"r1{side}", f"r2{side}", c["units"], (side_um, side_um),
              role="CMFB refresh")
        t = sw.get("type", "tg")
        _tg(s, f"sw1{side}", f"r1{side}", "vcm", "phi1", "phi1b", sw["w"], sw["l"], t)
        _tg(s, f"sw2{side}", f"r2{side}", "vbt", "phi1", "phi1b", sw["w"], sw["l"], t)
        _tg(s, f"sw3{side}", f"r1{side}", out, "phi2", "phi2b", sw["w"], sw["l"], t)
        _tg(s, f"sw4{side}", f"r2{side}", "cms", "phi2", "phi2b", sw["w"], sw["l"], t)
    return s


def block_ports(plan: dict) -> list[str]:
    """The bias block's ports: supplies, the reference pin, then per OTA k its bias inputs
    and input common mode, each named with k (vbt1 ... vcmi1, vbt2 ... vcmi2)."""
    return ["vdd", "vss", "iref"] + [f"{n}{w[-1]}" for w in ("ota1", "ota2")
                                     for n in bias_nodes(plan, w) + ["vcmi"]]


def _stack(s: Subckt, name, k, top, gate, bottom, w, l, ns, role):
    """ns equal devices in series from top to bottom, gates common: one device of ns x l (a
    device longer than the kit's lmax is drawn so).  The segments below the top one work in
    triode by design (role '... stack segment')."""
    nodes = [top] + [f"{name}_{q}" for q in range(1, ns)] + [bottom]
    for q in range(ns):
        s.mos(f"{name}" + (f"_s{q}" if ns > 1 else ""), k, nodes[q], gate, nodes[q + 1],
              RAIL[k], w, l, role=role + (" (stack segment)" if q else ""))


def bias_block(kit: Kit, plan: dict) -> Subckt:
    """The bias block of both OTAs, `bias_lean` (ports :func:`block_ports`), from the plan's
    bias_block record (module doc)."""
    if "bias_block" not in plan:
        raise OtaError(f"plan record has no bias block: run make KIT="
                       f"{plan.get('kit', '<kit>')} analysis")
    blk = plan["bias_block"]
    s = Subckt(kit, "bias_lean", block_ports(plan), comment=(
        f"bias block of both lean OTAs: reference {blk['i_ref'] * 1e9:.0f} nA at iref, "
        f"{len(blk['outputs'])} legs, {blk['i_total'] * 1e6:.3g} uA in all (plan)"))
    ref, mas = blk["ref"], blk["master"]
    # the reference diode, and its master copy into the pmos diode: both mirror types from
    # one pin, whatever type each leg's replica is
    s.mos("mref", "nmos", "iref", "iref", "vss", "vss", ref["w"], ref["l"],
          role="reference diode")
    s.mos("mmas", "nmos", "pref", "iref", "vss", "vss", ref["w"], ref["l"],
          role="master copy (feeds the pmos diode)")
    s.mos("mpref", "pmos", "pref", "pref", "vdd", "vdd", mas["w"], mas["l"],
          role="pmos mirror diode")
    gate = {"nmos": "iref", "pmos": "pref"}
    for o in blk["outputs"]:
        w_, node = o["ota"], o["node"]
        out = f"{node}{w_[-1]}"
        b = plan[w_]["bias"]
        cp = o["copy"]
        _stack(s, f"c{out}", cp["kind"], out, gate[cp["kind"]], RAIL[cp["kind"]], cp["w"],
               cp["l"], cp["ns"], role=f"copy feeding {out}")
        k = o["kind"]
        if node in b["levels"]:
            lv = b["levels"][node]
            tu = lv["top_rep"]
            # a replica of the device on top over the triode device
            _stack(s, f"r{out}", k, out, out, f"{out}_a", tu["w"], tu["l"], tu["ns"],
                   role=f"level {out}: {lv['top']} replica")
            _stack(s, f"t{out}", k, f"{out}_a", out, RAIL[k], lv["t"]["w"], lv["t"]["l"],
                   lv["t"]["ns"], role=f"level {out}: triode device")
        else:
            src = next(r for r, n in (("src_y", "vbsy"), ("src_x", "vbsx"), ("tail", "vbt"))
                       if n == node)
            r = b["legs"][src]["src"]
            _stack(s, f"r{out}", k, out, out, RAIL[k], r["w"], r["l"], r["ns"],
                   role=f"{src} replica" + (" (the CMFB reference)" if src == "tail" else ""))
    return s
