"""The one list of unmet figures (spec/unmet.yaml) against the committed records.

The committed records and the list must agree; each way the check must fail is planted on a
copy: a FAIL not on the list, a listed entry that now passes or whose record is gone (stale),
a spec row with neither a record nor an entry, a corners entry that no longer matches, a
probe now satisfied, a drifted 'measured' value, a planted-fault record that passes.
"""
from __future__ import annotations

import copy

import pytest

from icicle import spec, unmet
from icicle.sim import measured

ROWS = spec.load()


@pytest.fixture(scope="module")
def state():
    recs, faults = unmet.committed_records()
    return {"recs": recs, "faults": faults, "entries": unmet.load(),
            "tests": unmet.test_names(), "targets": unmet.make_targets()}


def run(state, entries=None, recs=None, faults=None, tests=None, targets=None):
    errs, _ = unmet.check(ROWS, state["entries"] if entries is None else entries,
                          state["recs"] if recs is None else recs,
                          state["faults"] if faults is None else faults,
                          state["tests"] if tests is None else tests,
                          state["targets"] if targets is None else targets)
    return errs


def test_committed_records_agree_with_the_list(state):
    errs = run(state)
    assert not errs, "\n".join(errs)
    assert len(state["entries"]) >= 20


def _fail_entry(state, kit="sky130", row="area"):
    return next(e for e in state["entries"] if e["kit"] == kit and e.get("row") == row
                and e["status"] == "fail")


def test_fail_not_on_the_list(state):
    e = _fail_entry(state)
    entries = [x for x in state["entries"] if x is not e]
    errs = run(state, entries=entries)
    assert any("sky130 area: FAIL not on the list" in x for x in errs), errs


def test_listed_entry_that_passes_is_stale(state):
    recs = copy.deepcopy(state["recs"])
    for r in recs["sky130"]:
        if r["id"] == "area":
            r["value"] = 0.04            # at the limit: passes (max kind, limit inclusive)
    errs = run(state, recs=recs)
    assert any("now passes" in x and "area" in x for x in errs), errs
    for r in recs["sky130"]:
        if r["id"] == "area":
            r["value"] = 0.0401          # one step past the limit: fails, but the entry's
    errs = run(state, recs=recs)        # measured value no longer matches the record
    assert any("says measured" in x for x in errs), errs


def test_listed_entry_whose_record_is_gone_is_stale(state):
    recs = copy.deepcopy(state["recs"])
    recs["sky130"] = [r for r in recs["sky130"] if r["id"] != "area"]
    errs = run(state, recs=recs)
    assert any("record of sky130 area is gone" in x for x in errs), errs


def test_row_with_neither_record_nor_entry(state):
    victim = next(e for e in state["entries"] if e["status"] == "no record")
    entries = [x for x in state["entries"] if x is not victim]
    errs = run(state, entries=entries)
    assert any(f"{victim['kit']} {victim['row']}: neither a committed record nor a list entry"
               in x for x in errs), errs


def test_no_record_entry_with_a_record_is_stale(state):
    victim = next(e for e in state["entries"] if e["status"] == "no record")
    row = next(r for r in spec.rows_for(ROWS, victim["kit"]) if r["id"] == victim["row"])
    lim = row["limit"][0] if isinstance(row["limit"], list) else row["limit"]
    recs = copy.deepcopy(state["recs"])
    recs[victim["kit"]].append({"id": victim["row"], "kit": victim["kit"], "corner": "tt",
                                "temp": 27.0, "supply": 1.0, "value": float(lim),
                                "unit": row["unit"], "bench": "planted"})
    errs = run(state, recs=recs)
    assert any(f"entry {victim['id']}: stale" in x for x in errs), errs


def test_corners_entry_must_match_the_records(state):
    e = next(x for x in state["entries"] if x["status"] == "corners")
    entries = copy.deepcopy(state["entries"])
    mine = next(x for x in entries if x["id"] == e["id"])
    mine["corners"] = mine["corners"][:-1]
    errs = run(state, entries=entries)
    assert any(f"entry {e['id']}: lists corners" in x for x in errs), errs
    entries = [x for x in state["entries"] if x["id"] != e["id"]]
    errs = run(state, entries=entries)
    assert any("have no record and no list entry" in x for x in errs), errs


