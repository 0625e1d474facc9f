"""The specification table holds every brief row and no unjustified weaker limit."""
import copy

from icicle import spec


def test_table_is_sound():
    assert spec.check(spec.load(), spec.load_brief()) == []


def test_missing_brief_row_is_caught():
    rows = [r for r in spec.load() if r["id"] != "area"]
    errs = spec.check(rows, spec.load_brief())
    assert any("brief row 'area'" in e for e in errs)


def test_weaker_limit_without_reason_is_caught():
    rows = copy.deepcopy(spec.load())
    next(r for r in rows if r["id"] == "sndr_peak")["limit"] = 70
    errs = spec.check(rows, spec.load_brief())
    assert any("sndr_peak" in e and "weaker" in e for e in errs)


def test_weaker_limit_with_reason_passes_but_only_at_milestone_1():
    rows = copy.deepcopy(spec.load())
    r = next(r for r in rows if r["id"] == "current")
    r["limit"] = 120
    r["revised"] = {"milestone": 1, "reason": "hand analysis: ..."}
    assert spec.check(rows, spec.load_brief()) == []
    r["revised"]["milestone"] = 2
    assert any("only at milestone 1" in e for e in spec.check(rows, spec.load_brief()))


def test_changed_brief_figure_is_caught():
    rows = copy.deepcopy(spec.load())
    next(r for r in rows if r["id"] == "current")["brief"] = 150
    assert any("differs from the brief" in e for e in spec.check(rows, spec.load_brief()))


# ---- derived rows against the hand analysis --------------------------------------------------
import math  # noqa: E402

import pytest  # noqa: E402

from icicle.analysis import budget as bud  # noqa: E402


def _lookup(b, key):
    for k in key.split("."):
        b = b[k]
    return float(b)


def _expected(row, b):
    v = _lookup(b, row["budget"])
    return 20 * math.log10(v) if row["scale"] == "dB" else v * float(row["scale"])


def derived_mismatches(rows, b, kit, rel=0.02):
    out = []
    for r in spec.rows_for(rows, kit):
        if "budget" in r:
            e = _expected(r, b)
            if abs(float(r["limit"]) - e) > rel * abs(e):
                out.append(f"{r['id']} ({kit}): limit {r['limit']} vs budget {e:.4g}")
    return out


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_derived_limits_follow_the_budget(kit, tt_fits):
    """Each limit taken from the budget equals today's budget figure within 2 %; a budget
    change that would move a frozen limit shows up here."""
    b = bud.budget(kit, fits=tt_fits(kit).fits, confirm=False)
    rows = spec.load()
    assert derived_mismatches(rows, b, kit) == []
    # planted: a limit off by 10 % is caught
    r = next(r for r in rows if r["id"] == "ota1_gbw" and r["kit"] == kit)
    r["limit"] = float(r["limit"]) * 0.9
    assert any("ota1_gbw" in m for m in derived_mismatches(rows, b, kit))


def test_unknown_field_is_caught():
    rows = copy.deepcopy(spec.load())
    rows[0]["Monte Carlo)"] = None
    assert any("unknown field" in e for e in spec.check(rows, spec.load_brief()))
