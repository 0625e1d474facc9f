"""Sign-off configuration of a kit (kits/<kit>/signoff.yaml) and the tool runner.

The code asks the kit which tools and decks to use; it never names a kit.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, KitError, load as load_kit


class SignoffError(RuntimeError):
    """A sign-off step could not run (missing tool, deck, input or output)."""


def kit_of(kit: Kit | str) -> Kit:
    return load_kit(kit) if isinstance(kit, str) else kit


def config(kit: Kit | str) -> dict:
    """Contents of kits/<kit>/signoff.yaml."""
    k = kit_of(kit)
    try:
        return k.load("signoff")
    except KitError as e:
        raise SignoffError(str(e)) from None


def kit_file(kit: Kit, rel: str, what: str) -> Path:
    """A deck/setup file of the process kit; a clear error naming the path if missing."""
    try:
        p = kit.pdk_path / rel
    except KitError as e:
        raise SignoffError(str(e)) from None
    if not p.is_file():
        raise SignoffError(f"kit {kit.name}: {what} not found: {p}")
    return p


def tool(name: str) -> str:
    """Path of an executable; `$VAR` names an environment variable holding it."""
    if name.startswith("$"):
        var = name[1:]
        val = os.environ.get(var)
        if not val:
            raise SignoffError(f"environment variable {var} is not set (the kit tools' Python, "
                               f"needed to run the kit's sign-off scripts)")
        exe = shutil.which(val)
        if not exe:
            raise SignoffError(f"{var}={val} is not an executable")
        return exe
    exe = shutil.which(name)
    if not exe:
        raise SignoffError(f"'{name}' not found on PATH (needed for sign-off)")
    return exe


@dataclass
class Step:
    name: str
    seconds: float
    returncode: int
    log: Path


def run(cmd: list[str], cwd: Path, label: str, log: Path, env: dict | None = None,
        stdin: str | None = None, quiet: bool = False) -> Step:
    """Run a tool, capture its output into log, print the elapsed time."""
    cwd.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env,
                           input=stdin, text=True)
    dt = time.monotonic() - t0
    if not quiet:
        print(f"[signoff] {label}: {dt:.1f} s", flush=True)
    return Step(label, dt, p.returncode, log)


_KIND_TOOLS = {"magic": ["magic"], "klayout": ["klayout"], "magic-netgen": ["magic", "netgen"]}


def step_tools(kit: Kit | str, step: str) -> list[str]:
    """The executables a sign-off step of the kit runs (signoff.yaml: drc decks, lvs flows,
    antenna, pex), from each entry's `tool` kind, `python` and `requires`."""
    c = config(kit)
    ent = {"drc": (c.get("drc") or {}).get("decks") or [], "lvs": c.get("lvs") or [],
           "antenna": [c["antenna"]] if c.get("antenna") else [],
           "pex": [c["pex"]] if c.get("pex") else []}[step]
    out: list[str] = []
    for e in ent:
        kind = e.get("tool")
        names = ([e.get("python", "python3")] + list(e.get("requires") or [])
                 if kind == "kit-script" else _KIND_TOOLS.get(kind, [kind]))
        out += [n for n in names if n not in out]
    return out


def kit_script(kit: Kit, cfg: dict, gds: Path, cell: str, wd: Path, what: str, label: str,
               log: Path, **extra) -> tuple[Step, Path, Path]:
    """Run a kit's own sign-off script (`tool: kit-script` in signoff.yaml: `script` under the
    kit folder, run by `python` with `args`; the tools it `requires` must be on PATH) in a
    fresh run folder wd/run. The args may name {gds}, {cell}, {workdir} (the run folder),
    {gds_stem} and any `extra`. Returns (step, run folder, its report: `report` formatted
    alike); a missing report is a SignoffError naming the runner and its log."""
    script = kit_file(kit, cfg["script"], f"{what} runner script")
    py = tool(cfg.get("python", "python3"))
    for t in cfg.get("requires") or []:
        tool(t)
    run_dir = wd / "run"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    kw = dict(gds=gds, cell=cell, workdir=run_dir, gds_stem=gds.stem, **extra)
    st = run([py, str(script)] + [a.format(**kw) for a in cfg.get("args", [])], wd, label, log)
    report = run_dir / cfg["report"].format(**kw)
    if not report.is_file():
        raise SignoffError(f"{what} runner {script} produced no report {report} "
                           f"(rc {st.returncode}, see {log}):\n"
                           + log.read_text(errors="replace")[-2000:])
    return st, run_dir, report


def timed(label: str):
    """Context manager printing the elapsed time of a block."""
    class _T:
        def __enter__(self):
            self.t0 = time.monotonic()
            return self

        def __exit__(self, *a):
            self.seconds = time.monotonic() - self.t0
            print(f"[signoff] {label}: {self.seconds:.1f} s", flush=True)
    return _T()


def fmt(template: str, **kw) -> str:
    return template.format(**kw)
