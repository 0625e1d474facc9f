"""Antenna rules in the lean blocks' sign-off, on every kit (icicle.signoff.antenna, the
kit's own check; icicle.layout.antenna, the layout engine's estimate).

* every lean block (ota1_lean, ota2_lean, bias_lean) as the engine draws it passes the kit's
  antenna check; the engine's own estimate leaves no net without a tie-down at the kit's
  limit, and each diode it drew is on a net the estimate then finds tied down;
* OTA2 drawn with a diode on every net with gates and no diffusion (the kit's margin forced
  down): none on the OTA inputs, each in the flat netlist as the kit's device, LVS clean;
* a planted fault (tests/faults/antenna/long_gate_route.py: a long wire on the pin of a net
  with gates and no diffusion, on a COPY of OTA1's GDS) fails the kit's check, its ratio as
  the tool states it equal to the engine's estimate of that net; the same copy with the
  project's protection diode (icicle.layout.primitives.diode) on that wire passes;
* the check fails, never passes, when its report is missing, when a report line cannot be
  read, and on an empty GDS;
* the kit's antenna rule values in kits/<kit>/layout.yaml equal those of the kit's own files.
"""
from __future__ import annotations

import importlib
import importlib.util
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

from icicle import ROOT
from icicle import kit as kitmod
from icicle.layout import antenna as est
from icicle.layout import blocks as B
from icicle.layout import primitives as P
from icicle.layout.tech import Tech
from icicle.signoff import SignoffError, antenna
from icicle.signoff.lvs import lvs
from icicle.signoff.config import Step
from icicle.signoff.config import config as signoff_config

amod = importlib.import_module("icicle.signoff.antenna")   # the module (the package's
                                                            # `antenna` is its function)
KITS = kitmod.available()
BUILD = ROOT / "build" / "test_antenna"
FAULT = ROOT / "tests" / "faults" / "antenna" / "long_gate_route.py"
WIRE_UM = 400.0           # the planted wire's length
GROUP = "ICICLE_ANTENNA"
_RES: dict = {}


