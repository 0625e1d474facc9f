"""OTA short form on both kits (AC + swing benches after the op-point sizing loop): every OTA
spec row passes and the op check is clean; planted faults: input pair at Lmin (op check),
Miller cap halved (ota_pm), output CMFB sense caps disconnected (cmfb_error).

Runtime (2 cores): sizing loop ~70 s (sky130, first run; cached in build/) + ~20 s (sg13g2);
short forms ~65 s each; fault runs: two AC-only (~3 s), one swing-only sg13g2 at ss/125 C (~25 s).
"""
import sys
from pathlib import Path

import pytest

from icicle import check, unmet
from icicle import kit as kitmod
from icicle.sim import measured
from icicle.sim import ota_benches as ob

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

FAULTS = Path(__file__).parent / "faults" / "ota"


def planted(kit: str, name: str) -> dict:
    """texts for ob.run: OTA1's subcircuit as ota_benches generates it, with the planted
    patch tests/faults/ota/<kit>-ota1-<name>.patch applied (strict: a patch that no longer
    applies fails the test)."""
    k = kitmod.load(kit)
    b = ob.budget_from_file(kit)
    text = ob.netlist(k, b, trim=ob.tune(k, b, workers=2))["subs"]["ota1"].spice()
    out = patches.apply(FAULTS / f"{kit}-ota1-{name}.patch", text)
    assert out != text
    return {"ota1": out}


def _planted_run(kit, name, **kw):
    return ob.run(kit, record=False, workers=2, texts=planted(kit, name),
                  root=ob.ROOT / "build" / kit / "sim" / f"ota_planted_{name}", **kw)

OTA_ROWS = {"ota1_gain", "ota2_gain", "ota1_gbw", "ota2_gbw", "ota_pm", "cmfb_pm",
            "cmfb_error", "ota_swing"}


def _rows(kit, out):
    return [r for r in check.evaluate(kit, recs=out["records"]) if r["id"] in OTA_ROWS]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ota_short_form_passes_spec(kit):
    out = ob.run(kit, full=False, workers=2, benches=("ac", "swing"))
    res = _rows(kit, out)
    # every row measured (a row silently missing would pass)
    assert {r["id"] for r in res} == OTA_ROWS, OTA_ROWS - {r["id"] for r in res}
    # every row passes, or fails at a condition where it stands on the unmet list
    errs = unmet.fresh(kit, res)
    assert not errs, "\n".join(errs)
    bad = [(w, r["device"], r["flags"]) for w, rs in out["opcheck"].items() for r in rs
           if not r["ok"]]
    assert set(out["opcheck"]) == {"ota1", "ota2"}
    assert not bad, bad
    # the committed records are this netlist's and reproduce here (records/<kit>/figures)
    assert measured.reproduce(kit, out["records"], out["net"]["text"],
                              ("ota_tb-ac", "ota_tb-swing")) == []


def test_opcheck_flags_input_pair_at_lmin():
    out = _planted_run("sg13g2", "pair_lmin", benches=("ac",))
    rows = {r["device"]: r for r in out["opcheck"]["ota1"]}
    m1 = rows["xo.xm1"]
    assert any("Lmin" in f for f in m1["flags"]), m1
    assert m1["l"] == pytest.approx(kitmod.load("sg13g2").lmin)     # read from the text run
    print("planted opcheck fault:", m1["device"], m1["flags"])


def test_cc_half_fails_phase_margin():
    out = _planted_run("sg13g2", "cc_half", benches=("ac",))
    pm = [r for r in check.evaluate("sg13g2", recs=out["records"])
          if r["id"] == "ota_pm" and r.get("ota") == "ota1"]
    bad = [r for r in pm if not r["ok"]]
    assert bad, "halving the Miller cap did not fail ota_pm"
    print("planted circuit fault (Cc halved):", check.fmt(bad[0]))


def test_no_cmfb_fails_cmfb_error():
    out = _planted_run("sg13g2", "no_cmfb", benches=("swing",), only_ss125=True)
    ce = [r for r in check.evaluate("sg13g2", recs=out["records"])
          if r["id"] == "cmfb_error" and r.get("ota") == "ota1"]
    assert ce, "no cmfb_error measured"
    bad = [r for r in ce if not r["ok"]]
    assert bad, "disconnecting the output CMFB sense caps did not fail cmfb_error"
    print("planted circuit fault (CMFB disconnected):", check.fmt(bad[0]))


# ---- integrator settling / slew (ota_tb-settle), at the slow hot corner (the worst measured
# of tt/27, ss/125, ff/-40 at 90 % supply on both kits; ~20 s per run)
SETTLE_ROWS = {"ota1_settle", "ota2_settle", "ota1_slew", "ota2_slew"}
_SETTLE: dict = {}
_NET: dict = {}


def _settle(kit, plant=None):
    if (kit, plant) not in _SETTLE:
        kw = dict(benches=("settle",), only_ss125=True)
        out = (_planted_run(kit, plant, **kw) if plant
               else ob.run(kit, record=True, workers=2, **kw))
        _NET[(kit, plant)] = out["net"]["text"]
        _SETTLE[(kit, plant)] = {r["id"]: r for r in check.evaluate(kit, recs=out["records"])
                                 if r["id"] in SETTLE_ROWS}
    return _SETTLE[(kit, plant)]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_settle_rows_against_spec_and_unmet_list(kit):
    """Settling and slew of both OTAs at ss/125 C measured here: each row passes, or it fails
    and stands on the unmet list as a failure of that condition (OTA1 settling on both kits
    today); a listed failure that passes here is stale and fails this test."""
    rows = _settle(kit)
    assert set(rows) == SETTLE_ROWS, SETTLE_ROWS - set(rows)
    errs = unmet.fresh(kit, list(rows.values()))
    assert not errs, "\n".join(errs)
    assert measured.reproduce(kit, list(rows.values()), _NET[(kit, None)],
                              ("ota_tb-settle",)) == []


def test_starved_tail_fails_settling():
    """Planted (tests/faults/ota/sg13g2-ota1-tail_starved.patch): OTA1's tail at ~1/16 of
    its current; the settling row must fail by far more than the unplanted error (measured
    0.178 against 4.0e-4 on sg13g2)."""
    rows = _settle("sg13g2", "tail_starved")
    r = rows["ota1_settle"]
    assert not r["ok"] and r["value"] > 100 * _settle("sg13g2")["ota1_settle"]["value"], \
        check.fmt(r)
