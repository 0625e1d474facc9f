"""The configuration the benches actually use against the spec's: supplies (kit.yaml vs the
supply rows), the 90 % factor, fs / OSR / band, each row's corners against the conditions its
bench runs in CI, and every model section a bench names in the kit's libraries. Each check
is a function returning mismatches; a planted mismatch of each kind must be reported."""
from __future__ import annotations

import copy
import re

import pytest

from icicle import kit as kitmod
from icicle import spec
from icicle.analysis import lean
from icicle.analysis.budget import ASSUME
from icicle.sim import digital_benches as D
from icicle.sim import modulator_benches as mb
from icicle.sim import ota_benches as ob

KITS = ["sky130", "sg13g2"]
SETUP = spec.setup()
ROWS = spec.load()

AC_ROWS = ("ota1_gain", "ota2_gain", "ota1_gbw", "ota2_gbw", "ota_pm", "cmfb_pm")
SWING_ROWS = ("ota_swing", "cmfb_error")
SETTLE_ROWS = ("ota1_settle", "ota2_settle", "ota1_slew", "ota2_slew")
DIGITAL_ROWS = ("comp_delay", "switch_ron", "clock_nonoverlap")


def ci_conditions(kit) -> dict:
    """{row id: [(corner, temp, vdd)]} of the benches CI runs (tests/test_ota.py,
    tests/test_comparator.py), from the bench drivers' own condition lists."""
    k = kitmod.load(kit)
    v90 = 0.9 * k.supply                          # ob.run: the swing and settle benches
    ac = [(c, float(t), float(v)) for c, t, v in ob.conditions(k, False)]
    out = {r: ac for r in AC_ROWS}
    out.update({r: [x for x in ac if abs(x[2] - v90) < 1e-9] for r in SWING_ROWS})
    out.update({r: [("ss", 125.0, v90)] for r in SETTLE_ROWS})        # only_ss125 in CI
    dg = [(c, float(t), f * k.supply) for c, t, f in D.conditions(k, False)]
    out.update({r: dg for r in DIGITAL_ROWS})
    out["comp_offset"] = [(j.corner, float(j.temp), j.params["vdd"])
                          for j in D.mc_jobs(k, {"comparator": _Stub()}, 20)]
    return out


class _Stub:
    def spice(self):
        return ""


def corner_mismatches(kit, rows, setup, ci) -> list[str]:
    k = kitmod.load(kit)
    out = []
    for r in spec.rows_for(rows, kit):
        toks = r.get("corners") or []
        names = {t for t in toks if isinstance(t, str)}
        temps = {float(t) for t in toks if not isinstance(t, str)}
        for t in toks:
            if isinstance(t, str) and t not in k.corners:
                out.append(f"{r['id']}: corner '{t}' is not a corner of kit {kit}")
            if not isinstance(t, str) and float(t) not in [float(x) for x in setup["temps"]]:
                out.append(f"{r['id']}: temperature {t} is not one of the spec's {setup['temps']}")
        pts = ci.get(r["id"])
        if not pts:
            continue
        for c, t, v in pts:
            if c not in names:
                out.append(f"{r['id']}: CI runs corner {c}, the row's corners are {toks}")
            if temps and t not in temps:
                out.append(f"{r['id']}: CI runs {t:g} C, the row's corners are {toks}")
        low = setup["vdd_low_frac"] * k.supply
        if "90 %" in r["conditions"] and not any(abs(v - low) < 1e-9 for _, _, v in pts):
            out.append(f"{r['id']}: the row holds at 90 % supply ({low:.4g} V), CI runs "
                       f"{sorted({round(v, 4) for _, _, v in pts})} V")
    return out


