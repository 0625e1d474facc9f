"""LEF abstract of a GDS cell: MACRO (CLASS BLOCK), SIZE from the cell boundary, PINs from the pin
shapes and their labels, OBS per metal layer from the drawn metal.

* SIZE / ORIGIN: the cell's boundary (:func:`boundary`: the shapes of role ``boundary`` of the
  kit's layout.yaml, when the kit has one and the cell draws it, else the bounding box of all
  shapes).  Every shape is written in the cell's own coordinates, with ``ORIGIN 0 0`` and
  ``FOREIGN <cell> 0 0``: a DEF placement of the macro then puts each LEF shape exactly on its
  GDS shape.  That holds only for a cell whose boundary's lower-left corner is (0, 0), so
  :func:`write_lef` raises :class:`LefError` for any other cell (move the cell to the origin
  first) and never shifts geometry itself.
* PINs: on every conductor of the interconnect stack that has a LEF name, the cell's own
  pin-purpose shapes (merged; subcells' pins are internal); each merged shape carries the label text (label purpose, else pin-purpose
  text) that lies on or inside it.  One PIN per name, one PORT with all its shapes.  DIRECTION
  and USE from ``directions`` / ``uses`` (name -> value); default INOUT, and USE POWER /
  GROUND for the usual supply names (VDD/VPWR/VCC/AVDD..., VSS/VGND/GND/AVSS...), else SIGNAL.
* OBS: per conductor, the drawn metal (merged, optionally grown by ``bloat`` um) minus that
  layer's pin shapes; ``cover``: conductors (LEF names or roles) obstructed as one rectangle
  over the whole boundary instead.
* LEF layer names (kit facts, never written in code): ``lef: {names: {role: NAME}}`` in the
  kit's layout.yaml when present; else derived from the kit's technology LEF found under
  ``$PDK_ROOT/<pdk>/libs.ref/*/{techlef,lef}`` (or ``lef: {tech_lef: path}``): its ROUTING
  layers in order, bottom up, paired with the conductors of the stack, bottom up, and its CUT
  layers above the first routing layer paired with the stack's cuts above the first
  conductor.  :func:`layer_map` returns the mapping and where it came from.

:func:`parse` reads a LEF macro back (ORIGIN, FOREIGN point, SIZE, pin rectangles) for checks.

CLI::

    python3 -m icicle.views.lef --kit K --gds G --cell C --out X.lef [--dir NAME=INPUT ...]
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..layout.tech import Tech

_POWER = re.compile(r"^(A|D)?(VDD|VPWR|VCC|VPB)\w*$", re.I)
_GROUND = re.compile(r"^(A|D)?(VSS|VGND|GND|VNB)\w*$", re.I)


class LefError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
def tech_lef(tech: Tech) -> Path:
    """The kit's technology LEF: layout.yaml ``lef.tech_lef`` ({pdk} = kit folder) or the first
    nominal tech LEF found in the kit's reference libraries."""
    cfg = tech.data.get("lef") or {}
    pdk = tech.kit.pdk_path
    if cfg.get("tech_lef"):
        p = Path(str(cfg["tech_lef"]).format(pdk=pdk))
        if not p.is_file():
            raise LefError(f"kit {tech.name}: tech LEF {p} not found")
        return p
    cands = sorted(pdk.glob("libs.ref/*/techlef/*.tlef")) + \
        sorted(pdk.glob("libs.ref/*/lef/*tech*.lef"))
    if not cands:
        raise LefError(f"kit {tech.name}: no technology LEF under {pdk}/libs.ref "
                       f"(set lef.tech_lef in kits/{tech.name}/layout.yaml)")

    def rank(p: Path):
        n = p.name.lower()
        corner = any(s in n for s in ("min", "max", "rram"))
        return (corner, "nom" not in n, str(p))
    return sorted(cands, key=rank)[0]


