"""Segmented transient of the modulator: a long run as a chain of segments, each started from
the node voltages of the previous one; a segment that aborts is restarted from its last
checkpoint.

Why: every SG13G2 (PSP) transient of the modulator aborts with 'timestep too small' at some
late-phase edge after 100-1000 clocks (docs/performance.md): Newton fails at one instant at a
normal step (0.3-0.6 ns) and ngspice then cuts the step to 1e-20 s. The instant moves with any
change of the time-step history (options, a capacitor anywhere, the run's start), so the same
circuit passes it when it arrives there by another step sequence.

How (exact up to the solver tolerance): the circuit is MOSFETs and capacitors driven by pin
sources, so its state at an instant is the set of node voltages. Segments end at a quiet
point of the period (CHECK_PHASE after the clock's rising edge: phase 1, after the comparator
has decided and the sampling has settled); the next segment starts there with '.ic' of every
node and 'uic', the pin sources shifted to the global time (benches/modulator_tb-seg.spice).
When a segment aborts, the run continues from the last checkpoint that segment passed (its
raw file holds every accepted point up to the abort); the segment that restarts there takes
a different step sequence from its first step on. The record keeps the number of restarts
and the segment boundaries.

Validation: on SKY130 (which never aborts) a segmented run of the short form against the
continuous one (SNDR within the statistics of the estimate): see tests/test_segmented.py and
docs/performance.md.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from . import ngspice as ng

BENCH = ROOT / "benches" / "modulator_tb-seg.spice"
CHECK_PHASE = 0.3          # checkpoint: 0.3 T after the clock's rising edge (phase 1, quiet)
SEG_CLOCKS = 48            # clocks per segment: raw file ~50-100 MB of all nodes
MAX_RESTARTS = 200
# nodes driven by pin sources: never given an initial condition
PIN_NODES = {"vdd", "vrefp", "vrefn", "vcm", "clk", "inp", "inn", "0"}


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """ngspice binary raw file (real transient) -> (names, data[points, vars]); a file cut by
    an aborted run gives the complete points written so far."""
    blob = path.read_bytes()
    k = blob.index(b"Binary:\n") + len(b"Binary:\n")
    head = blob[:k].decode(errors="replace")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    names = []
    lines = head.split("Variables:")[-1].splitlines()
    for ln in lines:
        p = ln.split()
        if len(p) >= 3 and p[0].isdigit():
            names.append(p[1])
    assert len(names) == nv, (len(names), nv)
    npts = (len(blob) - k) // (8 * nv)
    data = np.frombuffer(blob, dtype="<f8", count=npts * nv, offset=k).reshape(npts, nv)
    return names, data


def _clock_line(t0: float, T: float, tedge: float, vdd_expr: str = "{vdd}") -> str:
    """Clock pin source in local time for a segment starting at global t0 (t0 = 0 or
    t0 = k T + CHECK_PHASE T: clock high, falls at T/2)."""
    if t0 == 0:
        return f"Vclk clk 0 pulse(0 {vdd_expr} 0 {tedge:.12g} {tedge:.12g} {T / 2 - tedge:.12g} {T:.12g})"
    ph = (t0 / T) % 1.0
    if not (0 <= ph < 0.5 - 1e-9):
        raise ValueError(f"segment start {t0} is not in the clock's high phase")
    return (f"Vclk clk 0 pulse({vdd_expr} 0 {T / 2 - ph * T:.12g} {tedge:.12g} {tedge:.12g} "
            f"{T / 2 - tedge:.12g} {T:.12g})")


def _sine(t0: float, tdel: float, fin: float) -> tuple[str, str, str]:
    """(td, phase_p, phase_n) of the input sines for a segment starting at global t0."""
    if t0 < tdel:
        return f"{tdel - t0:.9g}", "0", "0"
    ph = (360.0 * fin * (t0 - tdel)) % 360.0
    return "0", f"{ph:.9g}", f"{ph:.9g}"


def run(job: ng.Job, workdir: Path, n_clocks: int, fs: float, tdel: float, tedge: float,
        step: float, seg_clocks: int = SEG_CLOCKS, progress: bool = True) -> dict:
    """Run job's circuit (job.includes['dut.inc'], job.params, job.subs['DUT'/'OPTIONS']) for
    n_clocks clocks as segments. Returns the v(bit) samples per clock (at 0.75 T, as the
    continuous bench), average pin currents from tdel on, restarts and timing."""
    T = 1.0 / fs
    tstop = n_clocks * T
    workdir.mkdir(parents=True, exist_ok=True)
    exe = ng.ngspice_bin()
    t0, ic = 0.0, {}
    bit_t, bit_v = [], []
    q = {"vdd": 0.0, "vrp": 0.0, "vrn": 0.0, "vcm": 0.0}   # charge from each pin (from tdel)
    restarts, segs, cpu = 0, [], 0.0
    t_start = time.time()
    tries_here = 0
    while t0 < tstop - 1e-15:
        # segment: to the checkpoint seg_clocks on (or to the end)
        k0 = int(math.floor(t0 / T + 1e-9))
        t_end = min(tstop, (k0 + seg_clocks) * T + CHECK_PHASE * T)
        tseg = t_end - t0
        td, php, _ = _sine(t0, tdel, job.params["fin"])   # inn's sign sits in its -amp/2
        # a retry at the same start takes a slightly different max step (another sequence)
        st = step * (1.0 - 0.03 * tries_here)
        subs = dict(job.subs, T0=f"{t0:.9g}", TSEG=f"{tseg:.9g}", TSTEP=f"{st:.12g}",
                    CLOCK=_clock_line(t0, T, tedge), SIN_TD=td, SIN_PH=php,
                    UIC="uic" if t0 == 0 else "")
        params = dict(job.params, ramp=1 if t0 == 0 else 0)
        sj = ng.Job(job.name, BENCH, job.kit, job.corner, job.temp, params=params,
                    includes=dict(job.includes, **{"ic.inc": _ic_text(ic)}), subs=subs,
                    mismatch=job.mismatch)
        deck = ng.prepare(sj, workdir)
        raw = workdir / "seg.raw"
        raw.unlink(missing_ok=True)
        c0 = time.process_time()
        w0 = time.time()
        p = subprocess.run([exe, "-b", "-r", raw.name, deck.name], cwd=workdir,
                           env=job.kit.sim_env(), capture_output=True, text=True)
        wall = time.time() - w0
        log = p.stdout + "\n" + p.stderr
        (workdir / "segment.log").write_text(log)
        aborted = bool(re.search(r"timestep too small|simulation\(s\) aborted", log, re.I))
        if not aborted:
            ng.check_log(sj, log, p.returncode, workdir)
        if not raw.is_file():
            raise ng.SimError(f"segment at {t0:.12g} s: no raw file [{workdir}]\n{log[-800:]}")
        try:
            names, d = read_raw(raw)
        except ValueError:          # aborted at the first time point: no data block written
            if not aborted:
                raise
            names, d = ["time"], np.zeros((0, 1))
        tl = d[:, 0]
        t_reached = float(tl[-1]) if len(tl) else 0.0
        if aborted:
            # last checkpoint passed (leave 1 clock before the failing instant)
            kk = int(math.floor((t0 + t_reached) / T - CHECK_PHASE - 1e-9))
            t_cp = kk * T + CHECK_PHASE * T
            if t_cp <= t0 + 1e-12:
                if tries_here >= 5:
                    raise ng.SimError(f"segment at {t0:.12g} s aborted {tries_here + 1} times "
                                      f"before its first checkpoint [{workdir}]")
                tries_here += 1
                restarts += 1
                segs.append({"t0": t0, "t_reached": t0 + t_reached, "kept_to": t0,
                             "wall_s": wall})
                continue
        else:
            t_cp = t_end
        tries_here = 0 if t_cp > t0 else tries_here
        # keep [t0, t_cp): bit samples, pin charges, and the state at t_cp
        loc_cp = t_cp - t0
        m = tl <= loc_cp + 1e-15
        idx = {n: i for i, n in enumerate(names)}
        tg = tl[m] + t0
        nb = np.arange(int(math.ceil(t0 / T - 0.75)), int(math.floor(t_cp / T - 0.75)) + 1)
        ts = (nb + 0.75) * T
        ts = ts[(ts >= t0) & (ts < t_cp)]
        if len(ts):
            bit_t.extend(ts.tolist())
            bit_v.extend(np.interp(ts, tg, d[m, idx["v(bit)"]]).tolist())
        for key, vec in (("vdd", "i(vdd)"), ("vrp", "i(vrp)"), ("vrn", "i(vrn)"),
                         ("vcm", "i(vcm)")):
            mm = tg >= tdel
            if mm.sum() > 1:
                q[key] += float(np.trapezoid(d[m, idx[vec]][mm], tg[mm]))
        ic = {}
        for n, i in idx.items():
            mv = re.fullmatch(r"v\((.+)\)", n)
            # model-internal nodes (PSP 'x#di') are skipped; an extracted netlist's own
            # names end in '#' (Magic 'a_12_34#') and are circuit nodes
            if mv and mv.group(1) not in PIN_NODES and not re.search(r"#.", mv.group(1)):
                ic[mv.group(1)] = float(np.interp(loc_cp, tl, d[:, i]))
        segs.append({"t0": t0, "t_reached": t0 + t_reached, "kept_to": t_cp,
                     "aborted": aborted, "wall_s": wall})
        if aborted:
            restarts += 1
            if restarts > MAX_RESTARTS:
                raise ng.SimError(f"more than {MAX_RESTARTS} restarts [{workdir}]")
        if progress:
            print(f"    {job.name}: {t_cp * fs:7.1f}/{n_clocks} clocks"
                  f"{' (aborted at %.1f, restart)' % ((t0 + t_reached) * fs) if aborted else ''}"
                  f" [{time.time() - t_start:.0f} s]", flush=True)
        t0 = t_cp
        raw.unlink(missing_ok=True)
    span = tstop - tdel
    cur = {k: v / span for k, v in q.items()}
    return {"bit_t": np.array(bit_t), "bit_v": np.array(bit_v), "currents": cur,
            "itotal": sum(abs(v) for v in cur.values()), "restarts": restarts,
            "segments": segs, "seconds": time.time() - t_start}


def _ic_text(ic: dict) -> str:
    if not ic:
        return "* first segment: no initial conditions (uic from zero, supply ramp)\n"
    out, line = [], ".ic"
    for n, v in sorted(ic.items()):
        item = f" v({n})={v:.9g}"
        if len(line) + len(item) > 200:
            out.append(line)
            line = ".ic"
        line += item
    out.append(line)
    return "\n".join(out) + "\n"
