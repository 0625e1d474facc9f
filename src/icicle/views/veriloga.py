"""Behavioural Verilog-A view of the modulator: veriloga/dsm2.va, compiled with OpenVAF and run in
ngspice through OSDI (bench benches/dsm_va_tb-tran.spice, ideal sources at the pins).

Parameters come from a parameter dict, each with its source in ``source`` (``budget`` now:
the hand-analysis figures of build/<kit>/analysis/budget.json; ``measured`` once the
transistor-level figures replace them, see :func:`params_for_kit`).  The same dict gives the
Python model's :class:`icicle.analysis.dsm.Params` (:func:`dsm_params`), so both models run
with the same numbers.

Not modelled in Verilog-A (set to zero in :func:`dsm_params` for a like-for-like comparison):
OTA flicker noise (dsm.py synthesises it by FFT over the whole record) and clock jitter.

OpenVAF keeps no Verilog-A variable between timepoints and has neither @(cross) nor
$rdist_normal: the model stores its state in internal track-and-hold nodes switched by the
clock and draws its noise from a counter-based generator (hash of clock index and ``seed``);
see the header of dsm2.va.

CLI::

    python3 -m icicle.views.veriloga --kit sky130 [--n 8192] [--amp -2] [--compare]
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import kit as kitmod
from ..analysis import dsm
from ..analysis.sndr import analyse, coherent_tone
from ..sim import ngspice

VA_SRC = ROOT / "veriloga" / "dsm2.va"
BENCH = ROOT / "benches" / "dsm_va_tb-tran.spice"

# Verilog-A parameter <- key of the budget's design dict (same name unless given)
_FROM_DESIGN = ["fs", "a1", "a2", "b2", "cs1", "cs2", "cd2", "cp1", "cp2", "gain1", "gain2",
                "gbw1", "gbw2", "beta1", "beta2", "sr1", "sr2", "ota_psd1", "ota_psd2",
                "comp_offset", "d1", "d2"]
# parameters whose 'infinite' value is written as 0 in the Verilog-A model
_INF_AS_ZERO = {"gain1", "gain2", "gbw1", "gbw2", "sr1", "sr2"}


class VAError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
def load_budget(kit_name: str) -> dict:
    f = ROOT / "build" / kit_name / "analysis" / "budget.json"
    if not f.is_file():
        raise VAError(f"{f} missing: run `make KIT={kit_name} analysis` first")
    return json.loads(f.read_text())


def params_from_design(d: dict, temp_k: float = 300.15) -> dict:
    """Parameter dict {'values': {...}, 'source': {...}, 'vref': V, 'supply': V} from the
    budget's design dict; every value's source is 'budget'."""
    vals = {}
    for k in _FROM_DESIGN:
        if k in d:
            vals[k] = float(d[k])           # budget.json writes infinities as 'inf'

    vals["temp_k"] = temp_k
    src = {k: "budget" for k in vals}
    src["vref"] = "budget"                  # bench reference sources (not a model parameter)
    return {"values": vals, "source": src,
            "vref": float(d["vref"]), "supply": None}


def params_for_kit(kit_name: str, measured: dict | None = None) -> dict:
    """Parameters of a kit: budget figures, overridden by ``measured`` (transistor-level
    figures, same keys) whose source then becomes 'measured'."""
    b = load_budget(kit_name)
    p = params_from_design(b["design"])
    p["supply"] = float(b["supply"])
    for k, v in (measured or {}).items():
        if k == "vref":
            p["vref"] = float(v)
            p["source"]["vref"] = "measured"
            continue
        p["values"][k] = float(v)
        p["source"][k] = "measured"
    return p


def with_values(p: dict, **over) -> dict:
    """Copy of a parameter dict with some values replaced (source 'override')."""
    q = {"values": dict(p["values"]), "source": dict(p["source"]), "vref": p["vref"],
         "supply": p["supply"]}
    for k, v in over.items():
        q["values"][k] = float(v)
        q["source"][k] = "override"
    return q


def dsm_params(p: dict) -> dsm.Params:
    """The Python model's parameters for the same dict (no flicker, no jitter: not in VA)."""
    v = p["values"]
    kw = {k: v[k] for k in v if k in dsm.Params.__dataclass_fields__}
    for k in ("cs1", "cd1", "cs2", "cd2"):      # 0 in Verilog-A = None (no cap) in dsm.py
        if k in kw and not kw[k]:
            kw[k] = None
    return dsm.Params(vref=p["vref"], **kw).with_(f_corner1=0.0, sigma_t=0.0)