def lef_layers(path: Path) -> list[tuple[str, str]]:
    """[(name, TYPE)] of the LAYER sections of a LEF file, in file order."""
    out, cur = [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        s = line.split("#", 1)[0].strip()
        m = re.match(r"^LAYER\s+(\S+)\s*$", s)
        if m:
            cur = m.group(1)
            continue
        m = re.match(r"^TYPE\s+(\w+)", s)
        if m and cur:
            out.append((cur, m.group(1).upper()))
            cur = None
        elif re.match(r"^END\s+", s):
            cur = None
    return out


def layer_map(tech: Tech) -> dict:
    """{'names': {role: LEF name}, 'source': 'layout.yaml' | tech LEF path}."""
    cfg = tech.data.get("lef") or {}
    if cfg.get("names"):
        return {"names": dict(cfg["names"]), "source": f"kits/{tech.name}/layout.yaml"}
    path = tech_lef(tech)
    layers = lef_layers(path)
    routing = [n for n, t in layers if t == "ROUTING"]
    if not routing:
        raise LefError(f"{path}: no ROUTING layer")
    first = [n for n, _ in layers].index(routing[0])
    cuts = [n for n, t in layers[first:] if t == "CUT"]
    names = {}
    for role, n in zip(tech.conductors, routing):
        names[role] = n
    for (cut, _), n in zip(tech.stack[1:], cuts):
        names[cut] = n
    return {"names": names, "source": str(path)}


# --------------------------------------------------------------------------------------------
def _region(cell: kdb.Cell, layout: kdb.Layout, ld, flat: bool = True) -> kdb.Region:
    """Merged shapes of a layer: the whole hierarchy (flat) or the cell's own shapes only."""
    li = layout.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li) if flat else cell.shapes(li)).merged()


def _texts(cell: kdb.Cell, layout: kdb.Layout, ld) -> list[tuple[str, kdb.Point]]:
    """Texts of the cell itself (subcells' labels are their own pins, not the cell's)."""
    li = layout.find_layer(*ld)
    if li is None:
        return []
    return [(s.text.string, kdb.Point(s.text.x, s.text.y))
            for s in cell.shapes(li).each() if s.is_text()]


def boundary(tech: Tech, layout: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    """The cell's boundary (dbu): the bounding box of its boundary-role shapes (whole
    hierarchy) when the kit has that role and the cell draws it, else the cell's bounding box
    (empty for an empty cell)."""
    if tech.has("boundary"):
        r = _region(cell, layout, tech.layer("boundary"))
        if not r.is_empty():
            return r.bbox()
    return cell.bbox()


def extract(tech: Tech, layout: kdb.Layout, cell: kdb.Cell) -> dict:
    """Abstract of a cell (dbu, the cell's own coordinates): boundary box, pins {name:
    {role: Region}}, drawn metal per role, and the LEF names."""
    lm = layer_map(tech)
    names = lm["names"]
    bnd = boundary(tech, layout, cell)
    if bnd.empty():
        raise LefError(f"cell {cell.name} is empty")
    pins: dict = {}
    metal: dict = {}
    for role in tech.conductors:
        if role not in names:
            continue
        metal[role] = _region(cell, layout, tech.layer(role))
        if not tech.has(role, "pin"):
            continue
        pr = _region(cell, layout, tech.layer(role, "pin"), flat=False)
        if pr.is_empty():
            continue
        texts = []
        for purpose in ("label", "pin"):
            if tech.has(role, purpose):
                texts += _texts(cell, layout, tech.layer(role, purpose))
        for poly in pr.each():
            hit = sorted({n for n, p in texts if poly.inside(p)})   # on the edge counts
            for n in hit:
                pins.setdefault(n, {}).setdefault(role, kdb.Region())
                pins[n][role].insert(poly)
    return {"boundary": bnd, "pins": pins, "metal": metal, "names": names,
            "map_source": lm["source"], "dbu": layout.dbu}


def _use(name: str, uses: dict | None) -> str:
    if uses and name in uses:
        return uses[name].upper()
    if _POWER.match(name):
        return "POWER"
    if _GROUND.match(name):
        return "GROUND"
    return "SIGNAL"


def _rects(region: kdb.Region):
    for poly in region.each():
        if poly.is_box():
            yield poly.bbox()
        else:
            for tr in poly.decompose_trapezoids():
                yield tr.bbox()


def write_lef(ab: dict, cell_name: str, directions: dict | None = None,
              uses: dict | None = None, bloat: float = 0.0, cover=()) -> str:
    """LEF text of the abstract ``ab`` (:func:`extract`): shapes in the cell's own
    coordinates, ORIGIN 0 0, FOREIGN <cell> 0 0.  Raises LefError when the boundary's
    lower-left corner is not (0, 0) (nothing is shifted here: move the cell first)."""
    dbu = ab["dbu"]
    b = ab["boundary"]
    names = ab["names"]
    f = lambda v: f"{v * dbu:.4f}".rstrip("0").rstrip(".") if v else "0"
    if b.left != 0 or b.bottom != 0:
        raise LefError(f"cell {cell_name}: boundary lower-left corner at ({f(b.left)}, "
                       f"{f(b.bottom)}) um, not (0, 0): move the cell to the origin before "
                       f"writing its LEF")

    def rect(bx: kdb.Box) -> str:
        return f"RECT {f(bx.left)} {f(bx.bottom)} {f(bx.right)} {f(bx.top)} ;"

    cover_set = set(cover or ())
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {cell_name}", "  CLASS BLOCK ;", f"  FOREIGN {cell_name} 0 0 ;",
         "  ORIGIN 0 0 ;", f"  SIZE {f(b.width())} BY {f(b.height())} ;",
         "  SYMMETRY X Y ;"]
    for name in sorted(ab["pins"]):
        d = (directions or {}).get(name, "INOUT").upper()
        u = _use(name, uses)
        L += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {u} ;"]
        if u in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for role, reg in ab["pins"][name].items():
            L.append(f"      LAYER {names[role]} ;")
            L += [f"        {rect(r)}" for r in _rects(reg)]
        L += ["    END", f"  END {name}"]
    obs = []
    for role, reg in ab["metal"].items():
        if reg.is_empty():
            continue
        lname = names[role]
        if role in cover_set or lname in cover_set:
            obs += [f"    LAYER {lname} ;", f"      {rect(ab['boundary'])}"]
            continue
        r = reg.sized(int(round(bloat / dbu))) if bloat else reg
        r = r & kdb.Region(ab["boundary"])
        for pin in ab["pins"].values():
            if role in pin:
                r = r - pin[role]
        r = r.merged()
        if r.is_empty():
            continue
        obs.append(f"    LAYER {lname} ;")
        obs += [f"      {rect(x)}" for x in _rects(r)]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def gds_to_lef(kit: str, gds: Path, cell: str, out: Path | None = None, **kw) -> tuple[str, dict]:
    tech = Tech(kit)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise LefError(f"{gds}: no cell '{cell}'")
    ab = extract(tech, ly, c)
    text = write_lef(ab, cell, **kw)
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return text, ab


