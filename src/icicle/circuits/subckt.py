"""A SPICE subcircuit built from device roles, in kit-neutral units.

Lengths are in um or, through `lmin(x)`, in multiples of the kit's minimum length; capacitors
are counts of the block's unit capacitor. Every device is recorded with its role and its
matching group, so the matched-pair checks (Veff, L) and the layout read the same source.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kit import Kit


@dataclass
class Device:
    name: str
    kind: str            # nmos | pmos | cap | diode | sub (diode: nodes body, net)
    nodes: tuple
    w: float = 0.0       # um, total width (mos) or plate width (cap)
    l: float = 0.0       # um
    nf: int = 1
    m: int = 1
    match: str | None = None   # matching group: devices in one group are drawn and checked as matched
    role: str = ""


@dataclass
class Subckt:
    kit: Kit
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    children: list["Subckt"] = field(default_factory=list)
    comment: str = ""

    def lmin(self, x: float) -> float:
        return round(x * self.kit.lmin, 4)

    def snap(self, x: float) -> float:
        """x (um) on the kit's manufacturing grid: a size off it cannot be drawn, and LVS
        compares the drawn size against this netlist exactly."""
        g = self.kit.grid
        return round(round(x / g) * g, 6)

    def _new(self, name):
        # one name per instance: SPICE names are the layout's device names and LVS's keys
        if any(d.name == name for d in self.devices):
            raise ValueError(f"{self.name}: device name '{name}' used twice")

    def mos(self, name, kind, d, g, s, b, w, l, nf=1, m=1, match=None, role=""):
        self._new(name)
        # each finger is drawn, so W/nf is what must sit on the grid
        w, l = round(self.snap(w / nf) * nf, 6), self.snap(l)
        if w < self.kit.wmin * nf - 1e-9:
            raise ValueError(f"{self.name}.{name}: W={w} um below {nf} x kit Wmin {self.kit.wmin}")
        if l < self.kit.lmin - 1e-9:
            raise ValueError(f"{self.name}.{name}: L={l} um below kit Lmin {self.kit.lmin}")
        self.devices.append(Device(name, kind, (d, g, s, b), w, l, nf, m, match, role))

    def cap(self, name, p, n, units: int, unit_wl: tuple[float, float], match=None, role=""):
        """`units` unit capacitors of plate unit_wl (um) in parallel."""
        self._new(name)
        self.devices.append(Device(name, "cap", (p, n), unit_wl[0], unit_wl[1], 1, units,
                                   match, role))

    def inst(self, name, sub: "Subckt", nodes: list[str]):
        self._new(name)
        if len(nodes) != len(sub.ports):
            raise ValueError(f"{self.name}.{name}: {len(nodes)} nodes for {sub.name} "
                             f"({len(sub.ports)} ports: {sub.ports})")
        if sub not in self.children:
            self.children.append(sub)
        self.devices.append(Device(name, "sub", tuple(nodes), role=sub.name))

    def line(self, d: Device) -> str:
        if d.kind in ("nmos", "pmos"):
            return self.kit.mos(d.name, d.kind, *d.nodes, w=d.w, l=d.l, nf=d.nf, m=d.m)
        if d.kind == "cap":
            return self.kit.cap(d.name, *d.nodes, w=d.w, l=d.l, m=d.m)
        if d.kind == "diode":
            return self.kit.diode(d.name, *d.nodes, w=d.w, l=d.l, m=d.m)
        return f"X{d.name} {' '.join(d.nodes)} {d.role}"

    def spice(self, top=True) -> str:
        """This subcircuit and, before it, every child it instantiates (each once)."""
        out, seen = [], set()

        def emit(s: Subckt):
            for c in s.children:
                emit(c)
            if s.name in seen:
                return
            seen.add(s.name)
            hdr = [f"* {line}" for line in s.comment.splitlines()] if s.comment else []
            out.extend(hdr + [f".subckt {s.name} {' '.join(s.ports)}"]
                       + [s.line(d) for d in s.devices] + [f".ends {s.name}", ""])
        emit(self)
        return "\n".join(out)

    def matched(self) -> dict[str, list[Device]]:
        g: dict[str, list[Device]] = {}
        for d in self.devices:
            if d.match:
                g.setdefault(d.match, []).append(d)
        return g
