"""Behavioural model of the second-order, 1-bit, fully differential SC delta-sigma loop.

Two loop forms, chosen by ``Params.loop``.  ``"cifb"`` (default; Boser-Wooley, two delaying SC
integrators, a DAC into each)::

    v[n]    = sgn(y2[n] - offset)            (comparator; hysteresis keeps v[n-1] near 0)
    y1[n+1] = p1*y1[n] + g1*a1*(u[n] - v[n]*(1+d1))           + settling error
    y2[n+1] = p2*y2[n] + g2*(a2*y1[n] - b2*v[n]*(1+d2))        + settling error

All voltages are differential and in units of the differential reference ``Vref`` (a sine of
amplitude 1 is 0 dBFS).  With ``b2 = 2*a1*a2`` the linearised loop (comparator gain
``1/(a1*a2)``) has NTF = (1 - z^-1)^2 and STF = z^-2.

``"ciff"`` (feed-forward: one DAC, into integrator 1; the comparator input is a passive
weighted sum)::

    w[n]    = y2[n] + c1*y1[n] + c0*u[n]     (c1 = ff_y1, default 2*a2; c0 = ff_u, default a1*a2)
    v[n]    = sgn(w[n] - offset)
    y1[n+1] = p1*y1[n] + g1*a1*(u[n] - v[n]*(1+d1))           + settling error
    y2[n+1] = p2*y2[n] + g2*a2*y1[n]                           + settling error

Derivation: with delaying integrators the filter from (u - v) to w is
``c1*a1*z^-1/(1-z^-1) + a1*a2*z^-2/(1-z^-1)^2``; scaled by the comparator gain ``1/(a1*a2)``
it is ``L = (2 z^-1 - z^-2)/(1-z^-1)^2`` when ``c1 = 2*a2``, so NTF = 1/(1+L) = (1 - z^-1)^2;
the direct path ``c0*u = a1*a2*u`` adds ``u`` after the scaling, so V = U + NTF*E: STF = 1.
In the ideal loop, exactly (not only in the linear model), y1 = -a1*z^-1*(1 - z^-1)*E and
y2 = -a1*a2*z^-2*E with E = v - w/(a1*a2): y1 carries the differenced quantisation error
and no signal (> 50 dB below CIFB's y1 at the input tone), so a1 can be larger than in CIFB
for the same swing.  y2 is not
free of signal with a 1-bit comparator: its effective gain k < 1 leaves U*(1/k - 1) in E (CIFB's
y2 carries U/k), about 6 dB below CIFB's y2 at -4 dBFS.  Peaks of the ideal loop at -4 dBFS
(:func:`swing_stats`): y1/a1 = 1.78 (CIFB 2.99), y2/(a1*a2) = 4.00 (CIFB 5.10).  The ideal loop
scales exactly: y1/a1 and y2/(a1*a2) do not depend on a1, a2 (``w/(a1*a2)`` is the same
sequence).

b2, cd2 and d2 are not used (no DAC into integrator 2).  The input-referred noise of
integrator 1 (kT/C of Cs1/Cd1, OTA1 thermal and flicker) enters integrator 1 only; the direct
path sees the clean (jittered) input -- its own sampling noise, like the comparator offset, is
at the comparator and shaped by the NTF, so it is not modelled apart from the offset.

Coefficient choice: ``a1 = 1/4`` (Cs1/Ci1), ``a2 = 1/2`` (Cs2/Ci2), ``b2 = 1/4`` (Cd2/Ci2).
The comparator only sees the sign of y2, so a2, b2 only set the y2 scale; a1 = 1/4 keeps the
first integrator (the one whose OTA costs the power) within about +-0.8 Vref at -3 dBFS input
and y2 within about +-0.7 Vref (measured by :func:`swing_stats`; the budget reports the measured
values in Vref and in volts and picks Vref so that they fit the OTA output range at 90 % of the
supply).  A smaller a1 would shrink y1 further but enlarge Ci1 (more area, smaller feedback
factor -> more GBW per unit Cs).

Non-idealities (each a field of :class:`Params`; all default to ideal):

* kT/C: per single-ended side, sampling + integrating phase deposit ``2kT/C`` (the "phase
  pair"); the two sides are uncorrelated, so the differential input-referred variance is
  ``4kT/Cs`` (+ ``4kT*Cd/Cs^2`` if a separate DAC cap Cd is used).  Added to u[n] as white
  Gaussian noise, divided by Vref^2.  The second integrator gets ``4kT/Cs2`` (+DAC in CIFB;
  CIFF has no Cd2) at its input (a2 path).
* OTA finite DC gain A (per integrator, with C_p = input parasitic):
  ``p = (1 + 1/A) / (1 + (1 + (Cs+Cp)/Ci)/A)  ~ 1 - (Cs+Cp)/(A*Ci)``  (integrator leakage)
  ``g = 1 / (1 + (1 + (Cs+Cp)/Ci)/A)``                                   (gain error)
* finite GBW and slew rate: the step dy demanded of an integrator output (in volts) settles
  in ``t_s`` with time constant ``tau = 1/(2*pi*beta*GBW)``: if ``|dy| <= SR*tau`` it is
  linear (error ``dy*exp(-t_s/tau)``); otherwise it slews for ``t_sl = (|dy| - SR*tau)/SR``
  and then settles linearly (error ``SR*tau*exp(-(t_s - t_sl)/tau)``); if ``t_sl >= t_s``
  the error is ``|dy| - SR*t_s``.  With ``kick`` (per integrator) the output first jumps
  ``kick*|dy|`` the wrong way through Ci before the OTA responds, so the travel is
  ``(1 + kick)*|dy|`` in place of ``|dy|``.
* comparator offset and hysteresis (in units of Vref at the comparator input: y2 in CIFB,
  w in CIFF).
* capacitor mismatch: DAC-path gain errors d1, d2 (Cdac vs Cs); in CIFF the passive-sum
  weights ff_y1, ff_u can be set apart from their ideal values.
* OTA thermal noise: input-referred density ``S`` (V^2/Hz, differential) integrated over the
  closed-loop noise bandwidth ``(pi/2)*beta*GBW`` and referred to the modulator input by
  ``((Cs+Cp)/Cs)^2``: variance per sample ``S*(pi/2)*beta*GBW*((Cs+Cp)/Cs)^2``; flicker noise
  with corner ``f_c`` is synthesised by spectral shaping (PSD ``S*f_c/f`` referred the same
  way).
* clock jitter: the input is evaluated at ``n*Ts + dt``, ``dt ~ N(0, sigma_t)``, i.e. the
  error is ``sigma_t * dVin/dt``.
* optional integrator clipping at +-``y_clip`` (OTA output range / Vref).

:func:`simulate` runs 65536 samples in a few ms (the per-sample loop in C, dsm_loop.c, the
same bits as the equations on Python floats).
"""
from __future__ import annotations

