"""The model sections as the benches load them: a kit whose kit.yaml names ngspice.section_skip
loads each corner's `.lib FILE SECTION` as the section's own lines less the includes under
those folders (icicle.kit.Kit.section_lines). Every device the benches draw must give the very
same results with and without the skipped files, at every corner section the benches name
(the process corners and the capacitor's corners). The mismatch section is loaded whole (its
Monte Carlo draws follow every random call of the section, the skipped files' too): a deck of
it with the section trimmed draws other samples, which this file also shows.

Run here: per section one deck with the kit's `.lib` line as written and one with the section
as the benches load it; each deck takes two MOSFETs of each type (short and long), the MIM
capacitor and the antenna diode at a fixed bias and prints their currents (the capacitor's
at 1 MHz) to 15 digits. The printed values must be equal as text. A planted deck that moves
one bias by 1 uV differs, so the comparison can fail; a section of a kit file that does not
exist is one clear error.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from icicle import kit as kitmod

SKIPPING = [k for k in kitmod.available() if kitmod.load(k).data["ngspice"].get("section_skip")]


def _dut(k) -> str:
    lines = ["Vdd vdd 0 {vdd}", "Vg g 0 {vg}", "Vgp gp 0 {vgp}"]
    for j, (w, l) in enumerate(((2.0, 0.5), (4 * k.wmin, k.lmin))):
        lines += [f"Vn{j} vdd dn{j} 0", k.mos(f"n{j}", "nmos", f"dn{j}", "g", "0", "0", w=w, l=l),
                  f"Vp{j} 0 dp{j} 0", k.mos(f"p{j}", "pmos", f"dp{j}", "gp", "vdd", "vdd",
                                              w=w, l=l)]
    lines += ["Vc c 0 dc 0 ac 1", k.cap("c1", "c", "0", w=10.0, l=10.0)]
    if k.data["devices"].get("diode"):
        lines += ["Vdio an 0 0.3", k.diode("d1", "an", "0", w=2.0, l=2.0)]
    return "\n".join(lines)


def _deck(k, models: list[str], mismatch: bool, dvg: float = 0.0) -> str:
    vdd = k.supply
    dut = _dut(k).format(vdd=f"{vdd:g}", vg=f"{0.6 * vdd + dvg:.9g}", vgp=f"{0.4 * vdd:g}")
    has_dio = k.data["devices"].get("diode") is not None
    cur = "i(vn0) i(vn1) i(vp0) i(vp1)" + (" i(vdio)" if has_dio else "")
    ctl = ["set numdgt=15"]
    draws = 2 if mismatch else 1
    if mismatch:
        ctl.append("setseed 11")
    for d in range(draws):
        if d:
            ctl.append("mc_source")
        ctl += ["op", f"print {cur}", "ac lin 1 1e6 1e6", "print mag(i(vc))"]
    return ("* model sections with and without section_skip (tests/test_kit_models.py)\n"
            + "\n".join(models) + "\n.temp 27\n" + dut + "\n.control\n" + "\n".join(ctl)
            + "\n.endc\n.end\n")


def _run(k, deck: str, d: Path) -> list[str]:
    d.mkdir(parents=True)
    (d / "deck.spice").write_text(deck)
    (d / ".spiceinit").write_text(k.spiceinit().read_text() + "\nset num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True,
                       env=k.sim_env())
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    vals = re.findall(r"^\s*(\S+\)) = (\S+)\s*$", r.stdout, re.M)
    assert len(vals) >= 5, r.stdout[-1500:]
    return [f"{a} = {b}" for a, b in vals]


def _sections(k) -> list[tuple[str, str, bool]]:
    """(name, the kit's .lib line, mismatch) of every corner section the benches name (the
    process corners and the capacitor's; Kit.model_sections)."""
    return [(n, f".lib {f} {sec}", False) for n, f, sec in k.model_sections()
            if not n.startswith("mismatch.")]


def test_a_kit_skips_includes():
    assert SKIPPING, "no kit names ngspice.section_skip: this test checks nothing"


@pytest.mark.parametrize("kit", SKIPPING)
def test_sections_give_the_same_results_without_the_skipped_files(kit, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from icicle.sim.ngspice import cores
    k = kitmod.load(kit)
    switch = k.data["mismatch"].get("switch") or ""
    jobs = []
    for name, line, mm in _sections(k):
        full = [line] + ([switch] if mm and switch else [])
        lean = k.section_lines(line) + ([switch] if mm and switch else [])
        assert len(lean) > 1 and not any(
            re.search(r"\.include\s+\S*/(" + "|".join(map(re.escape, k.data["ngspice"]
                                                          ["section_skip"])) + ")", x)
            for x in lean), lean
        jobs += [(name, "full", full, mm), (name, "lean", lean, mm)]
    with ThreadPoolExecutor(max_workers=cores()) as ex:
        outs = list(ex.map(lambda j: _run(k, _deck(k, j[2], j[3]),
                                          tmp_path / f"{j[0]}-{j[1]}"), jobs))
    res = {(j[0], j[1]): o for j, o in zip(jobs, outs)}
    for name, _, mm in _sections(k):
        assert res[(name, "full")] == res[(name, "lean")], (name, res[(name, "full")],
                                                             res[(name, "lean")])
        assert any(not re.search(r"= 0\.0+e\+00$", v) for v in res[(name, "lean")])
    print(f"{kit}: {len(jobs) // 2} sections equal with and without "
          f"{k.data['ngspice']['section_skip']}")


@pytest.mark.parametrize("kit", SKIPPING)
def test_mismatch_section_is_loaded_whole(kit, tmp_path):
    """model_lines keeps the mismatch section as the kit writes it; trimmed, its draws differ
    (the reason it is kept whole), while each form draws two different samples."""
    k = kitmod.load(kit)
    pdk = str(k.pdk_path)
    switch = k.data["mismatch"].get("switch") or ""
    for c, lines in k.data["mismatch"].items():
        if c == "switch":
            continue
        raw = [x.format(pdk=pdk) for x in lines]
        assert k.model_lines(c, mismatch=True) == raw + ([switch] if switch else [])
        lean = [y for x in raw for y in k.section_lines(x)] + ([switch] if switch else [])
        a = _run(k, _deck(k, k.model_lines(c, mismatch=True), True), tmp_path / f"{c}-whole")
        b = _run(k, _deck(k, lean, True), tmp_path / f"{c}-lean")
        n = len(a) // 2
        assert a[:n] != a[n:] and b[:n] != b[n:]
        assert a != b


@pytest.mark.parametrize("kit", SKIPPING)
def test_planted_bias_step_differs(kit, tmp_path):
    """The comparison sees a 1 uV gate step (the lean section both times)."""
    k = kitmod.load(kit)
    lean = k.model_lines("tt")
    a = _run(k, _deck(k, lean, False), tmp_path / "a")
    b = _run(k, _deck(k, lean, False, dvg=1e-6), tmp_path / "b")
    assert a != b


def test_missing_section_is_one_clear_error(tmp_path):
    k = kitmod.load(SKIPPING[0])
    line = k.data["corners"]["tt"][0].format(pdk=str(k.pdk_path))
    w = line.split()
    with pytest.raises(kitmod.KitError, match="has no section nosuch"):
        k.section_lines(f"{w[0]} {w[1]} nosuch")
    bad = tmp_path / "lib.spice"
    bad.write_text(".lib tt\n.include nosuch/models.spice\n.endl tt\n")
    with pytest.raises(kitmod.KitError, match="not found"):
        k.section_lines(f".lib {bad} tt")
