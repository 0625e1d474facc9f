"""The specification table holds every required row, no limit weaker than its required figure, and
every limit as frozen in tests/cases/spec_limits.yaml (limits never change). The analysis
report's spec table prints the plan's need beside each derived limit and marks the rows the
design is sized to the plan for."""
import copy
import math
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from icicle import spec

FROZEN = Path(__file__).resolve().parent / "cases" / "spec_limits.yaml"


def test_table_is_sound():
    assert spec.check(spec.load(), spec.load_required()) == []


def test_missing_required_row_is_caught():
    rows = [r for r in spec.load() if r["id"] != "area"]
    errs = spec.check(rows, spec.load_required())
    assert any("required row 'area'" in e for e in errs)


@pytest.mark.parametrize("rid, past, at", [
    ("sndr_peak", 71.99, 72),          # min: just below the required 72 dB fails, 72 passes
    ("current", 100.01, 100),          # max: just above the required 100 uA fails, 100 passes
    ("osr", 128.01, 128),              # eq: off the required 128 either way fails
    ("osr", 127.99, 128),
])
def test_limit_weaker_than_the_required_figure_is_caught(rid, past, at):
    """Any limit weaker than its required figure is an error; no written reason admits one."""
    rows = copy.deepcopy(spec.load())
    r = next(r for r in rows if r["id"] == rid)
    r["limit"] = past
    errs = spec.check(rows, spec.load_required())
    assert any(rid in e and "weaker" in e for e in errs), errs
    r["limit"] = at
    assert spec.check(rows, spec.load_required()) == []


@pytest.mark.parametrize("field", ["revised", "moved", "capped"])
def test_removed_paths_are_unknown_fields(field):
    """A `revised`, `moved` or `capped` entry (the paths that let a limit differ) is refused."""
    rows = copy.deepcopy(spec.load())
    r = next(r for r in rows if r["id"] == "current")
    r[field] = {"milestone": 1, "reason": "hand analysis", "from": 100} \
        if field != "capped" else True
    assert any("unknown field" in e and field in e for e in spec.check(rows, spec.load_required()))


def test_changed_required_figure_is_caught():
    rows = copy.deepcopy(spec.load())
    next(r for r in rows if r["id"] == "current")["required"] = 150
    assert any("differs from the statement of work" in e for e in spec.check(rows, spec.load_required()))


def test_unknown_field_is_caught():
    rows = copy.deepcopy(spec.load())
    rows[0]["Monte Carlo)"] = None
    assert any("unknown field" in e for e in spec.check(rows, spec.load_required()))


# ---- limits never change -------------------------------------------------------------------

def frozen() -> list[dict]:
    return yaml.safe_load(FROZEN.read_text())["limits"]


def _same(a, b) -> bool:
    if isinstance(a, list) or isinstance(b, list):
        return isinstance(a, list) and isinstance(b, list) and len(a) == len(b) and \
            all(float(x) == float(y) for x, y in zip(a, b))
    return float(a) == float(b)


def limit_changes(rows: list[dict], table: list[dict]) -> list[str]:
    """Every (id, kit) of the spec against the frozen table: a limit changed by any amount, a
    row removed, a row without a frozen limit, a (id, kit) given twice."""
    out = []
    have: dict = {}
    for r in rows:
        k = (r["id"], r["kit"])
        if k in have:
            out.append(f"{k}: given twice in the spec")
        have[k] = r["limit"]
    want = {(f["id"], f["kit"]): f["limit"] for f in table}
    for k in sorted(set(have) | set(want)):
        if k not in want:
            out.append(f"{k}: limit {have[k]} has no frozen limit")
        elif k not in have:
            out.append(f"{k}: row removed (frozen limit {want[k]})")
        elif not _same(have[k], want[k]):
            out.append(f"{k}: limit {have[k]} differs from the frozen {want[k]}")
    return out


def _least_step(x) -> float:
    """One unit of the last written digit of a frozen limit (72 -> 1, 0.000122 -> 1e-6)."""
    return float(Decimal(1).scaleb(Decimal(repr(x)).as_tuple().exponent))


def test_limits_never_change():
    table = frozen()
    assert len(table) == len(spec.load())
    assert limit_changes(spec.load(), table) == []


def _moved(lim, how):
    def one(x):
        if how == "digit+":
            return x + _least_step(x)
        if how == "digit-":
            return x - _least_step(x)
        return math.nextafter(float(x), math.inf if how == "ulp+" else -math.inf)
    return [one(x) for x in lim] if isinstance(lim, list) else one(lim)


@pytest.mark.parametrize("how", ["digit+", "digit-", "ulp+", "ulp-"])
def test_limit_moved_by_one_least_step_is_caught(how):
    """Every row in turn: its limit moved by one unit of the last written digit, or by one
    float step, either way, fails naming that row; the unchanged table passes."""
    rows, table = spec.load(), frozen()
    for i, r in enumerate(rows):
        rr = copy.deepcopy(rows)
        rr[i]["limit"] = _moved(r["limit"], how)
        got = limit_changes(rr, table)
        assert len(got) == 1 and f"('{r['id']}', '{r['kit']}')" in got[0], (r["id"], got)
    for r in rows:                                   # one end of a range alone
        if isinstance(r["limit"], list):
            rr = copy.deepcopy(rows)
            x = next(x for x in rr if x["id"] == r["id"] and x["kit"] == r["kit"])
            x["limit"] = [_moved(r["limit"][0], how), r["limit"][1]]
            assert len(limit_changes(rr, table)) == 1


