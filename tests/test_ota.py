"""OTA short-form benches on both kits: spec rows, opcheck planted fault, circuit planted fault.

Runtime: the AC benches take ~5 s (sg13g2) and ~15 s (sky130) on 2 cores.
"""
import pytest

from icicle import check
from icicle.sim import ota_benches as ob

OTA_ROWS = {"ota1_gain", "ota2_gain", "ota1_gbw", "ota2_gbw", "ota_pm", "cmfb_pm",
            "cmfb_error"}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ota_short_form_passes_spec(kit):
    out = ob.run(kit, full=False, workers=2)
    res = [r for r in check.evaluate(kit, recs=out["records"]) if r["id"] in OTA_ROWS]
    assert res, "no OTA figures measured"
    fails = [check.fmt(r) for r in res if not r["ok"]]
    assert not fails, "\n".join(fails)


def test_opcheck_flags_input_pair_at_lmin():
    out = ob.run("sg13g2", fault="pair_lmin", record=False, workers=2)
    rows = {r["device"]: r for r in out["opcheck"]["ota1"]}
    m1 = rows["xo.xm1"]
    assert any("Lmin" in f for f in m1["flags"]), m1
    print("planted opcheck fault:", m1["device"], m1["flags"])


def test_cc_half_fails_phase_margin():
    out = ob.run("sg13g2", fault="cc_half", record=False, workers=2)
    pm = [r for r in check.evaluate("sg13g2", recs=out["records"])
          if r["id"] == "ota_pm" and r.get("ota") == "ota1"]
    bad = [r for r in pm if not r["ok"]]
    assert bad, "halving the Miller cap did not fail ota_pm"
    print("planted circuit fault (Cc halved):", check.fmt(bad[0]))
