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


# ---- a second design: its records are held to its own entries ------------------------------
LEAN = "lean"
ROW = "ota1_gbw"                         # a min row of sky130 with a first-design 'fail' entry


@pytest.fixture(scope="module")
def bare(state):
    """The committed state without sky130's own lean records and lean entries (the cases
    below plant theirs on the first design's records of ROW)."""
    st = dict(state)
    st["recs"] = dict(state["recs"], sky130=[r for r in state["recs"]["sky130"]
                                             if measured.design_of(r) != LEAN])
    st["entries"] = [e for e in state["entries"]
                     if not (e["kit"] == "sky130" and unmet.design_of(e) == LEAN)]
    return st


def _row(kit="sky130", rid=ROW):
    return next(r for r in spec.rows_for(ROWS, kit) if r["id"] == rid)


def _lean_recs(state, values, keep=None):
    """Copies of the committed first-design records of ROW (sky130) as lean records; values:
    one value for all of them, or a list (the first record gets the first value, ...)."""
    src = [r for r in state["recs"]["sky130"] if r["id"] == ROW
           and measured.design_of(r) == measured.DEFAULT_DESIGN and (keep is None or keep(r))]
    assert src
    vals = values if isinstance(values, list) else [values] * len(src)
    vals = vals + [vals[-1]] * (len(src) - len(vals))
    return [dict(copy.deepcopy(r), design=LEAN, bench="ota_lean_tb-ac", value=v)
            for r, v in zip(src, vals)]


def _with_lean(state, lean):
    recs = copy.deepcopy(state["recs"])
    recs["sky130"] = recs["sky130"] + lean
    return recs


def _lean_entry(status="fail", **kw):
    return dict({"id": "ota1-gbw-lean-sky130", "kit": "sky130", "row": ROW, "design": LEAN,
                 "status": status, "condition": "lean OTA", "closes": "issue 15"}, **kw)


def test_design_of_and_key():
    assert measured.design_of({}) == measured.DEFAULT_DESIGN == "first"
    assert measured.design_of({"design": LEAN}) == LEAN
    r = {"id": ROW, "corner": "tt", "temp": 27.0, "supply": 1.8}
    assert "design" in measured.KEY
    assert measured.key(r) == measured.key(dict(r, design="first"))
    assert measured.key(r) != measured.key(dict(r, design=LEAN))
    assert unmet.cond(dict(r, form="full")) != unmet.cond(dict(r, form="full", design=LEAN))


def test_records_of_two_designs_are_two_conditions(tmp_path):
    r = {"id": ROW, "corner": "tt", "temp": 27.0, "supply": 1.8, "value": 12.0, "unit": "MHz"}
    measured.write("sky130", "b", [r], command="c", netlist="n", base=tmp_path)
    measured.write("sky130", "b", [dict(r, design=LEAN, value=11.0)], command="c",
                   netlist="n", base=tmp_path)
    got = measured.read("sky130", tmp_path)
    assert sorted((measured.design_of(x), x["value"]) for x in got) == \
        [("first", 12.0), (LEAN, 11.0)]
    with pytest.raises(ValueError, match="is not a name"):
        measured.write("sky130", "b", [dict(r, design="")], command="c", netlist="n",
                       base=tmp_path)


def test_lean_fail_not_on_the_list(bare):
    """(a) a lean FAIL just past the limit, no lean entry: the first design's entry of the
    same row does not cover it."""
    lim = float(_row()["limit"])
    assert _fail_entry(bare, row=ROW).get("design") is None
    errs = run(bare, recs=_with_lean(bare, _lean_recs(bare, [lim - 0.01, lim + 1.0])))
    assert len(errs) == 1, errs
    assert errs[0].startswith(f"sky130 {ROW} (design lean): FAIL not on the list"), errs
    assert "ota_lean_tb-ac" in errs[0]


def test_lean_fail_on_the_list(bare):
    """(b) the lean FAIL with a lean 'fail' entry holding its value; (c) a drifted value."""
    lim = float(_row()["limit"])
    recs = _with_lean(bare, _lean_recs(bare, [lim - 0.01, lim + 1.0]))
    assert not run(bare, recs=recs,
                   entries=bare["entries"] + [_lean_entry(measured=lim - 0.01)])
    errs = run(bare, recs=recs, entries=bare["entries"] + [_lean_entry(measured=lim - 1.0)])
    assert errs == [f"entry ota1-gbw-lean-sky130: says measured {lim - 1.0!r}, the worst "
                    f"record says {lim - 0.01:.4g} MHz [ota_lean_tb-ac]"], errs