def model_line(p: dict, seed: int = 1, name: str = "dsm2") -> str:
    parts = []
    for k, v in sorted(p["values"].items()):
        if k in _INF_AS_ZERO and not math.isfinite(v):
            v = 0.0
        if not math.isfinite(v):
            raise VAError(f"parameter {k} = {v} not representable")
        parts.append(f"{k}={v:.9g}")
    parts.append(f"seed={int(seed)}")
    lines, cur = [], f".model {name} dsm2"
    for s in parts:                      # keep lines short: '+' continuation
        if len(cur) + len(s) > 90:
            lines.append(cur)
            cur = "+"
        cur += " " + s
    lines.append(cur)
    return "\n".join(lines)


# --------------------------------------------------------------------------------------------
def compile_va(out: Path, src: Path = VA_SRC) -> Path:
    """Compile dsm2.va to ``out`` (an .osdi under build/) unless it is newer than the source."""
    exe = shutil.which("openvaf")
    if not exe:
        raise VAError("openvaf not found on PATH")
    out = Path(out)
    if out.is_file() and out.stat().st_mtime >= src.stat().st_mtime:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.stem}.{os.getpid()}.{threading.get_ident()}.tmp.osdi")
    r = subprocess.run([exe, str(src), "-o", str(tmp)], capture_output=True, text=True)
    if r.returncode != 0 or not tmp.is_file():
        raise VAError(f"openvaf failed on {src}:\n{r.stdout}\n{r.stderr}")
    tmp.replace(out)
    return out


def sample_bits(bit_txt: Path, n: int, fs: float, vth: float) -> np.ndarray:
    """One bit per clock from the wrdata file: cycle k's bit is held by the model's slave
    from (k+0.5)/fs to (k+1.5)/fs; sampled at (k+0.75)/fs."""
    d = np.loadtxt(bit_txt)
    t, v = d[:, 0], d[:, 1]
    ts = (np.arange(n) + 0.75) / fs
    if t[-1] < ts[-1]:
        raise VAError(f"{bit_txt}: waveform ends at {t[-1]:.3g} s < {ts[-1]:.3g} s")
    return np.where(np.interp(ts, t, v) > vth, 1.0, -1.0)


def job(kit_name: str, p: dict, name: str, amp_dbfs: float = -2.0, n: int = 8192,
        seed: int = 1, osdi: Path | None = None, f_target: float | None = None,
        osr: int = 128) -> ngspice.Job:
    """The Verilog-A model's bench (benches/dsm_va_tb-tran.spice) as a runner job; its
    conditions in job.meta (f_in, fs, f_bw, vdd, n, amp_dbfs)."""
    kit = kitmod.load(kit_name)
    osdi = compile_va(osdi or ROOT / "build" / kit_name / "veriloga" / "dsm2.osdi")
    v = p["values"]
    fs = v.get("fs", 2.56e6)
    f_bw = fs / (2 * osr)
    f_in, _ = coherent_tone(fs, n, f_target or f_bw / 5, f_bw)
    vdd = p.get("supply") or kit.supply
    amp = 10 ** (amp_dbfs / 20) * p["vref"]        # differential peak (V)
    tclk = 1 / fs
    subs = {"OSDI": str(Path(osdi).resolve()), "MODEL": model_line(p, seed),
            "VDD": f"{vdd:.6g}", "VREF": f"{p['vref']:.9g}", "AMP": f"{amp:.9g}",
            "FIN": f"{f_in:.12g}", "FS": f"{fs:.12g}",
            "TSTOP": f"{(n + 1) * tclk:.12g}", "TSTEP": f"{tclk / 4:.12g}"}
    j = ngspice.Job(name=name, bench=BENCH, kit=kit, subs=subs)
    j.meta = {"f_in": f_in, "fs": fs, "f_bw": f_bw, "vdd": vdd, "n": n, "amp_dbfs": amp_dbfs}
    return j


