"""Noise runs that repeat: every bench that draws random numbers, run twice in two run folders,
gives the same samples.

The benches (REPEATS): the kT/C transient (seeded trrandom sources), the modulator's noise run
(PWL sequences drawn in Python with a fixed seed), the comparator's offset and A_VT Monte Carlo
and the MIM mismatch Monte Carlo (setseed, then mc_source per sample), the Verilog-A modulator
(its own counter-based generator, seeded by a model parameter). Each runs a short form of its
deck (few samples, few clocks: the deck's text is the product's, only the counts are smaller;
the modulator's 8 clocks from rest, no start-up clocks dropped), twice, and every sample it
writes or prints must be equal, byte for byte; each on both kits, but the modulator's noise run
on SKY130 only: the first design's SG13G2 transient aborts without the segmented runner (clock
21 of 40, 'timestep too small', node iref), and a noise run cannot be segmented
(spec/unmet.yaml, noise-repeat-modulator-sg13g2). tests/test_run_end.py holds this list to
every deck with a random source that the test run wrote.
"""
from __future__ import annotations

import filecmp
from pathlib import Path

import pytest

from icicle import kit as kitmod
from icicle.sim import ngspice as ng

KITS = ["sky130", "sg13g2"]


def _ktc(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.sim import noise_benches as nb
    s = nb.setup(kit_name)
    net = nb.network(s)
    nf = nb.noise_figures(ng.run(nb.noise_job(s, 27.0, net), wd / "noise"))
    return [nb.ktc_job(s, 27.0, nf, net, n_per=nb.N_SKIP + 3, k=2)]


def _modulator_noise(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.sim import modulator_benches as mb
    k = kitmod.load(kit_name)
    # 8 clocks from rest, no start-up clocks dropped: too few for the SNDR analyser, so the
    # tone is given
    return [mb.job(k, mb.get_budget(kit_name), "noise_repeat", n=8, noise=True,
                   check_n=False, f_in=5e3, skip=0)]


def _comparator_mc(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.circuits import comparator as cmp
    from icicle.sim import digital_benches as db
    k = kitmod.load(kit_name)
    return db.mc_jobs(k, {"comparator": cmp.comparator(k, w_in=4.0).spice()}, n=2, chunks=1)


def _comparator_avt(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.sim import digital_benches as db
    return [db.avt_job(kitmod.load(kit_name), n=4)[0]]


def _mim_mc(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.analysis import devfit
    k = kitmod.load(kit_name)
    return [ng.Job("mim_mc", devfit.MIM_MC_BENCH, k, "tt", 27,
                   includes={"dut.inc": devfit._mim_dut(k, 5.0, 5.0)},
                   subs={"NMC": 4, "SEED": 7}, mismatch=True)]


def _veriloga(kit_name: str, wd: Path) -> list[ng.Job]:
    from icicle.views import veriloga as va
    p = va.params_for_kit(kit_name)
    osdi = va.compile_va(wd / "dsm2.osdi")
    return [va.job(kit_name, p, "va_repeat", n=4096, seed=3, osdi=osdi)]


# bench file name -> the short form's jobs
REPEATS = {
    "sampling_tb-ktc.spice": _ktc,
    "modulator_tb-tran.spice": _modulator_noise,
    "comparator_tb-mc.spice": _comparator_mc,
    "comparator_tb-avt.spice": _comparator_avt,
    "mim_tb-mc.spice": _mim_mc,
    "dsm_va_tb-tran.spice": _veriloga,
}

OUTPUTS = ("*.txt",)          # wrdata files: the samples a deck writes
# printed values that are the machine's timing, not the circuit's (ngspice `rusage`)
TIMING = {"trantime", "totaltime", "loadtime", "cputime", "time"}


def _outputs(d: Path) -> list[str]:
    return sorted(p.name for pat in OUTPUTS for p in d.glob(pat))


# (bench, kit) of every short form run twice
CASES = [(b, k) for b in sorted(REPEATS) for k in KITS
         if not (b == "modulator_tb-tran.spice" and k == "sg13g2")]


@pytest.mark.parametrize("bench,kit", CASES)
def test_twice_gives_the_same_samples(bench, kit, tmp_path):
    jobs = REPEATS[bench](kit, tmp_path)
    assert jobs and all(j.bench.name == bench for j in jobs), [j.bench for j in jobs]
    runs = {}
    for side in ("a", "b"):
        runs[side] = ng.run_many(jobs, tmp_path / side, workers=2, progress=False)
    n_samples = 0
    for ra, rb in zip(runs["a"], runs["b"]):
        assert ra.dir != rb.dir
        assert (ra.dir / "deck.spice").read_text() == (rb.dir / "deck.spice").read_text()
        # every value the deck printed (Monte Carlo samples, pooled variances, meas results,
        # iteration and point counts), timing aside
        va = {k: v for k, v in ra.values.items() if k not in TIMING}
        vb = {k: v for k, v in rb.values.items() if k not in TIMING}
        assert va == vb, {k: (va[k], vb.get(k)) for k in va if va[k] != vb.get(k)}
        files = _outputs(ra.dir)
        assert files == _outputs(rb.dir)
        for f in files:
            assert filecmp.cmp(ra.dir / f, rb.dir / f, shallow=False), f"{f} differs"
        n_samples += len(va) + sum(
            len((ra.dir / f).read_text().splitlines()) for f in files)
    assert n_samples > 0, "the bench gave no sample to compare"
    print(f"{kit} {bench}: {len(jobs)} deck(s), {n_samples} values and lines equal on two runs")


def test_a_random_deck_without_seed_differs_twice(tmp_path):
    """The comparison above can fail: a trrandom deck without a seed gives other samples on a
    second run (ngspice then seeds itself; two runs started together differ too)."""
    import subprocess
    deck = ("* trrandom without a seed (test deck)\n"
            "V1 n1 0 trrandom(2 1n 0 1 0)\nR1 n1 0 1k\n"
            ".control\ntran 0.1n 20n\nwrdata out.txt v(n1)\n.endc\n.end\n")
    outs = []
    for side in ("a", "b"):
        d = tmp_path / side
        d.mkdir()
        (d / "d.spice").write_text(deck)
        r = subprocess.run(["ngspice", "-b", "d.spice"], cwd=d, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout[-800:] + r.stderr[-800:]
        outs.append((d / "out.txt").read_text())
    assert outs[0] != outs[1]
