"""Verilog-A behavioural modulator (veriloga/dsm2.va via OpenVAF + ngspice OSDI) vs the Python
model (icicle.analysis.dsm) with the same parameters (each kit's budget figures).

Tolerances and why:
* N = 32768, tone near f_bw/5, -2 dBFS: 128 in-band bins, ~110 noise bins, so one SNDR
  estimate spreads ~4.34/sqrt(110) ~ 0.4 dB; the Python side is the mean of 4 seeds
  (~0.2 dB), the Verilog-A side one run (its noise comes from its own generator): the
  difference has ~0.5 dB std, the required 1.5 dB is ~3 sigma.
* Planted fault Cs1 x 1/4 (kT/C x 4, coefficients unchanged): the Python model predicts the
  SNDR drop (~6 dB on both kits); the Verilog-A drop must equal it within 1.5 dB, and be
  > 3 dB (a model that ignored cs1 would fail).
* Planted fault a1 doubled (b2 != 2*a1*a2, first integrator overloads): the Python model
  predicts a collapse (20..50 dB lost, chaotic from seed to seed, so no dB match is asked);
  both models must lose > 15 dB.
* Speed: ms per clock cycle of both models is recorded in build/<kit>/veriloga/speed.json.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from icicle import ROOT
from icicle.views import veriloga as va

KITS = ["sky130", "sg13g2"]
N = 32768
AMP = -2.0
SEEDS = (1, 2, 3, 4)
TOL = 1.5


def _cases(p):
    v = p["values"]
    return {"nominal": p,
            "cs1_quarter": va.with_values(p, cs1=v["cs1"] / 4),
            "a1_double": va.with_values(p, a1=2 * v["a1"])}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    params = {}
    for k in KITS:
        # the budget comes from `make test` (it builds the analysis first); missing = failure
        params[k] = va.params_for_kit(k)
    jobs = [(k, name, q) for k in KITS for name, q in _cases(params[k]).items()]
    root = tmp_path_factory.mktemp("va")

    def one(j):
        k, name, q = j
        r = va.run(k, q, root / f"{k}_{name}", amp_dbfs=AMP, n=N, seed=1)
        py = [va.run_python(q, AMP, N, seed=s) for s in SEEDS]
        return (k, name), {"va": r, "py": py, "py_sndr": float(np.mean([x["sndr"] for x in py])),
                           "params": q}

    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        out = dict(ex.map(one, jobs))
    for k in KITS:
        r, py = out[(k, "nominal")]["va"], out[(k, "nominal")]["py"]
        ms_py = float(np.mean([x["ms_per_cycle"] for x in py]))
        rec = {"n": N, "va_ms_per_cycle": r["ms_per_cycle"], "py_ms_per_cycle": ms_py,
               "va_over_py": r["ms_per_cycle"] / ms_py,
               "sndr": {name: {"va": out[(k, name)]["va"]["sndr"],
                               "py_mean": out[(k, name)]["py_sndr"]}
                        for name in _cases(params[k])},
               "source": out[(k, "nominal")]["params"]["source"]}
        d = ROOT / "build" / k / "veriloga"
        d.mkdir(parents=True, exist_ok=True)
        (d / "speed.json").write_text(json.dumps(rec, indent=1))
        print(f"\n{k}: VA {r['ms_per_cycle']:.3f} ms/cycle, Python {ms_py:.4f} ms/cycle; "
              + ", ".join(f"{n}: VA {s['va']:.2f} / Py {s['py_mean']:.2f} dB"
                          for n, s in rec["sndr"].items()))
    return out


@pytest.mark.parametrize("kit", KITS)
def test_va_matches_python(results, kit):
    r = results[(kit, "nominal")]
    assert abs(r["va"]["sndr"] - r["py_sndr"]) <= TOL, (
        f"{kit}: Verilog-A SNDR {r['va']['sndr']:.2f} dB vs Python {r['py_sndr']:.2f} dB")
    # every parameter's origin is stated (budget now, measured later)
    assert set(r["params"]["source"]) == set(r["params"]["values"]) | {"vref"}
    assert set(r["params"]["source"].values()) <= {"budget", "measured"}


@pytest.mark.parametrize("kit", KITS)
def test_fault_cs_quarter(results, kit):
    nom, f = results[(kit, "nominal")], results[(kit, "cs1_quarter")]
    d_va = f["va"]["sndr"] - nom["va"]["sndr"]
    d_py = f["py_sndr"] - nom["py_sndr"]
    assert d_py < -3.0, f"{kit}: Python model predicts only {d_py:.2f} dB for kT/C x 4"
    assert abs(d_va - d_py) <= TOL, (f"{kit}: Cs1/4 changes Verilog-A SNDR by {d_va:.2f} dB, "
                                     f"Python predicts {d_py:.2f} dB")
    assert abs(f["va"]["sndr"] - f["py_sndr"]) <= TOL


@pytest.mark.parametrize("kit", KITS)
def test_fault_a1_double(results, kit):
    nom, f = results[(kit, "nominal")], results[(kit, "a1_double")]
    d_va = f["va"]["sndr"] - nom["va"]["sndr"]
    d_py = f["py_sndr"] - nom["py_sndr"]
    assert d_py < -15.0, f"{kit}: Python model predicts only {d_py:.2f} dB for a1 x 2"
    assert d_va < -15.0, f"{kit}: a1 x 2 changes Verilog-A SNDR by only {d_va:.2f} dB"


def test_model_line_states_every_parameter():
    p = {"values": {"a1": 0.25, "gain1": float("inf")}, "source": {"a1": "budget",
                                                                   "gain1": "budget"},
         "vref": 1.0, "supply": 1.8}
    line = va.model_line(p, seed=7)
    assert "a1=0.25" in line and "gain1=0" in line and "seed=7" in line
