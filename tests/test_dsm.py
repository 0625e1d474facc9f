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
* feed-forward (CIFF) loop: its SQNR within 3 dB of the CIFB loop's (same NTF; the 1-bit
  fluctuation from one loop's idle pattern to the other's is 1..2 dB); noise sources within
  1 dB of the budget's formulas (measured agreement 0.3 dB; each chosen to lower the SNR by
  >= 4 dB, so a CIFF path that ignored it fails).
"""
from __future__ import annotations

import copy
import ctypes
import hashlib
import inspect
import json
import math
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from icicle import kit as kitmod
from icicle.analysis import budget as bud
from icicle.analysis import dsm
from icicle.analysis.sndr import analyse, coherent_tone, plot_psd, spectrum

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
def halved_cs(d: dict) -> dict:
    """The planted fault 'Cs1 halved' on a copy of a budget's design: kT/C doubles and a1
    halves (Ci1, the OTA and the parasitics unchanged)."""
    return dict(d, cs1=d["cs1"] / 2, a1=d["a1"] / 2)


def test_halved_cs_halves_a_copy_only():
    d = {"cs1": 40e-15, "a1": 0.25, "ci1": 160e-15}
    h = halved_cs(d)
    assert (h["cs1"], h["a1"], h["ci1"]) == (20e-15, 0.125, 160e-15)
    assert d == {"cs1": 40e-15, "a1": 0.25, "ci1": 160e-15}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_budget_meets_target_and_cs_halved_fails(kit):
    b = bud.budget(kit, fits=FITS, confirm=False)
    assert b["predicted"]["sndr"] >= b["target_sndr"] - 0.05
    assert b["currents"]["total"] <= 100e-6
    # the planted fault on a copy of the first design's budget, predicted below 72 dB
    assert bud.predict(halved_cs(b["design"]))["sndr"] < 72.0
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
    assert "halved" not in md                     # no fault in the budget's report
    for word in ("SR req", "SR achieved", "GBW req", "C1", "Cc", "gm6", "I tail"):
        assert word in md


def test_budget_confirmed_by_behavioural_model():
    b = bud.budget("sky130", fits=FITS, confirm=True)
    s = b["behavioural"]
    assert abs(s["peak_sndr"] - b["predicted"]["sndr"]) < 1.5
    # the planted fault on a copy, in the behavioural model at the budget's own levels
    h = dsm.peak_sndr(bud.d_params(halved_cs(b["design"]), 300.15), np.arange(-8.0, -1.5, 1.0),
                      seed=11)
    assert h["peak_sndr"] < 72.0, h


# ---- feed-forward (CIFF) loop ----------------------------------------------------------------
CIFF = dsm.Params(loop="ciff", a1=0.5, a2=0.5)
F_IN = coherent_tone(FS, N, FB / 5, FB)[0]       # the tone sndr_at uses

# CIFB bitstreams (sha256 of the bits, N = 16384, seed 3) computed by simulate() as it was
# before the CIFF loop was added: the CIFB path must stay bit-identical.  "full" switches on
# every non-ideality (kT/C with DAC caps, OTA noise and flicker, gain, GBW, slewing, offset,
# hysteresis, mismatch, jitter); "clip" clips both integrators.
CIFB_REF = {
    "ideal": (dsm.Params(), -4.0,
              "5aec0cda02cfd816d3a00ef6a496c553568b92b2fe1fa62d4db4b59fb3b5492c"),
    "full": (dsm.Params(vref=0.9, cs1=40e-15, cd1=20e-15, cs2=20e-15, cd2=10e-15, cp1=10e-15,
                        cp2=5e-15, gain1=200.0, gain2=100.0, gbw1=20e6, gbw2=15e6, beta1=0.6,
                        beta2=0.7, sr1=8e6, sr2=6e6, ota_psd1=1e-16, ota_psd2=2e-16,
                        f_corner1=20e3, comp_offset=0.01, comp_hyst=0.005, d1=0.002, d2=-0.003,
                        sigma_t=1e-10, y_clip=0.9), -3.0,
             "301234c1de3bec2ffbd151d97969abd5a4946ad680609c40d10281270ff9c8e6"),
    "clip": (dsm.Params(y_clip=0.5), -3.0,
             "b03205f1b18e0753d1484bdc8883772f006c824af2d140b1649cf6ecb3daa418"),
}


def _bits_hash(p, amp_dbfs):
    f = coherent_tone(FS, 16384, FB / 5, FB)[0]
    v = dsm.simulate(p, 10 ** (amp_dbfs / 20), f, 16384, seed=3)
    return hashlib.sha256((v > 0).astype(np.uint8).tobytes()).hexdigest()


@pytest.mark.parametrize("case", sorted(CIFB_REF))
def test_cifb_bitstream_unchanged(case):
    p, amp, ref = CIFB_REF[case]
    assert p.loop == "cifb"
    assert _bits_hash(p, amp) == ref
    # planted: the hash sees a change as small as a 1 mV comparator offset
    assert _bits_hash(p.with_(comp_offset=p.comp_offset + 1e-3), amp) != ref


def test_loop_field_checked():
    with pytest.raises(ValueError, match="loop"):
        dsm.Params(loop="cifx")
    assert CIFF.ff_weights() == (1.0, 0.25)          # 2*a2, a1*a2


def test_ciff_sqnr_matches_cifb():
    """Same NTF (1 - z^-1)^2: the ideal CIFF loop at a1 = 1/2 reaches the CIFB loop's SQNR."""
    rf = dsm.sndr_at(CIFF, -4.0)
    rb = dsm.sndr_at(dsm.Params(), -4.0)
    assert rf["sndr"] > 80.0 and abs(rf["sndr"] - rb["sndr"]) <= 3.0, (rf["sndr"], rb["sndr"])
    pk = dsm.peak_sndr(CIFF, np.arange(-8.0, -1.5, 1.0))      # sweep / peak_sndr with CIFF
    assert 82.0 <= pk["peak_sndr"] <= 90.0 and -8 <= pk["at_dbfs"] <= -2, pk


