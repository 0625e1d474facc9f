"""The planted faults are tests' files, not the product's switches.

* Every file under tests/faults/ is on the fixed list below with the test that applies it (the
  same list on every run; a file not on it, or a listed file missing, fails), and its first
  line says it is a deliberate test bug.
* The test named for each file exists and names the file's folder (it reads its planted copy
  from there).
* Nothing under src/ is a fault switch: no function, parameter, command-line option (or its
  dest), module constant or local named for a fault, no function named for planting, halving
  or starving, no fault read from keyword arguments or options, no dict keyed by a planted
  fault's name. The scanner is held to planted sources of each kind (each must be found) and
  to a clean one.
"""
from __future__ import annotations

import ast
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

TESTS = Path(__file__).parent
ROOT = TESTS.parent
FAULTS = TESTS / "faults"

_KITS = ("sky130", "sg13g2")
# planted file (under tests/faults) -> the test that applies it (file::function)
PLANTED = {
    "antenna/long_gate_route.py": "test_antenna.py::test_planted_long_route_fails",
    **{f"lvs/{k}-ota1_lean-{p}.patch": "test_lvs_exact.py::" + t
       for k in _KITS for p, t in (("w_step", "test_size_plant_fails"),
                                   ("l_step", "test_size_plant_fails"),
                                   ("pair_step", "test_size_plant_fails"),
                                   ("port_swap", "test_port_swap_fails_naming_both_ports"),
                                   ("cap_step", "test_cap_plant_fails"),
                                   ("cap_pair_step", "test_cap_plant_fails"),
                                   ("w_offgrid", "test_off_grid_schematic_fails_in_one_line"))},
    **{f"digital/{k}-{b}-{f}.patch": "test_comparator.py::test_planted_fault_fails"
       for k in _KITS for b, f in (("comparator", "pair_small"), ("clockgen", "no_delay"),
                                   ("switch", "switch_min"))},
    "noise/noise_benches-formula.patch": "test_noise.py::test_ktc_planted_fault",
    **{f"clock/{k}-clock_lean-strong_copy.patch": "test_clock_lean.py::test_planted_strong_copies_fail"
       for k in _KITS},
    "noise/sg13g2-network-cs_double.patch": "test_noise.py::test_ktc_planted_fault",
    "noise/sky130-network-cs_double.patch": "test_noise.py::test_ktc_planted_fault",
    "ota_lean/sky130-ota1_lean-l_in.patch":
        "test_ota_lean.py::test_lengthened_input_pair_fails_the_op_check",
    **{f"ota_lean/{k}-bias_lean-starved_tail.patch":
       "test_ota_lean.py::test_starved_tail_fails_slew_and_settling" for k in _KITS},
    "ota_lean/sky130-bias_lean-vbsy1_weak.patch":
        "test_bias_lean.py::test_one_starved_output_fails_alone",
    "ota/sg13g2-ota1-pair_lmin.patch": "test_ota.py::test_opcheck_flags_input_pair_at_lmin",
    "ota/sg13g2-ota1-cc_half.patch": "test_ota.py::test_cc_half_fails_phase_margin",
    "ota/sg13g2-ota1-no_cmfb.patch": "test_ota.py::test_no_cmfb_fails_cmfb_error",
    "ota/sg13g2-ota1-tail_starved.patch": "test_ota.py::test_starved_tail_fails_settling",
    **{f"modulator/{k}-modulator-{p}.patch":
       "test_modulator.py::test_planted_copy_changes_only_its_lines"
       for k in _KITS for p in ("cs_half", "dac_flip", "tail_starved")},
}


def test_the_fixed_list_is_the_folder():
    on_disk = {p.relative_to(FAULTS).as_posix() for p in FAULTS.rglob("*")
               if p.is_file() and "__pycache__" not in p.parts}
    assert on_disk == set(PLANTED), (f"not listed: {sorted(on_disk - set(PLANTED))}; "
                                     f"missing: {sorted(set(PLANTED) - on_disk)}")


@pytest.mark.parametrize("rel", sorted(PLANTED))
def test_each_plant_is_marked_and_applied_by_its_test(rel):
    first = (FAULTS / rel).read_text().splitlines()[0]
    assert patches.MARK in first, (rel, first)
    f, fn = PLANTED[rel].split("::")
    src = (TESTS / f).read_text()
    tree = ast.parse(src)
    funcs = {n.name: n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef)}
    assert fn in funcs, f"{f} has no {fn}"
    # the test file reads the plant's folder (its planted copy comes from there)
    folder = rel.split("/")[0]
    assert f'"{folder}"' in src or f"faults/{folder}" in src or f"/ \"{folder}\"" in src, \
        f"{f} does not read tests/faults/{folder}"


# ---- no fault switch in the product --------------------------------------------------------
_FUNC = {"fault", "faults", "faulty", "plant", "halve", "starve"}  # words of a planting function
_NAME = {"fault", "faults"}                                 # words of a switch's name
# receivers a switch is read from: keyword arguments, options, parsed arguments
_OPTS = {"kw", "kwargs", "opts", "options", "args", "a", "cfg", "config"}


def fault_names() -> set:
    """The planted faults' names, from the fixed list's file names (the part after the kit
    and the block, e.g. cs_half, tail_starved)."""
    out = set()
    for rel in PLANTED:
        stem = Path(rel).name.split(".")[0]
        parts = stem.split("-")
        out.add(parts[-1])
    return out


