"""Segmented transient (sim/segmented.py): the pieces that make a segment continue the global
run -- the clock and tone of a segment equal the global waveforms shifted by its start, a raw
file cut by an abort is read up to its last complete point, and the state hand-over writes
every node. (The statistical validation against a continuous run is in docs/performance.md.)"""
import math

import numpy as np
import pytest

from icicle.sim import segmented as sg

T = 1 / 2.56e6
TE = 1e-9


def _pulse(t, v1, v2, td, tr, tf, pw, per):
    """SPICE pulse source value at times t (t >= 0)."""
    t = np.asarray(t, float)
    tt = np.where(t < td, -1.0, (t - td) % per)
    v = np.full_like(t, v1)
    up = (tt >= 0) & (tt < tr)
    v[up] = v1 + (v2 - v1) * tt[up] / tr
    hi = (tt >= tr) & (tt < tr + pw)
    v[hi] = v2
    dn = (tt >= tr + pw) & (tt < tr + pw + tf)
    v[dn] = v2 + (v1 - v2) * (tt[dn] - tr - pw) / tf
    return v


def _clock_value(line, t):
    a = line.split("pulse(")[1].rstrip(")").split()
    v1, v2 = (1.0 if x == "{vdd}" else float(x) for x in a[:2])
    return _pulse(t, v1, v2, *(float(x) for x in a[2:]))


@pytest.mark.parametrize("k", [1, 7, 48, 1000])
def test_segment_clock_is_the_global_clock_shifted(k):
    t0 = k * T + sg.CHECK_PHASE * T
    tl = np.linspace(0, 3 * T, 4001)
    glob = _clock_value(sg._clock_line(0.0, T, TE), t0 + tl)
    loc = _clock_value(sg._clock_line(t0, T, TE), tl)
    assert np.max(np.abs(glob - loc)) < 1e-6


def test_segment_start_outside_the_high_phase_is_refused():
    with pytest.raises(ValueError):
        sg._clock_line(3 * T + 0.7 * T, T, TE)


@pytest.mark.parametrize("t0", [0.0, 5e-6, 12.5e-6, 40e-6, 1.3e-3])
def test_segment_tone_is_the_global_tone_shifted(t0):
    fin, tdel = 7031.25, 12.5e-6
    td, ph, _ = sg._sine(t0, tdel, fin)
    td, ph = float(td), float(ph)
    tl = np.linspace(0, 50e-6, 1001)
    t = t0 + tl
    glob = np.where(t >= tdel, np.sin(2 * math.pi * fin * (t - tdel)), 0.0)
    loc = np.where(tl >= td, np.sin(2 * math.pi * fin * (tl - td) + math.radians(ph)),
                   math.sin(math.radians(ph)))
    assert np.max(np.abs(glob - loc)) < 1e-6


def test_raw_file_cut_by_an_abort_reads_complete_points(tmp_path):
    names = ["time", "v(a)", "v(x1.n)"]
    head = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 0\nVariables:\n" +
            "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    data = np.arange(30, dtype="<f8").reshape(10, 3)
    blob = head.encode() + data.tobytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(blob[:-13])                 # the last point is incomplete
    got_names, got = sg.read_raw(p)
    assert got_names == names
    assert got.shape == (9, 3) and np.array_equal(got, data[:9])


def test_state_hand_over_writes_every_node():
    ic = {f"xdut.n{i}": 0.1 * i for i in range(300)}
    txt = sg._ic_text(ic)
    got = dict((m.split("=")[0][2:-1], float(m.split("=")[1]))
               for ln in txt.splitlines() for m in ln.split()[1:])
    assert got == pytest.approx(ic)
    assert all(len(ln) <= 220 for ln in txt.splitlines())


def test_unanalysable_record_refused_before_simulating():
    """A record too short for the SNDR analyser (N = 2048: too few noise bins in the band) is
    refused when the job is built, not after hours of simulation; N = 4096 is accepted."""
    from icicle import kit as kitmod
    from icicle.sim import modulator_benches as mb
    kit = kitmod.load("sky130")
    b = mb.get_budget("sky130")
    with pytest.raises(ValueError, match="cannot be analysed"):
        mb.job(kit, b, "short", n=2048)
    assert mb.job(kit, b, "ok", n=4096).meta["n"] == 4096
