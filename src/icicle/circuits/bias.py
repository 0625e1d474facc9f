"""Bias generator: every OTA bias from ONE reference current pin.

The reference current (1..5 uA, from the reference block; a bench source here) enters the
diode-connected NMOS MN0.  Each bias voltage is the gate of a diode-connected REPLICA of the
OTA device it biases: same type, same L and the same current density (W scaled to the branch
current), so the OTA device carries its design current at every corner, temperature and
supply (only the mirror ratio matters).  No bias loop is self-referenced, so there is no
second stable state and no start-up circuit is needed: the chain starts with the reference.

    vbp   PMOS replica of the tail M5          (NMOS mirror sinks the branch current)
    vx1   PMOS replica of the output CS M6     -> reference of the first-stage CMFB: with the
          first-stage CM at vx1, M6 carries its design current
    vb1   NMOS replica of the loads M3/M4      (PMOS mirror on vbp sources it)
    vb2   NMOS replica of the sinks M7         -> reference of the output CMFB
    vcmiK input common mode of OTA K: a PMOS diode of the input-pair L at a higher current
          density, Veff_in + vx: the input pair (bulk on its source) then sits with its common
          source at VDD - vx (vx centred in the tail/pair window, ota.tail_vx), whatever |Vt|
          does over corners.

SG13G2: a current step into a bare diode node made the transient stop with 'timestep too
small' (toolchain notes): MN0's node gets a shunt MOS capacitor (CN0, NMOS gate cap, the gate
on the node, source/drain/bulk on VSS: it stays in inversion at Vgs ~ Vt + 0.2 V) so the node
has a capacitive time constant C/gm ~ ns instead of a purely nonlinear conductance.
Ports: vdd vss iref vbp vb1 vx1 vb2 vcmi1 [vcmi2 ...].
"""
from __future__ import annotations

from ..analysis import budget as bud
from ..kit import Kit
from . import ota as ota_mod
from .subckt import Subckt


def _replica(dev: dict, ib: float, wmin: float) -> tuple[float, float, float]:
    """(W, L, I) of a diode replica of an OTA device: same L, W/k, I/k with k chosen so the
    branch carries about ib and W stays >= Wmin (same current density as the OTA device)."""
    k = max(1, min(round(dev["id"] / ib), int(dev["w"] / wmin)))
    return dev["w"] / k, dev["l"], dev["id"] / k


def build(kit: Kit, sizes: list[dict], i_ref: float = 1e-6, f: dict | None = None,
          name: str = "bias") -> Subckt:
    """sizes: size_ota() dicts of the OTAs served (one vcmi output each); the replicas copy
    the last (smallest) OTA's devices, whose role L is shared with the others (size_pair)."""
    f = f or ota_mod.fits_tt(kit.name)
    c = ota_mod.CHOICE
    ib = c["i_branch"]
    lmin, wmin = kit.lmin, kit.wmin
    p, n = f["pmos"], f["nmos"]
    z = sizes[-1]
    ports = ["vdd", "vss", "iref", "vbp", "vb1", "vx1", "vb2"] + \
        [f"vcmi{k + 1}" for k in range(len(sizes))]
    s = Subckt(kit, name, ports, comment=(
        f"bias generator: reference {i_ref * 1e6:.1f} uA into MN0, branches ~{ib * 1e6:.1f} uA"))
    wt, lt, it = _replica(z["m5"], ib, wmin)            # tail replica (vbp)
    wx, lx, ix = _replica(z["m6"], ib, wmin)            # output-CS replica (vx1)
    w1, l1, i1 = _replica(z["m3"], ib, wmin)            # load replica (vb1)
    w2, l2, i2 = _replica(z["m7"], ib, wmin)            # sink replica (vb2)
    # input-CM diodes: input-pair L, density of Veff_in + vx (vx = tail Vsd, ota.tail_vx)
    vx = ota_mod.tail_vx(f)
    cmi = []
    for zz in sizes:
        d = bud.size_device("MPc", p, None, c["veff_in"] + vx, lmin, wmin, matched=False,
                            l=zz["m1"]["l"], i_d=ib)
        scale = max(1.0, wmin / d["w"])                 # keep L; widen and raise the current
        cmi.append((d["w"] * scale, zz["m1"]["l"], ib * scale))
    # NMOS mirrors from the reference (one L, W proportional to the branch current)
    ln = c["l_sink"] * lmin
    ref = bud.size_device("MN0", n, None, c["veff_sink"], lmin, wmin, l=ln, i_d=i_ref)
    sink_i = [it, ix] + [x[2] for x in cmi]
    w0 = max(ref["w"], wmin * i_ref / min(sink_i))
    ln = ref["l"]

    def wn(i):
        return w0 * i / i_ref
    s.mos("MN0", "nmos", "iref", "iref", "vss", "vss", w0, ln, match="nref",
          role="reference diode")
    # shunt MOS cap on the reference node (see module doc): W = L = max(1 um, 10 Lmin)
    cw = max(1.0, 10 * lmin)
    s.mos("CN0", "nmos", "vss", "iref", "vss", "vss", cw, cw, role="shunt MOS cap")
    s.mos("MNp", "nmos", "vbp", "iref", "vss", "vss", wn(it), ln, match="nref", role="mirror")
    s.mos("MPt", "pmos", "vbp", "vbp", "vdd", "vdd", wt, lt, match="tail",
          role="tail replica diode")
    s.mos("MNx", "nmos", "vx1", "iref", "vss", "vss", wn(ix), ln, match="nref", role="mirror")
    s.mos("MPx", "pmos", "vx1", "vx1", "vdd", "vdd", wx, lx, match="cs",
          role="output-CS replica diode")
    # NMOS-diode replicas fed by PMOS mirrors on vbp (tail replica L, W by current ratio)
    for tag, (w, l, i), grp in (("1", (w1, l1, i1), "load"), ("2", (w2, l2, i2), "sink")):
        s.mos(f"MPb{tag}", "pmos", f"vb{tag}", "vbp", "vdd", "vdd", wt * i / it, lt,
              match="tail", role="mirror")
        s.mos(f"MNd{tag}", "nmos", f"vb{tag}", f"vb{tag}", "vss", "vss", w, l, match=grp,
              role="replica diode")
    for k, (w, l, i) in enumerate(cmi):
        s.mos(f"MNc{k + 1}", "nmos", f"vcmi{k + 1}", "iref", "vss", "vss", wn(i), ln,
              match="nref", role="mirror")
        s.mos(f"MPc{k + 1}", "pmos", f"vcmi{k + 1}", f"vcmi{k + 1}", "vdd", "vdd", w, l,
              role="input-CM diode (Veff_in + vx)")
    s.design_current = i_ref + it + ix + i1 + i2 + sum(x[2] for x in cmi)
    return s
