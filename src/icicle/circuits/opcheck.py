"""Operating-point check of matched devices (generic: any Subckt, any kit).

For every MOSFET in a matching group of a Subckt: Veff = |VGS| - |Vth| (the model's own
op-point threshold), |VDS|, VDSAT and L; flags Veff outside [0.15, 0.25] V, L < 1.5 Lmin
and |VDS| < VDSAT (not saturated), naming the device.

The op-point parameter names differ between models (BSIM4: vdsat; PSP: vdss): they are found
once per kit by asking ngspice (`show` of one device) -- no kit is named here.

Use:
    lines = control_lines(kit, sub, "xo")      # .control print lines for instance Xo
    ... run the bench (its deck holds {{OPCHECK}} -> "\\n".join(lines)) ...
    table = rows(kit, sub, result.values, "xo")
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..kit import Kit
from ..sim import ngspice as ng
from .subckt import Subckt

VEFF = (0.15, 0.25)
L_FACTOR = 1.5
# candidate op names per quantity, first present wins
CANDIDATES = {"vth": ("vth", "vt", "von"), "vdsat": ("vdsat", "vdss"),
              "vgs": ("vgs",), "vds": ("vds",), "id": ("id", "ids")}


_NAMES: dict = {}


def names(kit: Kit) -> dict:
    """{quantity: op parameter name} for this kit's MOS models (from ngspice `show`)."""
    if kit.name in _NAMES:
        return _NAMES[kit.name]
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        deck = ["* op-name probe", ".include models.inc",
                kit.mos("m1", "nmos", "d", "g", "0", "0", w=1.0, l=2 * kit.lmin),
                "Vd d 0 0.5", "Vg g 0 0.5", ".control", "op", "show all", ".endc", ".end"]
        (d / "models.inc").write_text("\n".join(kit.model_lines("tt")) + "\n")
        (d / "p.spice").write_text("\n".join(deck) + "\n")
        (d / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
        p = subprocess.run([ng.ngspice_bin(), "-b", "p.spice"], cwd=d, env=kit.sim_env(),
                           capture_output=True, text=True)
    have = set(re.findall(r"^\s*(\w+)\s+\S", p.stdout, re.M))
    out = {}
    for q, cands in CANDIDATES.items():
        for c in cands:
            if c in have:
                out[q] = c
                break
        else:
            raise ng.SimError(f"opcheck: kit {kit.name}: none of {cands} in the model's "
                              f"operating-point parameters")
    _NAMES[kit.name] = out
    return out


def _devices(sub: Subckt, path: str):
    """(instance path, device) of every matched MOSFET, children included."""
    for d in sub.devices:
        if d.kind in ("nmos", "pmos") and d.match:
            yield f"{path}.x{d.name}".lower(), d
        elif d.kind == "sub":
            child = next(c for c in sub.children if c.name == d.role)
            yield from _devices(child, f"{path}.x{d.name}".lower())


def control_lines(kit: Kit, sub: Subckt, path: str) -> list[str]:
    """`.control` lines printing vgs, vds, vth, vdsat of every matched device of instance
    `path` (e.g. 'xo') as `op_<dev>_<q> = value` (after an `op`); the drain current too (sizing loop)."""
    nm = names(kit)
    lines = []
    for p, d in _devices(sub, path):
        tag = p.replace(".", "_")
        for q in ("vgs", "vds", "vth", "vdsat", "id"):
            lines.append(f"let op_{tag}_{q} = {kit.op_vector(d.kind, p, nm[q])}")
            lines.append(f"print op_{tag}_{q}")
    return lines


def rows(kit: Kit, sub: Subckt, values: dict, path: str = "xo") -> list[dict]:
    """One row per matched device: veff, vds, vdsat, l and the list of flags."""
    out = []
    for p, d in _devices(sub, path):
        tag = p.replace(".", "_")
        try:
            v = {q: abs(values[f"op_{tag}_{q}"]) for q in ("vgs", "vds", "vth", "vdsat")}
        except KeyError:
            raise KeyError(f"opcheck: no op values for {p} (control_lines not in the deck?)")
        i_d = abs(values.get(f"op_{tag}_id", float("nan")))
        veff = v["vgs"] - v["vth"]
        flags = []
        if not (VEFF[0] <= veff <= VEFF[1]):
            flags.append(f"Veff {veff:.3f} V outside [{VEFF[0]}, {VEFF[1]}]")
        if d.l < L_FACTOR * kit.lmin - 1e-9:
            flags.append(f"L {d.l:.3f} um < {L_FACTOR} Lmin")
        if v["vds"] < v["vdsat"]:
            flags.append(f"not saturated (|VDS| {v['vds']:.3f} < VDSAT {v['vdsat']:.3f})")
        out.append({"device": p, "group": d.match, "kind": d.kind, "w": d.w, "l": d.l,
                    "veff": veff, "vds": v["vds"], "vdsat": v["vdsat"], "vth": v["vth"],
                    "id": i_d, "flags": flags, "ok": not flags})
    return out


def table(rs: list[dict]) -> str:
    h = f"{'device':22s} {'group':6s} {'W':>7s} {'L':>6s} {'Veff':>6s} {'|VDS|':>6s} {'VDSAT':>6s}  flags"
    return "\n".join([h] + [f"{r['device']:22s} {r['group']:6s} {r['w']:7.3f} {r['l']:6.3f} "
                            f"{r['veff']:6.3f} {r['vds']:6.3f} {r['vdsat']:6.3f}  "
                            f"{'; '.join(r['flags']) or 'ok'}" for r in rs])
