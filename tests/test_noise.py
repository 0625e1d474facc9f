"""kT/C of integrator 1's sampling network (icicle.sim.noise_benches): the planted faults are
caught; the modulator noise run's sources have the in-band density they are sized for.
The planted faults are patches under tests/faults/noise/: one of the network text (dut.inc),
one of the bench module's source (run from a patched copy loaded as a module of its own)."""
import importlib.util
import sys
from pathlib import Path

import pytest

from icicle.sim import noise_benches as nb

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

FAULTS_DIR = Path(__file__).parent / "faults" / "noise"

# planted-fault runs: fewer samples suffice (the faults move the variance x2 / x1/2, against
# a relative std sqrt(2/N) = 14 % at N = 8 x 15)
N_PER_FAULT = nb.N_SKIP + 15

# fault: (patch file, what it patches, the line before, the line after)
PLANTED = {
    "formula": ("noise_benches-formula.patch", "source",
                "    return math.sqrt(S / (2 * dt)), dt", "    return math.sqrt(S / dt), dt"),
    "cs_double": ("{kit}-network-cs_double.patch", "network", "m=1", "m=2"),
}


def _changed(a: str, b: str) -> list[tuple[str, str]]:
    """(old, new) of the lines that differ between two texts of the same line count."""
    la, lb = a.splitlines(), b.splitlines()
    assert len(la) == len(lb)
    return [(x, y) for x, y in zip(la, lb) if x != y]


def _load_copy(path: Path, monkeypatch):
    """The module at `path` as icicle.sim._planted_noise_benches (relative imports resolve in
    the package)."""
    name = "icicle.sim._planted_noise_benches"
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, mod)
    spec.loader.exec_module(mod)
    return mod


# The fault-free match (row ktc_match, 10 %) is the record of a >= 4500-sample run
# (records/<kit>/figures/sampling_ktc.json, `python3 -m icicle.sim.noise_benches --kit K`). The
# planted faults move the variance x2 / x1/2: one seeded transient of 8 copies x 15 samples
# (sd sqrt(2/120) = 13 %) sees them; the seed is fixed, so the run is the same every time.
# Cs drawn twice on both kits; the formula (kit-neutral code) on one, SKY130 (its transient
# takes about 60 % of the SG13G2 one's)
CASES = [("cs_double", "sky130"), ("cs_double", "sg13g2"), ("formula", "sky130")]


@pytest.mark.parametrize("fault,kit", CASES)
def test_ktc_planted_fault(kit, fault, tmp_path, monkeypatch):
    pfile, target, before, after = PLANTED[fault]
    patch = FAULTS_DIR / pfile.format(kit=kit)
    kw = dict(workers=2, root=tmp_path / "run", record=False, verbose=False,
              n_per=N_PER_FAULT, runs=1)
    if target == "source":
        orig = Path(nb.__file__).read_text()
        planted = patches.apply(patch, orig)
        assert _changed(orig, planted) == [(before, after)]
        copy = tmp_path / "planted_noise_benches.py"
        copy.write_text(planted)
        r = _load_copy(copy, monkeypatch).run_kit(kit, (27.0,), **kw)[0]
    else:
        orig = nb.network(nb.setup(kit))["text"]
        planted = patches.apply(patch, orig)
        ch = _changed(orig, planted)
        assert len(ch) == 1 and ch[0][0].startswith("XCs ") and ch[0][0].endswith(before) \
            and ch[0][1] == ch[0][0][:-len(before)] + after, ch
        r = nb.run_kit(kit, (27.0,), text=planted, **kw)[0]
    print(f"{kit} {fault}: ratio {r['ratio']:.3f}, |ratio - 1| {r['dev_pct']:.1f} % "
          f"(tolerance {nb.TOL * 100:g} %), seed {r['seeds']}, {r['n']} samples, sd "
          f"sqrt(2/N) {r['rel_std']:.3f}")
    assert r["dev_pct"] > nb.TOL * 100, nb.table([r])


def test_noise_source_has_exact_inband_density(tmp_path):
    """The modulator's noise run puts one white value per clock (linear in between, points a
    quarter period off the clock edges: modulator_benches.noise_pwl) at each input pin.
    Sampled once per clock at any fixed phase, the in-band density equals that of white
    samples of the source's variance, while the sample variance itself depends on the phase
    (linear interpolation): the sizing must hold the first, not the second. Run in ngspice."""
    import subprocess
    import numpy as np
    from icicle.sim import modulator_benches as mb
    T, n, rms = 1 / mb.FS, 65536, 1e-3
    deck = tmp_path / "tn.spice"
    deck.write_text("* noise_pwl sampled once per period (tests/test_noise.py)\n"
                    + mb.noise_pwl(rms, n + 2, seed=3)
                    + "Vsp inp_s 0 0\nVsn inn_s 0 0\nR1 inp 0 1k\nR2 inn 0 1k\n"
                    f".control\ntran {T / 4:.6g} {(n + 1) * T:.6g} 0 {T / 4:.6g}\n"
                    "wrdata a.txt v(inp) v(inn)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    d = np.loadtxt(tmp_path / "a.txt")
    t = d[:, 0]
    for col in (1, 3):                      # both pins (independent sequences)
        v = d[:, col]
        for f in (0.0, 0.25, 0.5):
            x = np.interp((np.arange(n) + f) * T, t, v)
            inband = (np.abs(np.fft.rfft(x)) ** 2 / n)[1:n // 256].mean() / rms ** 2
            var = x.var() / rms ** 2
            # 255 bins: estimate std ~6 %; 10 % is ~1.6 sigma, seed fixed
            assert abs(inband - 1) < 0.10, (col, f, inband)
            # points at (k + 1/4) T: phase f sits (f - 1/4) mod 1 into an interval
            g = (f - mb.NOISE_PHASE) % 1
            assert abs(var - ((1 - g) ** 2 + g ** 2)) < 0.05, (col, f, var)
    pa = np.interp((np.arange(n) + 0.5) * T, t, d[:, 1])
    pb = np.interp((np.arange(n) + 0.5) * T, t, d[:, 3])
    assert abs(np.corrcoef(pa, pb)[0, 1]) < 0.03       # the two pins are independent
