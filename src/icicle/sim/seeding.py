"""Random sources in a deck, and whether this ngspice build seeds them.

A noise or Monte Carlo run is a fixed test only when the same deck gives the same samples
every time. Measured on this ngspice-45 build (toolchain notes, 'ngspice'):

* ``trnoise(...)`` is never seeded: ``.option seed``, ``set rndseed`` or ``setseed`` leave
  its samples different from run to run. A deck that has one is refused.
* ``trrandom(...)`` repeats with ``.option seed=N`` in the netlist, or ``setseed N`` in the
  control block before the analysis (``set rndseed`` in ``.spiceinit`` alone does not).
* Random functions of the netlist (``agauss``, ``gauss``, ``aunif``, ``unif``, ``limit``) are
  drawn while the netlist is parsed, before any control command: only ``.option seed=N``
  seeds them.
* A kit's mismatch sections draw at parse time too; a Monte Carlo deck re-draws every
  sample with ``mc_source`` after ``setseed N``, or seeds the parse with ``.option seed=N``.
* Random functions of the control language (``sgauss``, ``sunif``, ``rnd``, ``poisson``,
  ``exponential``) follow ``setseed``.

:func:`problems` names every random source of a deck that is not seeded so; the ngspice runner
(``ngspice.prepare``) refuses such a deck before it writes anything.
"""
from __future__ import annotations

import re
from pathlib import Path

UNSEEDABLE = re.compile(r"\btrnoise\s*\(", re.I)
TRANSIENT = re.compile(r"\btrrandom\s*\(", re.I)
PARSE_TIME = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.I)
CONTROL_FN = re.compile(r"\b(sgauss|sunif|rnd|poisson|exponential)\s*\(", re.I)
OPTION_SEED = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*\d+", re.I)
SETSEED = re.compile(r"^\s*setseed\s+\d+", re.I)
MC_SOURCE = re.compile(r"^\s*mc_source\b", re.I)
ANALYSIS = re.compile(r"^\s*(tran|ac|dc|op|noise|pz|sens|disto|tf)\b", re.I)


def _lines(text: str) -> list[str]:
    """Lines with comments dropped ('*' lines; '$' and ';' tails are left: a seed in a
    comment tail is not read as one because the patterns anchor at the line start)."""
    return [ln for ln in text.splitlines() if not ln.lstrip().startswith("*")]


def _split(text: str) -> tuple[list[str], list[str]]:
    """(netlist lines, control lines) of a deck or an include file."""
    net, ctl, inside = [], [], False
    for ln in _lines(text):
        s = ln.strip().lower()
        if s.startswith(".control"):
            inside = True
            continue
        if s.startswith(".endc"):
            inside = False
            continue
        (ctl if inside else net).append(ln)
    return net, ctl


def problems(texts: dict[str, str], mismatch: bool = False) -> list[str]:
    """Unseeded random sources of one deck: `texts` maps each file the deck reads (the deck,
    its includes) to its text; `mismatch`: the deck loads a kit's mismatch sections. Empty
    when every random source is seeded as this ngspice build honours it."""
    net, ctl = [], []
    for name, text in texts.items():
        n, c = _split(text)
        net += [(name, ln) for ln in n]
        ctl += [(name, ln) for ln in c]
    option_seed = any(OPTION_SEED.search(ln) for _, ln in net)
    first = next((i for i, (_, ln) in enumerate(ctl) if ANALYSIS.match(ln)), len(ctl))
    setseed = any(SETSEED.match(ln) for _, ln in ctl[:first])
    redraw = setseed and any(MC_SOURCE.match(ln) for _, ln in ctl[:first])
    out = []
    for name, ln in net + ctl:
        if UNSEEDABLE.search(ln):
            out.append(f"{name}: '{ln.strip()[:80]}': trnoise cannot be seeded in this "
                       f"ngspice build (use trrandom with .option seed, or a seeded PWL)")
    for name, ln in net:
        if TRANSIENT.search(ln) and not (option_seed or setseed):
            out.append(f"{name}: '{ln.strip()[:80]}': trrandom without .option seed=N or "
                       f"setseed N before the analysis")
        if PARSE_TIME.search(ln) and not option_seed:
            out.append(f"{name}: '{ln.strip()[:80]}': a random function drawn at parse time "
                       f"without .option seed=N")
    for name, ln in ctl:
        if CONTROL_FN.search(ln) and not any(SETSEED.match(x) for _, x in ctl):
            out.append(f"{name}: '{ln.strip()[:80]}': a random control function without "
                       f"setseed N")
    if mismatch and not (option_seed or redraw):
        out.append("the kit's mismatch sections are drawn without a seed: .option seed=N, or "
                   "setseed N and mc_source before the analysis")
    return out


RANDOM = re.compile(r"\bseed\s*=|\bsetseed\b|\bmc_source\b|\b(trrandom|trnoise|agauss|gauss|"
                    r"aunif|unif|limit|sgauss|sunif|rnd|poisson|exponential)\s*\(", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)", re.I | re.M)


def is_random(texts: dict[str, str], mismatch: bool = False) -> bool:
    """Does the deck draw random numbers: a random source or function, a kit's mismatch
    sections, or a seed given to a model or a sequence (comments included: a PWL sequence
    drawn in Python names its seed in a comment)?"""
    return mismatch or any(RANDOM.search(t) for t in texts.values())


def deck_texts(deck: Path) -> dict[str, str]:
    """The deck and every file it includes by a relative name (recursively), as
    {name: text}. A missing include is an error (FileNotFoundError)."""
    deck = Path(deck)
    out: dict[str, str] = {}
    todo = [deck.name]
    while todo:
        name = todo.pop()
        if name in out:
            continue
        f = deck.parent / name
        if not f.is_file():
            raise FileNotFoundError(f"{deck}: included file {name} is missing")
        out[name] = f.read_text(errors="replace")
        todo += [m for m in INCLUDE.findall(out[name]) if not Path(m).is_absolute()]
    return out
