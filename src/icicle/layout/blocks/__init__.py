"""Layout generators of the stable circuit blocks, both kits from one source.

Each generator is a function (kit, the block's Subckt) -> (klayout cell, spice); the spice is
the flat form of the same Subckt the layout is drawn from (see :mod:`.core`).

Blocks: logic cells (inv, nand2, nor2: the gates the clock generator, comparator and DAC
use), the clock generator, the bootstrapped switch (with its MIM boost capacitor), the
comparator + SR latch (input pair and latch pairs matched, ABBA in guard rings) and the DAC
switch block.
The modulator's blocks (MODULATOR_BLOCKS, also in BLOCKS): the two OTAs with their CMFB
(input pair, loads, CS and sink pairs, CMFB and Miller caps matched) and the bias generator,
drawn from the modulator's own child subcircuits; its switch (the transmission gate); the
capacitor arrays of the two integrators (the modulator's own cap devices, :mod:`.caparray`).

The lean design's blocks (LEAN_BLOCKS, apart from BLOCKS): its two OTAs (ota_lean.build, input
pair, load sources and CMFB plates matched) and the bias block of both OTAs from one reference
pin (ota_lean.bias_block), every size from the lean plan record (build/<kit>/analysis/lean.json).

CLI: ``python3 -m icicle.layout.blocks --kit K [--design lean] --out build/<kit>/blocks/
[--png docs/layout]`` writes GDS + spice per block, signs each off (DRC, LVS, centroid) and
prints a summary.
"""
from __future__ import annotations


from ...circuits import clockgen as cg
from ...circuits import comparator as cmp
from ...circuits import dac as dac_mod
from ...circuits import logic
from ...circuits import clock_lean, ota_lean
from ...circuits import switches as sw
from ...circuits.subckt import Subckt
from ...kit import Kit
from ...kit import load as load_kit
from ..tech import Tech
from .core import build, flat_spice, flatten
from . import caparray

from ...circuits.modulator import comparator_width  # one source: the modulator's rule

__all__ = ["BLOCKS", "MODULATOR_BLOCKS", "LEAN_BLOCKS", "DESIGNS", "modulator_part", "modulator_top", "subckt", "layout", "build", "flatten", "flat_spice", "comparator_width"]


# block -> (Subckt factory, layout options)
BLOCKS = {
    "inv": (lambda k: logic.inv(k, "inv"), {}),
    "nand2": (lambda k: logic.nand2(k, "nand2"), {}),
    "nor2": (lambda k: logic.nor2(k, "nor2"), {}),
    "clockgen": (lambda k: cg.clockgen(k), {"row_width": 20.0}),
    "bsw": (lambda k: sw.bootstrap(k, "bsw"), {}),
    "comparator": (lambda k: cmp.comparator(k, w_in=comparator_width(k)),
                   {"pairs": (("inp", "inn"),)}),
    "dac": (lambda k: dac_mod.dac(k), {"row_width": 20.0}),
}


_MOD: dict = {}


def modulator_part(k: Kit, name: str) -> Subckt:
    """Child subcircuit `name` of the modulator as the modulator benches build it (budget
    without confirmation runs, cached op-point trims): the very Subckt the transistor-level
    simulations instantiate (OTAs with their CM loops closed: ota1_cl / ota2_cl; bias)."""
    return next(c for c in modulator_top(k).children if c.name == name)


def modulator_top(k: Kit) -> Subckt:
    """The modulator Subckt itself (cached per kit), as modulator_part builds it."""
    if k.name not in _MOD:
        from ...circuits import modulator as mod
        from ...sim.modulator_benches import get_budget     # budget + the OTA trims
        _MOD[k.name] = mod.build(k, get_budget(k.name))
    return _MOD[k.name]


