"""The LVS size census (icicle.signoff.lvs.census): per device model and exact L, the total W
of the extracted netlist against the schematic, on the committed cases of tests/cases/census/
(each kit's own netlist forms: SKY130 bare um numbers, SG13G2 unit suffixes, fingers split,
a child cell expanded). An equal pair passes; an L one grid step longer and a W x 0.9 on one
device fail, planted on the layout side and on the schematic side."""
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
    assert len(d) == 1 and f"{model} L={l0} um: total W" in d[0], d


def test_fingers_and_hierarchy_sum():
    """SG13G2 case: the pmos drawn as two fingers of half W, the input pair in a child cell
    placed three times: totals as the schematic's W x m."""
    lay = _census("sg13g2", "layout", "pair")
    g = kitmod.load("sg13g2").grid
    assert lay[("sg13_lv_pmos", round(5.65 / g))] == pytest.approx(2.25)
    assert lay[("sg13_lv_nmos", round(2.34 / g))] == pytest.approx(6 * 2.25)


def test_option_scale_and_suffixes():
    """A netlist's own .option scale sets its bare numbers (the kit's convention otherwise);
    suffixes scale as SPICE reads them."""
    k = kitmod.load("sg13g2")
    c = census((CASES / "scale-option.spice").read_text(), "tail", k.length_scale, k.grid)
    assert c == {("sg13_lv_nmos", round(0.78 / k.grid)): pytest.approx(0.71)}
    assert spice_number("2.34u", 1.0) == pytest.approx(2.34e-6)
    assert spice_number("1.5meg", 1.0) == pytest.approx(1.5e6)
    assert spice_number("3m", 1.0) == pytest.approx(3e-3)
    assert spice_number("0.47", 1e-6) == pytest.approx(0.47e-6)


def test_off_grid_length_and_bad_number_raise():
    k = kitmod.load("sky130")
    text = ".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=0.42 l=0.1523\n.ends\n"
    with pytest.raises(CensusError, match="off the"):
        census(text, "c", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="not a number"):
        census(text.replace("w=0.42", "w={wx}"), "c", k.length_scale, k.grid)
    with pytest.raises(CensusError, match="no .subckt"):
        census(text, "nocell", k.length_scale, k.grid)
