"""Layout technology facts of a kit, read from kits/<kit>/layout.yaml.

Code asks for layers and rules by *role* (``tech.layer('metal1', 'pin')``,
``tech.rule('contact', 'space')``); it never names a kit or a DRM rule. Every value is snapped
to the kit's manufacturing grid.
"""
from __future__ import annotations

import math

from .. import kit as _kit


class Tech:
    def __init__(self, kit):
        self.kit = _kit.load(kit) if isinstance(kit, str) else kit
        self.name = self.kit.name
        d = self.kit.load("layout")
        self.data = d
        self.grid = float(d["grid"])
        self.dbu = float(d.get("dbu", 0.001))
        self.g = int(round(self.grid / self.dbu))          # grid in database units
        self._layers = d["layers"]
        self._rules = {str(k): float(v) for k, v in d["rules"].items()}
        self._roles = d["roles"]
        self.stack = [(c, m) for c, m in d["stack"]]       # [(cut, conductor)] bottom -> top
        self.routing = d.get("routing", {})
        self.devices = d.get("devices", {})
        self.mim = d.get("mim", {})

    # --- layers ---------------------------------------------------------------------------
    def has(self, role: str | None, purpose: str = "drawing") -> bool:
        return bool(role) and role in self._layers and purpose in self._layers[role]

    def layer(self, role: str, purpose: str = "drawing") -> tuple[int, int]:
        try:
            l, d = self._layers[role][purpose]
        except KeyError:
            raise KeyError(f"kit {self.name}: no layer for role '{role}' purpose '{purpose}'") \
                from None
        return int(l), int(d)

    # --- interconnect ---------------------------------------------------------------------
    @property
    def conductors(self) -> list[str]:
        """Conductor roles above the contact, bottom to top (li first where the kit has it)."""
        return [m for _, m in self.stack]

    @property
    def metals(self) -> list[str]:
        return [m for m in self.conductors if m.startswith("metal") or m.startswith("top")]

    def level(self, conductor: str) -> int:
        try:
            return self.conductors.index(conductor)
        except ValueError:
            raise KeyError(f"kit {self.name}: '{conductor}' is not in the interconnect stack "
                           f"{self.conductors}") from None

    def cut_below(self, conductor: str) -> str:
        return self.stack[self.level(conductor)][0]

    # --- rules ----------------------------------------------------------------------------
    def drm(self, name: str) -> float:
        try:
            return self._rules[name]
        except KeyError:
            raise KeyError(f"kit {self.name}: no rule value '{name}'") from None

    def _eval(self, v) -> float:
        if isinstance(v, (int, float)):
            return float(v)
        if isinstance(v, str):
            return self.drm(v)
        if isinstance(v, list):
            return sum(self._eval(x) for x in v)
        if isinstance(v, dict):
            if "max" in v:
                return max(self._eval(x) for x in v["max"])
            if "value" in v:
                return float(v["value"])
        raise ValueError(f"kit {self.name}: bad rule expression {v!r}")

    def has_rule(self, role: str, what: str) -> bool:
        return role in self._roles and what in self._roles[role]

    def rule(self, role: str, what: str) -> float:
        """Rule value (um, um2 for areas) of role/what, rounded UP to the grid (lengths)."""
        try:
            expr = self._roles[role][what]
        except KeyError:
            raise KeyError(f"kit {self.name}: no rule '{what}' for role '{role}'") from None
        v = self._eval(expr)
        if what.endswith("area"):
            return v
        return self.snap_up(v)

    def rule_name(self, role: str, what: str):
        return self._roles[role][what]

    # --- grid -----------------------------------------------------------------------------
    def snap(self, x: float) -> float:
        return round(round(x / self.grid) * self.grid, 6)

    def snap_up(self, x: float) -> float:
        return round(math.ceil(x / self.grid - 1e-9) * self.grid, 6)

    def du(self, x: float) -> int:
        """um -> database units, rounded UP to the grid."""
        return int(math.ceil(x / self.dbu / self.g - 1e-9)) * self.g

    def dsnap(self, v: int) -> int:
        """database units -> nearest grid point (database units)."""
        return int(round(v / self.g)) * self.g

    def r(self, role: str, what: str) -> int:
        """rule(role, what) in database units (lengths only)."""
        return self.du(self.rule(role, what))

    def area(self, role: str) -> float:
        return self.rule(role, "area") if self.has_rule(role, "area") else 0.0