def parse(text: str) -> dict:
    """The first MACRO of a LEF text: {'macro', 'origin': (x, y), 'foreign': (name, x, y),
    'size': (w, h), 'pins': {name: [(layer, x0, y0, x1, y1)]}, 'obs': [(layer, x0, y0, x1,
    y1)]}, all in um as written (ORIGIN 0 0 and FOREIGN <macro> 0 0 when absent).  Only RECT
    geometry is read (what :func:`write_lef` writes); anything else raises LefError."""
    out = {"macro": None, "origin": (0.0, 0.0), "foreign": None, "size": None, "pins": {},
           "obs": []}
    stmts = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        stmts += [s.split() for s in line.split(";")]
    where, pin, layer = None, None, None     # where: None | macro | pin | port | obs
    for w in stmts:
        if not w:
            continue
        k = w[0].upper()
        if where is None:
            if k == "MACRO" and out["macro"] is None:
                out["macro"], where = w[1], "macro"
            continue
        if k == "END":
            if len(w) > 1 and where == "macro" and w[1] == out["macro"]:
                break
            where = {"port": "pin", "pin": "macro", "obs": "macro"}.get(where, where)
            layer = None
            continue
        if where == "macro":
            if k == "ORIGIN":
                out["origin"] = (float(w[1]), float(w[2]))
            elif k == "FOREIGN":
                out["foreign"] = (w[1], float(w[2]) if len(w) > 2 else 0.0,
                                  float(w[3]) if len(w) > 3 else 0.0)
            elif k == "SIZE":
                out["size"] = (float(w[1]), float(w[3]))
            elif k == "PIN":
                pin, where = w[1], "pin"
                out["pins"].setdefault(pin, [])
            elif k == "OBS":
                where = "obs"
        elif where == "pin":
            if k == "PORT":
                where = "port"
        elif where in ("port", "obs"):
            if k == "LAYER":
                layer = w[1]
            elif k == "RECT":
                if len(w) != 5:
                    raise LefError(f"LEF {out['macro']}: RECT {' '.join(w[1:])} not x0 y0 x1 y1")
                r = (layer, *(float(v) for v in w[1:5]))
                (out["pins"][pin] if where == "port" else out["obs"]).append(r)
            elif k in ("POLYGON", "PATH", "VIA"):
                raise LefError(f"LEF {out['macro']}: {k} geometry not read by lef.parse")
    if out["macro"] is None:
        raise LefError("no MACRO in the LEF text")
    if out["foreign"] is None:
        out["foreign"] = (out["macro"], 0.0, 0.0)
    return out