def _tone_db(x):
    """Power of the input-frequency component of x (dB re a unit-amplitude sine)."""
    c = int(round(F_IN * N / FS))
    return 10 * math.log10(spectrum(x)[c - 2:c + 3].sum() / 0.5)   # Hann main lobe +-2


def _signal_in_integrators(p, amp_dbfs=-4.0):
    """Tone content of y1/a1 and y2/(a1*a2) (dB re the input) and the CIFB loop's."""
    out = []
    for q in (p, dsm.Params()):
        _, y1, y2 = dsm.simulate(q, 10 ** (amp_dbfs / 20), F_IN, N, return_states=True)
        out.append((_tone_db(y1 / q.a1), _tone_db(y2 / (q.a1 * q.a2))))
    (f1, f2), (b1, b2) = out
    return {"y1_below": b1 - f1, "y2_below": b2 - f2}


def _integrators_free_of_signal(s):
    # y1: CIFB's y1/a1 carries ~2x the input (y1 = a1 z^-1 (1 + z^-1) U); CIFF's only the
    # differenced quantisation error (measured 53 dB below).  y2: the 1-bit comparator's gain
    # k < 1 makes y2 carry U (1/k - 1) in CIFF against U/k in CIFB, i.e. (1 - k) of it
    # (measured 6.5 dB below at -4 dBFS); without the direct path y2 carries U/k (0 dB):
    # 3 dB lies between.
    return s["y1_below"] >= 30.0 and s["y2_below"] >= 3.0


