"""Kit layer: loads kits/<kit>/*.yaml. Circuit code asks a Kit for facts; it never names a kit.

A new kit is one new folder under kits/ holding kit.yaml (models, corners, devices, capacitor)
and, for layout, the layer map and rule values.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT

KITS_DIR = ROOT / "kits"


class KitError(RuntimeError):
    pass


_SECTIONS: dict = {}


def _lib_section(f: Path, section: str) -> list[str]:
    """The lines of `.lib section` .. `.endl` in the library file f (read once per file)."""
    if f not in _SECTIONS:
        if not f.is_file():
            raise KitError(f"model library {f} not found")
        secs, cur = {}, None
        for line in f.read_text(errors="replace").splitlines():
            w = line.split()
            if cur is None and len(w) == 2 and w[0].lower() == ".lib":
                cur = w[1]
                secs[cur] = []
            elif cur is not None and w and w[0].lower() == ".endl":
                cur = None
            elif cur is not None:
                secs[cur].append(line)
        _SECTIONS[f] = secs
    secs = _SECTIONS[f]
    if section not in secs:
        raise KitError(f"model library {f} has no section {section}")
    return secs[section]


def available() -> list[str]:
    return sorted(p.name for p in KITS_DIR.iterdir() if (p / "kit.yaml").is_file())


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding the process kits "
                       "(e.g. /opt/pdk)")
    return Path(root)


@dataclass
class Kit:
    name: str
    dir: Path
    data: dict = field(repr=False)

    # --- plain facts -----------------------------------------------------------------------
    @property
    def pdk(self) -> str:
        return self.data["pdk"]

    @property
    def pdk_path(self) -> Path:
        p = pdk_root() / self.pdk
        if not p.is_dir():
            raise KitError(f"kit {self.name}: process kit folder {p} not found "
                           f"(PDK_ROOT={pdk_root()})")
        return p

    @property
    def supply(self) -> float:
        return float(self.data["supply"])

    @property
    def lmin(self) -> float:
        return float(self.data["lmin"])

    @property
    def wmin(self) -> float:
        return float(self.data["wmin"])

    @property
    def lmax(self) -> float:
        """The longest single device the analysis draws at Wmin (um)."""
        return float(self.data["lmax"])

    @property
    def grid(self) -> float:
        return float(self.data["grid"])

    @property
    def length_scale(self) -> float:
        """Metres per bare length number (no unit suffix) in the kit's netlists: 1e-6 where the
        kit's model libraries set `.option scale=1u` (ngspice.length_unit ''), else 1."""
        return 1e-6 if self.data["ngspice"]["length_unit"] == "" else 1.0

    @property
    def temps(self) -> list[float]:
        return list(self.data["temps"])

    @property
    def corners(self) -> list[str]:
        return list(self.data["corners"])

    def load(self, name: str) -> dict:
        """Another YAML file of the kit folder (e.g. 'layout' -> kits/<kit>/layout.yaml)."""
        f = self.dir / f"{name}.yaml"
        if not f.is_file():
            raise KitError(f"kit {self.name}: {f} missing")
        return yaml.safe_load(f.read_text())

    # --- simulation ------------------------------------------------------------------------
    def model_lines(self, corner: str = "tt", mismatch: bool = False) -> list[str]:
        """SPICE lines that load the models of a corner (project corner names, by effect)."""
        table = self.data["mismatch"] if mismatch else self.data["corners"]
        if corner not in table or corner == "switch":
            raise KitError(f"kit {self.name}: no {'mismatch ' if mismatch else ''}corner "
                           f"'{corner}' (have {[c for c in table if c != 'switch']})")
        pdk = str(self.pdk_path)
        # a mismatch section is loaded whole: its draws follow every random call of the
        # section in order, the skipped files' too (without them the samples would differ)
        lines = [l.format(pdk=pdk) for l in table[corner]]
        if not mismatch:
            lines = [x for l in lines for x in self.section_lines(l)]
        if mismatch and self.data["mismatch"].get("switch"):
            lines.append(self.data["mismatch"]["switch"])
        return lines

    def lib_file(self, name: str) -> Path:
        """A `.lib` line's file, resolved as ngspice's sourcepath would (the kit's
        ngspice.lib_path folders for a bare file name)."""
        f = Path(name)
        if not f.is_absolute():
            cands = [self.pdk_path / d / f for d in self.data["ngspice"].get("lib_path", [])]
            f = next((c for c in cands if c.is_file()), cands[0] if cands else f)
        return f

    def section_lines(self, line: str) -> list[str]:
        """A model line as the deck loads it.  Without ngspice.section_skip in kit.yaml, the
        line itself.  With it, a `.lib FILE SECTION` line becomes the section's own lines from
        the kit's file (its parameters and includes, each include by its absolute path), less
        the includes under the folders section_skip names: files that define no device the
        benches draw (tests/test_kit_models.py holds the devices' results equal with and
        without them).  model_lines uses it for the corner sections, not the mismatch ones."""
        skip = self.data["ngspice"].get("section_skip")
        w = line.split()
        if not skip or len(w) != 3 or w[0].lower() != ".lib":
            return [line]
        f = self.lib_file(w[1])
        body = _lib_section(f, w[2])
        out = [f"* {f} section {w[2]}, without its includes under {', '.join(skip)} "
               "(kit.yaml ngspice.section_skip)"]
        for x in body:
            m = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", x, re.I)
            if m:
                inc = m.group(1)
                if any(inc.startswith(d) for d in skip):
                    continue
                p = Path(inc) if Path(inc).is_absolute() else f.parent / inc
                if not p.is_file():
                    raise KitError(f"kit {self.name}: {f} section {w[2]}: include {inc} "
                                   "not found")
                out.append(f".include {p}")
            elif re.match(r"^\s*\.lib\b", x, re.I):
                raise KitError(f"kit {self.name}: {f} section {w[2]} nests a .lib line "
                               f"({x.strip()}): section_skip cannot expand it")
            elif x.strip() and not x.lstrip().startswith("*"):
                out.append(x.rstrip())
        return out

    def model_sections(self) -> list[tuple[str, Path, str]]:
        """(project corner, library file, section) of every `.lib` line the benches name
        (corners, mismatch, the capacitor's corners), the file resolved as ngspice's sourcepath would (the kit's
        ngspice.lib_path folders for a bare file name)."""
        out = []
        pdk = str(self.pdk_path)
        tables = {"corners": self.data.get("corners", {}),
                  "mismatch": self.data.get("mismatch", {}),
                  "capacitor.corners": self.data["capacitor"].get("corners") or {}}
        for table, entries in tables.items():
            for corner, lines in entries.items():
                if corner == "switch":
                    continue
                for line in lines:
                    w = line.format(pdk=pdk).split()
                    if len(w) != 3 or w[0].lower() != ".lib":
                        raise KitError(f"kit {self.name}: {table}.{corner}: '{line}' is not "
                                       "'.lib FILE SECTION'")
                    out.append((f"{table}.{corner}", self.lib_file(w[1]), w[2]))
        return out

    def spiceinit(self) -> Path:
        p = self.pdk_path / self.data["ngspice"]["spiceinit"]
        if not p.is_file():
            raise KitError(f"kit {self.name}: ngspice init file {p} not found")
        return p

    def sim_env(self) -> dict:
        env = dict(os.environ)
        env.update(self.data["ngspice"].get("env", {}))
        return env

    def _fmt_len(self, x: float) -> str:
        return f"{x:.4g}"

    def as_written(self, x: float) -> float:
        """Length x (um) as an instance line of this kit states it (the value simulated and
        compared by LVS): what a layout must draw."""
        return float(self._fmt_len(x))

    def mos(self, name: str, kind: str, d: str, g: str, s: str, b: str,
            w: float, l: float, nf: int = 1, m: int = 1) -> str:
        """Instance line of a MOSFET. kind is 'nmos' or 'pmos'; w is the TOTAL width in um."""
        dev = self._dev(kind)
        return dev["inst"].format(name=name, d=d, g=g, s=s, b=b, w=self._fmt_len(w),
                                  l=self._fmt_len(l), nf=nf, m=m)

    def read_mos(self, line: str) -> dict | None:
        """A MOSFET instance line of this kit read back (the inverse of :meth:`mos`): {name,
        kind, d, g, s, b, w, l, nf, m} (w, l in um), or None where the line is no MOSFET of
        the kit's form."""
        for kind in ("nmos", "pmos"):
            m = _template_re(self._dev(kind)["inst"]).fullmatch(line.strip())
            if m:
                g = m.groupdict()
                return {"name": g["name"], "kind": kind, "d": g["d"], "g": g["g"],
                        "s": g["s"], "b": g["b"], "w": float(g["w"]), "l": float(g["l"]),
                        "nf": int(g["nf"]), "m": int(g["m"])}
        return None

    def read_cap(self, line: str) -> dict | None:
        """A capacitor instance line of this kit read back (the inverse of :meth:`cap`):
        {name, p, n, w, l, m}, or None."""
        m = _template_re(self.data["capacitor"]["inst"]).fullmatch(line.strip())
        if not m:
            return None
        g = m.groupdict()
        return {"name": g["name"], "p": g["p"], "n": g["n"], "w": float(g["w"]),
                "l": float(g["l"]), "m": int(g["m"])}

    def op_vector(self, kind: str, path: str, param: str) -> str:
        """ngspice vector of an operating-point parameter (gm, gds, id, vth...) of a device.
        path is its instance path, e.g. 'xdut.xm1' (X<name> of mos() inside instance Xdut)."""
        return self._dev(kind)["op"].format(path=path.lower(), param=param)

    def _dev(self, kind: str) -> dict:
        try:
            return self.data["devices"][kind]
        except KeyError:
            raise KitError(f"kit {self.name}: no device role '{kind}'") from None

    def diode(self, name: str, body: str, net: str, w: float, l: float, m: int = 1) -> str:
        """Instance line of the kit's antenna protection diode (devices.diode): a w x l um
        junction between the protected net and the body of its region (:attr:`diode_region`;
        the kit's line says which is anode and which cathode), its area and perimeter in um2
        and um where the kit's line states those, times the kit's area_scale / perim_scale
        (the units of the kit's own netlists)."""
        dev = self._dev("diode")
        a_s, p_s = float(dev.get("area_scale", 1.0)), float(dev.get("perim_scale", 1.0))
        return dev["inst"].format(name=name, body=body, net=net, w=self._fmt_len(w),
                                  l=self._fmt_len(l), area=f"{w * l * a_s:.6g}",
                                  perim=f"{2 * (w + l) * p_s:.6g}", m=m)

    @property
    def diode_region(self) -> str:
        """The device kind (nmos | pmos) whose diffusion, implant and region the protection
        diode takes (devices.diode.region)."""
        r = self._dev("diode").get("region")
        if r not in ("nmos", "pmos"):
            raise KitError(f"kit {self.name}: devices.diode.region must be nmos or pmos")
        return r

    def cap(self, name: str, p: str, n: str, w: float, l: float, m: int = 1) -> str:
        c = self.data["capacitor"]
        return c["inst"].format(name=name, p=p, n=n, w=self._fmt_len(w), l=self._fmt_len(l), m=m)

    def cap_value(self, w: float, l: float) -> float:
        """Capacitance (F) of one MIM plate w x l um, from the kit's density figures."""
        c = self.data["capacitor"]
        dw = float(c.get("dw", 0.0))
        return (float(c["c_area"]) * (w + dw) * (l + dw)
                + float(c.get("c_perim", 0.0)) * 2 * (w + l))

    @property
    def cap_density(self) -> float:
        return float(self.data["capacitor"]["c_area"])

    def plate_sides(self) -> tuple[float, float]:
        """Smallest and largest side (um) of a square MIM plate: the kit's width range, within
        its area range per device where it has one, on the grid."""
        c = self.data["capacitor"]
        lo, hi, g = float(c["wmin"]), float(c["wmax"]), self.grid
        if c.get("area_min"):
            lo = max(lo, math.ceil(math.sqrt(float(c["area_min"])) / g - 1e-6) * g)
        if c.get("area_max"):
            hi = min(hi, math.floor(math.sqrt(float(c["area_max"])) / g + 1e-6) * g)
        return round(lo, 6), round(hi, 6)

    def square_plate(self, c: float) -> float:
        """Side (um) of the smallest square MIM plate of at least c (F) within the kit's plate
        range (:meth:`plate_sides`; the largest where none reaches c), snapped up to the grid."""
        lo, hi = self.plate_sides()
        if self.cap_value(lo, lo) < c:
            for _ in range(60):
                m = (lo + hi) / 2
                lo, hi = (m, hi) if self.cap_value(m, m) < c else (lo, m)
            lo = hi
        return math.ceil(lo / self.grid - 1e-9) * self.grid

    def cap_mismatch(self, w: float, l: float) -> float:
        """Local mismatch of one w x l um plate: sigma of dC/C (the kit's mismatch model)."""
        c = self.data["capacitor"]
        dw = float(c.get("dw", 0.0))
        return float(c["mismatch"]) / math.sqrt((w + dw) * (l + dw))

    def capacitor_sources(self) -> list[dict]:
        """Each capacitor fact of kit.yaml against the kit's own file it stands in
        (capacitor.sources): one row per source with the file, the number found there (in
        kit.yaml's units) and the verdict. A source whose `value` is given checks the model's
        form (its pattern has no group): the fact is then that value."""
        c = self.data["capacitor"]
        rows = []
        for fact, sources in (c.get("sources") or {}).items():
            for src in sources:
                f = self.pdk_path / src["file"]
                row = {"fact": fact, "file": src["file"], "kit_yaml": c.get(fact)}
                if not f.is_file():
                    rows.append({**row, "found": None, "ok": False, "why": f"no file {f}"})
                    continue
                m = re.search(src["pattern"], f.read_text(errors="replace"), re.S)
                if not m:
                    rows.append({**row, "found": None, "ok": False,
                                 "why": f"pattern not found in {src['file']}"})
                    continue
                found = (float(src["value"]) if "value" in src
                         else float(m.group(1)) * float(src.get("scale", 1.0)))
                ok = (row["kit_yaml"] is not None
                      and math.isclose(float(row["kit_yaml"]), found, rel_tol=1e-9, abs_tol=1e-30))
                rows.append({**row, "found": found, "ok": ok,
                             "why": "" if ok else f"kit.yaml says {row['kit_yaml']}, "
                                                  f"{src['file']} says {found:g}"})
        return rows


def _template_re(template: str) -> re.Pattern:
    """A regular expression matching the lines an instance template writes: each {field} one
    token (numbers for w, l, nf, m)."""
    out, pos = [], 0
    for m in re.finditer(r"\{(\w+)\}", template):
        out.append(re.escape(template[pos:m.start()]))
        f = m.group(1)
        out.append(f"(?P<{f}>[-+0-9.eE]+)" if f in ("w", "l", "nf", "m") else f"(?P<{f}>\\S+)")
        pos = m.end()
    out.append(re.escape(template[pos:]))
    return re.compile("".join(out))


def load(name: str) -> Kit:
    d = KITS_DIR / name
    f = d / "kit.yaml"
    if not f.is_file():
        raise KitError(f"unknown kit '{name}': no {f} (known kits: {', '.join(available())})")
    data = yaml.safe_load(f.read_text())
    return Kit(name=name, dir=d, data=data)