def setup_mismatches(kit, setup) -> list[str]:
    """fs, OSR, band and the 90 % factor as the benches use them, against the spec's."""
    k = kitmod.load(kit)
    out = []
    got = {"fs_hz": [("modulator_benches.FS", mb.FS), ("digital_benches.FS", D.FS),
                     ("budget ASSUME fs", ASSUME["fs"]), ("lean ASSUME fs", lean.ASSUME["fs"])],
           "osr": [("modulator_benches.OSR", mb.OSR), ("budget ASSUME osr", ASSUME["osr"]),
                   ("lean ASSUME osr", lean.ASSUME["osr"]),
                   ("modulator fs / (2 band)", mb.FS / (2 * mb.F_BW))],
           "band_hz": [("modulator_benches.F_BW", mb.F_BW), ("budget ASSUME f_bw", ASSUME["f_bw"]),
                       ("lean ASSUME f_bw", lean.ASSUME["f_bw"])]}
    for key, vals in got.items():
        for name, v in vals:
            if abs(float(v) - float(setup[key])) > 1e-9 * abs(float(setup[key])):
                out.append(f"{name} = {v:g}, spec setup {key} = {setup[key]:g}")
    if not mb.tone_target(mb.N_SHORT) < float(setup["band_hz"]):
        out.append(f"short-form tone {mb.tone_target(mb.N_SHORT):g} Hz outside the band")
    frac = float(setup["vdd_low_frac"])
    lows = {round(v / k.supply, 6) for _, _, v in ob.conditions(k, False)} - {1.0}
    lows |= {round(f, 6) for _, _, f in D.conditions(k, False)} - {1.0}
    lows |= {round(f, 6) for _, _, f in mb.CORNERS} - {1.0}
    lows |= {round(lean.ASSUME["supply_frac"], 6)}
    for f in sorted(lows):
        if abs(f - frac) > 1e-9:
            out.append(f"a bench runs at {f:g} x supply, the spec's low supply is {frac:g} x")
    return out


def supply_mismatches(kit, rows, kit_supply=None) -> list[str]:
    k = kitmod.load(kit)
    v = k.supply if kit_supply is None else kit_supply
    out = []
    rs = [r for r in spec.rows_for(rows, kit) if r.get("setting") == "supply"]
    if len(rs) != 1:
        out.append(f"{kit}: {len(rs)} supply rows (want one)")
    for r in rs:
        if abs(float(r["limit"]) - v) > 1e-12:
            out.append(f"{r['id']}: limit {r['limit']} V, kits/{kit}/kit.yaml supply {v} V")
    return out


def section_mismatches(kit, sections=None) -> list[str]:
    k = kitmod.load(kit)
    out = []
    cache = {}
    for where, f, sec in (sections if sections is not None else k.model_sections()):
        if not f.is_file():
            out.append(f"{kit} {where}: library {f} not found")
            continue
        if f not in cache:
            cache[f] = {m.lower() for m in re.findall(r"^\s*\.lib\s+(\S+)\s*$", f.read_text(
                errors="replace"), re.M | re.I)}
        if sec.lower() not in cache[f]:
            out.append(f"{kit} {where}: section '{sec}' not in {f.name}")
    return out


@pytest.mark.parametrize("kit", KITS)
def test_supply_rows_match_the_kits(kit):
    assert supply_mismatches(kit, ROWS) == []
    k = kitmod.load(kit)
    bad = supply_mismatches(kit, ROWS, kit_supply=k.supply + 0.005)     # one step off
    assert bad and "kit.yaml supply" in bad[0], bad


@pytest.mark.parametrize("kit", KITS)
def test_bench_setup_matches_the_spec(kit):
    assert setup_mismatches(kit, SETUP) == []
    for key, val in (("fs_hz", 2.56e6 * 1.001), ("osr", 127), ("band_hz", 10.01e3),
                     ("vdd_low_frac", 0.89)):
        bad = setup_mismatches(kit, dict(SETUP, **{key: val}))
        assert bad, f"a planted {key} = {val} was not seen"


@pytest.mark.parametrize("kit", KITS)
def test_row_corners_cover_what_ci_runs(kit):
    ci = ci_conditions(kit)
    assert set(ci) >= set(AC_ROWS + SWING_ROWS + SETTLE_ROWS + DIGITAL_ROWS)
    assert corner_mismatches(kit, ROWS, SETUP, ci) == []
    rows = copy.deepcopy(ROWS)          # planted: ff dropped from a row CI runs at ff
    r = next(x for x in rows if x["id"] == "ota1_gain" and x["kit"] in (kit, "all"))
    r["corners"] = [t for t in r["corners"] if t != "ff"]
    assert any("CI runs corner ff" in m for m in corner_mismatches(kit, rows, SETUP, ci))
    rows = copy.deepcopy(ROWS)          # planted: a temperature CI does not run at
    r = next(x for x in rows if x["id"] == "comp_delay")
    r["corners"] = [t for t in r["corners"] if t != 27]
    assert any("CI runs 27 C" in m for m in corner_mismatches(kit, rows, SETUP, ci))
    ci2 = dict(ci, ota1_settle=[("ss", 125.0, kitmod.load(kit).supply)])   # nominal only
    assert any("ota1_settle: the row holds at 90 % supply" in m
               for m in corner_mismatches(kit, ROWS, SETUP, ci2))
    rows = copy.deepcopy(ROWS)          # planted: a corner the kit does not have
    next(x for x in rows if x["id"] == "sndr_peak")["corners"].append("xx")
    assert any("corner 'xx'" in m for m in corner_mismatches(kit, rows, SETUP, ci))


