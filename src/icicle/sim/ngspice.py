"""ngspice runner: each bench runs in its own build folder, many in parallel, loudly failing.

A bench is a plain ngspice deck under benches/. It includes `models.inc` (the kit's corner
libraries, temperature and .param values written here) and any other include files the caller
hands over (e.g. `dut.inc` with the device under test). `{{KEY}}` fields in the deck are filled
from `subs` (kit-specific vector names, for instance). The filled deck, its includes and the
.spiceinit stay in the run folder, so a designer can re-run it by hand: `cd DIR && ngspice deck.spice`.

Results are the `name = value` lines the deck prints (`meas`, `print`, `echo`). Any ngspice
error, a failed `meas`, non-convergence or a missing model stops with the bench name and the
offending log line; a NaN result is an error too.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from . import seeding

DECK_LOG = "ICICLE_DECK_LOG"     # a file that collects the path of every deck prepared

# Lines of ngspice's output that mean the run is not to be trusted.
_FATAL = [
    (re.compile(r"could not find (a valid )?(modelname|include file|library)|"
                r"Could not find|can't find (library|model)|unknown subckt|"
                r"Could not open|no such file", re.I), "missing model or file"),
    # "gmin stepping failed" / "singular matrix" alone are warnings: ngspice then tries
    # source stepping; only an aborted analysis is fatal.
    (re.compile(r"timestep too small|simulation\(s\) aborted|doAnalyses:|"
                r"no convergence", re.I),
     "simulation did not converge"),
    (re.compile(r"^\s*(Error|ERROR)\b.*|fatal error|"
                r"no such vector|is not a vector|Undefined parameter", re.I), "ngspice error"),
    (re.compile(r"meas\w*\s.*failed|measure.*failed|Error: measure", re.I), "meas failed"),
]
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@#:-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)"
                    r"(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\b", re.I)


class SimError(RuntimeError):
    pass


@dataclass
class Job:
    name: str                    # run folder name, unique within a sweep
    bench: Path                  # deck template under benches/
    kit: Kit
    corner: str = "tt"
    temp: float = 27.0
    params: dict = field(default_factory=dict)     # .param lines in models.inc
    includes: dict = field(default_factory=dict)   # file name -> text, written beside the deck
    subs: dict = field(default_factory=dict)       # {{KEY}} -> text in the deck
    mismatch: bool = False


@dataclass
class Result:
    job: Job
    dir: Path
    values: dict
    log: str
    seconds: float

    def __getitem__(self, k):
        try:
            return self.values[k.lower()]
        except KeyError:
            raise SimError(f"{self.job.bench.name} [{self.dir}]: no result '{k}' in the log "
                           f"(have {sorted(self.values)[:20]})") from None


def ngspice_bin() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice not found on PATH: install ngspice (>= 42) to run the benches")
    return exe


def prepare(job: Job, workdir: Path) -> Path:
    """The run folder of `job`: deck, models.inc, its includes and .spiceinit. A deck with a
    random source this ngspice build does not seed (icicle.sim.seeding) is refused before
    anything is written."""
    deck = job.bench.read_text()
    for k, v in job.subs.items():
        deck = deck.replace("{{" + k + "}}", str(v))
    left = re.findall(r"\{\{(\w+)\}\}", deck)
    if left:
        raise SimError(f"{job.bench.name}: unfilled fields {sorted(set(left))}")
    kit = job.kit
    inc = [f"* models for kit {kit.name}, corner {job.corner}, T = {job.temp} C"]
    inc += kit.model_lines(job.corner, job.mismatch)
    inc.append(f".temp {job.temp}")
    inc += [f".param {k}={v}" for k, v in job.params.items()]
    files = {"deck.spice": deck, "models.inc": "\n".join(inc) + "\n", **job.includes}
    bad = seeding.problems(files, job.mismatch)
    if bad:
        raise SimError(f"{job.bench.name}: unseeded random source: {bad[0]}"
                       + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    workdir.mkdir(parents=True, exist_ok=True)
    for fname, text in files.items():
        (workdir / fname).write_text(text)
    _log_deck(workdir / "deck.spice", job)
    init = kit.spiceinit().read_text()
    # several ngspice processes run at once: one thread each, else 10x slower (toolchain notes)
    (workdir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return workdir / "deck.spice"


def _log_deck(deck: Path, job: Job) -> None:
    """Append the deck's path, its mismatch flag and its bench to the file $ICICLE_DECK_LOG
    names, if set (the test run sets it: tests/test_run_end.py scans every deck it wrote)."""
    log = os.environ.get(DECK_LOG)
    if log:
        with open(log, "a") as f:
            f.write(f"{deck}\t{int(job.mismatch)}\t{job.bench.name}\n")


def check_log(job: Job, log: str, rc: int, where: Path) -> None:
    for line in log.splitlines():
        for pat, what in _FATAL:
            if pat.search(line):
                raise SimError(f"{job.bench.name} ({job.kit.name} {job.corner} {job.temp} C) "
                               f"{what}: '{line.strip()}'  [run folder {where}]")
    if rc != 0:
        tail = "\n".join(log.splitlines()[-8:])
        raise SimError(f"{job.bench.name}: ngspice exited {rc} [run folder {where}]\n{tail}")


def parse_values(log: str) -> dict:
    vals = {}
    for line in log.splitlines():
        m = _VALUE.match(line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def run(job: Job, workdir: Path) -> Result:
    exe = ngspice_bin()
    deck = prepare(job, workdir)
    t0 = time.time()
    # bounded by the deck itself (tran stop time, the simulator's own step limits), not by
    # the wall clock, which depends on the machine's load
    p = subprocess.run([exe, "-b", deck.name], cwd=workdir, env=job.kit.sim_env(),
                       capture_output=True, text=True)
    log = p.stdout + "\n" + p.stderr
    (workdir / "ngspice.log").write_text(log)
    check_log(job, log, p.returncode, workdir)
    vals = parse_values(p.stdout)
    bad = [k for k, v in vals.items() if math.isnan(v) or math.isinf(v)]
    if bad:
        raise SimError(f"{job.bench.name}: non-finite result(s) {bad} [run folder {workdir}]")
    return Result(job, workdir, vals, log, time.time() - t0)


def cores() -> int:
    """The cores this process may run on (its affinity: `taskset` and CI's limits count)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 2


def run_many(jobs: list[Job], root: Path, workers: int | None = None,
             progress: bool = True) -> list[Result]:
    """Run jobs in parallel (one ngspice thread each). Prints one line per finished run."""
    workers = workers or cores()
    t0 = time.time()
    n = len(jobs)
    done = 0

    def one(job):
        nonlocal done
        r = run(job, root / job.name)
        done += 1
        if progress:
            print(f"  [{done}/{n}] {job.name}: {r.seconds:.1f} s "
                  f"(elapsed {time.time() - t0:.0f} s)", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, jobs))
