"""The one list of unmet figures (spec/unmet.yaml), checked against the committed records.

    python3 -m icicle.unmet            check every kit's committed records (records/<kit>/)
                                       against spec/spec.yaml and the list; print the list last
    python3 -m icicle.unmet --print    print the list only

An entry is one of:
  fail       a spec row measured and failing: its committed records must hold a FAIL, and
             `measured` must be the worst of them (the list cannot drift from the records)
  no record  a spec row with no committed record for the kit (`measured` says what is known)
  corners    a spec row recorded, but not at every corner token of its row: `corners` lists
             exactly the tokens no record covers
  plan       a figure of the lean plan (build/<kit>/analysis/lean.json: its estimate of a spec
             row) that misses the row's limit; `measured` is the plan's value. The tests that
             make the plan hold it to the list (`planned()`), not the committed records
  target     a test's own target (an issue's aim, not a spec row: `test` names the test, `limit`
             the target, `measured` the value) that the design misses; the test holds its
             value to the entry (`targeted()`): a miss not listed fails, a listed one that
             now meets its target or whose value moved is stale
  not built  a cell, view, fault, variant or CI run the statement of work asks for, not built yet; `probe` says
             how the check sees it being built: {test: NAME} (a test function of that name
             exists), {make: TARGET} (the Makefile has the target) or {match: {field: value}}
             (a committed figure or fault record matches)

The check fails on: a FAIL not on the list; a listed entry that now passes, whose record is
gone, or whose probe is now satisfied (stale: take it off); a spec row with neither a record
nor an entry; a planted-fault record that passes its row (the fault was not caught).
`fresh()` holds figures measured in CI (tests) to the same list, `planned()` the plan's figures.

Records and entries belong to a design (their `design` field, default "first": see
icicle/sim/measured.py). Each design's records are held only to the entries of its own design:
another design (e.g. "lean") is checked the same way on the rows it has records for, and a
spec row with neither a record nor an entry is asked of the first design only. An entry of
another design whose design has no record of its row is stale (its record is gone). 'not
built' and 'plan' entries do not depend on the design.
Records and entries are of a view too (their `view` field, default "schematic"): the figures
of a netlist extracted from the layout (e.g. "extracted") are held only to the entries of their
own view and design, on the rows they have records for; their corner coverage is not asked
(a post-layout view is measured at the conditions its command runs: the schematic covers the
corners), so a 'corners' entry of such a view is an error.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import yaml

from . import ROOT
from . import check as chk
from . import kit as kitmod
from . import spec
from .sim import measured

UNMET = ROOT / "spec" / "unmet.yaml"
STATUSES = ("fail", "no record", "corners", "plan", "target", "not built")
KITS = tuple(kitmod.available())      # every kit folder under kits/


class UnmetError(RuntimeError):
    pass


def load(path: Path = UNMET) -> list[dict]:
    return yaml.safe_load(Path(path).read_text())["entries"]


def lvs_sizes_listed(kit_name: str, entries: list[dict] | None = None) -> dict:
    """{cell: entry id} of the cells whose LVS finger census the list says fails (an entry's
    `lvs_sizes`: cells drawn as other fingers than their schematic says)."""
    entries = load() if entries is None else entries
    return {c: e["id"] for e in entries if e.get("kit") == kit_name
            for c in e.get("lvs_sizes") or []}


def lvs_known(report, listed: dict) -> str | None:
    """The entry id when an LVS report fails only in its finger census (check 'sizes') and
    its cell is listed (:func:`lvs_sizes_listed`); None otherwise (a pass, or any other
    failure)."""
    from .signoff.lvs import SIZES
    bad = [c.name for c in report.checks if not c.passed]
    if report.cell in listed and bad == [SIZES]:
        return listed[report.cell]
    return None


# ---- the configuration rows (settings, not measurements) -----------------------------------
def settings(kit_name: str) -> dict:
    """Values of the `setting` rows as the benches use them (not as the spec says them)."""
    from .sim import modulator_benches as mb
    return {"osr": mb.FS / (2 * mb.F_BW), "band_khz": mb.F_BW / 1e3,
            "supply": kitmod.load(kit_name).supply}


def setting_records(kit_name: str, rows: list[dict]) -> list[dict]:
    val = settings(kit_name)
    return [{"id": r["id"], "kit": kit_name, "corner": "-", "temp": 27.0,
             "supply": val["supply"], "value": float(val[r["setting"]]), "unit": r["unit"],
             "form": "setting", "bench": "configuration"}
            for r in spec.rows_for(rows, kit_name) if r.get("setting")]


# ---- shared functions -----------------------------------------------------------------------
design_of = measured.design_of
view_of = measured.view_of
FIRST = measured.DEFAULT_DESIGN
SCHEMATIC = measured.DEFAULT_VIEW


def cond(r: dict) -> tuple:
    return (r["corner"], float(r["temp"]), round(float(r["supply"]), 3), r.get("ota"),
            r.get("what"), view_of(r), r.get("form"), design_of(r))


def _tag(design: str, view: str) -> str:
    """' (design D, view V)': the design and view named when they are not the first design's
    schematic."""
    parts = ([] if design == FIRST else [f"design {design}"]) + \
        ([] if view == SCHEMATIC else [f"view {view}"])
    return f" ({', '.join(parts)})" if parts else ""


def _name(k: str, rid: str, design: str, view: str = SCHEMATIC) -> str:
    """'<kit> <row>', with the design and view named (_tag)."""
    return f"{k} {rid}{_tag(design, view)}"


def uncovered(row: dict, recs: list[dict]) -> list:
    """Corner tokens of the row (corner names, temperatures) that no record covers."""
    out = []
    for tok in row.get("corners") or []:
        if isinstance(tok, str):
            hit = any(r["corner"] == tok for r in recs)
        else:
            hit = any(abs(float(r["temp"]) - float(tok)) < 1e-6 for r in recs)
        if not hit:
            out.append(tok)
    return out


def _matches(rec: dict, pattern: dict) -> bool:
    for k, v in pattern.items():
        x = rec.get(k)
        if isinstance(v, str) and v.endswith("*"):
            if not (isinstance(x, str) and x.startswith(v[:-1])):
                return False
        elif k in ("temp", "supply") and x is not None:
            if abs(float(x) - float(v)) > 1e-6:
                return False
        elif x != v:
            return False
    return True


def test_names(tests_dir: Path = ROOT / "tests") -> set[str]:
    out = set()
    for p in sorted(Path(tests_dir).glob("test_*.py")):
        out |= set(re.findall(r"^def (test_\w+)\(", p.read_text(), re.M))
    return out


def make_targets(makefile: Path = ROOT / "Makefile") -> set[str]:
    out = set()
    for line in Path(makefile).read_text().splitlines():
        m = re.match(r"^([\w .%-]+?)\s*:(?!=)", line)
        if m and not line.startswith((".", "\t")):
            out |= set(m.group(1).split())
    return out


# ---- the check --------------------------------------------------------------------------------
def _check_row(k: str, d: str, row: dict, ev: list[dict], by: dict,
               v: str = SCHEMATIC) -> list[str]:
    """One spec row of kit k against the list entries of design d and view v. ev: the
    evaluated records of design d and view v of the kit; by: entries per (kit, row, status,
    design, view)."""
    errs = []
    rid = row["id"]
    name = _name(k, rid, d, v)
    mine = [r for r in ev if r["id"] == rid]
    bad = [r for r in mine if not r["ok"]]
    fail_e = by.get((k, rid, "fail", d, v), [])
    none_e = by.get((k, rid, "no record", d, v), [])
    corn_e = by.get((k, rid, "corners", d, v), [])
    # another design or view is held only on the rows it records
    if (d != FIRST or v != SCHEMATIC) and not mine:
        return [f"entry {e['id']}: stale, the record of {name} is gone"
                for e in fail_e + none_e + corn_e]
    if bad and not fail_e:
        w = min(bad, key=lambda r: r["margin"])
        errs.append(f"{name}: FAIL not on the list: {chk.fmt(w)}")
    for e in fail_e:
        if not mine:
            errs.append(f"entry {e['id']}: stale, the record of {name} is gone")
        elif not bad:
            errs.append(f"entry {e['id']}: stale, {name} now passes (worst "
                        f"{min(mine, key=lambda r: r['margin'])['value']:.4g}): take "
                        "it off the list")
        else:
            w = min(bad, key=lambda r: r["margin"])
            m = e.get("measured")
            if not isinstance(m, (int, float)) or \
                    abs(float(m) - w["value"]) > 5e-3 * abs(w["value"]) + 1e-12:
                errs.append(f"entry {e['id']}: says measured {m!r}, the worst record "
                            f"says {w['value']:.4g} {w['unit']} [{w['bench']}]")
    if not mine and not none_e:
        errs.append(f"{name}: neither a committed record nor a list entry")
    for e in none_e:
        if mine:
            errs.append(f"entry {e['id']}: stale, {name} has a record now "
                        f"({len(mine)}): take it off the list")
    if v != SCHEMATIC:
        errs += [f"entry {e['id']}: {name} is measured at the conditions of its command: "
                 "the corners are the schematic's (no 'corners' entry)" for e in corn_e]
    elif mine:
        miss = uncovered(row, mine)
        if miss and not corn_e:
            errs.append(f"{name}: corners {miss} have no record and no list entry")
        for e in corn_e:
            if [str(x) for x in e.get("corners") or []] != [str(x) for x in miss]:
                errs.append(f"entry {e['id']}: lists corners {e.get('corners')}, the "
                            f"records leave {miss} uncovered")
    elif corn_e:
        errs.append(f"entry {corn_e[0]['id']}: {name} has no record at all "
                    "(status 'no record')")
    return errs


def check(rows: list[dict], entries: list[dict], recs: dict, planted: dict,
          tests: set[str], targets: set[str], kits=KITS) -> tuple[list[str], dict]:
    """Problems (empty when the list and the records agree) and the evaluated records per kit.
    recs / planted: {kit: [records]} (committed figures / figures of planted copies)."""
    errs = []
    seen = set()
    evald = {}
    for k in kits:
        krows = spec.rows_for(rows, k)
        evald[k] = chk.evaluate(k, rows, recs.get(k, []) + setting_records(k, rows))
        for f in chk.evaluate(k, rows, planted.get(k, [])):
            if f["ok"]:
                errs.append(f"{k}: planted fault '{f.get('fault')}' not caught: {f['id']} "
                            f"{f['value']:.4g} {f['unit']} passes its limit "
                            f"[{f['bench']}]")
        ids = {r["id"] for r in krows}
        for e in entries:
            if e.get("kit") == k and e.get("row") and e["row"] not in ids:
                errs.append(f"entry {e.get('id')}: no spec row '{e['row']}' for kit {k}")
    for e in entries:
        eid = e.get("id")
        if eid in seen:
            errs.append(f"entry {eid}: listed twice")
        seen.add(eid)
        for key in ("id", "kit", "status", "closes"):
            if not e.get(key):
                errs.append(f"entry {eid}: no '{key}'")
        if e.get("status") not in STATUSES:
            errs.append(f"entry {eid}: status must be one of {STATUSES}")
            continue
        if e.get("kit") not in kits:
            errs.append(f"entry {eid}: unknown kit '{e.get('kit')}' (have {list(kits)})")
            continue
        if e["status"] == "target":
            if not (e.get("test") and isinstance(e.get("limit"), (int, float))
                    and isinstance(e.get("measured"), (int, float))):
                errs.append(f"entry {eid}: status 'target' needs 'test', 'limit' and "
                            "'measured' (numbers)")
            continue
        if e["status"] != "not built" and not e.get("row"):
            errs.append(f"entry {eid}: status '{e['status']}' needs the spec row it stands for")
        if e["status"] == "plan" and not isinstance(e.get("measured"), (int, float)):
            errs.append(f"entry {eid}: status 'plan' needs the plan's figure as 'measured'")
        for f in ("design", "view"):
            if f in e and not (isinstance(e[f], str) and e[f]):
                errs.append(f"entry {eid}: {f} {e[f]!r} is not a name")
    if errs:
        return errs, evald

    by = {}
    for e in entries:
        if e.get("row"):
            by.setdefault((e["kit"], e["row"], e["status"], design_of(e), view_of(e)),
                          []).append(e)
    for k in kits:
        ev = evald[k]
        # the first design's schematic always; another design or view when it has records or
        # row entries of the kit
        groups = {(FIRST, SCHEMATIC)} | {(design_of(r), view_of(r)) for r in ev} | \
            {(design_of(e), view_of(e)) for e in entries if e["kit"] == k and e.get("row")}
        for d, v in sorted(groups, key=lambda x: (x[0] != FIRST, x[0], x[1] != SCHEMATIC,
                                                  x[1])):
            ev_dv = [r for r in ev if design_of(r) == d and view_of(r) == v]
            for row in {r["id"]: r for r in spec.rows_for(rows, k)}.values():
                errs += _check_row(k, d, row, ev_dv, by, v)
    for e in entries:
        if e["status"] != "not built":
            continue
        p = e.get("probe") or {}
        if "test" in p and p["test"] in tests:
            errs.append(f"entry {e['id']}: stale, test {p['test']} exists: take it off the list")
        if "make" in p and p["make"] in targets:
            errs.append(f"entry {e['id']}: stale, 'make {p['make']}' exists: take it off the list")
        if "match" in p:
            pool = recs.get(e["kit"], []) + planted.get(e["kit"], [])
            hit = [r for r in pool if _matches(r, p["match"])]
            if hit:
                errs.append(f"entry {e['id']}: stale, a committed record matches "
                            f"{p['match']} [{hit[0]['bench']}]: evaluate it, take it off")
    return errs, evald


def fresh(kit_name: str, evaluated: list[dict], entries: list[dict] | None = None,
          committed: list[dict] | None = None) -> list[str]:
    """Figures measured in CI against the list: a FAIL must stand on the list ('fail' of its
    row, its design and its view); a listed failure whose failing conditions (of its design and
    view) were measured here and all pass now is stale. evaluated: check.evaluate() output of
    the CI run."""
    entries = load() if entries is None else entries
    listed = {(e["row"], design_of(e), view_of(e)) for e in entries
              if e["kit"] == kit_name and e["status"] == "fail"}
    out = []
    for r in evaluated:
        d, v = design_of(r), view_of(r)
        if not r["ok"] and (r["id"], d, v) not in listed:
            out.append(f"FAIL not on the list{_tag(d, v)}: {chk.fmt(r)}")
    if committed is None:
        committed = chk.evaluate(kit_name, recs=measured.read(kit_name, measured.COMMITTED))
    for rid, d, v in sorted(listed):
        # cond() holds the design and the view: a record is compared with records of its own
        # design and view only
        failing = {cond(r) for r in committed
                   if r["id"] == rid and design_of(r) == d and view_of(r) == v and not r["ok"]}
        here = [r for r in evaluated if r["id"] == rid and cond(r) in failing]
        if here and all(r["ok"] for r in here):
            out.append(f"listed {_name(kit_name, rid, d, v)} passes in CI at its failing "
                       f"conditions ({', '.join(chk.fmt(r) for r in here)}): take it off "
                       "the list")
    return out


def planned(kit_name: str, evaluated: list[dict], entries: list[dict] | None = None) -> list[str]:
    """The plan's figures (check.evaluate() of the plan's estimates of spec rows) against the
    list: a figure past its limit must stand on the list ('plan' of its row) with the plan's
    value; a listed one that now passes, or that the plan no longer gives, is stale."""
    entries = load() if entries is None else entries
    listed = {e["row"]: e for e in entries if e["kit"] == kit_name and e["status"] == "plan"}
    out = []
    for r in evaluated:
        e = listed.get(r["id"])
        if e is None:
            if not r["ok"]:
                out.append(f"plan misses its limit, not on the list: {chk.fmt(r)}")
        elif r["ok"]:
            out.append(f"entry {e['id']}: stale, the plan meets {r['id']} now "
                       f"({r['value']:.4g} {r['unit']}): take it off the list")
        elif abs(float(e["measured"]) - r["value"]) > 5e-3 * abs(r["value"]) + 1e-12:
            out.append(f"entry {e['id']}: says measured {e['measured']!r}, the plan says "
                       f"{r['value']:.4g} {r['unit']}")
    given = {r["id"] for r in evaluated}
    out += [f"entry {e['id']}: the plan gives no figure of {rid}" for rid, e in listed.items()
            if rid not in given]
    return out


def targeted(kit_name: str, test: str, value: float, target: float,
             entries: list[dict] | None = None) -> list[str]:
    """A test's value against its own target (`value <= target`) and the list: a miss must
    stand on the list ('target' of that test and kit, `measured` the value within 0.5 %,
    `limit` the target); a listed one that now meets its target is stale."""
    entries = load() if entries is None else entries
    es = [e for e in entries if e["kit"] == kit_name and e["status"] == "target"
          and e.get("test") == test]
    ok = value <= target
    if not es:
        return [] if ok else [f"{test} ({kit_name}): {value:.4g} misses its target "
                              f"{target:.4g}, not on the list"]
    e = es[0]
    if ok:
        return [f"entry {e['id']}: stale, {test} meets its target now ({value:.4g} <= "
                f"{target:.4g}): take it off the list"]
    out = []
    if abs(float(e["limit"]) - target) > 1e-12 * max(1.0, abs(target)):
        out.append(f"entry {e['id']}: says target {e['limit']!r}, the test holds {target:.4g}")
    if abs(float(e["measured"]) - value) > 5e-3 * abs(value) + 1e-12:
        out.append(f"entry {e['id']}: says measured {e['measured']!r}, the test measures "
                   f"{value:.4g}")
    return out


# ---- printing -----------------------------------------------------------------------------
def _limit(row: dict | None, e: dict) -> tuple[str, str]:
    if row is None:
        return str(e.get("limit", "")), str(e.get("required", ""))
    return f"{spec.limit_str(row)} {row['unit']}".strip(), spec.required_str(row)


def table(entries: list[dict], rows: list[dict]) -> str:
    L = ["| kit | entry | row | design | status | condition | measured | limit | required | "
         "closes |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for e in entries:
        row = next((r for r in spec.rows_for(rows, e["kit"]) if r["id"] == e.get("row")), None)
        lim, req = _limit(row, e)
        meas = e.get("measured", "")
        if e["status"] in ("fail", "plan") and row is not None:
            meas = f"{meas:.4g} {row['unit']}".strip()
        if e["status"] == "corners":
            meas = f"no record at {', '.join(map(str, e['corners']))}"
        v = "" if view_of(e) == SCHEMATIC else f" ({view_of(e)})"
        L.append(f"| {e['kit']} | {e['id']} | {e.get('row') or '-'} | {design_of(e)}{v} | "
                 f"{e['status']} | "
                 f"{e.get('condition', '')} | {meas} | {lim} | {req} | {e['closes']} |")
    return "\n".join(L)


def committed_records(kits=KITS) -> tuple[dict, dict]:
    base = measured.COMMITTED
    return ({k: measured.read(k, base) for k in kits},
            {k: measured.read(k, base, planted=True) for k in kits})


def main(argv=None):
    from . import cli
    ap = cli.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--print", action="store_true", help="print the list only, no check")
    a = ap.parse_args(argv)
    rows, entries = spec.load(), load()
    errs = []
    if not a.print:
        recs, faults = committed_records()
        errs, ev = check(rows, entries, recs, faults, test_names(), make_targets())
        for k in KITS:
            n = len(ev.get(k, []))
            nf = sum(not r["ok"] for r in ev.get(k, []))
            print(f"[unmet] {k}: {n} committed figures against the spec, {nf} FAIL")
        if errs:
            print("UNMET LIST CHECK FAILED:\n  " + "\n  ".join(errs))
        else:
            print("[unmet] the list and the committed records agree")
    print("\n## Unmet figures and unbuilt parts of the statement of work (spec/unmet.yaml)\n")
    print(table(entries, rows))
    print(f"\nunmet: {len(entries)}")
    return 1 if errs else 0


if __name__ == "__main__":
    import sys
    from . import cli
    sys.exit(cli.run(main))
