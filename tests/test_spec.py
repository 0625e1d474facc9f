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


# ---- derived rows against the lean plan -------------------------------------------------------
import math  # noqa: E402

import pytest  # noqa: E402

from icicle.analysis import lean  # noqa: E402

_PLANS: dict = {}


def plan(kit):
    if kit not in _PLANS:           # the fits of `make analysis` (make test runs it first)
        _PLANS[kit] = lean.plan(kit)
    return _PLANS[kit]


def _lookup(b, key):
    for k in key.split("."):
        b = b[k]
    return float(b)


def _expected(row, b):
    v = _lookup(b, row["budget"])
    return 20 * math.log10(v) if row["scale"] == "dB" else v * float(row["scale"])


def derived_mismatches(rows, b, kit, rel=0.02):
    """Each budget-derived limit equals the plan's figure within rel; a capped row moved
    exactly 2x and the plan lies beyond it (else the cap is no longer needed)."""
    out = []
    for r in spec.rows_for(rows, kit):
        if "budget" not in r:
            continue
        e, lim = _expected(r, b), float(r["limit"])
        if r.get("capped"):
            f = float(r["moved"]["from"])
            if abs(abs(math.log2(lim / f)) - 1) > 1e-6:
                out.append(f"{r['id']} ({kit}): capped limit {lim} is not 2x from {f}")
            elif not (e - lim) * (f - lim) < 0:
                out.append(f"{r['id']} ({kit}): capped at {lim}, but the plan asks {e:.4g}: "
                           "the limit follows the plan")
        elif abs(lim - e) > rel * abs(e):
            out.append(f"{r['id']} ({kit}): limit {r['limit']} vs plan {e:.4g}")
    return out


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_derived_limits_follow_the_plan(kit):
    """Each limit taken from the lean plan equals today's plan figure within 2 %; a plan
    change that would move a frozen limit shows up here. Just past / just inside: a limit
    3 % off fails, 1.9 % off passes; a capped row whose plan comes back inside fails."""
    b = plan(kit)
    rows = spec.load()
    assert derived_mismatches(rows, b, kit) == []
    r = next(r for r in rows if r["id"] == "ota1_gbw" and r["kit"] == kit)
    e = _expected(r, b)
    for factor, bad in ((1.03, True), (0.97, True), (1.019, False), (0.981, False)):
        rr = copy.deepcopy(rows)
        next(x for x in rr if x["id"] == "ota1_gbw" and x["kit"] == kit)["limit"] = e * factor
        assert bool(derived_mismatches(rr, b, kit)) == bad, factor
    capped = [x for x in rows if x.get("capped") and x["kit"] in (kit, "all")]
    if capped:
        rr = copy.deepcopy(rows)
        c = next(x for x in rr if x.get("capped") and x["kit"] in (kit, "all"))
        c["moved"]["from"] = float(c["limit"]) * 1.9          # not an exact 2x move
        assert any("not 2x" in m for m in derived_mismatches(rr, b, kit))


def test_move_by_more_than_2x_is_caught():
    rows = copy.deepcopy(spec.load())
    r = next(r for r in rows if r.get("moved") and not r.get("capped"))
    lim = float(r["limit"])
    r["moved"]["from"] = lim / 2.01                            # just past 2x
    assert any("more than 2x" in e for e in spec.check(rows, spec.load_brief()))
    r["moved"]["from"] = lim / 1.99                            # just inside
    assert not any("more than 2x" in e for e in spec.check(rows, spec.load_brief()))
    r["moved"] = {"from": lim}                                  # no reason
    assert any("'moved' needs" in e for e in spec.check(rows, spec.load_brief()))


def test_unknown_field_is_caught():
    rows = copy.deepcopy(spec.load())
    rows[0]["Monte Carlo)"] = None
    assert any("unknown field" in e for e in spec.check(rows, spec.load_brief()))
