"""The lean OTA1's post-layout view (icicle.sim.ota_lean_pex) on both kits: drawn, extracted
(C: devices, coupling and ground capacitances), its AC and settling benches at tt 27 C nominal
supply with the schematic OTA and with the extracted one, in one run.

Held: the extracted netlist carries parasitic capacitors and the schematic's MOSFETs (merged as
LVS does: the same count, the same width per kind and length; one unit taken away is caught);
the run's configuration is the spec's (corner tt, 27 C, the kit's supply, fs); the extracted
GBW over the schematic's measured in the same run at the same condition (spec row
pex_gbw_ratio, 0.9-1.1; a miss stands on the unmet list); the extracted GBW and settling error
held to the spec's rows (ota1_gbw, ota1_settle) and the unmet list; the committed extracted records
reproduce; the op check of the extracted devices clean.
"""
from __future__ import annotations

import pytest

from icicle import check, spec, unmet
from icicle import kit as kitmod
from icicle.sim import measured
from icicle.sim import ota_lean_benches as ob
from icicle.sim import ota_lean_pex as op

KITS = ("sky130", "sg13g2")
GBW_TOL = 0.10          # the spec's pex_gbw_ratio: the extracted GBW within 10 % of the schematic's
_RUN: dict = {}


@pytest.fixture
def pex_run(tmp_path_factory):
    def get(kit):
        if kit not in _RUN:
            _RUN[kit] = op.run(kit, workdir=tmp_path_factory.mktemp(f"ota_lean_pex_{kit}"),
                               workers=2, progress=False)
        return _RUN[kit]
    return get


def _spec_supply(kit: str) -> float:
    return float(next(r["limit"] for r in spec.rows_for(spec.load(), kit)
                      if r.get("setting") == "supply"))


def test_configuration_is_the_specs():
    s = spec.setup()
    c, t, f = op.CONDITION
    assert (c, f) == ("tt", 1.0)
    assert t == 27.0 and t in [float(x) for x in s["temps"]]
    assert ob.FS == pytest.approx(float(s["fs_hz"]))
    for k in KITS:
        assert c in kitmod.load(k).corners
        assert kitmod.load(k).supply * f == pytest.approx(_spec_supply(k))


@pytest.mark.parametrize("kit", KITS)
def test_extraction_carries_parasitics_and_the_schematics_mosfets(kit, pex_run):
    out = pex_run(kit)
    el = out["extracted"]["elements"]
    fx = out["facts"]
    print(f"\n{kit}: {fx['c_count']} capacitors, {fx['c_total_fF']:.1f} fF; MOSFETs "
          f"{fx['mos_units']} units ({fx['mos_merged']} merged), schematic "
          f"{fx['mos_schematic_units']} units ({fx['mos_schematic']} merged); at the pins "
          f"{fx['node_c_fF']}")
    assert len(el["c"]) > 0 and fx["c_total_fF"] > 0
    assert all(fx["node_c_fF"][n] > 0 for n in ("inp", "inn", "outp", "outn"))
    got = op.merged(op.extracted_mos(el))
    want = op.merged(op.schematic_mos(out["extracted"]["ota"]))
    assert len(got) == len(want) and got == want
    # one extracted unit fewer: its device's width (or the device) differs
    assert op.merged(op.extracted_mos(dict(el, mos=el["mos"][1:]))) != want


@pytest.mark.parametrize("kit", KITS)
def test_extracted_gbw_within_ten_percent_of_the_schematics(kit, pex_run):
    out = pex_run(kit)
    print("\n" + op.table(out))
    q = out["rows"][op.VIEW]["ugf"] / out["rows"][op.SCHEMATIC]["ugf"]
    rec = next(r for r in out["records"] if r["id"] == "pex_gbw_ratio")
    assert rec["value"] == pytest.approx(q) and rec["view"] == op.VIEW
    # the spec's row is the target: a ratio past it fails, and stands on the list or fails here
    ev = next(r for r in check.evaluate(kit, recs=[rec]))
    assert ev["ok"] is (abs(q - 1) <= GBW_TOL)
    errs = unmet.fresh(kit, check.evaluate(kit, recs=out["records"]))
    assert not errs, "\n".join(errs)


@pytest.mark.parametrize("kit", KITS)
def test_extracted_figures_within_the_spec(kit, pex_run):
    """The extracted view's records at the spec's condition; its GBW and settling error held
    to the rows' limits and the unmet list."""
    out = pex_run(kit)
    ev = {r["id"]: r for r in check.evaluate(kit, recs=out["records"])}
    assert {"ota1_gbw", "ota1_settle"} <= set(ev)
    for r in ev.values():
        assert (r["view"], r["design"], r["corner"], r["temp"]) == (op.VIEW, "lean", "tt", 27.0)
        assert r["supply"] == pytest.approx(_spec_supply(kit))
    # each passes its row, or fails where it stands on the unmet list with its figure
    errs = unmet.fresh(kit, list(ev.values()))
    assert not errs, "\n".join(errs)


@pytest.mark.parametrize("kit", KITS)
def test_committed_extracted_records_reproduce(kit, pex_run):
    """The committed extracted records (records/<kit>/figures/ota_lean.json, view 'extracted')
    are of the netlist extracted and simulated now, and their values come back."""
    out = pex_run(kit)
    assert measured.reproduce(kit, out["records"], out["nets"][op.VIEW],
                              ("ota_lean_tb-ac", "ota_lean_tb-settle"), rel=2e-3) == []


@pytest.mark.parametrize("kit", KITS)
def test_extracted_op_check_is_clean(kit, pex_run):
    """The AC job printed every extracted unit's op point (the CMFB's switches work in triode
    by design): each one saturated, the pairs' Veff in the window at tt."""
    out = pex_run(kit)
    r = out["rows"][op.VIEW]
    units = [o for o in r["opcheck"] if o["device"].startswith("xo.")]
    n_sw = sum(1 for d in op.units(kitmod.load(kit), out["extracted"]["ota"],
                                   out["extracted"]["elements"]) if "switch" in d["role"])
    assert len(units) == out["facts"]["mos_units"] - n_sw > 0
    bad = [(o["device"], o["flags"]) for o in r["opcheck"] if not o["ok"]]
    assert not bad, bad