def test_ciff_stf_one_and_integrators_free_of_signal():
    r = dsm.sndr_at(CIFF, -4.0)
    assert abs(r["signal_dbfs"] - (-4.0)) < 0.1                 # STF = 1 in band
    s = _signal_in_integrators(CIFF)
    assert _integrators_free_of_signal(s), s
    # the first integrator's peak barely grows with the input (-20 -> -4 dBFS), CIFB's does
    g = {}
    for q in (CIFF, dsm.Params()):
        lo, hi = (dsm.swing_stats(q, 10 ** (a / 20), F_IN)["y1_per_a1"] for a in (-20.0, -4.0))
        g[q.loop] = hi / lo
    assert g["ciff"] < 1.1 and g["cifb"] > 1.3, g
    # the plan's numbers: CIFF y1 per a1 well below CIFB's (so a1 can grow)
    sf = dsm.swing_stats(CIFF, 10 ** (-4 / 20), F_IN)
    sb = dsm.swing_stats(dsm.Params(), 10 ** (-4 / 20), F_IN)
    assert sf["y1_per_a1"] < 0.7 * sb["y1_per_a1"], (sf["y1_per_a1"], sb["y1_per_a1"])
    assert sf["w"]["max"] > sf["y2"]["max"]     # the comparator sees the weighted sum


@pytest.mark.parametrize("a1,a2", [(0.25, 0.5), (1.0, 0.5), (0.5, 0.25)])
def test_ciff_scales_exactly_with_coefficients(a1, a2):
    """w/(a1 a2) is the same sequence for any a1, a2 (powers of two: no rounding), so the
    bitstream is the same and y1/a1, y2/(a1 a2) are the same numbers."""
    amp = 10 ** (-4 / 20)
    ref = dsm.swing_stats(CIFF, amp, F_IN)
    p = CIFF.with_(a1=a1, a2=a2)
    s = dsm.swing_stats(p, amp, F_IN)
    assert (s["y1_per_a1"], s["y2_per_a1a2"]) == (ref["y1_per_a1"], ref["y2_per_a1a2"])
    assert np.array_equal(dsm.simulate(p, amp, F_IN), dsm.simulate(CIFF, amp, F_IN))
    # planted: a direct-path weight that does not follow a1*a2 breaks the identity
    bad = p.with_(ff_u=0.25)
    assert not np.array_equal(dsm.simulate(bad, amp, F_IN), dsm.simulate(CIFF, amp, F_IN))


def test_planted_ciff_weight_a2_instead_of_2a2():
    # c1 = a2 gives NTF = (1 - z^-1)^2 / (1 - z^-1 + z^-2): poles on the unit circle (at
    # fs/6), the loop at the edge of instability
    r0 = dsm.sndr_at(CIFF, -4.0)
    r1 = dsm.sndr_at(CIFF.with_(ff_y1=CIFF.a2), -4.0)
    assert r0["sndr"] - r1["sndr"] >= 10.0, (r0["sndr"], r1["sndr"])


def test_planted_ciff_without_direct_path_puts_signal_back():
    s = _signal_in_integrators(CIFF.with_(ff_u=0.0))
    assert not _integrators_free_of_signal(s), s
    assert s["y2_below"] < 1.0          # y2 carries the signal as in CIFB


def test_ciff_ktc_has_no_cd2():
    p = CIFF.with_(cs1=40e-15, cs2=20e-15)
    assert dsm.ktc_var(p.with_(cd2=10e-15)) == dsm.ktc_var(p)
    pb = p.with_(loop="cifb")
    assert dsm.ktc_var(pb.with_(cd2=10e-15))[1] > dsm.ktc_var(pb)[1]


def test_ciff_cs1_halved_costs_3db():
    # kT/C dominates (in band 2.5e-8 Vref^2 against 6e-10 of quantisation noise)
    amp = -4.0
    p = CIFF.with_(vref=0.8, cs1=8e-15)
    q = _inband_noise(dsm.sndr_at(CIFF, amp))
    r0 = dsm.sndr_at(p, amp, seed=7)
    r1 = dsm.sndr_at(p.with_(cs1=4e-15), amp, seed=7)
    ktc = dsm.ktc_var(p)[0] / OSR
    pred = 10 * math.log10((q + 2 * ktc) / (q + ktc))
    assert 2.5 < pred and abs((r0["snr"] - r1["snr"]) - pred) < 1.0, (r0["snr"], r1["snr"], pred)


