"""Capacitor arrays of the modulator's two integrators as layout blocks.

Each array holds the plates of one integrator, both sides, as the modulator netlist has them
(same devices, nets, unit plate: the modulator's own cap devices, so the plate is the budget's
unit_side_um): integrator 1 Cs1p/n (1 unit each), Ci1p/n (4 each); integrator 2 Cs2p/n (2),
Cd2p/n (1), Ci2p/n (4).

Arrangement: one row per side (p below n) inside a ring of dummy plates. Each side's row is
point symmetric about its own centre (Ci Ci Cs Ci Ci; Ci Cs Ci Cd Ci Cs Ci), so the ratios
that set the loop coefficients (Cs1/Ci1, Cs2/Ci2, Cd2/Ci2) have an exact common centroid;
every member is mirror symmetric about the array's vertical axis (pattern 'symmetric':
x centroids equal). A full 2-D common centroid of all members is impossible: two 1-unit
members (Cs1p, Cs1n; Cd2p, Cd2n) cannot both sit on the one centre cell. The p and n rows are
one row pitch apart in y, which a linear gradient turns into a common-mode (p vs n) error,
not a ratio error; the centroid check, which holds every group in x and in y, fails the
group for it (the unmet list's centroid-first entries, until the lean modulator replaces
these arrays). The dummy ring gives every active plate the same neighbourhood (edge effects of
etch / fringe field alike for all).

Dummy plates: top plate on `dmy` (a port: tie it to vss at the top level), bottom plate on
vss; not both on one net, so no LVS deck sees a shorted capacitor it might drop from one
side only.
"""
from __future__ import annotations

from ...circuits.subckt import Subckt
from ...kit import Kit
from ..placer import DUMMY

# side rows (bottom up: p, n), device names with the side letter as {s}
ROWS = {
    "int1_caps": ["Ci1{s}", "Ci1{s}", "Cs1{s}", "Ci1{s}", "Ci1{s}"],
    "int2_caps": ["Ci2{s}", "Cs2{s}", "Ci2{s}", "Cd2{s}", "Ci2{s}", "Cs2{s}", "Ci2{s}"],
}
GROUP = {"int1_caps": "c1", "int2_caps": "c2"}
DUMMY_DEV = "Cdum"
DUMMY_NET = "dmy"


def grid(name: str) -> list[list[str]]:
    """Plate grid of array `name` (rows bottom up), ring of DUMMY cells around the p row and
    the n row."""
    row = ROWS[name]
    C = len(row) + 2
    return [[DUMMY] * C] + [[DUMMY] + [d.format(s=s) for d in row] + [DUMMY] for s in "pn"] \
        + [[DUMMY] * C]


def subckt(k: Kit, top: Subckt, name: str) -> Subckt:
    """Subckt of array `name`: the modulator's (top) cap devices of the integrator, same
    nodes and plate, plus the dummy ring (one device, m = ring cells)."""
    g = grid(name)
    mem = {c for r in g for c in r if c != DUMMY}
    devs = [d for d in top.devices if d.kind == "cap" and d.name in mem]
    if {d.name for d in devs} != mem:
        raise ValueError(f"{name}: modulator has no caps {sorted(mem - {d.name for d in devs})}")
    plate = {(d.w, d.l) for d in devs}
    if len(plate) != 1:
        raise ValueError(f"{name}: caps of different plates {plate}")
    w, l = plate.pop()
    nets = []
    for d in devs:
        nets += [n for n in d.nodes if n not in nets]
    s = Subckt(k, name, nets + [DUMMY_NET, "vss"],
               comment=f"{name}: integrator capacitor array, unit plate {w} x {l} um, dummy ring")
    for d in devs:
        s.cap(d.name, *d.nodes, d.m, (w, l), match=GROUP[name], role=d.role)
    nd = sum(r.count(DUMMY) for r in g)
    s.cap(DUMMY_DEV, DUMMY_NET, "vss", nd, (w, l), match=GROUP[name], role="dummy ring")
    return s


def options(name: str) -> dict:
    """Layout options of array `name` for blocks.build()."""
    return {"cap_grids": {GROUP[name]: ("symmetric", grid(name), DUMMY_DEV, "ring")}}
