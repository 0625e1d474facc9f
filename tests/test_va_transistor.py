"""Verilog-A model against the transistor-level modulator at the same input (issue 8).

The cases (tests/cases/transistor/<kit>/) are finished transistor-level runs exported with
`python3 -m icicle.views.va_vs_transistor --kit K --export TAG`: bitstream, conditions and the
block figures (OTA gain, GBW, slew) the model takes. Tolerance: the required 1.5 dB on the mean
difference over a kit's cases (module doc of icicle.views.va_vs_transistor for the statistics).
"""
from __future__ import annotations

import shutil

import pytest

from icicle import check, unmet
from icicle import kit as kitmod
from icicle.views import va_vs_transistor as vt

KITS = [k for k in ("sky130", "sg13g2") if vt.cases(k)] if vt.CASES.is_dir() else []


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    out = {}
    for k in KITS:
        wd = tmp_path_factory.mktemp(f"vt_{k}")
        a1 = vt.va.load_budget(k)["design"]["a1"]
        out[k] = {"nominal": vt.compare(k, wd / "nominal"),
                  # one case, 4 realisations: the collapse is tens of dB
                  "a1_double": vt.compare(k, wd / "a1", max_cases=1, realisations=4, a1=2 * a1)}
    return out


def test_cases_exist():
    # the comparison is only as good as its transistor records: at least the sky130 tt ones
    assert "sky130" in KITS, "no transistor cases exported for sky130"


@pytest.mark.parametrize("kit", KITS)
def test_va_against_spec_and_unmet_list(results, kit):
    """The mean difference (row va_match) passes, or fails and stands on the unmet list (sky130
    today: the model is optimistic by ~5 dB: the transistor records carry ~8-12 dB more
    in-band noise in the lower half-band than the noise-free model, docs/performance.md)."""
    r = results[kit]["nominal"]
    print("\n" + vt.table(r))
    ev = check.evaluate(kit, recs=[{"id": "va_match", "kit": kit, "corner": "tt", "temp": 27.0,
                                    "supply": kitmod.load(kit).supply, "form": "cases",
                                    "value": r["mean_diff_db"], "unit": "dB", "bench": "test"}])
    assert ev[0]["ok"] == r["ok"], "the row and the comparison's own verdict disagree"
    errs = unmet.fresh(kit, ev)
    assert not errs, "\n".join(errs)


def test_openvaf_on_path():
    assert shutil.which("openvaf"), "openvaf not on PATH (README, 'Tools')"


@pytest.mark.parametrize("kit", KITS)
def test_planted_a1_double_fails(results, kit):
    """a1 doubled (b2 != 2 a1 a2): the first integrator overloads; the comparison must fail
    by far more than the statistical spread."""
    r = results[kit]["a1_double"]
    assert not r["ok"] and r["mean_diff_db"] < -15, vt.table(r)


@pytest.mark.parametrize("kit", KITS)
def test_model_faster_than_transistor(results, kit):
    for row in results[kit]["nominal"]["rows"]:
        if row["transistor_ms_per_cycle"]:
            assert row["va_ms_per_cycle"] * 100 < row["transistor_ms_per_cycle"], row