import ctypes
import math
from dataclasses import dataclass, field, replace

import numpy as np

K_B = 1.380649e-23

A1, A2 = 0.25, 0.5
B2 = 2 * A1 * A2
LOOPS = ("cifb", "ciff")


@dataclass
class Params:
    fs: float = 2.56e6
    vref: float = 1.0            # differential reference (V): full scale
    a1: float = A1
    a2: float = A2
    b2: float = B2
    temp_k: float = 300.15
    # capacitors (F); None = no kT/C noise
    cs1: float | None = None
    cd1: float | None = None     # separate DAC cap of integrator 1 (None: shared with cs1)
    cs2: float | None = None
    cd2: float | None = None     # DAC cap of integrator 2
    cp1: float = 0.0             # OTA input parasitic (F)
    cp2: float = 0.0
    # OTA
    gain1: float = math.inf
    gain2: float = math.inf
    gbw1: float = math.inf       # Hz
    gbw2: float = math.inf
    beta1: float = 1.0
    beta2: float = 1.0
    sr1: float = math.inf        # V/s, differential output
    sr2: float = math.inf
    t_settle: float | None = None  # s available per phase (default 0.4/fs)
    # the output's wrong-way jump through Ci when a step arrives, per unit step (the OTA then
    # travels (1 + kick) |dy|): lean.kick(dy, ...) / dy of each integrator's design
    kick1: float = 0.0
    kick2: float = 0.0
    ota_psd1: float = 0.0        # V^2/Hz differential input-referred white density
    ota_psd2: float = 0.0
    f_corner1: float = 0.0       # 1/f corner (Hz)
    # comparator (Vref units at y2)
    comp_offset: float = 0.0
    comp_hyst: float = 0.0
    # mismatch
    d1: float = 0.0
    d2: float = 0.0
    # jitter
    sigma_t: float = 0.0
    y_clip: float | None = None
    # loop form: "cifb" (DAC into both integrators) or "ciff" (one DAC, comparator sum)
    loop: str = "cifb"
    # CIFF comparator-sum weights (None: the values that give NTF = (1-z^-1)^2, STF = 1)
    ff_y1: float | None = None   # weight of y1 (2*a2)
    ff_u: float | None = None    # weight of the direct input path (a1*a2)

    def __post_init__(self):
        if self.loop not in LOOPS:
            raise ValueError(f"loop '{self.loop}' unknown (one of {', '.join(LOOPS)})")

    def with_(self, **kw) -> "Params":
        return replace(self, **kw)

    def ff_weights(self) -> tuple[float, float]:
        """CIFF comparator-sum weights (of y1, of u)."""
        c1 = 2 * self.a2 if self.ff_y1 is None else self.ff_y1
        c0 = self.a1 * self.a2 if self.ff_u is None else self.ff_u
        return c1, c0