def test_lean_entry_that_passes_is_stale(bare):
    """(d) lean records at the limit (a min row: passes) with a lean 'fail' entry."""
    lim = float(_row()["limit"])
    errs = run(bare, recs=_with_lean(bare, _lean_recs(bare, lim)),
               entries=bare["entries"] + [_lean_entry(measured=lim - 0.01)])
    assert len(errs) == 1, errs
    assert errs[0].startswith(f"entry ota1-gbw-lean-sky130: stale, sky130 {ROW} (design lean) "
                              "now passes"), errs


def test_lean_entry_without_lean_records_is_stale(bare):
    """(e) a lean entry and no lean record of its row: the first design's records do not
    hold it."""
    for status, extra in (("fail", {"measured": 11.0}), ("corners", {"corners": ["ss"]}),
                          ("no record", {"measured": "not built"})):
        errs = run(bare, entries=bare["entries"] + [_lean_entry(status, **extra)])
        assert errs == [f"entry ota1-gbw-lean-sky130: stale, the record of sky130 {ROW} "
                        "(design lean) is gone"], (status, errs)


def test_lean_records_at_some_corners_need_a_lean_corners_entry(bare):
    """(f) lean records at tt 27 C only: the corner tokens they leave need a lean entry."""
    lim = float(_row()["limit"])
    lean = _lean_recs(bare, lim + 1.0,
                      keep=lambda r: r["corner"] == "tt" and float(r["temp"]) == 27.0)
    miss = ["ss", "ff", "sf", "fs", -40, 125]
    recs = _with_lean(bare, lean)
    errs = run(bare, recs=recs)
    assert errs == [f"sky130 {ROW} (design lean): corners {miss} have no record and no list "
                    "entry"], errs
    assert not run(bare, recs=recs,
                   entries=bare["entries"] + [_lean_entry("corners", corners=miss)])
    errs = run(bare, recs=recs,
               entries=bare["entries"] + [_lean_entry("corners", corners=miss[:-1])])
    assert errs == [f"entry ota1-gbw-lean-sky130: lists corners {miss[:-1]}, the records "
                    f"leave {miss} uncovered"], errs


def test_lean_records_leave_the_first_design_alone(bare):
    """(g) lean records that all pass do not make the first design's entry stale; without
    first-design records that entry is stale (gone) and the row has no first-design record,
    whatever the lean records say; first-design records do not hold a lean entry either."""
    lim = float(_row()["limit"])
    first = _fail_entry(bare, row=ROW)
    lean = _lean_recs(bare, lim + 1.0)
    assert not run(bare, recs=_with_lean(bare, lean))
    recs = _with_lean(bare, lean)
    recs["sky130"] = [r for r in recs["sky130"] if r["id"] != ROW or r.get("design") == LEAN]
    errs = run(bare, recs=recs)
    assert errs == [f"entry {first['id']}: stale, the record of sky130 {ROW} is gone",
                    f"sky130 {ROW}: neither a committed record nor a list entry"], errs
    # and the other way: first-design records that pass do not make a lean entry stale
    recs = _with_lean(bare, _lean_recs(bare, [lim - 0.01, lim + 1.0]))
    for r in recs["sky130"]:
        if r["id"] == ROW and r.get("design") is None:
            r["value"] = lim
    errs = run(bare, recs=recs, entries=bare["entries"] + [_lean_entry(measured=lim - 0.01)])
    assert errs == [f"entry {first['id']}: stale, sky130 {ROW} now passes (worst {lim:.4g}): "
                    "take it off the list"], errs


