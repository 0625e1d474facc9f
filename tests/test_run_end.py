"""End-of-run checks: they read what the whole test run wrote, so tests/conftest.py runs this
file after every other test.

Every planted file of the fixed list (tests/test_faults.py) must have been applied by a test in
this run: the applier lists each file it applies (tests/cases/patches.py, $ICICLE_FAULT_LOG).

Every deck the ngspice runner prepared in this run (listed in $ICICLE_DECK_LOG by
icicle.sim.ngspice) is read again from its run folder with its includes: none may carry a
random source that this ngspice build cannot seed or that the deck leaves unseeded
(icicle.sim.seeding), and every bench whose decks draw random numbers must be one that
tests/test_noise_repeats.py runs twice.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

from icicle.sim import ngspice as ng
from icicle.sim import seeding

import test_faults
import test_noise_repeats

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402


def logged_decks(log: Path) -> list[tuple[Path, bool, str]]:
    """(deck, mismatch, bench) of every line of a deck log; a line that does not parse is an
    error."""
    if not log.is_file():
        raise FileNotFoundError(f"no deck log {log}: the runner listed no deck")
    out = []
    for n, line in enumerate(log.read_text().splitlines(), 1):
        parts = line.split("\t")
        if len(parts) != 3 or parts[1] not in ("0", "1") or not parts[2]:
            raise ValueError(f"{log}:{n}: not 'deck<TAB>mismatch<TAB>bench': {line!r}")
        out.append((Path(parts[0]), parts[1] == "1", parts[2]))
    if not out:
        raise ValueError(f"{log}: empty: the runner listed no deck")
    return out


def scan(log: Path, covered) -> tuple[list[str], set[str], int]:
    """(problems, benches that drew random numbers, decks read) of every deck in the log."""
    problems, random_benches, seen = [], set(), set()
    for deck, mm, bench in logged_decks(log):
        if (deck, mm) in seen:
            continue
        seen.add((deck, mm))
        try:
            texts = seeding.deck_texts(deck)
        except FileNotFoundError as e:
            problems.append(f"{bench}: {e}")
            continue
        problems += [f"{bench} [{deck.parent}]: {p}" for p in seeding.problems(texts, mm)]
        if seeding.is_random(texts, mm):
            random_benches.add(bench)
    for b in sorted(random_benches - set(covered)):
        problems.append(f"{b}: draws random numbers but tests/test_noise_repeats.py does not "
                        f"run it twice")
    return problems, random_benches, len(seen)


def test_every_deck_of_the_run_is_seeded():
    log = Path(os.environ[ng.DECK_LOG])
    problems, random_benches, n = scan(log, test_noise_repeats.REPEATS)
    print(f"{n} decks read; benches drawing random numbers: {sorted(random_benches)}")
    assert not problems, "\n".join(problems[:20])
    # the run's noise benches were among them (the twice-run test wrote them)
    assert set(test_noise_repeats.REPEATS) <= random_benches, \
        sorted(set(test_noise_repeats.REPEATS) - random_benches)


def _write_run(d: Path, deck: str, inc: str = "R1 a 0 1\n") -> Path:
    d.mkdir(parents=True)
    (d / "deck.spice").write_text(".include dut.inc\n" + deck)
    (d / "dut.inc").write_text(inc)
    return d / "deck.spice"


def test_scan_fails_on_a_planted_deck_among_clean_ones(tmp_path):
    """One deck with a trnoise among seeded and plain ones fails the scan, naming it; a
    random bench missing from the twice-run list fails; a missing include, an empty log, a
    garbled line and a missing log fail."""
    ok1 = _write_run(tmp_path / "a", ".control\ntran 1n 2n\n.endc\n.end\n")
    ok2 = _write_run(tmp_path / "b", ".option seed=3\n.control\ntran 1n 2n\n.endc\n.end\n",
                     "V1 a 0 trrandom(2 1n 0 1m 0)\n")
    bad = _write_run(tmp_path / "c", ".control\ntran 1n 2n\n.endc\n.end\n",
                     "V1 a 0 trnoise(1m 1n 0 0)\n")
    log = tmp_path / "decks.txt"
    log.write_text(f"{ok1}\t0\tplain.spice\n{ok2}\t0\tnoisy.spice\n")
    assert scan(log, {"noisy.spice"})[0] == []
    p, rb, n = scan(log, set())
    assert rb == {"noisy.spice"} and len(p) == 1 and "not run it twice" in p[0]
    log.write_text(f"{ok1}\t0\tplain.spice\n{bad}\t0\tbad.spice\n{ok2}\t0\tnoisy.spice\n")
    p = scan(log, {"noisy.spice", "bad.spice"})[0]
    assert len(p) == 1 and p[0].startswith("bad.spice") and "trnoise" in p[0]
    (tmp_path / "c" / "dut.inc").unlink()
    p = scan(log, {"noisy.spice", "bad.spice"})[0]
    assert len(p) == 1 and "dut.inc is missing" in p[0]
    for text in ("", f"{ok1}\t2\tplain.spice\n", f"{ok1} 0 plain.spice\n"):
        log.write_text(text)
        with pytest.raises(ValueError):
            scan(log, set())
    log.unlink()
    with pytest.raises(FileNotFoundError):
        scan(log, set())


def unapplied(listed, log: Path, faults_dir: Path) -> list[str]:
    """The files of the fixed list (paths under faults_dir) that the applier's log does not
    name; a log that is missing or names a file outside faults_dir is an error."""
    if not log.is_file():
        raise FileNotFoundError(f"no fault log {log}: the applier listed no file")
    root = faults_dir.resolve()
    applied = set()
    for n, line in enumerate(log.read_text().splitlines(), 1):
        p = Path(line)
        if not p.is_absolute() or root not in p.parents:
            raise ValueError(f"{log}:{n}: not a file under {root}: {line!r}")
        applied.add(p.relative_to(root).as_posix())
    return sorted(set(listed) - applied)


def test_every_listed_fault_file_was_applied():
    log = Path(os.environ[patches.FAULT_LOG])
    missing = unapplied(test_faults.PLANTED, log, test_faults.FAULTS)
    print(f"{len(test_faults.PLANTED) - len(missing)} of {len(test_faults.PLANTED)} planted "
          f"files applied in this run")
    assert not missing, "listed planted files no test applied in this run:\n" + \
        "\n".join(f"  {m} (applied by {test_faults.PLANTED[m]})" for m in missing)


def test_unapplied_finds_the_one_file_left_out(tmp_path):
    """A log naming every listed file but one fails on that one; a garbled or missing log
    fails."""
    faults = tmp_path / "faults"
    listed = ["a/x.patch", "a/y.patch", "b/z.py"]
    for rel in listed:
        (faults / rel).parent.mkdir(parents=True, exist_ok=True)
        (faults / rel).write_text("DELIBERATE TEST BUG\n")
    log = tmp_path / "applied.txt"
    log.write_text("".join(f"{(faults / r).resolve()}\n" for r in listed))
    assert unapplied(listed, log, faults) == []
    log.write_text("".join(f"{(faults / r).resolve()}\n" for r in listed if r != "a/y.patch"))
    assert unapplied(listed, log, faults) == ["a/y.patch"]
    log.write_text("a/x.patch\n")
    with pytest.raises(ValueError):
        unapplied(listed, log, faults)
    log.unlink()
    with pytest.raises(FileNotFoundError):
        unapplied(listed, log, faults)


def test_the_applier_lists_what_it_applies(tmp_path, monkeypatch):
    """patches.apply lists a planted file once all its hunks applied, not before."""
    log = tmp_path / "applied.txt"
    monkeypatch.setenv(patches.FAULT_LOG, str(log))
    patch = tmp_path / "p.patch"
    patch.write_text("DELIBERATE TEST BUG (test case)\n--- a/t\n+++ b/t\n@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(patches.PatchError):
        patches.apply(patch, "c\n")
    assert not log.exists()
    assert patches.apply(patch, "a\n") == "b\n"
    assert log.read_text() == f"{patch.resolve()}\n"
