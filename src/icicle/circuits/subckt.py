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

    def off_grid(self) -> list[str]:
        """Devices of this subcircuit and of its children whose size, as the netlist line
        states it (:meth:`Kit.as_written`), is off the kit's grid: a MOSFET's W per finger or
        L, a plate's or a diode's W or L. None can be drawn as sized, and LVS compares the
        drawn size exactly. One message per size, naming the device and the grid."""
        k, out = self.kit, []
        for d in self.devices:
            if d.kind == "sub":
                continue
            nf = d.nf if d.kind in ("nmos", "pmos") else 1
            for what, v in ((f"W{' per finger' if nf > 1 else ''}", k.as_written(d.w) / nf),
                            ("L", k.as_written(d.l))):
                if abs(v / k.grid - round(v / k.grid)) > 1e-6:
                    out.append(f"{self.name}.{d.name} ({d.kind}): {what}={v:.6g} um is off "
                               f"the kit's {k.grid:g} um grid")
        for c in self.children:
            out += [p for p in c.off_grid() if p not in out]
        return out

    def matched(self) -> dict[str, list[Device]]:
        g: dict[str, list[Device]] = {}
        for d in self.devices:
            if d.match:
                g.setdefault(d.match, []).append(d)
        return g


def read(kit: Kit, text: str, name: str, like: Subckt | None = None) -> Subckt:
    """Subcircuit `name` of a netlist text, read back: its MOSFETs and capacitors with the
    sizes the text states (:meth:`Kit.read_mos`, :meth:`Kit.read_cap`), an instance of a
    subcircuit of the text as a child instance (kind 'sub', role that subcircuit), any other
    line as kind 'other' (a diode, a line of another form).  Roles and matching groups come from `like` (the generated
    subcircuit of that name) by device name: what a bench simulated when it was handed a
    text, with the generator's labels.  No such subcircuit in the text raises ValueError."""
    lines = text.splitlines()
    try:
        i = next(n for n, ln in enumerate(lines)
                 if ln.split()[:2] == [".subckt", name])
    except StopIteration:
        raise ValueError(f"no subcircuit '{name}' in the netlist text") from None
    ports = lines[i].split()[2:]
    defined = {ln.split()[1] for ln in lines if ln.split()[:1] == [".subckt"]}
    s = Subckt(kit, name, ports, children=list(like.children) if like else [])
    known = {d.name: d for d in like.devices} if like else {}
    for ln in lines[i + 1:]:
        tok = ln.split()
        if not tok or ln.startswith("*"):
            continue
        if tok[0] == ".ends":
            return s
        m, c = kit.read_mos(ln), kit.read_cap(ln)
        ref = known.get((m or c or {"name": tok[0][1:]})["name"])
        match, role = (ref.match, ref.role) if ref else (None, "")
        if m:
            s.devices.append(Device(m["name"], m["kind"], (m["d"], m["g"], m["s"], m["b"]),
                                    m["w"], m["l"], m["nf"], m["m"], match, role))
        elif c:
            s.devices.append(Device(c["name"], "cap", (c["p"], c["n"]), c["w"], c["l"], 1,
                                    c["m"], match, role))
        elif tok[-1] in defined:
            # a child instance: X<name> <nodes> <subcircuit>
            s.devices.append(Device(tok[0][1:], "sub", tuple(tok[1:-1]), role=tok[-1]))
        else:
            s.devices.append(Device(tok[0][1:], "other", tuple(tok[1:]), role=role))
    raise ValueError(f"subcircuit '{name}' has no .ends line")