def _fault():
    spec = importlib.util.spec_from_file_location("long_gate_route", FAULT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _with_diode(t: Tech, src: Path, dst: Path, cell: str, wire: tuple):
    """src with the project's protection diode at the far end of the planted wire: the kit's
    diode (primitives.diode) and a via stack from its metal1 up to the wire's metal."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    d = P.diode(t, ly, well=True)       # its own well where the kit's diode is in one
    v = P.via_stack(t, ly, "metal1", "metal3")
    x0, y0, x1, y1 = (t.du(c) if c >= 0 else -t.du(-c) for c in wire)
    far = x0 if abs(x0 - top.bbox().center().x) > abs(x1 - top.bbox().center().x) else x1
    cx, cy = t.dsnap(far + (t.du(2.0) if far == x0 else -t.du(2.0))), t.dsnap((y0 + y1) // 2)
    c = kdb.Box(*(int(round(q / t.dbu)) for q in d.info["pins"]["C"]["box"])).center()
    top.insert(kdb.CellInstArray(d.cell.cell_index(), kdb.Trans(cx - c.x, cy - c.y)))
    top.insert(kdb.CellInstArray(v.cell.cell_index(), kdb.Trans(cx, cy)))
    top.flatten(True)
    ly.write(str(dst))


def _signed(kit: str) -> dict:
    """The lean blocks drawn, the planted copies made; every antenna check run (in parallel)."""
    if kit in _RES:
        return _RES[kit]
    kitmod.load(kit).pdk_path                  # a missing kit is a failure, not a skip
    t = Tech(kit)
    out = BUILD / kit
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    blocks = {}
    for name in B.LEAN_BLOCKS:
        b, spice, s = B.block(kit, name)
        gds = out / f"{s.name}.gds"
        b.ly.write(str(gds))
        blocks[name] = (b, s, gds)
    b1, s1, g1 = blocks["ota1_lean"]
    # the planted net: a port with gates and no tie-down, the least gate area (the ratio
    # grows fastest there)
    ports = set(s1.ports)
    cands = [na for n, na in b1.antenna.items() if n in ports and na.tiedown_area == 0]
    net = min(cands, key=lambda na: na.gate_area).net
    planted = out / "planted" / f"{s1.name}.gds"
    planted.parent.mkdir()
    wire = _fault().plant(kit, g1, planted, s1.name, net, WIRE_UM)
    patches.record(FAULT)                   # the planted file was applied in this run
    protected = out / "protected" / f"{s1.name}.gds"
    protected.parent.mkdir()
    _with_diode(t, planted, protected, s1.name, wire)
    # the blocks side by side in one cell: one check for all three (most of a check's time
    # is its start), violations placed by their block's box
    grp = kdb.Layout()
    grp.dbu = t.dbu
    top = grp.create_cell(GROUP)
    boxes, x = {}, 0
    for name, (b, s, g) in blocks.items():
        c = grp.create_cell(s.name)
        c.copy_tree(b.cell)
        bb = b.cell.bbox()
        tr = kdb.Trans(x - bb.left, -bb.bottom)
        top.insert(kdb.CellInstArray(c.cell_index(), tr))
        boxes[name] = bb.transformed(tr).to_dtype(t.dbu)
        x += bb.width() + t.du(20.0)
    group = out / "group.gds"
    grp.write(str(group))
    # OTA2 drawn with a diode on every net that has gates and no tie-down (the kit's margin
    # taken as FORCED): the engine's diodes where the kit's deck sees them, LVS compares them
    forced = _forced(kit, out / "forced")
    jobs = {"group": (group, GROUP), "planted": (planted, s1.name),
            "protected": (protected, s1.name)}
    with ThreadPoolExecutor(max_workers=4) as ex:
        fut = {k: ex.submit(antenna, kit, g, c, out / "ant" / k) for k, (g, c) in jobs.items()}
        fl = ex.submit(lvs, kit, forced["gds"], forced["cell"], forced["spice"],
                       out / "forced" / "lvs", ports=forced["ports"])
        reps = {k: f.result() for k, f in fut.items()}
        forced["lvs"] = fl.result()
    _RES[kit] = dict(blocks=blocks, boxes=boxes, net=net, planted=planted,
                     protected=protected, reps=reps, forced=forced)
    return _RES[kit]


FORCED = 1e-3


def _forced(kit: str, out: Path) -> dict:
    orig = est.config
    est.config = lambda t: dict(orig(t), margin=FORCED)
    try:
        b, spice, s = B.block(kit, "ota2_lean")
    finally:
        est.config = orig
    out.mkdir(parents=True)
    gds, sp = out / f"{s.name}.gds", out / f"{s.name}.spice"
    b.ly.write(str(gds))
    sp.write_text(spice)
    return dict(block=b, gds=gds, spice=sp, cell=s.name, ports=list(s.ports), text=spice)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("blk", list(B.LEAN_BLOCKS))
def test_lean_block_antenna_clean(kit, blk):
    r = _signed(kit)
    rep = r["reps"]["group"]
    box = r["boxes"][blk]
    mine = [v for v in rep.violations if v.location is None or box.enlarged(1.0, 1.0).contains(
        kdb.DPoint((v.location[0] + v.location[2]) / 2, (v.location[1] + v.location[3]) / 2))]
    assert not mine, rep.summary()
    assert rep.passed, rep.summary()            # and none anywhere else
    b = r["blocks"][blk][0]
    # the engine's estimate: no net without a tie-down at its limit; a diode for each net
    # that had asked for one, on that net, in the block's netlist
    t = Tech(kit)
    margin = est.config(t).get("margin", 1.0)
    for na in b.antenna.values():
        for f in na.figures:
            assert f.tied or f.limit is None or f.value < margin * f.limit, (na.net, f)
    for d in b.diodes:
        assert d.kind == "diode" and b.antenna[d.nodes[1]].tiedown_area > 0, d
        assert d.nodes[1] not in ("inp", "inn"), d


@pytest.mark.parametrize("kit", KITS)
def test_engine_diodes_lvs_clean(kit):
    """Every net with gates and no tie-down given a diode (the margin forced down): each
    diode is on such a net, none on the OTA inputs, each in the flat netlist as the kit's
    device, and LVS (the kit's flows, the size census, the port order) passes."""
    f = _signed(kit)["forced"]
    b = f["block"]
    model = kitmod.load(kit).data["devices"]["diode"]["model"]
    nets = {d.nodes[1] for d in b.diodes}
    assert len(nets) == len(b.diodes) >= 2, b.diodes
    assert not nets & {"inp", "inn"}, nets
    k = kitmod.load(kit)
    for d in b.diodes:
        line = next(ln for ln in f["text"].splitlines() if ln.split()[0] == f"X{d.name}")
        assert line == k.diode(d.name, *d.nodes, w=d.w, l=d.l, m=d.m), line
        assert model in line.split() and d.nodes[1] in line.split()
    bare = [n for n, na in b.antenna.items() if na.tiedown_area == 0 and not n.startswith("gate@")]
    assert set(bare) <= {"inp", "inn"}, bare
    assert f["lvs"].passed, f["lvs"].summary()


@pytest.mark.parametrize("kit", KITS)
def test_planted_long_route_fails(kit):
    """The long wire on a gate-only net fails the kit's check; the ratio the tool states for
    that net is the engine's estimate of the planted copy (the tools' own sums)."""
    r = _signed(kit)
    rep = r["reps"]["planted"]
    assert not rep.passed and rep.errors > 0, rep.summary()
    t = Tech(kit)
    ly = kdb.Layout()
    ly.read(str(r["planted"]))
    c = ly.cell("ota1_lean")
    e = est.estimate(t, c, est.label_pins(t, c))[r["net"]]
    worst = max(f.value for f in e.figures if f.limit and not f.tied)
    stated = [v.ratio for v in rep.violations if v.ratio is not None]
    assert stated, rep.summary()
    assert max(stated) == pytest.approx(worst, rel=0.02), (rep.summary(), e)


@pytest.mark.parametrize("kit", KITS)
def test_planted_route_with_diode_passes(kit):
    rep = _signed(kit)["reps"]["protected"]
    assert rep.passed, rep.summary()


@pytest.mark.parametrize("kit", KITS)
def test_cli_exit_codes(kit, tmp_path, monkeypatch):
    """python3 -m icicle.signoff antenna: 1 on violations (the planted copy's report), 0 on
    none, 2 when the check cannot run (no GDS)."""
    from icicle.signoff import __main__ as cli
    r = _signed(kit)
    args = ["antenna", "--kit", kit, "--cell", "ota1_lean", "--workdir", str(tmp_path)]
    for key, rc in (("planted", 1), ("protected", 0)):
        monkeypatch.setattr(cli, "antenna", lambda *a, _r=r["reps"][key]: _r)
        assert cli.main(args + ["--gds", str(r[key])]) == rc
    monkeypatch.undo()
    assert cli.main(args + ["--gds", str(tmp_path / "none.gds")]) == 2


@pytest.mark.parametrize("kit", KITS)
def test_empty_gds_fails(kit, tmp_path):
    ly = kdb.Layout()
    ly.create_cell("ota1_lean")
    g = tmp_path / "empty.gds"
    ly.write(str(g))
    with pytest.raises(SignoffError, match="empty"):
        antenna(kit, g, "ota1_lean", tmp_path / "w")
    with pytest.raises(SignoffError, match="no cell"):
        antenna(kit, g, "other", tmp_path / "w2")


def _tool(kit):
    return signoff_config(kit)["antenna"]["tool"]


@pytest.mark.parametrize("kit", KITS)
def test_missing_report_fails(kit, tmp_path, monkeypatch):
    """The tool runs (exit 0) but writes no report (the runner's database, Magic's check
    lines): SignoffError, not a pass."""
    r = _signed(kit)

    def quiet(cmd, cwd, label, log, **kw):
        Path(log).write_text("")
        return Step(label, 0.0, 0, Path(log))
    monkeypatch.setattr(amod, "run", quiet)                 # Magic's run
    monkeypatch.setattr(importlib.import_module("icicle.signoff.config"), "run", quiet)
    #                                                        a kit script's (config.kit_script)
    with pytest.raises(SignoffError, match="no report|did not run"):
        antenna(kit, r["blocks"]["ota1_lean"][2], "ota1_lean", tmp_path / "w")
    rep = r["reps"]["group"]                    # a real log cut before the check: the same
    if _tool(kit) == "magic":
        cut = rep.report.read_text(errors="replace").split("Running antenna checks.")[0]
        with pytest.raises(SignoffError, match="did not run"):
            amod.parse_magic(cut, "ota1_lean")


@pytest.mark.parametrize("kit", KITS)
def test_unread_report_line_fails(kit, tmp_path):
    """A violation line garbled, a report lacking the deck's sections: SignoffError."""
    r = _signed(kit)
    rep = r["reps"]["planted"]
    if _tool(kit) == "magic":
        text = rep.report.read_text(errors="replace")
        assert amod.parse_magic(text, "ota1_lean")                     # as written: read
        bad = re.sub(r"Effective antenna ratio (\S+)", "Effective antenna ratio n/a", text)
        with pytest.raises(SignoffError, match="unread"):
            amod.parse_magic(bad, "ota1_lean")
        more = text.replace("ICICLE_FEEDBACK", "Antenna violation detected somewhere\n"
                            "ICICLE_FEEDBACK")
        with pytest.raises(SignoffError, match="unread violation line"):
            amod.parse_magic(more, "ota1_lean")
        return
    cfg = signoff_config(kit)["antenna"]
    text = rep.report.read_text()
    assert amod.parse_lyrdb(rep.report, cfg["expect"])                # as written: read
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(re.sub(r"<value>polygon: \([^<]*\)</value>",
                          "<value>polygon: (garbled)</value>", text, count=1))
    with pytest.raises(SignoffError, match="unread value|without a shape"):
        amod.parse_lyrdb(bad, cfg["expect"])
    gone = tmp_path / "gone.lyrdb"
    gone.write_text(re.sub(r"<category>\s*<name>'?Ant\.g'?</name>.*?</category>", "", text,
                           flags=re.S))
    with pytest.raises(SignoffError, match="lacks the expected sections"):
        amod.parse_lyrdb(gone, cfg["expect"])


def _fact(t: Tech, a: dict, path: str):
    if path.startswith("diode."):
        return t.rule("diode", path.split(".", 1)[1])
    v = a
    for p in path.split("."):
        v = v[int(p)] if isinstance(v, list) else v[p]
    return v


@pytest.mark.parametrize("kit", KITS)
def test_antenna_rules_are_the_kits(kit):
    """Every number of layout.yaml's antenna section (and the diode's size facts) stands in
    the kit's own deck / tech file, read now (antenna.sources); every group number has one."""
    t = Tech(kit)
    a = yaml.safe_load((ROOT / "kits" / kit / "layout.yaml").read_text())["antenna"]
    pdk = t.kit.pdk_path
    seen = set()
    for src in a["sources"]:
        f = pdk / src["file"]
        assert f.is_file(), f
        m = re.search(src["pattern"], f.read_text(errors="replace"), re.S)
        assert m, (src["fact"], src["file"])
        found = m.group(src.get("group", 1))
        want = _fact(t, a, src["fact"])
        if isinstance(want, str):
            assert found == want, (src["fact"], found, want)
        else:
            assert float(found) == pytest.approx(float(want), rel=1e-9), (src["fact"], found)
        seen.add(src["fact"])
    need = {"tiedown_area"} if a.get("tiedown_area") else set()
    for i, g in enumerate(a["groups"]):
        need.add(f"groups.{i}.ratio")
        if g.get("ratio_diode") is not None:
            need.add(f"groups.{i}.ratio_diode")
        for j, _ in enumerate(g.get("diode") or []):
            need.add(f"groups.{i}.diode.{j}")
    for lay in (a.get("thickness") or {}):
        need.add(f"thickness.{lay}")
    need |= {"diode.min_side"}
    assert need <= seen, sorted(need - seen)