_READ_TCL = """read_lef {tech}
read_lef {lef}
set db [ord::get_db]
puts "DBU [[$db getTech] getDbUnitsPerMicron]"
foreach lib [$db getLibs] {{
  foreach m [$lib getMasters] {{
    puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getType]"
    foreach mt [$m getMTerms] {{
      foreach mp [$mt getMPins] {{
        foreach g [$mp getGeometry] {{
          puts "PIN [$mt getName] [$mt getSigType] [$mt getIoType] [[$g getTechLayer] getName] \
[$g xMin] [$g yMin] [$g xMax] [$g yMax]"
        }}
      }}
    }}
    foreach o [$m getObstructions] {{
      puts "OBS [[$o getTechLayer] getName] [$o xMin] [$o yMin] [$o xMax] [$o yMax]"
    }}
  }}
}}
"""


def read_back(tech: Tech, lef: Path, workdir: Path) -> dict:
    """Read the kit's tech LEF and ``lef`` with OpenROAD (read_lef) and return what its
    database holds: {'dbu', 'masters': {name: {'size': (w, h) um, 'type', 'pins': {name:
    {'use', 'dir', 'layers': set, 'boxes': [(layer, x0, y0, x1, y1) um]}}, 'obs': {layer:
    count}}}, 'log'}.  Raises LefError on an OpenROAD error."""
    import shutil
    import subprocess
    exe = shutil.which("openroad")
    if not exe:
        raise LefError("openroad not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    workdir = workdir.resolve()
    tcl = workdir / "read_lef.tcl"
    tcl.write_text(_READ_TCL.format(tech=tech_lef(tech), lef=Path(lef).resolve()))
    p = subprocess.run([exe, "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=workdir)
    log = p.stdout + p.stderr
    (workdir / "read_lef.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"\[(ERROR|WARNING) ", l)]
    if p.returncode != 0 or any("[ERROR" in l for l in bad):
        raise LefError(f"openroad read_lef failed (rc {p.returncode}): {bad or log[-800:]}")
    out = {"masters": {}, "log": log, "warnings": bad}
    dbu = 1000.0
    for line in log.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "DBU":
            dbu = float(w[1])
            out["dbu"] = dbu
        elif w[0] == "MASTER":
            cur = out["masters"][w[1]] = {"size": (int(w[2]) / dbu, int(w[3]) / dbu),
                                          "type": w[4], "pins": {}, "obs": {}}
        elif w[0] == "PIN":
            pin = cur["pins"].setdefault(w[1], {"use": w[2], "dir": w[3], "layers": set(),
                                                "boxes": []})
            pin["layers"].add(w[4])
            pin["boxes"].append((w[4], *(int(v) / dbu for v in w[5:9])))
        elif w[0] == "OBS":
            cur["obs"][w[1]] = cur["obs"].get(w[1], 0) + 1
    return out


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description="LEF abstract of a GDS cell")
    ap.add_argument("--kit", required=True, type=cli.kit)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--dir", action="append", default=[], metavar="PIN=INPUT|OUTPUT|INOUT")
    ap.add_argument("--use", action="append", default=[], metavar="PIN=SIGNAL|POWER|GROUND")
    ap.add_argument("--bloat", type=float, default=0.0, help="grow OBS metal by this (um)")
    ap.add_argument("--cover", action="append", default=[],
                    help="obstruct this layer (role or LEF name) over the whole boundary")
    a = ap.parse_args(argv)
    kv = lambda xs: dict(x.split("=", 1) for x in xs)
    try:
        _, ab = gds_to_lef(a.kit, Path(a.gds), a.cell, Path(a.out), directions=kv(a.dir),
                           uses=kv(a.use), bloat=a.bloat, cover=a.cover)
    except LefError as e:
        raise SystemExit(f"lef: {a.gds}: {e}")
    b = ab["boundary"]
    print(f"wrote {a.out}: {a.cell} {b.width() * ab['dbu']:g} x {b.height() * ab['dbu']:g} um, "
          f"pins {sorted(ab['pins'])}; layer names from {ab['map_source']}: {ab['names']}")


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