def _leak(gain, cs, cp, ci):
    if not math.isfinite(gain):
        return 1.0, 1.0
    r = (1 + (cs + cp) / ci) / gain
    return (1 + 1 / gain) / (1 + r), 1 / (1 + r)


def ktc_var(p: Params) -> tuple[float, float]:
    """Differential input-referred kT/C variances (Vref^2) at integrator 1 and 2 inputs."""
    kt = K_B * p.temp_k
    out = []
    # CIFF has no DAC into integrator 2: cd2 is not there
    cd2 = p.cd2 if p.loop == "cifb" else None
    for cs, cd in ((p.cs1, p.cd1), (p.cs2, cd2)):
        if cs is None:
            out.append(0.0)
            continue
        v = 4 * kt / cs + (4 * kt * cd / cs ** 2 if cd else 0.0)
        out.append(v / p.vref ** 2)
    return out[0], out[1]


def ota_var(p: Params, which: int = 1) -> float:
    """Sampled OTA white-noise variance referred to the integrator input (Vref^2)."""
    psd, gbw, beta, cs, cp = ((p.ota_psd1, p.gbw1, p.beta1, p.cs1, p.cp1) if which == 1 else
                              (p.ota_psd2, p.gbw2, p.beta2, p.cs2, p.cp2))
    if psd <= 0 or not math.isfinite(gbw) or not cs:
        return 0.0
    return psd * math.pi / 2 * beta * gbw * ((cs + cp) / cs) ** 2 / p.vref ** 2


def _flicker(n, fs, psd_ref, fc, rng):
    """Sequence with one-sided PSD psd_ref*fc/f (V^2/Hz) for f >= fs/n."""
    f = np.fft.rfftfreq(n, 1 / fs)
    amp = np.zeros_like(f)
    amp[1:] = np.sqrt(psd_ref * fc / f[1:] * fs * n / 2)
    ph = rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))
    return np.fft.irfft(amp * ph / math.sqrt(2), n)


