"""Bias generator: every OTA bias from ONE reference current pin.

The reference current (1..5 uA, from the reference block; a bench source here) flows from
the pin into the diode-connected NMOS MN0.  An NMOS mirror on MN0 feeds a PMOS master diode
MPm, so both mirror types are available whatever the OTA polarity (budget['polarity']).
Each bias voltage is the gate of a diode-connected REPLICA of the OTA device it biases: same
type, same L and the same current density (W scaled to the branch current), so the OTA
device carries its design current at every corner, temperature and supply (only the mirror
ratio matters).  A diode of type X is fed by a mirror of the other type (an NMOS sink for a
PMOS diode from VDD, a PMOS source for an NMOS diode to VSS).  No bias loop is
self-referenced, so there is no second stable state and no start-up circuit is needed: the
chain starts with the reference.

    vbp   replica of the tail M5 at the tail's VDS (input-device replica stacked on it; the
          port name is kept from the PMOS-input first version)
    vx1   replica of the output CS M6 -> reference of the first-stage CMFB: with the
          first-stage CM at vx1, M6 carries its design current
    vb1   replica of the loads M3/M4
    vb2   replica of the sinks M7         -> reference of the output CMFB
    vcmiK input common mode of OTA K: a replica of one input device (same L, density and
          bulk connection, so the same Vgs incl. body effect) on a triode device dropping vx:
          the pair's common source then sits ~vx from the tail rail (ota.tail_vx), and the
          input CM tracks the input device's Vt over corners.

MN0's node gets a shunt MOS capacitor (CN0): a current step into a bare diode node made a
transient stop with 'timestep too small'; with C/gm ~ ns the node is well behaved.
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
    if "unit_w" in dev:      # one unit of the OTA device (ota.size_pair)
        return dev["unit_w"], dev["l"], dev["id"] / dev["m"]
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
    z = sizes[-1]
    pol = z["pol"]
    ports = ["vdd", "vss", "iref", "vbp", "vb1", "vx1", "vb2"] + \
        [f"vcmi{k + 1}" for k in range(len(sizes))]
    s = Subckt(kit, name, ports, comment=(
        f"bias generator: reference {i_ref * 1e6:.1f} uA into MN0, branches ~{ib * 1e6:.1f} uA"))
    # mirrors: one L for each type (4 Lmin: matching and output resistance), W by current
    ln = c["l_sink"] * lmin
    ln = max(ln, 4 * lmin)
    ref = bud.size_device("MN0", f["nmos"], None, c["veff_sink"], lmin, wmin, l=ln, i_d=i_ref)
    refp = bud.size_device("MPm", f["pmos"], None, c["veff_sink"], lmin, wmin, l=ln, i_d=ib)
    # smallest branch current: every mirror device must stay >= Wmin at its ratio, else a
    # clamped width would carry more than its share (seen: a 0.77 uA load replica at 1.3x)
    i_min = min([ib] + [_replica(z[d], ib, wmin)[2] for d in ("m3", "m5", "m6", "m7")]
                + [min(ib * max(1.0, wmin / (zz["m1"]["w"] * ib / zz["m1"]["id"])), ib)
                   for zz in sizes])
    w0, ln = max(ref["w"], wmin * i_ref / i_min), ref["l"]
    wp0, lp = max(refp["w"], wmin * ib / i_min), refp["l"]
    # every mirror device W and L x mirror_scale (same W/L, same Veff): at ~Wmin the narrow
    # branch devices (0.42 um against a 1.15 um master) carried a different current density
    # than the master (narrow-width Vt), the load replica got the wrong current and the
    # first-stage CM sat 90 mV off its reference.
    ms = c["mirror_scale"]
    w0, ln, wp0, lp = w0 * ms, ln * ms, wp0 * ms, lp * ms
    total = i_ref + ib

    def wn(i):
        return w0 * i / i_ref

    def wp(i):
        return wp0 * i / ib
    s.mos("MN0", "nmos", "iref", "iref", "vss", "vss", w0, ln, match="nref",
          role="reference diode")
    cw = max(1.0, 10 * lmin)
    s.mos("CN0", "nmos", "vss", "iref", "vss", "vss", cw, cw, role="shunt MOS cap")
    s.mos("MNm", "nmos", "vpm", "iref", "vss", "vss", wn(ib), ln, match="nref",
          role="mirror (PMOS master)")
    s.mos("MPm", "pmos", "vpm", "vpm", "vdd", "vdd", wp0, lp, match="pref",
          role="PMOS master diode")

    def diode(tag, node, typ, w, l, i, grp, role):
        nonlocal total
        if typ == "pmos":      # PMOS diode from VDD, sunk by an NMOS mirror
            s.mos(f"MN{tag}", "nmos", node, "iref", "vss", "vss", (wn(i)), ln,
                  match="nref", role="mirror")
            s.mos(f"MP{tag}", "pmos", node, node, "vdd", "vdd", w, l, match=grp, role=role)
        else:                  # NMOS diode to VSS, sourced by a PMOS mirror
            s.mos(f"MP{tag}", "pmos", node, "vpm", "vdd", "vdd", (wp(i)), lp,
                  match="pref", role="mirror")
            s.mos(f"MN{tag}", "nmos", node, node, "vss", "vss", w, l, match=grp, role=role)
        total += i

    w, l, i = _replica(z["m6"], ib, wmin)
    diode("x", "vx1", pol["cs"], w, l, i, "cs", "cs replica diode")
    rail = {"pmos": "vdd", "nmos": "vss"}
    # vb2 (output-CMFB reference) from a REPLICA OUTPUT BRANCH: one CS unit with its gate on
    # vx1 (as the OTA's CS once the first-stage CM sits at vx1) feeding one sink unit as a
    # diode.  The sink replica thus carries exactly what a CS unit carries, both at about
    # the OTA's own VDS (the diode's |VGS| is near the output CM on both kits).  Independent
    # mirror-fed diodes for CS and sink mismatched by 10-50 % (width bins, CLM at different
    # VDS) and the proportional SC CMFB turned that 1:1 into 70-120 mV of output-CM error.
    u6, u7 = z["m6"], z["m7"]
    s.mos("MXr", pol["cs"], "vb2", "vx1", rail[pol["cs"]], rail[pol["cs"]], u6["unit_w"],
          u6["l"], match="cs", role="CS unit replica (output-branch replica)")
    s.mos("MNb2" if pol["sink"] == "nmos" else "MPb2", pol["sink"], "vb2", "vb2",
          rail[pol["sink"]], rail[pol["sink"]], u7["unit_w"], u7["l"], match="sink",
          role="sink unit replica diode (output-branch replica)")
    total += u6["id_unit"]
    # vb1 (first-stage CMFB control reference) from a REPLICA FIRST-STAGE HALF: one tail unit
    # (gate vbp) -> one input-device replica (gate on vcmi of the last OTA, the tail unit's
    # current at the pair's density) -> two load units as a diode (the OTA's tail:load unit
    # ratio).  Tail and load replicas then carry the OTA's own ratio at the OTA's tail VDS;
    # a separately mirrored load diode sat 50 % off (width bins) -> 60-90 mV first-stage CM
    # error, which the CS turned into output-CM error.
    u5, u3, m1l = z["m5"], z["m3"], z["m1"]
    w1h = m1l["w"] * u5["id_unit"] / m1l["id"]
    l1h = m1l["l"] * max(1.0, wmin / w1h)
    w1h = max(w1h, wmin)
    bulk_h = "hcs" if pol["input"] == "pmos" else "vss"
    s.mos("MHt", pol["tail"], "hcs", "vbp", rail[pol["tail"]], rail[pol["tail"]],
          u5["unit_w"], u5["l"], match="tail", role="tail unit replica (first-stage half)")
    s.mos("MHi", pol["input"], "vb1", f"vcmi{len(sizes)}", "hcs", bulk_h, w1h, l1h,
          role="input-device replica (first-stage half)")
    s.mos("MHl", pol["load"], "vb1", "vb1", rail[pol["load"]], rail[pol["load"]],
          u3["unit_w"], u3["l"], m=2, match="load", role="2 load units as a diode")
    total += u5["id_unit"]
    # input common mode: ONE diode of the input type (input L, its bulk on its source: no
    # body effect for either type) at a higher current density than the pair, so that
    # |Vgs| = Vt + Veff_in + vx: vcmi then sits vx beyond the pair's common source.  vx so
    # made is a difference of two overdrives of the same device type, it scales with
    # mobility like the tail's VDSAT (tracks over corners).  The triode-resistor drop used
    # before grew 1.7x from tt/27 to ss/125 (mobility, Vt) while the tail's VDSAT grew 1.26x:
    # at ss/125 the low-voltage kit's pair was pushed into triode (37 dB).  The square law is
    # only the start: the density factor is trimmed by simulation (ota_benches.tune, vx_trim).
    fi = f[pol["input"]]
    for k, zz in enumerate(sizes):
        hv = zz["headroom"]
        m1 = zz["m1"]
        dens = ((c["veff_in"] + hv["vx"]) / c["veff_in"]) ** 2 * zz.get("vx_trim", 1.0)
        wtop = m1["w"] * ib / m1["id"] / dens
        scale = max(1.0, wmin / wtop)
        wtop, it_ = wtop * scale, ib * scale
        lr = m1["l"]
        node = f"vcmi{k + 1}"
        if pol["input"] == "pmos":
            s.mos(f"MRc{k + 1}", "pmos", node, node, "vdd", "vdd", wtop, lr,
                  role="input-device diode at raised density (vcmi = VDD - vx - Vsg_in)")
            s.mos(f"MNc{k + 1}", "nmos", node, "iref", "vss", "vss", (wn(it_)), ln,
                  match="nref", role="mirror")
        else:
            s.mos(f"MRc{k + 1}", "nmos", node, node, "vss", "vss", wtop, lr,
                  role="input-device diode at raised density (vcmi = vx + Vgs_in)")
            s.mos(f"MPc{k + 1}", "pmos", node, "vpm", "vdd", "vdd", (wp(it_)), lp,
                  match="pref", role="mirror")
        total += it_
    # tail bias vbp: a tail replica whose gate is the drain of an input-device replica stacked
    # on it (gate on vcmi of the last OTA): the replica then runs at the tail's own |VDS| = vx
    # instead of a diode's Vgs.  With a plain diode the tail (L 0.9 um, lambda ~0.3/V at the
    # low-voltage kit) carried 15-20 % less than its replica and the first-stage CM loop
    # absorbed the difference as a 36 mV CM error.
    wt, lt_, it = _replica(z["m5"], ib, wmin)
    m1 = z["m1"]
    w1r = m1["w"] * it / m1["id"]
    trail = "vdd" if pol["tail"] == "pmos" else "vss"
    bulk = "cst" if pol["input"] == "pmos" else "vss"
    s.mos("MTt", pol["tail"], "cst", "vbp", trail, trail, wt, lt_, match="tail",
          role="tail replica (at the tail's VDS)")
    # below Wmin: same W/L at a longer L (it only sets the replica's VDS, to ~10 mV)
    l1r = m1["l"] * max(1.0, wmin / w1r)
    w1r = max(w1r, wmin)
    s.mos("MTi", pol["input"], "vbp", f"vcmi{len(sizes)}", "cst", bulk, w1r, l1r,
          role="input-device replica (sets the tail replica's VDS)")
    if pol["tail"] == "pmos":
        s.mos("MTn", "nmos", "vbp", "iref", "vss", "vss", (wn(it)), ln, match="nref",
              role="mirror")
    else:
        s.mos("MTp", "pmos", "vbp", "vpm", "vdd", "vdd", (wp(it)), lp, match="pref",
              role="mirror")
    total += it
    s.design_current = total
    return s