def test_fresh_holds_each_design_to_its_own_entries(bare):
    """(h) fresh(): a lean FAIL in CI with only the first design's entry listed is reported;
    a listed lean failure that passes in CI at its failing conditions is stale."""
    from icicle import check
    lim = float(_row()["limit"])
    committed = check.evaluate("sky130", recs=bare["recs"]["sky130"])
    one = _lean_recs(bare, lim - 0.01)[:1]
    ev = check.evaluate("sky130", recs=one)
    errs = unmet.fresh("sky130", ev, committed=committed)
    assert len(errs) == 1 and errs[0].startswith("FAIL not on the list (design lean): "), errs
    entries = bare["entries"] + [_lean_entry(measured=lim - 0.01)]
    com_lean = committed + check.evaluate("sky130", recs=one)
    assert not unmet.fresh("sky130", ev, entries=entries, committed=com_lean)
    ev_ok = check.evaluate("sky130", recs=[dict(one[0], value=lim)])
    errs = unmet.fresh("sky130", ev_ok, entries=entries, committed=com_lean)
    assert len(errs) == 1 and errs[0].startswith(
        f"listed sky130 {ROW} (design lean) passes in CI at its failing conditions"), errs
    # a first-design figure passing at a lean failing condition does not make it stale
    ev_first = check.evaluate("sky130", recs=[dict(one[0], value=lim, design="first")])
    assert not unmet.fresh("sky130", ev_first, entries=entries, committed=com_lean)


def test_table_has_a_design_column(state):
    t = unmet.table(state["entries"] + [_lean_entry(measured=11.79)], ROWS).splitlines()
    assert t[0].startswith("| kit | entry | row | design | status |")
    assert all(x.count("|") == t[0].count("|") for x in t[2:])
    assert t[2].split(" | ")[3] == "first"
    assert t[-1].startswith(f"| sky130 | ota1-gbw-lean-sky130 | {ROW} | lean | fail |")


# ---- a second view: figures of a netlist extracted from the layout ---------------------------
VIEW = "extracted"


def _extracted_recs(state, value):
    """A lean record of ROW at tt 27 C nominal in the extracted view (the lean schematic
    records: copies of the first design's, all passing)."""
    src = next(r for r in _lean_recs(state, 0.0) if r["corner"] == "tt"
               and float(r["temp"]) == 27.0 and abs(float(r["supply"]) - 1.8) < 1e-9)
    return [dict(src, view=VIEW, form="nominal", value=value)]


def test_view_of_and_key():
    assert measured.view_of({}) == measured.DEFAULT_VIEW == "schematic"
    assert measured.view_of({"view": VIEW}) == VIEW
    r = {"id": ROW, "corner": "tt", "temp": 27.0, "supply": 1.8}
    assert "view" in measured.KEY
    assert measured.key(r) == measured.key(dict(r, view="schematic"))
    assert measured.key(r) != measured.key(dict(r, view=VIEW))
    assert unmet.cond(r | {"form": "x"}) == unmet.cond(r | {"form": "x", "view": "schematic"})
    assert unmet.cond(r | {"form": "x"}) != unmet.cond(r | {"form": "x", "view": VIEW})


def test_a_rerun_replaces_only_its_own_view(tmp_path):
    r = {"id": ROW, "corner": "tt", "temp": 27.0, "supply": 1.8, "value": 12.0, "unit": "MHz",
         "design": LEAN, "view": "schematic"}
    measured.write("sky130", "b", [r, dict(r, view=VIEW, value=9.0)], command="c",
                   netlist="n", base=tmp_path)
    measured.write("sky130", "b", [dict(r, value=13.0)], command="c", netlist="n",
                   base=tmp_path)
    got = measured.read("sky130", tmp_path)
    assert sorted((measured.view_of(x), x["value"]) for x in got) == \
        [("extracted", 9.0), ("schematic", 13.0)]


