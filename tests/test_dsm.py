"""Behavioural modulator model, SNDR analyser and noise budget.

Tolerances:
* ideal 2nd-order 1-bit loop, OSR 128, N = 65536: peak SQNR over -8..-2 dBFS must lie in
  82..90 dB.  Published simulations of this loop give ~85 dB; the SQNR of a 1-bit loop
  fluctuates +-1..2 dB from one amplitude/tone to the next (idle tones), and the estimate
  from 256 in-band bins has ~0.3 dB spread, so 82..90 dB holds the truth while a wrong NTF
  (first order: ~55 dB; third-order-like gain errors) or a broken analyser fails.
* analyser vs synthetic sine + white noise: 0.5 dB.  Noise power is estimated from >= 2000
  in-band bins (OSR 16 on 65536 points): std of the estimate ~ 4.34/sqrt(2000) ~ 0.1 dB.
* planted faults vs prediction: 1.5 dB (finite gain, linear-model prediction) and 1 dB (Cs
  halved) -- prediction and simulation both carry ~0.3 dB of estimation spread.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from icicle import kit as kitmod
from icicle.analysis import budget as bud
from icicle.analysis import dsm
from icicle.analysis.sndr import analyse, coherent_tone, plot_psd

CASES = Path(__file__).parent / "cases"
FITS = json.loads((CASES / "budget_fits_synthetic.json").read_text())
FS, OSR = 2.56e6, 128
FB = FS / (2 * OSR)
N = 65536


def test_coherent_tone_prime_in_band():
    f, c = coherent_tone(FS, N, 2e3, FB)
    assert all(c % d for d in range(2, int(c ** 0.5) + 1))
    assert abs(f - c * FS / N) < 1e-9 and f <= FB
    assert abs(f - 2e3) < 3 * FS / N * 2


def test_ideal_loop_peak_sqnr():
    r = dsm.peak_sndr(dsm.Params(), np.arange(-8.0, -1.5, 1.0))
    assert 82.0 <= r["peak_sndr"] <= 90.0, r
    assert -8 <= r["at_dbfs"] <= -2


def test_first_order_like_loop_fails_sqnr():
    # sanity that the SQNR test can fail: with b2 = 0 and a2 tiny the loop is ~first order
    p = dsm.Params(a2=0.01, b2=0.0)
    r = dsm.sndr_at(p, -4.0)
    assert r["sndr"] < 82.0


@pytest.mark.parametrize("snr", [40.0, 60.0, 80.0])
@pytest.mark.parametrize("win,coherent", [("hann", True), ("bh7", False)])
def test_analyser_recovers_snr(snr, win, coherent):
    fs, osr = 1.0, 16
    fb = fs / (2 * osr)
    f = coherent_tone(fs, N, fb / 3, fb)[0] if coherent else 0.01037
    amp = 0.5
    noise_inband = (amp ** 2 / 2) / 10 ** (snr / 10)
    sigma = math.sqrt(noise_inband * osr)       # white: in-band fraction 1/OSR
    rng = np.random.default_rng(int(snr))
    x = amp * np.sin(2 * np.pi * f * np.arange(N)) + sigma * rng.standard_normal(N)
    r = analyse(x, fs, fb, f_in=f, win=win)
    assert abs(r["snr"] - snr) < 0.5, r["snr"]
    assert abs(r["signal_dbfs"] - 20 * math.log10(amp)) < 0.1


def test_analyser_thd_and_plot(tmp_path):
    fs, fb = 1.0, 1 / 32
    f = coherent_tone(fs, N, fb / 5, fb)[0]
    t = np.arange(N)
    x = 0.5 * np.sin(2 * np.pi * f * t) + 0.005 * np.sin(2 * np.pi * 3 * f * t + 0.3)
    x += 1e-5 * np.random.default_rng(0).standard_normal(N)
    r = analyse(x, fs, fb, f_in=f)
    assert abs(r["thd"] - (-40.0)) < 0.2
    assert r["snr"] > r["sndr"] + 20
    plot_psd(r, tmp_path / "psd.png")
    assert (tmp_path / "psd.png").stat().st_size > 1000


def _inband_noise(r):
    return 10 ** (r["noise_dbfs"] / 10) * 0.5


def test_planted_finite_gain_lowers_sndr_as_predicted():
    """OTA gain 10: integrator leakage p moves the NTF zeros to z = p; the linear model
    predicts in-band quantisation noise x F with F = int((d^2+w^2)^2) / int(w^4)."""
    amp = -4.0
    base = dsm.Params(vref=1.0, cs1=40e-15, cp1=10e-15)
    q0 = _inband_noise(dsm.sndr_at(dsm.Params(), amp))          # quantisation only
    r0 = dsm.sndr_at(base, amp, seed=5)
    A = 10.0
    r1 = dsm.sndr_at(base.with_(gain1=A, gain2=A), amp, seed=5)
    p1, _ = dsm._leak(A, 40e-15, 10e-15, 160e-15)
    p2, _ = dsm._leak(A, 1.0, 0.0, 2.0)
    wb = math.pi / OSR
    w = np.linspace(0, wb, 4001)
    num = np.trapezoid(((1 - p1) ** 2 + w ** 2) * ((1 - p2) ** 2 + w ** 2), w)
    F = num / np.trapezoid(w ** 4, w)
    pred = 10 * math.log10(10 ** (r0["signal_dbfs"] / 10) * 0.5 /
                           (_inband_noise(r0) + (F - 1) * q0))
    assert r0["sndr"] - r1["sndr"] > 2.0          # the fault is visible ...
    assert abs(r1["sndr"] - pred) < 1.5, (r1["sndr"], pred)   # ... and as predicted


def test_planted_cs_halved_lowers_sndr_as_predicted():
    amp = -3.0
    p = dsm.Params(vref=0.8, cs1=35e-15)
    q = _inband_noise(dsm.sndr_at(dsm.Params(vref=0.8), amp))
    r0 = dsm.sndr_at(p, amp, seed=7)
    r1 = dsm.sndr_at(p.with_(cs1=17.5e-15), amp, seed=7)
    ktc = dsm.ktc_var(p)[0] / OSR
    pred_drop = 10 * math.log10((q + 2 * ktc) / (q + ktc))
    assert abs((r0["sndr"] - r1["sndr"]) - pred_drop) < 1.0, (r0["sndr"], r1["sndr"], pred_drop)


def test_size_device_flags_matched_bounds():
    f = FITS["tt"]["27"]["nmos"]
    ok = bud.size_device("Mok", f, 10e-6, 0.2, 0.15, 0.42)
    assert ok["l"] >= 0.225 - 1e-9 and ok["w"] >= 0.42 - 1e-9
    with pytest.raises(bud.SizingError, match="Mhot.*Veff"):
        bud.size_device("Mhot", f, 10e-6, 0.30, 0.15, 0.42)
    with pytest.raises(bud.SizingError, match="Mshort.*L"):
        bud.size_device("Mshort", f, 10e-6, 0.2, 0.15, 0.42, l=0.15)
    # unmatched devices are not bound
    bud.size_device("Mfree", f, 10e-6, 0.30, 0.15, 0.42, matched=False, l=0.15)


def test_budget_flags_input_pair_outside_veff(monkeypatch):
    monkeypatch.setitem(bud.ASSUME, "veff_in", 0.10)
    with pytest.raises(bud.SizingError, match="OTA1.M1/M2 input pair"):
        bud.budget("sky130", fits=FITS, confirm=False)


def test_budget_requires_fits():
    with pytest.raises(bud.BudgetError):
        bud.get_fits("sky130", {})
    broken = copy.deepcopy(FITS)
    del broken["tt"]["27"]["pmos"]["kp"]
    with pytest.raises(bud.BudgetError, match="kp"):
        bud.get_fits("sky130", broken)
    # the measured noise facts (either type may be the input pair): no silent fallback
    for dev in ("nmos", "pmos"):
        for key in bud.NOISE_KEYS:
            broken = copy.deepcopy(FITS)
            del broken["tt"]["27"][dev][key]
            with pytest.raises(bud.BudgetError, match=key):
                bud.budget("sky130", fits=broken, confirm=False)
            assert key not in bud.ASSUME


def _fits_kf(kf_n, kf_p, g_n=1.2, g_p=1.2):
    f = copy.deepcopy(FITS)
    t = f["tt"]["27"]
    t["nmos"].update(kf_v=kf_n, gamma_noise=g_n)
    t["pmos"].update(kf_v=kf_p, gamma_noise=g_p)
    return f


@pytest.mark.parametrize("kf_n,kf_p", [(2.3e-10, 8.7e-11), (1.9e-10, 6.8e-10)])
def test_polarity_rule_picks_lower_noise_and_flips_with_swapped_kf(kf_n, kf_p):
    lmin = kitmod.load("sky130").lmin
    t = _fits_kf(kf_n, kf_p)["tt"]["27"]
    pol = bud.choose_polarity(t, lmin)
    nz = pol["noise"]
    lower = min(("nmos", "pmos"), key=lambda d: nz[d]["total"])
    assert pol["input"] == lower == ("nmos" if kf_n < kf_p else "pmos")
    assert nz[pol["input"]]["flicker"] < nz[pol["load"]]["flicker"]
    assert pol["tail"] == pol["cs"] == pol["input"] and pol["sink"] == pol["load"] != pol["input"]
    # planted change: the two devices' kf_v swapped -> the choice flips
    sw = bud.choose_polarity(_fits_kf(kf_p, kf_n)["tt"]["27"], lmin)
    assert sw["input"] == pol["load"]


def test_polarity_thermal_term_counts():
    # equal flicker: the device with the lower channel-noise factor wins; swap flips it
    lmin = kitmod.load("sky130").lmin
    a = bud.choose_polarity(_fits_kf(1e-10, 1e-10, g_n=0.8, g_p=1.4)["tt"]["27"], lmin)
    b = bud.choose_polarity(_fits_kf(1e-10, 1e-10, g_n=1.4, g_p=0.8)["tt"]["27"], lmin)
    assert (a["input"], b["input"]) == ("nmos", "pmos")
    assert a["noise"]["nmos"]["thermal"] < a["noise"]["pmos"]["thermal"]


def test_budget_follows_planted_polarity():
    lo_p = bud.budget("sky130", fits=_fits_kf(4e-10, 5e-11), confirm=False)
    assert lo_p["polarity"]["input"] == lo_p["ota1"]["polarity"]["input"] == "pmos"
    lo_n = bud.budget("sky130", fits=_fits_kf(5e-11, 4e-10), confirm=False)
    assert lo_n["polarity"]["input"] == lo_n["ota1"]["polarity"]["input"] == "nmos"
    assert lo_n["device_noise"]["device"] == "nmos"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_budget_meets_target_and_cs_halved_fails(kit):
    b = bud.budget(kit, fits=FITS, confirm=False)
    assert b["predicted"]["sndr"] >= b["target_sndr"] - 0.05
    assert b["currents"]["total"] <= 100e-6
    assert b["cs_halved"]["sndr"] < 72.0
    # the halved design, re-predicted independently of the stored flag
    assert bud.predict(bud.halve_cs(b["design"]))["sndr"] < 72.0
    for t in ("ota1", "ota2"):
        assert b[t]["a0"] >= b[t]["gain_req"]
        for d in b[t]["devices"]:
            if d["matched"]:
                assert 0.15 <= d["veff"] <= 0.25
                assert d["l"] >= 1.5 * kitmod.load(kit).lmin - 1e-9
        o = b[t]
        # second pole including the first-stage node C1, phase margin and closed-loop settling
        assert o["c1"] > 0 and o["cc"] > 0
        p2 = o["gm6"] / (o["c1"] + o["cl"] + o["c1"] * o["cl"] / o["cc"])
        wc = o["beta"] * o["gm1"] / o["cc"]
        assert p2 >= 2.2 * wc * (1 - 1e-6)
        assert o["pm"] >= 60.0
        assert o["t_settle"] <= o["t_lin"] * (1 + 1e-6)
        assert o["gbw"] >= o["gbw_req"] * (1 - 1e-6)
        assert o["sr_diff"] >= o["sr_req_diff"]
        assert o["devices"][0]["veff"] >= 0.17 - 1e-9
        assert o["polarity"]["input"] == b["polarity"]["input"]
    md = bud.report_md(b)
    assert "Cs halved" in md
    for word in ("SR req", "SR achieved", "GBW req", "C1", "Cc", "gm6", "I tail"):
        assert word in md


def test_budget_confirmed_by_behavioural_model():
    b = bud.budget("sky130", fits=FITS, confirm=True)
    s = b["behavioural"]
    assert abs(s["peak_sndr"] - b["predicted"]["sndr"]) < 1.5
    assert s["cs_halved_peak_sndr"] < 72.0