def _settle_params(gbw, beta, sr, ts, vref, kick=0.0) -> list[float]:
    """Settling of one integrator for the loop (dsm_loop.c): [settles with an error (1/0), tau,
    exp(-ts/tau), slew rate (Vref/s), knee = rate x tau, kick]: a step dy (Vref units) first
    jumps kick |dy| the wrong way, then slews over the rest of its travel (1 + kick) |dy|
    beyond the knee and settles (module doc)."""
    if not math.isfinite(gbw) and not math.isfinite(sr):
        return [0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    tau = 1 / (2 * math.pi * beta * gbw) if math.isfinite(gbw) else 0.0
    lin = math.exp(-ts / tau) if tau > 0 else 0.0
    srv = sr / vref if math.isfinite(sr) else math.inf     # Vref units / s
    knee = srv * tau
    return [1.0, tau, lin, srv, knee, float(kick)]


def simulate(p: Params, vin_amp: float, f_in: float, N: int = 65536, seed: int = 1,
             return_states: bool = False):
    """Run the loop; returns the bitstream (+-1 float array), or (v, y1, y2) with states in
    Vref units when ``return_states``.  ``vin_amp`` is the sine amplitude in Vref units."""
    r = _run(p, vin_amp, f_in, N, seed, return_states)
    return r[:3] if return_states else r[0]


def _run(p: Params, vin_amp: float, f_in: float, N: int, seed: int, states: bool):
    """(v, y1, y2, w): bitstream, integrator states and comparator input (w = y2 in CIFB);
    the states are None unless ``states``."""
    rng = np.random.default_rng(seed)
    fs = p.fs
    t = np.arange(N) / fs
    if p.sigma_t > 0:
        t = t + p.sigma_t * rng.standard_normal(N)
    u = vin_amp * np.sin(2 * np.pi * f_in * t)
    u_direct = u                 # CIFF direct path: jittered input, without integrator-1 noise
    v1, v2 = ktc_var(p)
    o1, o2 = ota_var(p, 1), ota_var(p, 2)
    if v1 + o1 > 0:
        u = u + math.sqrt(v1 + o1) * rng.standard_normal(N)
    if p.f_corner1 > 0 and p.ota_psd1 > 0 and p.cs1:
        g = ((p.cs1 + p.cp1) / p.cs1) ** 2 / p.vref ** 2
        u = u + _flicker(N, fs, p.ota_psd1 * g, p.f_corner1, rng)
    n2 = (math.sqrt(v2 + o2) * rng.standard_normal(N)) if v2 + o2 > 0 else np.zeros(N)
    ci1 = p.cs1 / p.a1 if p.cs1 else 1.0
    ci2 = p.cs2 / p.a2 if p.cs2 else 1.0
    pl1, g1 = _leak(p.gain1, p.cs1 or p.a1, p.cp1, ci1 if p.cs1 else 1.0)
    pl2, g2 = _leak(p.gain2, p.cs2 or p.a2, p.cp2, ci2 if p.cs2 else 1.0)
    ts = p.t_settle if p.t_settle else 0.4 / fs
    s1 = _settle_params(p.gbw1, p.beta1, p.sr1, ts, p.vref, p.kick1)
    s2 = _settle_params(p.gbw2, p.beta2, p.sr2, ts, p.vref, p.kick2)
    a1g, a2g = p.a1 * g1, p.a2 * g2
    f1 = p.a1 * g1 * (1 + p.d1)
    off, hh = p.comp_offset, p.comp_hyst / 2
    clip = p.y_clip if p.y_clip else math.inf
    if p.loop == "ciff":            # comparator sum w = y2 + c1 y1 + c0 u; no DAC into int. 2
        c1, c0 = p.ff_weights()
        dl, f2 = c0 * u_direct, 0.0
    else:                           # w = y2; the DAC b2 into integrator 2
        c1, dl, f2 = 0.0, np.zeros(N), p.b2 * g2 * (1 + p.d2)
    return _loop(N, u, n2, dl, c1, a1g, a2g, f1, f2, pl1, pl2, s1, s2, ts, off, hh, clip,
                 states)


def _loop(N, u, nz, dl, c1, a1g, a2g, f1, f2, pl1, pl2, s1, s2, ts, off, hh, clip, states):
    """The per-sample loop of both forms (see the module docstring), in C (dsm_loop.c): the
    comparator sees w = y2 + c1 y1 + dl (c1 = 0, dl = 0 in CIFB: w = y2 exactly), integrator 2
    takes the DAC f2 (0 in CIFF); each step less its settling error (_settle_params)."""
    lib = _lib()
    arr = [np.ascontiguousarray(x, dtype=np.float64) for x in (u, nz, dl)]
    if any(len(x) != N for x in arr):
        raise ValueError("loop inputs of unequal length")
    sp = [np.asarray(s, dtype=np.float64) for s in (s1, s2)]
    out = np.empty(N)
    Y1, Y2, W = (np.empty(N), np.empty(N), np.empty(N)) if states else (None, None, None)
    lib.dsm_loop(N, *arr, c1, a1g, a2g, f1, f2, pl1, pl2, *sp, ts, off, hh, clip,
                 out, Y1, Y2, W)
    return out, Y1, Y2, W


class _Vec:
    """A C double array argument: a contiguous float64 array, or NULL for None."""
    _nd = np.ctypeslib.ndpointer(dtype=np.float64, flags="C_CONTIGUOUS")

    @classmethod
    def from_param(cls, x):
        return None if x is None else cls._nd.from_param(x)


_D = ctypes.c_double
_LOOP_SIG = {"dsm_loop": ([ctypes.c_long, _Vec, _Vec, _Vec, _D, _D, _D, _D, _D, _D, _D, _Vec,
                          _Vec, _D, _D, _D, _D, _Vec, _Vec, _Vec, _Vec], None)}


def _lib():
    from .. import native
    return native.library("analysis/dsm_loop.c", _LOOP_SIG)


def swing_stats(p: Params, vin_amp: float, f_in: float, N: int = 65536, seed: int = 1) -> dict:
    """Integrator swing statistics (Vref units and volts): max |y|, 99.9 % quantile, rms, for
    y1, y2 and the comparator input w (= y2 in CIFB); ``y1_per_a1``, ``y2_per_a1a2``: the
    peaks per unit coefficient (the ideal loop scales exactly with a1, a2: CIFF always, CIFB
    when b2 = 2*a1*a2)."""
    _, y1, y2, w = _run(p, vin_amp, f_in, N, seed, True)
    r = {}
    for name, y in (("y1", y1), ("y2", y2), ("w", w)):
        a = np.abs(y)
        r[name] = {"max": float(a.max()), "q999": float(np.quantile(a, 0.999)),
                   "rms": float(np.sqrt(np.mean(y ** 2)))}
        r[name].update({k + "_v": v * p.vref for k, v in list(r[name].items())})
    r["loop"] = p.loop
    r["y1_per_a1"] = r["y1"]["max"] / p.a1
    r["y2_per_a1a2"] = r["y2"]["max"] / (p.a1 * p.a2)
    return r


def sndr_at(p: Params, amp_dbfs: float, N: int = 65536, seed: int = 1, f_target: float = None,
            f_bw: float = None, osr: int = 128) -> dict:
    from .sndr import analyse, coherent_tone
    f_bw = f_bw or p.fs / (2 * osr)
    f, _ = coherent_tone(p.fs, N, f_target or f_bw / 5, f_bw)
    v = simulate(p, 10 ** (amp_dbfs / 20), f, N, seed)
    return analyse(v, p.fs, f_bw, f_in=f)


def sweep(p: Params, amps_dbfs, N: int = 65536, seed: int = 1, osr: int = 128) -> list[dict]:
    """SNDR vs input amplitude; list of {amp_dbfs, sndr, snr, thd}."""
    out = []
    for a in amps_dbfs:
        r = sndr_at(p, a, N, seed, osr=osr)
        out.append({"amp_dbfs": float(a), "sndr": r["sndr"], "snr": r["snr"], "thd": r["thd"]})
    return out


def peak_sndr(p: Params, amps_dbfs=None, N: int = 65536, seed: int = 1, osr: int = 128) -> dict:
    amps = np.arange(-12, 0.1, 1.0) if amps_dbfs is None else amps_dbfs
    s = sweep(p, amps, N, seed, osr)
    best = max(s, key=lambda r: r["sndr"])
    return {"peak_sndr": best["sndr"], "at_dbfs": best["amp_dbfs"], "sweep": s}
