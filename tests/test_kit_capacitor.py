"""The MIM capacitor facts of kits/<kit>/kit.yaml against the kit's own files and ngspice.

Each fact (capacitance per area and per perimeter, the plate growth dw, the plate size range,
the mismatch) names where it stands in the kit's files (capacitor.sources); the files are:
  sky130: libs.tech/combined/continuous/parameters_cap_nom.spice (sw_cap_mim_ca, sw_cap_mim_dw),
          libs.tech/combined/continuous/models_capacitors.spice (the model's form),
          libs.tech/combined/continuous/models_global.spice (sw_mm_cmim),
          libs.tech/magic/sky130A.tcl (the device generator's plate range)
  sg13g2: libs.tech/ngspice/models/cornerCAP.lib (cap_carea of cap_typ),
          libs.tech/ngspice/models/capacitors_mod.lib (cmim_core's CJSW, the w/l units),
          libs.tech/ngspice/models/capacitors_mod_mismatch.lib (1 % / sqrt(area in um2)),
          libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json (cmim_minLW,
          cmim_maxLW, cmim_caspec, cmim_cpspec, Mim_a, Mim_f, Mim_g),
          libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc (MIM.a, MIM.f)
A test holds this list to kit.yaml. Independently, ngspice measures plates of three sizes (the
capacitance) and a fixed-seed Monte Carlo of the kit's mismatch section (the mismatch).
"""
from __future__ import annotations

import copy

import pytest

from icicle import kit as kitmod
from icicle.analysis import devfit

KITS = ["sky130", "sg13g2"]
FACTS = ("c_area", "c_perim", "dw", "wmin", "wmax", "mismatch")
FILES = {
    "sky130": {"libs.tech/combined/continuous/parameters_cap_nom.spice",
               "libs.tech/combined/continuous/models_capacitors.spice",
               "libs.tech/combined/continuous/models_global.spice",
               "libs.tech/magic/sky130A.tcl"},
    "sg13g2": {"libs.tech/ngspice/models/cornerCAP.lib",
               "libs.tech/ngspice/models/capacitors_mod.lib",
               "libs.tech/ngspice/models/capacitors_mod_mismatch.lib",
               "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
               "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"},
}


def _planted(kit: kitmod.Kit, **cap) -> kitmod.Kit:
    d = copy.deepcopy(kit.data)
    d["capacitor"].update(cap)
    return kitmod.Kit(kit.name, kit.dir, d)


def _bad(k: kitmod.Kit, fact: str) -> list[dict]:
    return [r for r in k.capacitor_sources() if r["fact"] == fact and not r["ok"]]


@pytest.mark.parametrize("kit", KITS)
def test_every_fact_stands_in_the_kits_files(kit):
    k = kitmod.load(kit)
    rows = k.capacitor_sources()
    assert {r["file"] for r in rows} == FILES[kit]
    assert not [r["why"] for r in rows if not r["ok"]]
    for fact in FACTS:
        assert any(r["fact"] == fact for r in rows), f"{kit}: {fact} has no source in the kit"


def test_sg13g2_floor_is_cmim_not_rfcmim():
    """cap_cmim's floor is the PyCell's 1.14 um and the 1.3 um2 area rule: a square plate of
    1.145 um (1.14 um is 1.2996 um2, one grid step short of the area rule)."""
    k = kitmod.load("sg13g2")
    assert k.plate_sides() == (1.145, 75.0)
    lo = k.plate_sides()[0]
    assert lo ** 2 >= 1.3 > (lo - k.grid) ** 2
    # the former floor, cap_rfcmim's 7 um note, is caught in every file that gives the floor
    bad = _bad(_planted(k, wmin=7.0), "wmin")
    assert len(bad) == 3 and all("says 1.14" in r["why"] for r in bad)