def run(kit_name: str, p: dict, workdir: Path, amp_dbfs: float = -2.0, n: int = 8192,
        seed: int = 1, osdi: Path | None = None, f_target: float | None = None,
        osr: int = 128) -> dict:
    """Run the Verilog-A model on ngspice: bitstream, SNDR (sndr.analyse) and timing."""
    workdir = Path(workdir)
    job_ = job(kit_name, p, workdir.name, amp_dbfs, n, seed, osdi, f_target, osr)
    m = job_.meta
    f_in, fs, f_bw, vdd = m["f_in"], m["fs"], m["f_bw"], m["vdd"]
    res = ngspice.run(job_, workdir)
    bits = sample_bits(workdir / "bit.txt", n, fs, vdd / 2)
    r = analyse(bits, fs, f_bw, f_in=f_in)
    tt = res.values.get("trantime")
    return {"sndr": r["sndr"], "snr": r["snr"], "thd": r["thd"], "f_in": f_in, "n": n,
            "amp_dbfs": amp_dbfs, "bits": bits, "seconds": res.seconds,
            "tran_seconds": tt, "ms_per_cycle": 1e3 * res.seconds / n, "dir": str(workdir)}


def run_python(p: dict, amp_dbfs: float = -2.0, n: int = 8192, seed: int = 1,
               f_target: float | None = None, osr: int = 128) -> dict:
    """The Python behavioural model on the same parameters and tone (timed)."""
    q = dsm_params(p)
    f_bw = q.fs / (2 * osr)
    f_in, _ = coherent_tone(q.fs, n, f_target or f_bw / 5, f_bw)
    t0 = time.perf_counter()
    bits = dsm.simulate(q, 10 ** (amp_dbfs / 20), f_in, n, seed)
    dt = time.perf_counter() - t0
    r = analyse(bits, q.fs, f_bw, f_in=f_in)
    return {"sndr": r["sndr"], "snr": r["snr"], "thd": r["thd"], "f_in": f_in, "n": n,
            "bits": bits, "seconds": dt, "ms_per_cycle": 1e3 * dt / n}


def main(argv=None):
    from .. import cli
    ap = cli.ArgumentParser(description="Verilog-A behavioural modulator: run in ngspice")
    ap.add_argument("--kit", required=True, type=cli.installed_kit)
    ap.add_argument("--n", type=int, default=32768)
    ap.add_argument("--amp", type=float, default=-2.0, help="input amplitude (dBFS)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--compare", action="store_true", help="also run the Python model")
    a = ap.parse_args(argv)
    cli.need("ngspice")                        # before any work: one line
    from ..sim.modulator_benches import usable_n
    usable_n(a.n)                              # the analyser's N, before any work
    try:
        p = params_for_kit(a.kit)
    except VAError as e:                       # a missing analysis record: one line
        raise cli.InputError(str(e)) from None
    wd = ROOT / "build" / a.kit / "veriloga" / f"run_n{a.n}_a{a.amp:g}_s{a.seed}"
    r = run(a.kit, p, wd, a.amp, a.n, a.seed)
    print(f"parameters ({a.kit}): " + ", ".join(f"{k}={v:.4g} [{p['source'][k]}]"
                                                for k, v in sorted(p["values"].items())))
    print(f"Verilog-A: SNDR {r['sndr']:.2f} dB at {a.amp} dBFS, N={a.n}, "
          f"{r['ms_per_cycle']:.3f} ms/cycle  [{wd}]")
    if a.compare:
        q = run_python(p, a.amp, a.n, a.seed)
        print(f"Python   : SNDR {q['sndr']:.2f} dB, {q['ms_per_cycle']:.4f} ms/cycle "
              f"(VA/Python time {r['ms_per_cycle'] / q['ms_per_cycle']:.0f}x)")


if __name__ == "__main__":
    import sys
    from .. import cli
    sys.exit(cli.run(main))
