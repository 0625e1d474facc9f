"""The spec check compares measured figures with limits and fails on a violating figure."""
import pytest

from icicle import check, spec


def rec(i, v, corner="tt"):
    return {"id": i, "kit": "sky130", "corner": corner, "temp": 27, "supply": 1.8, "value": v,
            "bench": "t", "unit": ""}


def test_pass_and_margin():
    r = check.evaluate("sky130", recs=[rec("current", 40.0)])
    assert r[0]["ok"] and r[0]["margin"] == pytest.approx(60.0)


def test_planted_violation_fails():
    r = check.evaluate("sky130", recs=[rec("current", 120.0), rec("sndr_peak", 71.9)])
    assert not any(x["ok"] for x in r)


def test_range_row():
    ok, bad = check.evaluate("sky130", recs=[rec("clock_nonoverlap", 2.0),
                                             rec("clock_nonoverlap", 0.5)])
    assert ok["ok"] and not bad["ok"]


def test_unknown_id_is_an_error():
    with pytest.raises(KeyError, match="no spec row"):
        check.evaluate("sky130", recs=[rec("bogus", 1.0)])