def _k2(p):
    # integrator-2 input referred to the modulator input: / |a1 z^-1/(1 - z^-1)|^2, in band
    return math.pi ** 2 / (3 * OSR ** 3 * p.a1 ** 2)


_AMP = 10 ** (-4 / 20)
NOISE_CASES = {
    "kTC_cs2": (dict(cs2=0.1e-15), lambda p: dsm.ktc_var(p)[1] * _k2(p)),
    "ota1_thermal": (dict(cs1=1e-12, gbw1=1e9, ota_psd1=1e-15),
                     lambda p: (dsm.ktc_var(p)[0] + dsm.ota_var(p, 1)) / OSR),
    "ota1_flicker": (dict(cs1=1e-12, gbw1=1e7, ota_psd1=1e-15, f_corner1=1e6),
                     lambda p: (dsm.ktc_var(p)[0] + dsm.ota_var(p, 1)) / OSR +
                     p.ota_psd1 * p.f_corner1 * math.log(FB / (FS / N))),
    "ota2_thermal": (dict(cs2=1e-12, gbw2=1e9, ota_psd2=1e-12),
                     lambda p: (dsm.ktc_var(p)[1] + dsm.ota_var(p, 2)) * _k2(p)),
    "jitter": (dict(sigma_t=80e-9),
               lambda p: (2 * math.pi * F_IN * _AMP * p.sigma_t) ** 2 / 2 / OSR),
}


@pytest.mark.parametrize("name", sorted(NOISE_CASES))
def test_ciff_noise_sources_as_predicted(name):
    """Each noise source reaches the CIFF output as the budget's formulas say (integrator-1
    input: gain 1 in band; integrator-2 input: divided by the first integrator's gain)."""
    over, added = NOISE_CASES[name]
    q = _inband_noise(dsm.sndr_at(CIFF, -4.0))
    p = CIFF.with_(**over)
    pred = 10 * math.log10(_AMP ** 2 / 2 / (q + added(p)))

    def ok(r):
        return abs(r["snr"] - pred) < 1.0

    assert ok(dsm.sndr_at(p, -4.0, seed=5)), pred
    # planted: a CIFF path that ignored the source would give the ideal loop's SNR
    assert not ok(dsm.sndr_at(CIFF, -4.0, seed=5))


def test_ciff_finite_gain_costs_sqnr():
    """OTA gain 30: leakage moves the NTF zeros to p ~ 0.984; the linear model predicts
    +5.1 dB of in-band quantisation noise, the 1-bit loop shows 3.5 dB (mean over -8..-2 dBFS;
    the CIFB loop behaves the same way: 3.2 predicted, 2.0 simulated).  2 dB is the check."""
    amps = np.arange(-8.0, -1.5, 1.0)
    n0 = np.mean([_inband_noise(dsm.sndr_at(CIFF, a)) for a in amps])

    def rise(p):
        return 10 * math.log10(np.mean([_inband_noise(dsm.sndr_at(p, a)) for a in amps]) / n0)

    assert rise(CIFF.with_(gain1=30.0, gain2=30.0)) >= 2.0
    assert rise(CIFF.with_(gain1=3000.0, gain2=3000.0)) < 2.0      # gain enough: no loss


def _measure(p, amp_dbfs=-4.0):
    v, y1, y2 = dsm.simulate(p, 10 ** (amp_dbfs / 20), F_IN, N, seed=5, return_states=True)
    r = analyse(v, FS, FB, f_in=F_IN)
    return {"sndr": r["sndr"], "sig": r["signal_dbfs"], "y1": float(np.abs(y1).max()),
            "y2": float(np.abs(y2).max()), "y2_mean": float(y2.mean())}