def test_removed_row_is_caught():
    rows = [r for r in spec.load() if not (r["id"] == "ota1_gbw" and r["kit"] == "sg13g2")]
    got = limit_changes(rows, frozen())
    assert len(got) == 1 and "removed" in got[0] and "ota1_gbw" in got[0]


def test_added_row_without_a_frozen_limit_is_caught():
    rows = copy.deepcopy(spec.load())
    rows.append(dict(next(r for r in rows if r["id"] == "ota_pm"), id="ota3_pm"))
    got = limit_changes(rows, frozen())
    assert len(got) == 1 and "ota3_pm" in got[0] and "no frozen limit" in got[0]
    rows = copy.deepcopy(spec.load())                # an existing id on a new kit
    rows.append(dict(next(r for r in rows if r["id"] == "ota_pm"), kit="sky130"))
    got = limit_changes(rows, frozen())
    assert len(got) == 1 and "('ota_pm', 'sky130')" in got[0]


def test_row_given_twice_is_caught():
    rows = copy.deepcopy(spec.load())
    rows.append(copy.deepcopy(next(r for r in rows if r["id"] == "current")))
    assert any("given twice" in e for e in limit_changes(rows, frozen()))


# ---- the plan's need beside each limit (the analysis report's spec table) ------------------
from icicle.analysis import lean  # noqa: E402
from icicle.analysis import report  # noqa: E402

_PLANS: dict = {}


def plan(kit):
    if kit not in _PLANS:           # the plan `make analysis` wrote (make test runs it first)
        _PLANS[kit] = lean.load_plan(kit)
    return _PLANS[kit]


def _lookup(b, key):
    for k in key.split("."):
        b = b[k]
    return float(b)


def _expected(row, b):
    v = _lookup(b, row["budget"])
    return 20 * math.log10(v) if row["scale"] == "dB" else v * float(row["scale"])


def printed(table: str) -> dict:
    """{row id: (printed need or None, marked)} from a spec table in Markdown."""
    lines = [ln for ln in table.splitlines() if ln.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    col = head.index("plan needs")
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        cell = cells[col]
        marked = f"({spec.SIZED})" in cell
        num = cell.replace(f"({spec.SIZED})", "").split()
        out[cells[0]] = (float(num[-1]) if num else None, marked)
    return out


def need_mismatches(table: str, rows: list[dict], b: dict, kit: str, rel=5e-4) -> list[str]:
    """The printed need of each row with a `budget` key equals the plan's value x scale (to
    the 4 digits printed), and is marked exactly where it exceeds the limit; a row without a
    `budget` key prints none."""
    got, out = printed(table), []
    for r in spec.rows_for(rows, kit):
        need, marked = got.get(r["id"], (None, False))
        if "budget" not in r:
            if need is not None:
                out.append(f"{r['id']} ({kit}): prints a need without a budget key")
            continue
        e = _expected(r, b)
        if need is None or abs(need - e) > rel * abs(e):
            out.append(f"{r['id']} ({kit}): printed need {need} vs plan {e:.4g}")
        elif marked != spec.needs_more(r["kind"], r["limit"], e):
            out.append(f"{r['id']} ({kit}): marker {marked} wrong (limit {r['limit']}, "
                       f"plan {e:.4g})")
    return out


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_report_prints_the_plans_need(kit):
    """The report's spec table prints, for every row with a `budget` key, the plan's value x
    scale. Planted: a scale doubled in the report's computation, two budget keys swapped."""
    b, rows = plan(kit), spec.load()
    table = spec.table_md(rows, kit, report.plan_needs(rows, b, kit))
    assert sum(1 for r in spec.rows_for(rows, kit) if "budget" in r) >= 10
    assert need_mismatches(table, rows, b, kit) == []
    bad = copy.deepcopy(rows)                                         # wrong scale (x2)
    r = next(x for x in bad if x["id"] == "ota1_gbw" and x["kit"] == kit)
    r["scale"] = 2 * float(r["scale"])
    got = need_mismatches(spec.table_md(rows, kit, report.plan_needs(bad, b, kit)), rows, b, kit)
    assert len(got) == 1 and "ota1_gbw" in got[0], got
    bad = copy.deepcopy(rows)                                         # swapped budget keys
    r1 = next(x for x in bad if x["id"] == "ota1_settle")
    r2 = next(x for x in bad if x["id"] == "ota2_settle" and x["kit"] == kit)
    assert abs(_expected(r1, b) / _expected(r2, b) - 1) > 0.01       # the swap is visible
    r1["budget"], r2["budget"] = r2["budget"], r1["budget"]
    got = need_mismatches(spec.table_md(rows, kit, report.plan_needs(bad, b, kit)), rows, b, kit)
    assert {g.split()[0] for g in got} == {"ota1_settle", "ota2_settle"}, got


@pytest.mark.parametrize("rid, kind", [("ota1_gbw", "min"), ("ota1_settle", "max")])
def test_sized_to_the_plan_marker(rid, kind):
    """A row where the plan needs more than the limit (a higher minimum, a lower maximum) is
    marked; where it needs the limit or less, it is not."""
    rows = spec.load()
    r = next(x for x in rows if x["id"] == rid and x["kit"] in ("sky130", "all"))
    assert r["kind"] == kind
    lim = float(r["limit"])
    more, less = (1.001, 0.999) if kind == "min" else (0.999, 1.001)
    for factor, marked in ((more, True), (less, False), (1.0, False)):
        got = printed(spec.table_md(rows, "sky130", {rid: lim * factor}))[rid]
        assert got[1] == marked, (factor, got)
        assert got[0] == pytest.approx(lim * factor, rel=5e-4)
    others = printed(spec.table_md(rows, "sky130", {rid: lim}))
    assert all(v == (None, False) for k, v in others.items() if k != rid)