@pytest.mark.parametrize("kit", KITS)
def test_model_sections_exist(kit):
    assert section_mismatches(kit) == []
    k = kitmod.load(kit)
    where, f, sec = k.model_sections()[0]
    bad = section_mismatches(kit, [(where, f, sec + "_nosuch")])
    assert bad and "not in" in bad[0], bad
    bad = section_mismatches(kit, [(where, f.with_name("nosuch.lib"), sec)])
    assert bad and "not found" in bad[0], bad


def test_no_test_is_skipped_xfailed_or_deselected():
    """Nothing in CI is skipped, xfailed or marked to be deselected: a figure not met stands
    on the unmet list instead."""
    from icicle import ROOT
    pat = re.compile(r"pytest\.(mark\.(skip|skipif|xfail|slow)\b|skip\(|xfail\(|importorskip)")
    hits = [f"{p.name}:{i + 1}" for p in sorted((ROOT / "tests").glob("*.py"))
            if p.name != "test_config.py"
            for i, line in enumerate(p.read_text().splitlines()) if pat.search(line)]
    assert not hits, hits
    mk = (ROOT / "Makefile").read_text()
    assert not re.search(r"pytest[^\n]*\s-m\s", mk) and " -k " not in mk
    assert (ROOT / "pyproject.toml").read_text().count("--strict-markers") == 1


def make_test_lists(makefile=None) -> dict:
    """{name: [file]} of the Makefile's TESTS_A, TESTS_B and TESTS_END (what `make test`
    runs), read by make itself."""
    import subprocess
    from icicle import ROOT
    out = {}
    for name in ("TESTS_A", "TESTS_B", "TESTS_END"):
        r = subprocess.run(["make", "-s", "--no-print-directory", "-f",
                            str(makefile or ROOT / "Makefile"),
                            "--eval", f"print-list: ; @echo $({name})", "print-list"],
                           cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        out[name] = r.stdout.split()
    return out


def list_problems(lists: dict, files: list[str]) -> list[str]:
    """Every test file in exactly one list, every listed file a test file, the end-of-run
    checks in TESTS_END."""
    seen: dict = {}
    for name, fs in lists.items():
        for f in fs:
            seen.setdefault(f, []).append(name)
    bad = [f"{f}: in {' and '.join(n)}" for f, n in seen.items() if len(n) > 1]
    bad += [f"{f}: in no list" for f in files if f not in seen]
    bad += [f"{f}: not a test file" for f in seen if f not in files]
    if "tests/test_run_end.py" not in lists.get("TESTS_END", []):
        bad.append("tests/test_run_end.py: not in TESTS_END")
    return bad


def test_make_test_runs_every_test_file_once(tmp_path):
    """`make test` splits the files between two runs and the end run: none left out, none
    twice. Planted: lists that leave a file out, name a missing file or hold a file twice are
    reported, and so is a Makefile whose TESTS_END lacks the end-of-run checks (then in
    TESTS_B's wildcard, they would run before the other run had ended)."""
    from icicle import ROOT
    files = sorted(f"tests/{p.name}" for p in (ROOT / "tests").glob("test_*.py"))
    lists = make_test_lists()
    assert all(lists.values()), lists
    assert not list_problems(lists, files), list_problems(lists, files)
    left_out = {**lists, "TESTS_B": lists["TESTS_B"][1:]}
    assert list_problems(left_out, files) == [f"{lists['TESTS_B'][0]}: in no list"]
    assert list_problems({**lists, "TESTS_A": lists["TESTS_A"] + ["tests/test_nosuch.py"]},
                         files) == ["tests/test_nosuch.py: not a test file"]
    twice = {**lists, "TESTS_A": lists["TESTS_A"] + lists["TESTS_B"][:1]}
    assert list_problems(twice, files) == [f"{lists['TESTS_B'][0]}: in TESTS_A and TESTS_B"]
    mk = (ROOT / "Makefile").read_text().replace("TESTS_END := tests/test_cli.py "
                                                 "tests/test_run_end.py",
                                                 "TESTS_END := tests/test_cli.py")
    (tmp_path / "Makefile").write_text(mk)
    moved = make_test_lists(tmp_path / "Makefile")
    assert "tests/test_run_end.py: not in TESTS_END" in list_problems(moved, files)