@lru_cache(maxsize=1)
def _ciff_ideal():
    return _measure(CIFF)       # the reference every non-ideality case is compared with


# (passing case, failing case, check(ideal, result)); each one line, reasons in comments
NONIDEAL = {
    # the largest step a1*(|u| + 1) ~ 0.82 Vref cannot slew in t_s = 156 ns at 4 V/us; at
    # 10 V/us it slews in 82 ns and settles over the 23 time constants left
    "slew": (dict(gbw1=50e6, sr1=4e6), dict(gbw1=50e6, sr1=10e6),
             lambda b, r: b["sndr"] - r["sndr"] >= 10.0),
    # linear settling error exp(-t_s/tau) = 0.14 at 2 MHz shrinks the integrator gains (the
    # y1 peak); at 20 MHz it is 3e-9.  A gain error alone costs the 1-bit loop no SQNR.
    "gbw": (dict(gbw1=2e6, gbw2=2e6), dict(gbw1=20e6, gbw2=20e6),
            lambda b, r: r["y1"] <= 0.9 * b["y1"] and abs(b["sndr"] - r["sndr"]) < 2.0),
    # the offset at the comparator is shaped by the NTF: the loop moves the mean of y2 by it
    "offset": (dict(comp_offset=0.05), dict(comp_offset=0.0),
               lambda b, r: abs(r["y2_mean"] - b["y2_mean"] - 0.05) < 0.005),
    # hysteresis 0.2 (at w, whose peak is ~1.25) holds decisions and adds in-band noise
    "hysteresis": (dict(comp_hyst=0.2), dict(comp_hyst=0.01),
                   lambda b, r: b["sndr"] - r["sndr"] >= 3.0),
    # y1, y2 peak at ~0.9, 1.0 Vref at a1 = a2 = 1/2: clipping at 0.7 breaks the loop
    "clip": (dict(y_clip=0.7), dict(y_clip=2.0),
             lambda b, r: max(r["y1"], r["y2"]) <= 0.7 and b["sndr"] - r["sndr"] >= 10.0),
    # DAC 1 gain error: the loop makes (1 + d1) v follow u, so the signal drops by 1/(1 + d1);
    # d2 (the second DAC's) has no DAC to act on in CIFF
    "dac_mismatch": (dict(d1=0.05), dict(d2=0.05),
                     lambda b, r: abs(r["sig"] - b["sig"] + 20 * math.log10(1.05)) < 0.02),
}


@pytest.mark.parametrize("name", sorted(NONIDEAL))
def test_ciff_nonidealities_act(name):
    good, bad, check = NONIDEAL[name]
    b = _ciff_ideal()
    assert check(b, _measure(CIFF.with_(**good)))
    assert not check(b, _measure(CIFF.with_(**bad)))


def test_q_table_loop_keyword():
    sig = inspect.signature(bud._q_table.__wrapped__)
    assert list(sig.parameters)[:5] == ["a1", "a2", "b2", "fs", "osr"]
    assert sig.parameters["loop"].default == "cifb"      # CIFB callers: same call, same key
    amps, nb = bud._q_table(0.25, 0.5, 0.25, FS, OSR)
    amps_f, nf = bud._q_table(0.5, 0.5, 0.0, FS, OSR, loop="ciff")   # b2 unused in CIFF
    assert amps_f == amps
    sel = [i for i, a in enumerate(amps) if -8 <= a <= -2]
    d = 10 * math.log10(np.mean([nf[i] for i in sel]) / np.mean([nb[i] for i in sel]))
    assert abs(d) < 3.0, d
    # planted: with the keyword dropped the same call is a CIFB loop without its second DAC
    _, nx = bud._q_table(0.5, 0.5, 0.0, FS, OSR)
    assert 10 * math.log10(np.mean([nx[i] for i in sel]) / np.mean([nb[i] for i in sel])) > 10