def test_probe_satisfied_is_stale(state):
    e = next(x for x in state["entries"] if "test" in (x.get("probe") or {}))
    errs = run(state, tests=state["tests"] | {e["probe"]["test"]})
    assert any(f"entry {e['id']}: stale, test" in x for x in errs), errs
    e = next(x for x in state["entries"] if "make" in (x.get("probe") or {}))
    errs = run(state, targets=state["targets"] | {e["probe"]["make"]})
    assert any(f"entry {e['id']}: stale, 'make" in x for x in errs), errs
    e = next(x for x in state["entries"] if "match" in (x.get("probe") or {}))
    faults = copy.deepcopy(state["faults"])
    faults[e["kit"]].append(dict({"id": "sndr_peak", "kit": e["kit"], "corner": "tt",
                                  "temp": 27.0, "supply": 1.0, "value": 10.0, "unit": "dB",
                                  "bench": "planted", "fault": "x"}, **e["probe"]["match"]))
    errs = run(state, faults=faults)
    assert any(f"entry {e['id']}: stale, a committed record matches" in x for x in errs), errs


def test_fault_record_that_passes_is_not_caught(state):
    faults = copy.deepcopy(state["faults"])
    faults["sky130"].append({"id": "sndr_peak", "kit": "sky130", "corner": "tt", "temp": 27.0,
                             "supply": 1.8, "value": 72.0, "unit": "dB", "bench": "planted",
                             "fault": "cs_half"})
    errs = run(state, faults=faults)
    assert any("planted fault 'cs_half' not caught" in x for x in errs), errs
    faults["sky130"][-1]["value"] = 71.99       # just below the limit: caught
    assert not any("not caught" in x for x in run(state, faults=faults))


def test_unknown_kit_status_and_row(state):
    bad = [dict(state["entries"][0], id="x1", kit="nokit"),
           dict(state["entries"][0], id="x2", status="maybe"),
           dict(state["entries"][0], id="x3", row="no_such_row", status="no record")]
    errs = run(state, entries=state["entries"] + bad)
    assert any("unknown kit 'nokit'" in x for x in errs), errs
    assert any("entry x2: status must be" in x for x in errs), errs
    assert any("no spec row 'no_such_row'" in x for x in errs), errs


def test_fresh_ci_figures_against_the_list(state):
    """A CI measurement that fails off the list fails; one that passes at a listed failing
    condition fails too (the entry is stale)."""
    from icicle import check
    committed = check.evaluate("sky130", recs=state["recs"]["sky130"])
    settle = [r for r in committed if r["id"] == "ota1_settle" and not r["ok"]]
    assert settle, "the list holds ota1_settle on sky130: its committed record must fail"
    w = settle[0]
    lim = float(w["limit"])
    cases = {lim * 1.01: 0, lim: 1}         # past the limit: still listed, fine; at it: stale
    for v, n_err in cases.items():
        ev = check.evaluate("sky130", recs=[dict(w, value=v)])
        errs = unmet.fresh("sky130", ev, committed=committed)
        assert len(errs) == n_err, (v, errs)
    # a row off the list failing in CI
    g = next(r for r in committed if r["id"] == "ota1_gain")
    ev = check.evaluate("sky130", recs=[dict(g, value=float(g["limit"]) - 0.01)])
    assert any("FAIL not on the list" in x for x in unmet.fresh("sky130", ev,
                                                                   committed=committed))


def test_records_folder_is_committed_and_tests_write_elsewhere():
    assert measured.root() != measured.COMMITTED
    assert measured.COMMITTED.is_dir()


def test_cli_prints_the_list_last(capsys):
    assert unmet.main([]) == 0
    out = capsys.readouterr().out.rstrip().splitlines()
    assert out[-1] == f"unmet: {len(unmet.load())}"
