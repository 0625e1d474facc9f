"""OTA short form on both kits (AC + swing benches after the op-point sizing loop): every OTA
spec row passes and the op check is clean; planted faults: input pair at Lmin (op check),
Miller cap halved (ota_pm), output CMFB sense caps disconnected (cmfb_error).

Runtime (2 cores): sizing loop ~70 s (sky130, first run; cached in build/) + ~20 s (sg13g2);
short forms ~65 s each; fault runs: two AC-only (~3 s), one swing-only sg13g2 at ss/125 C (~25 s).
"""
import pytest

from icicle import check
from icicle.sim import ota_benches as ob

OTA_ROWS = {"ota1_gain", "ota2_gain", "ota1_gbw", "ota2_gbw", "ota_pm", "cmfb_pm",
            "cmfb_error", "ota_swing"}


def _rows(kit, out):
    return [r for r in check.evaluate(kit, recs=out["records"]) if r["id"] in OTA_ROWS]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ota_short_form_passes_spec(kit):
    out = ob.run(kit, full=False, workers=2)
    res = _rows(kit, out)
    # every row measured (a row silently missing would pass)
    assert {r["id"] for r in res} == OTA_ROWS, OTA_ROWS - {r["id"] for r in res}
    fails = [check.fmt(r) for r in res if not r["ok"]]
    assert not fails, "\n".join(fails)
    bad = [(w, r["device"], r["flags"]) for w, rs in out["opcheck"].items() for r in rs
           if not r["ok"]]
    assert set(out["opcheck"]) == {"ota1", "ota2"}
    assert not bad, bad


def test_opcheck_flags_input_pair_at_lmin():
    out = ob.run("sg13g2", fault="pair_lmin", record=False, workers=2,
                 benches=("ac",))
    rows = {r["device"]: r for r in out["opcheck"]["ota1"]}
    m1 = rows["xo.xm1"]
    assert any("Lmin" in f for f in m1["flags"]), m1
    print("planted opcheck fault:", m1["device"], m1["flags"])


def test_cc_half_fails_phase_margin():
    out = ob.run("sg13g2", fault="cc_half", record=False, workers=2, benches=("ac",))
    pm = [r for r in check.evaluate("sg13g2", recs=out["records"])
          if r["id"] == "ota_pm" and r.get("ota") == "ota1"]
    bad = [r for r in pm if not r["ok"]]
    assert bad, "halving the Miller cap did not fail ota_pm"
    print("planted circuit fault (Cc halved):", check.fmt(bad[0]))


def test_no_cmfb_fails_cmfb_error():
    out = ob.run("sg13g2", fault="no_cmfb", record=False, workers=2,
                 benches=("swing",), only_ss125=True)
    ce = [r for r in check.evaluate("sg13g2", recs=out["records"])
          if r["id"] == "cmfb_error" and r.get("ota") == "ota1"]
    assert ce, "no cmfb_error measured"
    bad = [r for r in ce if not r["ok"]]
    assert bad, "disconnecting the output CMFB sense caps did not fail cmfb_error"
    print("planted circuit fault (CMFB disconnected):", check.fmt(bad[0]))
