"""Bad input at every command-line entry point fails in one clear line, before any work,
leaving build/ and records/ as they were (icicle.cli): an unknown kit (every entry point with
--kit), a missing $PDK_ROOT and a missing process-kit folder (every entry point that
simulates, signs off or draws for sign-off), an unknown option. Each entry point runs as
`python3 -m <module>` in its own process; the line is checked word for word where it names
the input, and the exit code is 2."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from icicle import ROOT

# module -> the arguments before --kit (a sub-command)
INSTALLED = {
    "icicle.analysis.lean": [], "icicle.analysis.budget": [], "icicle.analysis.devfit": [],
    "icicle.sim.bias_lean_benches": [], "icicle.sim.clock_lean_benches": [],
    "icicle.sim.digital_benches": [],
    "icicle.sim.modulator_benches": [], "icicle.sim.noise_benches": [],
    "icicle.sim.ota_benches": [], "icicle.sim.ota_lean_benches": [],
    "icicle.sim.ota_lean_pex": [], "icicle.layout.blocks": [], "icicle.layout.blocks.top": [],
    "icicle.layout.placer": [], "icicle.signoff": ["lvs"], "icicle.signoff.batch": [],
    "icicle.views.veriloga": [], "icicle.views.va_vs_transistor": []}
KIT_ONLY = {
    "icicle.analysis.report": [], "icicle.check": [], "icicle.datasheet": [], "icicle.spec": [],
    "icicle.layout.centroid": [], "icicle.layout.primitives": [], "icicle.views.lef": []}
ALL = {**INSTALLED, **KIT_ONLY}


def _tree() -> dict:
    """Every file under build/ and records/ with its size and modification time."""
    out = {}
    for top in ("build", "records"):
        for dp, _, fs in os.walk(ROOT / top):
            for f in fs:
                p = os.path.join(dp, f)
                try:
                    st = os.stat(p)
                except FileNotFoundError:
                    continue
                out[p] = (st.st_size, st.st_mtime_ns)
    return out


def _run(module: str, args: list, env: dict | None = None):
    e = dict(os.environ if env is None else env)
    e["PYTHONPATH"] = str(ROOT / "src")
    before = _tree()
    p = subprocess.run([sys.executable, "-m", module] + args, cwd=ROOT, env=e,
                       capture_output=True, text=True)
    assert _tree() == before, f"{module} wrote or changed files under build/ or records/"
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], p.stderr[-1500:])
    assert len(lines) == 1 and not p.stdout.strip(), p.stdout[-500:] + p.stderr[-1500:]
    return lines[0]


@pytest.mark.parametrize("module", sorted(ALL))
def test_unknown_kit(module):
    line = _run(module, ALL[module] + ["--kit", "nokit"])
    assert "error: argument --kit: unknown kit 'nokit'" in line, line


@pytest.mark.parametrize("module", sorted(INSTALLED))
def test_missing_pdk_root(module):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    line = _run(module, INSTALLED[module] + ["--kit", "sky130"], env)
    assert "error: argument --kit: PDK_ROOT is not set" in line, line


@pytest.mark.parametrize("module", sorted(INSTALLED))
def test_missing_kit_folder(module, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    line = _run(module, INSTALLED[module] + ["--kit", "sg13g2"], env)
    assert f"process kit folder {tmp_path}/" in line and "not found" in line, line


@pytest.mark.parametrize("module", ["icicle.sim.ota_lean_benches", "icicle.datasheet"])
def test_unknown_option(module):
    line = _run(module, ["--kit", "sky130", "--no-such-option"])
    assert "error: unrecognized arguments: --no-such-option" in line, line


@pytest.mark.parametrize("module", ["icicle.sim.modulator_benches", "icicle.views.veriloga"])
def test_unusable_n(module):
    """An N the SNDR analyser cannot use (no prime tone bin in the band) fails before the
    budget, the OTA tuning or any simulation."""
    line = _run(module, ["--kit", "sky130", "--n", "100"])
    assert "error: N = 100 cannot be analysed (no prime bin available in band)" in line, line


@pytest.mark.parametrize("conds,says", [
    ("zz:27:1.0", "unknown corner 'zz'"), ("tt:27", "is not corner:temp:vfrac"),
    ("tt:hot:1.0", "temp and vfrac must be numbers"), ("tt:27:9", "is no supply fraction"),
    (",", "is not corner:temp:vfrac")])
def test_bad_condition(conds, says):
    line = _run("icicle.sim.modulator_benches", ["--kit", "sky130", "--corners", "--conds",
                                                  conds])
    assert says in line, line


@pytest.mark.parametrize("args,says", [
    # no planted fault in the product: the flag is gone (the planted copies are tests/faults)
    (["--fault", "cs_half"], "unrecognized arguments: --fault cs_half"),
    (["--corners", "--pex", "XY"], "argument --pex: invalid choice: 'XY'"),
    (["--conds", "tt:27:1.0"], "--conds needs --corners")])
def test_unknown_fault_or_view(args, says):
    line = _run("icicle.sim.modulator_benches", ["--kit", "sky130"] + args)
    assert says in line, line


@pytest.mark.parametrize("module,args,says", [
    ("icicle.sim.ota_lean_benches", [], "ngspice not found on PATH"),
    ("icicle.analysis.lean", [], "ngspice not found on PATH"),
    ("icicle.signoff", ["drc", "--gds", "x.gds", "--cell", "x"], "'magic' not found on PATH")])
def test_missing_tool(module, args, says, tmp_path):
    """PATH without the tools (the interpreter itself is run by its path): one line naming
    the tool, before any folder or file is written."""
    env = dict(os.environ, PATH=str(tmp_path))
    wd = tmp_path / "wd"
    extra = ["--workdir", str(wd)] if module == "icicle.signoff" else []
    line = _run(module, [args[0]] + ["--kit", "sky130"] + args[1:] + extra if args else
                ["--kit", "sky130"], env)
    assert says in line, line
    assert not wd.exists()