# Analog blocks of the modulator, drawn from the Subckt the modulator simulations use (the
# OTAs with their CM loops closed, as the modulator instantiates them; the bias generator).
# Every W (per finger) and L of the netlist is on the kit's grid (circuits/subckt.py), so the
# units are split exactly (kit decks that compare W exactly); matched devices whose W is an
# odd number of grid steps cannot be halved exactly: 3 units each where W/3 is on the grid
# (around a centred Latin core, a common centroid in x and y), else one unit each, stacked
# mirror symmetric (the centroid check fails those: the unmet list's centroid-first entries).
MODULATOR_BLOCKS = {       # OTAs: one routing row between device rows from the start (with
    # none the switch rows congest: ~12 s lost before the retry)
    "ota1": (lambda k: modulator_part(k, "ota1_cl"), {"gap_rows": (1, 2, 3)}),
    "ota2": (lambda k: modulator_part(k, "ota2_cl"), {"gap_rows": (1, 2, 3)}),
    # bias: the latch-up split of tap regions (compact._lu_plans) keeps it LU.2-clean with
    # any OTA trims (a fresh sizing run's widened its nmos region past 15 um)
    "bias": (lambda k: modulator_part(k, "bias"), {}),
    # the modulator's switch (switches.tg with the modulator's defaults: tgin / tgsw)
    "tg": (lambda k: sw.tg(k, "tg"), {}),
    # integrator capacitor arrays: the modulator's own cap devices in a dummy ring (caparray)
    "int1_caps": (lambda k: caparray.subckt(k, modulator_top(k), "int1_caps"),
                  caparray.options("int1_caps")),
    "int2_caps": (lambda k: caparray.subckt(k, modulator_top(k), "int2_caps"),
                  caparray.options("int2_caps")),
}
BLOCKS.update(MODULATOR_BLOCKS)


def _plan(k: Kit) -> dict:
    """The lean plan record of kit k (`make KIT=<kit> analysis` writes it)."""
    from ...analysis.lean import load_plan
    return load_plan(k.name)


# The lean design's blocks, drawn from the plan record alone (the Subckts its benches simulate):
# the parallel copies of a device as fingers of shared units and series chains as one
# diffusion, the CMFB plates beside the devices at the kit's MIM spacings
# (compact.build_compact: dense, caps_beside, caps_tight). The CMFB switches and the output
# cascodes in rings of their own between the devices and the plates, and the output and plate
# nets kept off other nets' neighbour tracks (near_caps, short_nets): the outputs' and
# refresh plates' parasitic capacitance loads the OTA (extracted unity-gain frequency, see
# icicle.sim.ota_lean_pex), the long nets are then the internal cascode nodes instead.
# A net whose antenna ratio (estimated from the drawn block, against the kit's rules) reaches
# the kit's limit gets the kit's protection diode beside one of its gates (antenna_diodes,
# core.compose); never the OTA inputs (a diode's junction on the summing node).
LEAN_OPTS = {"dense": True, "caps_beside": True, "caps_tight": True,
             "near_caps": ("CMFB switch", "casc_x", "casc_y"),
             "short_nets": ("outp", "outn", "r1a", "r1b"),
             "antenna_diodes": True, "no_diode_nets": ("inp", "inn")}
# The clock generator: its gates and copies in rows, the starved nodes' plates beside them.
CLOCK_OPTS = {"dense": True, "caps_beside": True, "caps_tight": True, "antenna_diodes": True}
LEAN_BLOCKS = {
    "ota1_lean": (lambda k: ota_lean.build(k, _plan(k), "ota1"), LEAN_OPTS),
    "ota2_lean": (lambda k: ota_lean.build(k, _plan(k), "ota2"), LEAN_OPTS),
    "bias_lean": (lambda k: ota_lean.bias_block(k, _plan(k)), LEAN_OPTS),
    "clock_lean": (lambda k: clock_lean.clockgen(k, _plan(k)), CLOCK_OPTS),
}

DESIGNS = {"first": BLOCKS, "lean": LEAN_BLOCKS}


def _entry(block: str):
    return BLOCKS.get(block) or LEAN_BLOCKS[block]


def subckt(kit: Kit | str, block: str) -> Subckt:
    k = load_kit(kit) if isinstance(kit, str) else kit
    return _entry(block)[0](k)


_KEEP: list = []


def layout(kit: Kit | str | Tech, s: Subckt, **opts):
    """(klayout cell, flat spice) of subcircuit s; the cell's Layout is cell.layout()."""
    t = kit if isinstance(kit, Tech) else Tech(kit)
    b, spice = build(t, s, **opts)
    _KEEP.append(b)                 # the cell's Layout lives as long as its block
    del _KEEP[:-8]
    return b.cell, spice


def block(kit: str, name: str):
    """(BlockLayout, spice, Subckt) of a named block."""
    t = Tech(kit)
    s = subckt(t.kit, name)
    b, spice = build(t, s, **_entry(name)[1])
    return b, spice, s