def _words(name: str) -> set:
    return set(name.lower().split("_"))


def switches(source: str, name: str = "<src>") -> list[str]:
    """Fault switches in a Python source: a function named for a fault or for planting, a
    parameter named for a fault, an option '--fault...', a module constant FAULTS... (whole
    words of the name: DEFAULT_VIEW or planted_folder are none)."""
    out = []
    tree = ast.parse(source, name)
    top = {id(n) for n in tree.body}            # module constants: checked below
    for n in ast.walk(tree):
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            if _words(n.name) & _FUNC:
                out.append(f"{name}:{n.lineno}: function {n.name}")
            a = n.args
            for arg in a.posonlyargs + a.args + a.kwonlyargs + [a.vararg, a.kwarg]:
                if arg is not None and _words(arg.arg) & _NAME:
                    out.append(f"{name}:{n.lineno}: parameter {arg.arg} of {n.name}")
        elif isinstance(n, ast.Call) and getattr(n.func, "attr", "") == "add_argument":
            for c in n.args:
                if isinstance(c, ast.Constant) and isinstance(c.value, str) \
                        and _words(c.value.lstrip("-").replace("-", "_")) & _NAME:
                    out.append(f"{name}:{n.lineno}: option {c.value}")
            for kw in n.keywords:
                if kw.arg == "dest" and isinstance(kw.value, ast.Constant) \
                        and _words(str(kw.value.value)) & _NAME:
                    out.append(f"{name}:{n.lineno}: option dest {kw.value.value}")
        elif isinstance(n, ast.Call) and getattr(n.func, "attr", "") == "get" \
                and isinstance(n.func.value, ast.Name) and n.func.value.id in _OPTS \
                and n.args and isinstance(n.args[0], ast.Constant) \
                and _words(str(n.args[0].value)) & _NAME:
            out.append(f"{name}:{n.lineno}: {n.func.value.id}.get({n.args[0].value!r})")
        elif isinstance(n, ast.Dict):
            for k in n.keys:
                if isinstance(k, ast.Constant) and isinstance(k.value, str) \
                        and k.value in fault_names():
                    out.append(f"{name}:{n.lineno}: dict keyed by fault {k.value!r}")
        elif isinstance(n, ast.Assign) and id(n) not in top:
            for tg in n.targets:
                if isinstance(tg, ast.Name) and _words(tg.id) & _NAME:
                    out.append(f"{name}:{n.lineno}: local {tg.id}")
    for n in tree.body:                        # module constants
        if isinstance(n, ast.Assign):
            for tg in n.targets:
                if isinstance(tg, ast.Name) and _words(tg.id) & _NAME:
                    out.append(f"{name}:{n.lineno}: name {tg.id}")
    return out


def _finds(found: list[str]) -> list[str]:
    """The finds without their line numbers ('file: what'), for the list to name them."""
    return sorted(re.sub(r":\d+:", ":", f) for f in found)


@pytest.mark.parametrize("kit", _KITS)
def test_no_fault_switch_under_src(kit):
    """No fault switch under src/. What the scanner finds today stands on the unmet list (the
    lean plan's fault window, sized around the planted 'Cs1 halved', each kit's plan): the
    entry names each find, so a new one, or one gone, fails."""
    from icicle import unmet
    found = []
    for p in sorted((ROOT / "src").rglob("*.py")):
        found += switches(p.read_text(), str(p.relative_to(ROOT)))
    assert not unmet.targeted(kit, "test_no_fault_switch_under_src", len(found), 0), \
        "\n".join(found)
    if found:
        e = next(x for x in unmet.load() if x["kit"] == kit and x["status"] == "target"
                 and x.get("test") == "test_no_fault_switch_under_src")
        assert sorted(e["finds"]) == _finds(found), "\n".join(found)


@pytest.mark.parametrize("source,kind", [
    ("def build(kit, fault=None):\n    pass\n", "parameter fault"),
    ("def run(kit, *, bias_fault=None):\n    pass\n", "parameter bias_fault"),
    ("def plant_starved_tail(kit):\n    pass\n", "function plant_starved_tail"),
    ("def fault_factors(plan):\n    pass\n", "function fault_factors"),
    ("ap.add_argument('--fault', choices=('a',))\n", "option --fault"),
    ("FAULTS = ('cs_half',)\n", "name FAULTS"),
    ("def halve_cs(d):\n    pass\n", "function halve_cs"),
    ("def starve(p):\n    pass\n", "function starve"),
    ("ap.add_argument('--variant', dest='fault')\n", "option dest fault"),
    ("def build(kit, **kw):\n    return kw.get('fault')\n", "kw.get('fault')"),
    ("X = {'cs_half': 0.5}\n", "dict keyed by fault 'cs_half'"),
    ("def run(kit):\n    fault = 'x'\n    return fault\n", "local fault"),
])
def test_scanner_finds_each_planted_switch(source, kind):
    found = switches(source)
    assert len(found) == 1 and kind in found[0], found


def test_scanner_passes_a_clean_source():
    assert switches("def build(kit, texts=None):\n    ap.add_argument('--kit')\n"
                    "DEFAULT_VIEW = 1\ndef planted_folder(kit, default=None):\n"
                    "    default = rec.get('fault')\nX = {'nominal': 1}\n"
                    "def _starved(kit):\n    pass\n") == []
