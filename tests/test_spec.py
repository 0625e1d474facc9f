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