# ---- the loop in C (dsm_loop.c) against the equations on Python floats --------------------
def _settle_error(s, ts, dy):
    """The settling error of a step dy (dsm's module doc) with the parameters s of
    dsm._settle_params, on Python floats: linear below the knee, slewing then settling above
    it, slewing all of ts beyond."""
    if not s[0]:
        return 0.0
    _, tau, lin, srv, knee, kick = s
    a = abs(dy) * (1.0 + kick)
    if a <= knee:
        return a * lin if dy > 0 else -a * lin
    tsl = (a - knee) / srv
    if tsl >= ts:
        e = a - srv * ts
    else:
        e = knee * (math.exp(-(ts - tsl) / tau) if tau > 0 else 0.0)
    return e if dy > 0 else -e


def _reference_loop(p, vin_amp, f_in, n, seed, kick_scale=1.0):
    """The model's equations one sample at a time on Python floats (the loop as dsm.py ran it
    before the C loop), from the same inputs dsm._run prepares; kick_scale != 1 plants a
    wrong settling step."""
    got = {}

    def grab(N, u, nz, dl, c1, a1g, a2g, f1, f2, pl1, pl2, s1, s2, ts, off, hh, clip, states):
        got.update(locals())
        return np.zeros(N), None, None, None
    orig = dsm._loop
    dsm._loop = grab
    try:
        dsm._run(p, vin_amp, f_in, n, seed, True)
    finally:
        dsm._loop = orig
    g = got
    s1, s2 = list(g["s1"]), list(g["s2"])
    s1[5] *= kick_scale
    ul, nl, dl = g["u"].tolist(), g["nz"].tolist(), np.asarray(g["dl"]).tolist()
    out, Y1, Y2, W = [], [], [], []
    y1 = y2 = 0.0
    vprev = 1.0
    for i in range(n):
        w = y2 + g["c1"] * y1 + dl[i]
        d = w - g["off"]
        v = 1.0 if d > g["hh"] else (-1.0 if d < -g["hh"] else vprev)
        vprev = v
        out.append(v), Y1.append(y1), Y2.append(y2), W.append(w)
        dy1 = g["a1g"] * ul[i] - g["f1"] * v + (g["pl1"] - 1.0) * y1
        dy2 = g["a2g"] * (y1 + nl[i]) - g["f2"] * v + (g["pl2"] - 1.0) * y2
        dy1 -= _settle_error(s1, g["ts"], dy1)
        dy2 -= _settle_error(s2, g["ts"], dy2)
        y1 = min(max(y1 + dy1, -g["clip"]), g["clip"])
        y2 = min(max(y2 + dy2, -g["clip"]), g["clip"])
    return [np.array(x) for x in (out, Y1, Y2, W)]


C_LOOP_CASES = {
    "ideal_cifb": dsm.Params(),
    "ideal_ciff": dsm.Params(loop="ciff"),
    "ciff_all": dsm.Params(loop="ciff", cs1=60e-15, cs2=20e-15, gbw1=30e6, gbw2=20e6,
                           beta1=0.9, beta2=0.5, sr1=20e6, sr2=10e6, vref=0.8, gain1=200,
                           gain2=200, kick1=0.1, kick2=0.05, ota_psd1=1e-16, f_corner1=1e3,
                           comp_offset=0.01, comp_hyst=0.002, sigma_t=1e-10),
    "cifb_slow_clipped": dsm.Params(cs1=60e-15, cd1=30e-15, cs2=20e-15, cd2=10e-15, gbw1=3e6,
                                    gbw2=2e6, beta1=0.9, beta2=0.5, sr1=2e6, sr2=1e6,
                                    vref=0.8, gain1=50, gain2=80, y_clip=0.5, kick1=0.2,
                                    d1=0.01, d2=-0.02),
    "slew_only": dsm.Params(loop="ciff", sr1=0.5e6, gbw2=1e6, kick1=0.3, y_clip=0.6),
}