@pytest.mark.parametrize("kit", KITS)
def test_planted_fact_one_step_off_is_caught(kit):
    k = kitmod.load(kit)
    for fact in ("c_area", "mismatch", "wmin", "wmax"):
        v = float(k.data["capacitor"][fact])
        assert not _bad(_planted(k, **{fact: v}), fact)                  # as the kit says
        for f in (1 + 1e-6, 1 - 1e-6):                                   # one part in 1e6 off
            assert _bad(_planted(k, **{fact: v * f}), fact), (kit, fact, f)
    # a form-checked fact (its pattern is the model's equation): any other value fails
    form = [r["fact"] for r in k.capacitor_sources() if r["found"] == 0.0]
    assert form
    for fact in form:
        assert _bad(_planted(k, **{fact: 1e-3 * (0.15 if fact == "dw" else 1e-15)}), fact)


def test_planted_source_that_is_not_in_the_file_is_caught():
    k = kitmod.load("sg13g2")
    d = copy.deepcopy(k.data)
    d["capacitor"]["sources"]["wmin"][0]["pattern"] = '"cmim_minLW_nokit": "([0-9.]+)u"'
    rows = kitmod.Kit(k.name, k.dir, d).capacitor_sources()
    assert [r["why"] for r in rows if not r["ok"]] == [
        "pattern not found in libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"]
    d["capacitor"]["sources"]["wmin"][0]["file"] = "libs.tech/nokit/tech.json"
    rows = kitmod.Kit(k.name, k.dir, d).capacitor_sources()
    assert len([r for r in rows if not r["ok"] and r["why"].startswith("no file")]) == 1


@pytest.mark.parametrize("kit", KITS)
def test_plate_capacitance_against_ngspice(kit, tmp_path):
    """ngspice's capacitance of the smallest plate, a 10 x 10 um plate and a long one against
    Kit.cap_value (area, perimeter and dw): within 1e-4 (ngspice prints 7 digits)."""
    k = kitmod.load(kit)
    lo = k.plate_sides()[0]
    sizes = [(lo, lo), (10.0, 10.0), (lo, 20.0)]
    sim = devfit.mim_plates(k, sizes, tmp_path)
    for (w, l), c in zip(sizes, sim):
        assert abs(c / k.cap_value(w, l) - 1) < 1e-4, (kit, w, l, c)
    # the check has teeth: a perimeter term dropped (or dw dropped) moves the small plate
    wrong = _planted(k, c_perim=0.0, dw=0.0)
    assert abs(sim[0] / wrong.cap_value(lo, lo) - 1) > 1e-2


@pytest.mark.parametrize("kit", KITS)
def test_plate_mismatch_against_monte_carlo(kit, tmp_path):
    """sigma(dC/C) of a 10 x 10 um plate, 200 fixed-seed samples of the kit's mismatch
    section (sd of the estimate 5 %), against Kit.cap_mismatch: within 0.8..1.25, so a factor
    sqrt(2) (one plate taken for a pair) or 2 fails."""
    k = kitmod.load(kit)
    ratio = devfit.mim_mismatch(k, 10.0, 10.0, tmp_path) / k.cap_mismatch(10.0, 10.0)
    assert 0.8 < ratio < 1.25, (kit, ratio)
    for f in (2 ** 0.5, 2.0, 0.5):
        wrong = _planted(k, mismatch=float(k.data["capacitor"]["mismatch"]) * f)
        r = ratio * k.cap_mismatch(10.0, 10.0) / wrong.cap_mismatch(10.0, 10.0)
        assert not 0.8 < r < 1.25


@pytest.mark.parametrize("kit", KITS)
def test_square_plate_is_the_least_on_the_grid(kit):
    """Kit.square_plate: a side on the grid whose plate holds at least c, one grid step less
    holding less; the kit's smallest side below its range, its largest above."""
    k = kitmod.load(kit)
    lo, hi = k.plate_sides()
    for c in (k.cap_value(lo, lo) * 1.5, 9.245e-15, 50e-15, 0.2e-12):
        s = k.square_plate(c)
        assert abs(s / k.grid - round(s / k.grid)) < 1e-6, s
        assert k.cap_value(s, s) >= c > k.cap_value(s - k.grid, s - k.grid), (c, s)
    assert k.square_plate(0.0) == pytest.approx(lo)
    assert k.square_plate(10 * k.cap_value(hi, hi)) == pytest.approx(hi)
