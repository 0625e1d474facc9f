"""SNDR analyser for delta-sigma bitstreams (+-1) or any uniformly sampled output.

Method
------
* Window: ``'hann'`` (default; use with a *coherent* tone, see :func:`coherent_tone`) or
  ``'bh7'`` (7-term Blackman-Harris, sidelobes below -180 dB, for non-coherent tones).
* One-sided normalised power spectrum ``P[k] = 2|X[k]|^2 / (N * sum(w^2))`` so that the sum
  over bins equals the mean-square of the signal; a sine of amplitude ``A`` puts ``A^2/2``
  into its main-lobe bins.  dBFS refers to a full-scale sine of amplitude ``full_scale``
  (power ``full_scale^2/2``).
* Bin rules (``k`` = main-lobe half width: 2 for Hann, 8 for BH7, or given):
  - in-band bins: ``1 .. kb`` with ``kb = floor(f_bw * N / fs)`` (``f_bw = fs/(2*OSR)``);
  - DC bins ``0 .. k`` are excluded;
  - signal bins: tone bin ``kt +- k`` (``kt`` = given frequency's bin, refined to the local
    maximum within +-2 bins, or the largest in-band bin if no frequency is given);
  - harmonics 2..``n_harm``: bin ``h*kt`` folded (aliased) into ``0..N/2``; each kept with
    ``+- k`` bins when it falls in band and does not overlap DC or signal bins;
  - noise bins = in-band bins minus DC, signal and harmonic bins.  Excluded bins are filled
    with the mean noise density, i.e. integrated in-band noise = mean(P[noise bins]) * kb.
* SNR = signal / noise; SNDR = signal / (noise + harmonics); THD = harmonics / signal.
"""
from __future__ import annotations

import math

import numpy as np

_BH7 = [0.27105140069342, -0.43329793923448, 0.21812299954311, -0.06592544638803,
        0.01081174209837, -0.00077658482522, 0.00001388721735]


def window(name: str, n: int) -> np.ndarray:
    t = 2 * np.pi * np.arange(n) / n          # periodic (DFT-even) windows
    if name == "hann":
        return 0.5 - 0.5 * np.cos(t)
    if name == "bh7":
        return sum(c * np.cos(i * t) for i, c in enumerate(_BH7))
    if name in ("rect", "none"):
        return np.ones(n)
    raise ValueError(f"unknown window '{name}' (hann, bh7, rect)")


_LOBE = {"hann": 2, "bh7": 8, "rect": 1, "none": 1}


def _is_prime(m: int) -> bool:
    if m < 2:
        return False
    if m % 2 == 0:
        return m == 2
    r = int(math.isqrt(m))
    return all(m % d for d in range(3, r + 1, 2))


def coherent_tone(fs: float, n: int, f_target: float, f_bw: float | None = None,
                  min_bin: int = 3) -> tuple[float, int]:
    """(frequency, cycles): the prime number of cycles in ``n`` samples nearest to
    ``f_target*n/fs`` (so the tone falls exactly on a bin and, n being a power of two, the
    record holds no repeating sub-pattern); kept within ``min_bin .. kb`` when f_bw is given."""
    c0 = max(min_bin, int(round(f_target * n / fs)))
    top = int(f_bw * n / fs) if f_bw else n // 2 - 1
    for d in range(0, n // 2):
        for c in (c0 - d, c0 + d):
            if min_bin <= c <= top and _is_prime(c):
                return c * fs / n, c
    raise ValueError("no prime bin available in band")


def spectrum(x: np.ndarray, win: str = "hann") -> np.ndarray:
    x = np.asarray(x, float)
    n = len(x)
    w = window(win, n)
    X = np.fft.rfft((x - x.mean()) * w)
    p = 2.0 * np.abs(X) ** 2 / (n * np.sum(w ** 2))
    p[0] /= 2.0
    return p


def analyse(x, fs: float, f_bw: float, f_in: float | None = None, win: str = "hann",
            k: int | None = None, n_harm: int = 9, full_scale: float = 1.0) -> dict:
    """Analyse a record; returns SNDR/SNR/THD (dB), signal (dBFS), noise (integrated dBFS
    and dBFS/bin), the bins used, and the spectrum (key 'psd', dBFS/bin not included)."""
    x = np.asarray(x, float)
    n = len(x)
    k = _LOBE[win] if k is None else int(k)
    p = spectrum(x, win)
    kb = int(math.floor(f_bw * n / fs))
    if kb <= 2 * k + 2:
        raise ValueError(f"band holds {kb} bins: too few for window lobe {k}")
    if f_in is not None:
        k0 = int(round(f_in * n / fs))
        lo, hi = max(k + 1, k0 - 2), min(kb, k0 + 2)
        kt = lo + int(np.argmax(p[lo:hi + 1]))
    else:
        kt = k + 1 + int(np.argmax(p[k + 1:kb + 1]))
    band = np.zeros(len(p), bool)
    band[1:kb + 1] = True
    dc = np.zeros(len(p), bool)
    dc[:k + 1] = True
    sig = np.zeros(len(p), bool)
    sig[max(0, kt - k):kt + k + 1] = True
    harm = np.zeros(len(p), bool)
    harm_list = []
    for h in range(2, n_harm + 1):
        m = (h * kt) % n
        if m > n // 2:
            m = n - m
        if m > kb + k:
            continue
        hb = np.zeros(len(p), bool)
        hb[max(0, m - k):m + k + 1] = True
        hb &= band & ~dc & ~sig
        if hb.any():
            harm |= hb
            harm_list.append((h, m, float(p[hb].sum())))
    noise = band & ~dc & ~sig & ~harm
    nn = int(noise.sum())
    if nn < 4:
        raise ValueError("too few noise bins")
    p_sig = float(p[sig].sum())
    dens = float(p[noise].mean())
    p_noise = dens * kb
    p_harm = float(p[harm].sum())
    fs_pow = full_scale ** 2 / 2.0
    db = lambda v: 10 * math.log10(v) if v > 0 else -math.inf
    return {
        "sndr": db(p_sig / (p_noise + p_harm)),
        "snr": db(p_sig / p_noise),
        "thd": db(p_harm / p_sig) if p_harm > 0 else -math.inf,
        "signal_dbfs": db(p_sig / fs_pow),
        "noise_dbfs": db(p_noise / fs_pow),
        "noise_floor_dbfs_per_bin": db(dens / fs_pow),
        "tone_bin": kt, "f_tone": kt * fs / n, "band_bins": kb, "noise_bins": nn,
        "lobe": k, "window": win, "harmonics": harm_list, "n": n, "fs": fs, "f_bw": f_bw,
        "psd": p, "full_scale": full_scale,
    }


def plot_psd(res: dict, path, title: str = "") -> None:
    """PNG of the spectrum (dBFS/bin) of an :func:`analyse` result, band edge marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = res["psd"]
    n, fs = res["n"], res["fs"]
    f = np.arange(len(p)) * fs / n
    fsp = res["full_scale"] ** 2 / 2
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.semilogx(f[1:], 10 * np.log10(np.maximum(p[1:], 1e-30) / fsp), lw=0.6)
    ax.axvline(res["f_bw"], color="r", ls="--", lw=0.8, label="band edge")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSD (dBFS/bin, %s)" % res["window"])
    ax.set_title(title or f"SNDR {res['sndr']:.1f} dB, SNR {res['snr']:.1f} dB, "
                 f"signal {res['signal_dbfs']:.1f} dBFS")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
