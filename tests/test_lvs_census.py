"""The LVS finger census (icicle.signoff.lvs.census): per device model, exact L and exact W per
finger, the number of fingers of the extracted netlist against the schematic's, on the
committed cases of tests/cases/census/ (each kit's own netlist forms: SKY130 bare um numbers,
SG13G2 unit suffixes, fingers split, a child cell expanded). An equal pair passes; an L one
grid step longer and a W x 0.9 on one device fail, planted on the layout side and on the
schematic side; so do a finger one grid step wider beside its twin one step narrower (the
total W unchanged) and one finger of 2 W for two of W (the multiplicity)."""
from __future__ import annotations

from pathlib import Path

import pytest

from icicle import kit as kitmod
from icicle.signoff.lvs import CensusError, census, compare_census, spice_number

CASES = Path(__file__).parent / "cases" / "census"
KITS = ["sky130", "sg13g2"]          # the two netlist forms of the committed cases


def _census(kit, side, cell):
    k = kitmod.load(kit)
    return census((CASES / f"{kit}-{side}.spice").read_text(), cell, k.length_scale, k.grid)


def _diff(kit, lay_cell, sch_cell):
    return compare_census(_census(kit, "layout", lay_cell), _census(kit, "schematic", sch_cell),
                          kitmod.load(kit).grid)


@pytest.mark.parametrize("kit", KITS)
def test_equal_pair_passes(kit):
    lay, sch = _census(kit, "layout", "pair"), _census(kit, "schematic", "pair")
    assert lay and set(lay) == set(sch)
    assert _diff(kit, "pair", "pair") == []


# the faulted input device: (model, L um) of the nominal and the lengthened device
FAULT = {"sky130": ("sky130_fd_pr__pfet_01v8", "1.35", "1.355"),
         "sg13g2": ("sg13_lv_nmos", "2.34", "2.345")}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_l_one_grid_step_fails(kit, side):
    cells = ("pair_lstep", "pair") if side == "layout" else ("pair", "pair_lstep")
    d = _diff(kit, *cells)
    model, l0, l1 = FAULT[kit]
    assert len(d) == 2, d                     # W moved from the nominal L to the longer one
    assert any(f"{model} L={l1} um" in x for x in d), d
    assert any(f"{model} L={l0} um" in x for x in d), d


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_w_times_09_fails(kit, side):
    cells = ("pair_w09", "pair") if side == "layout" else ("pair", "pair_w09")
    d = _diff(kit, *cells)
    model, l0, _ = FAULT[kit]
    w0, w1 = W09[kit]
    # the in_a fingers moved from the nominal W to 0.9 W: both sizes named
    assert len(d) == 2, d
    assert any(f"{model} L={l0} um W={w0} um per finger" in x for x in d), d
    assert any(f"{model} L={l0} um W={w1} um per finger" in x for x in d), d


W09 = {"sky130": ("0.47", "0.425"), "sg13g2": ("2.25", "2.025")}     # nominal, 0.9 W


def _pair(model: str, w_a: list, w_b: list, sides=("a", "b")) -> str:
    """A one-cell netlist: the fingers of two matched devices (W per finger in um)."""
    lines = [".subckt p da db g s b"]
    for side, ws in zip(sides, (w_a, w_b)):
        for i, w in enumerate(ws):
            lines.append(f"X{side}{i} d{side} g s b {model} w={w} l=1")
    return "\n".join(lines + [".ends", ""])


def test_twin_fingers_one_step_apart_fail():
    """One finger of a one grid step wider, its twin in b one step narrower: the total W per
    model and L is unchanged, the census names both sizes."""
    k = kitmod.load("sky130")
    m = "sky130_fd_pr__nfet_01v8"
    nom = census(_pair(m, [0.62, 0.62], [0.62, 0.62]), "p", k.length_scale, k.grid)
    bad = census(_pair(m, [0.625, 0.62], [0.615, 0.62]), "p", k.length_scale, k.grid)
    d = compare_census(bad, nom, k.grid)
    assert len(d) == 3, d
    assert any("W=0.625 um per finger: layout 1, schematic 0" in x for x in d), d
    assert any("W=0.615 um per finger: layout 1, schematic 0" in x for x in d), d
    assert any("W=0.62 um per finger: layout 2, schematic 4" in x for x in d), d
    assert compare_census(nom, nom, k.grid) == []


def test_multiplicity_fails():
    """One finger of 1.24 um for two of 0.62 um (the same total W): the census fails, on each
    side; nf=2 of a total W of 1.24 um is two fingers of 0.62 um and passes."""
    k = kitmod.load("sky130")
    m = "sky130_fd_pr__nfet_01v8"
    two = census(_pair(m, [0.62, 0.62], [0.62]), "p", k.length_scale, k.grid)
    one = census(_pair(m, [1.24], [0.62]), "p", k.length_scale, k.grid)
    assert compare_census(one, two, k.grid) and compare_census(two, one, k.grid)
    nf2 = census(".subckt p da db g s b\nXa da g s b " + m + " w=1.24 l=1 nf=2\n"
                 "Xb db g s b " + m + " w=0.62 l=1\n.ends\n", "p", k.length_scale, k.grid)
    assert compare_census(nf2, two, k.grid) == []


def test_fingers_and_hierarchy_sum():
    """SG13G2 case: the pmos drawn as two fingers of half W, the input pair in a child cell
    placed three times: the fingers counted as the schematic's nf x m."""
    lay = _census("sg13g2", "layout", "pair")
    g = kitmod.load("sg13g2").grid
    assert lay[("sg13_lv_pmos", round(5.65 / g), round(1.125 / g))] == 2
    assert lay[("sg13_lv_nmos", round(2.34 / g), round(2.25 / g))] == 6
    assert lay == _census("sg13g2", "schematic", "pair")


def test_option_scale_and_suffixes():
    """A netlist's own .option scale sets its bare numbers (the kit's convention otherwise);
    suffixes scale as SPICE reads them."""
    k = kitmod.load("sg13g2")
    c = census((CASES / "scale-option.spice").read_text(), "tail", k.length_scale, k.grid)
    assert c == {("sg13_lv_nmos", round(0.78 / k.grid), round(0.355 / k.grid)): 2}
    assert spice_number("2.34u", 1.0) == pytest.approx(2.34e-6)
    assert spice_number("1.5meg", 1.0) == pytest.approx(1.5e6)
    assert spice_number("3m", 1.0) == pytest.approx(3e-3)
    assert spice_number("0.47", 1e-6) == pytest.approx(0.47e-6)


def test_off_grid_size_and_bad_number_raise():
    k = kitmod.load("sky130")
    text = ".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=0.42 l=0.1523\n.ends\n"
    with pytest.raises(CensusError, match="off the"):
        census(text, "c", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="W per finger=0.2125 um is off the"):
        census(text.replace("l=0.1523", "l=0.15 nf=2").replace("w=0.42", "w=0.425"),
               "c", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="not a number"):
        census(text.replace("w=0.42", "w={wx}"), "c", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="no .subckt"):
        census(text, "nocell", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="no count"):
        census(text.replace("l=0.1523", "l=0.15 m=1.5"), "c", k.length_scale, k.grid)