@pytest.mark.parametrize("case", sorted(C_LOOP_CASES))
def test_c_loop_same_bits_as_python_floats(case):
    """The C loop gives the very bits and states of the equations on Python floats (4096
    samples at three amplitudes, the states compared exactly); a reference with integrator
    1's kick doubled differs where the case has one, so the comparison can fail."""
    p = C_LOOP_CASES[case]
    n = 4096
    for amp in (0.3, 0.7, 0.95):
        got = dsm._run(p, amp, 1234.5, n, 3, True)
        ref = _reference_loop(p, amp, 1234.5, n, 3)
        for name, x, y in zip(("bits", "y1", "y2", "w"), got, ref):
            assert np.array_equal(x, y), (case, amp, name)
    if p.kick1:
        bad = _reference_loop(p, 0.7, 1234.5, n, 3, kick_scale=2.0)
        assert not np.array_equal(dsm._run(p, 0.7, 1234.5, n, 3, True)[1], bad[1])


def test_c_loop_without_compiler_fails_clearly(monkeypatch):
    from icicle import native
    monkeypatch.setattr(native, "CC", "no-such-cc")
    monkeypatch.setattr(native, "_LOADED", {})
    with pytest.raises(native.NativeError, match="no C compiler"):
        native.library("analysis/dsm_loop.c")


def test_c_loop_bad_source_fails(tmp_path, monkeypatch):
    from icicle import native
    bad = tmp_path / "broken.c"
    bad.write_text("void f( {\n")
    monkeypatch.setattr(native, "PKG", tmp_path)
    monkeypatch.setattr(native, "_LOADED", {})
    with pytest.raises(native.NativeError, match="failed"):
        native.library("broken.c")


def _settle_search_py(amp, sig, eps):
    """budget.settle_norm's search on Python floats (the form it had before settle_norm.c)."""
    def env(t):
        return sum(a * math.exp(s * t) for a, s in zip(amp, sig))
    lo, hi = 0.0, 1.0
    while env(hi) > eps:
        hi *= 2
        if hi > 1e6:
            return math.inf
    for _ in range(60):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if env(m) > eps else (lo, m)
    return hi


def test_settle_search_in_c_same_bits_as_python_floats():
    """budget.settle_norm's search (settle_norm.c) gives the very float of the search on
    Python floats (_settle_search_py) on 2000 drawn loops and error levels, unstable and slow
    ones included; a search that stops after 30 halvings differs, so the comparison can fail."""
    rng = np.random.default_rng(7)
    lib = bud._settle_lib()
    n_inf = 0
    for _ in range(2000):
        r, q = 10 ** rng.uniform(-1.5, 2.5), 10 ** rng.uniform(-1.5, 3.0)
        eps = 10 ** rng.uniform(-7, -1)
        e = bud.envelope(r, q)
        if e is None:
            assert bud.settle_norm.__wrapped__(r, q, eps) == math.inf
            n_inf += 1
            continue
        amp, sig = e
        py = _settle_search_py(amp, sig, eps)
        assert bud.settle_norm.__wrapped__(r, q, eps) == py, (r, q, eps)
    # slow envelopes: the doubling passes 1e6 (no settling) in both forms
    assert _settle_search_py([1.0], [-1e-8], 1e-3) == math.inf
    a = (ctypes.c_double * 1)(1.0)
    s = (ctypes.c_double * 1)(-1e-8)
    assert lib.settle_search(a, s, 1, 1e-3) == math.inf
    assert n_inf > 0
    # planted: a search that stops after 30 halvings gives another float
    src = inspect.getsource(_settle_search_py).replace("range(60)", "range(30)")
    ns: dict = {"math": math}
    exec(src, ns)
    amp, sig = bud.envelope(2.0, 5.0)
    assert ns["_settle_search_py"](amp, sig, 1e-4) != bud.settle_norm.__wrapped__(2.0, 5.0, 1e-4)