def test_extracted_fail_stands_on_its_own_entry(bare):
    """An extracted FAIL at tt beside passing lean schematic records: not covered by a lean
    schematic entry; covered by a lean extracted one holding its value; no corners asked of the
    extracted view, and a corners entry of it is an error."""
    lim = float(_row()["limit"])
    recs = _with_lean(bare, _lean_recs(bare, lim + 1.0) + _extracted_recs(bare, lim - 0.5))
    errs = run(bare, recs=recs, entries=bare["entries"] + [_lean_entry(measured=lim - 0.5)])
    assert len(errs) == 2, errs
    assert errs[0].startswith(f"entry ota1-gbw-lean-sky130: stale, sky130 {ROW} (design lean) "
                              "now passes"), errs
    assert errs[1].startswith(f"sky130 {ROW} (design lean, view extracted): FAIL not on the "
                              "list"), errs
    ent = _lean_entry(measured=lim - 0.5, view=VIEW)
    assert not run(bare, recs=recs, entries=bare["entries"] + [ent])
    errs = run(bare, recs=recs, entries=bare["entries"] + [dict(ent, measured=lim - 1.0)])
    assert errs and "says measured" in errs[0], errs
    corn = dict(ent, id="c1", status="corners", corners=["ss"])
    errs = run(bare, recs=recs, entries=bare["entries"] + [ent, corn])
    assert errs == [f"entry c1: sky130 {ROW} (design lean, view extracted) is measured at the "
                    "conditions of its command: the corners are the schematic's (no 'corners' "
                    "entry)"], errs
    # without extracted records the extracted entry is stale
    errs = run(bare, recs=_with_lean(bare, _lean_recs(bare, lim + 1.0)),
               entries=bare["entries"] + [ent])
    assert errs == [f"entry ota1-gbw-lean-sky130: stale, the record of sky130 {ROW} (design "
                    "lean, view extracted) is gone"], errs


def test_fresh_holds_each_view_to_its_own_entries(bare):
    from icicle import check
    lim = float(_row()["limit"])
    x = _extracted_recs(bare, lim - 0.5)
    committed = check.evaluate("sky130", recs=bare["recs"]["sky130"] + x)
    ev = check.evaluate("sky130", recs=x)
    errs = unmet.fresh("sky130", ev, committed=committed,
                       entries=bare["entries"] + [_lean_entry(measured=lim - 0.5)])
    assert len(errs) == 1 and errs[0].startswith(
        "FAIL not on the list (design lean, view extracted): "), errs
    entries = bare["entries"] + [_lean_entry(measured=lim - 0.5, view=VIEW)]
    assert not unmet.fresh("sky130", ev, committed=committed, entries=entries)
    ev_ok = check.evaluate("sky130", recs=[dict(x[0], value=lim)])
    errs = unmet.fresh("sky130", ev_ok, committed=committed, entries=entries)
    assert len(errs) == 1 and errs[0].startswith(
        f"listed sky130 {ROW} (design lean, view extracted) passes in CI"), errs
    # the same condition's schematic figure passing does not make the extracted entry stale
    ev_sch = check.evaluate("sky130", recs=[dict(x[0], value=lim, view="schematic")])
    assert not unmet.fresh("sky130", ev_sch, committed=committed, entries=entries)


def test_table_names_a_view_beside_the_design(state):
    t = unmet.table([_lean_entry(measured=11.79, view=VIEW)], ROWS).splitlines()
    assert t[-1].startswith(f"| sky130 | ota1-gbw-lean-sky130 | {ROW} | lean (extracted) | fail |")


def test_target_entries(state):
    """unmet.targeted: a value at its target passes unlisted, a hair past fails unlisted and
    passes listed with that value; a listed entry whose value meets the target is stale, one
    whose measured or target moved is flagged; a malformed 'target' entry fails the check."""
    e = {"id": "t-x", "kit": "sky130", "status": "target", "test": "test_t", "limit": 10.0,
         "measured": 10.001, "closes": "-"}
    assert unmet.targeted("sky130", "test_t", 10.0, 10.0, entries=[]) == []
    assert unmet.targeted("sky130", "test_t", 10.001, 10.0, entries=[])
    assert unmet.targeted("sky130", "test_t", 10.001, 10.0, entries=[e]) == []
    assert any("stale" in x for x in unmet.targeted("sky130", "test_t", 10.0, 10.0,
                                                     entries=[e]))
    assert any("says measured" in x for x in unmet.targeted("sky130", "test_t", 12.0, 10.0,
                                                            entries=[e]))
    assert any("says target" in x for x in unmet.targeted("sky130", "test_t", 10.001, 9.0,
                                                          entries=[e]))
    # another kit's or another test's entry does not cover it
    assert unmet.targeted("sg13g2", "test_t", 10.001, 10.0, entries=[e])
    assert unmet.targeted("sky130", "test_u", 10.001, 10.0, entries=[e])
    bad = dict(e, measured="high")
    errs = run(state, entries=state["entries"] + [bad])
    assert any("status 'target' needs" in x for x in errs), errs
