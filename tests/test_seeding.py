"""Random sources a deck may carry (icicle.sim.seeding): each kind this ngspice build cannot
seed, or that a deck leaves unseeded, is named; the runner refuses such a deck before it
writes anything (icicle.sim.ngspice.prepare)."""
from __future__ import annotations

from pathlib import Path

import pytest

from icicle import kit as kitmod
from icicle.sim import ngspice as ng
from icicle.sim import seeding

NET = "V1 n1 0 {src}\nR1 n1 0 1k\n"
CTL = ".control\n{pre}tran 1n 10n\n{post}.endc\n.end\n"


def _deck(src="0", pre="", post="", head=""):
    return "* deck\n" + head + NET.format(src=src) + CTL.format(pre=pre, post=post)


# (deck, mismatch, what must be named; None = seeded as this build honours it)
CASES = {
    "trnoise": (_deck("trnoise(1m 1n 0 0)"), False, "trnoise cannot be seeded"),
    "trnoise_with_option_seed": (_deck("trnoise(1m 1n 0 0)", head=".option seed=7\n"), False,
                                 "trnoise cannot be seeded"),
    "trnoise_with_setseed": (_deck("trnoise(1m 1n 0 0)", pre="setseed 7\n"), False,
                             "trnoise cannot be seeded"),
    "trrandom_unseeded": (_deck("trrandom(2 1n 0 1m 0)"), False, "trrandom without"),
    "trrandom_setseed_after": (_deck("trrandom(2 1n 0 1m 0)", post="setseed 7\n"), False,
                               "trrandom without"),
    "trrandom_option_seed": (_deck("trrandom(2 1n 0 1m 0)", head=".option seed=7\n"), False,
                             None),
    "trrandom_options_seed": (_deck("trrandom(2 1n 0 1m 0)", head=".options klu seed=7\n"),
                              False, None),
    "trrandom_setseed_before": (_deck("trrandom(2 1n 0 1m 0)", pre="setseed 7\n"), False, None),
    "trrandom_seed_in_comment": (_deck("trrandom(2 1n 0 1m 0)", head="* .option seed=7\n"),
                                 False, "trrandom without"),
    "agauss_unseeded": (_deck(head=".param r = agauss(1k, 10, 3)\n"), False,
                        "drawn at parse time"),
    "agauss_setseed_only": (_deck(head=".param r = agauss(1k, 10, 3)\n", pre="setseed 3\n"),
                            False, "drawn at parse time"),
    "agauss_option_seed": (_deck(head=".option seed=3\n.param r = agauss(1k, 10, 3)\n"), False,
                           None),
    "sgauss_unseeded": (_deck(post="let x = sgauss(0)\n"), False, "random control function"),
    "sgauss_setseed": (_deck(pre="setseed 5\n", post="let x = sgauss(0)\n"), False, None),
    "mismatch_unseeded": (_deck(), True, "mismatch sections"),
    "mismatch_setseed_no_redraw": (_deck(pre="setseed 5\n"), True, "mismatch sections"),
    "mismatch_redraw_after_analysis": (_deck(pre="setseed 5\n", post="mc_source\n"), True,
                                       "mismatch sections"),
    "mismatch_setseed_mc_source": (_deck(pre="setseed 5\nmc_source\n"), True, None),
    "mismatch_option_seed": (_deck(head=".option seed=5\n"), True, None),
    "no_random_source": (_deck(), False, None),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_problems(case):
    text, mm, want = CASES[case]
    got = seeding.problems({"deck.spice": text}, mm)
    if want is None:
        assert got == [], got
    else:
        assert len(got) == 1 and want in got[0], got


def test_a_source_in_an_include_is_seen():
    """The deck's includes are read with it: a trnoise in dut.inc, a seed in models.inc."""
    deck = _deck()
    assert seeding.problems({"deck.spice": deck, "dut.inc": "Vn a b trnoise(1m 1n 0 0)\n"})
    assert seeding.problems({"deck.spice": deck, "dut.inc": "Vn a b trrandom(2 1n 0 1m 0)\n"})
    assert not seeding.problems({"deck.spice": deck, "models.inc": ".option seed=3\n",
                                 "dut.inc": "Vn a b trrandom(2 1n 0 1m 0)\n"})


def test_is_random():
    assert not seeding.is_random({"d": _deck()})
    assert seeding.is_random({"d": _deck()}, mismatch=True)
    assert seeding.is_random({"d": _deck("trrandom(2 1n 0 1m 0)")})
    assert seeding.is_random({"d": "* input noise: numpy default_rng(seed=3)\n"})
    assert seeding.is_random({"d": ".model m dsm2 a1=0.5 seed=1\n"})


def test_deck_texts_reads_includes_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "deck.spice").write_text(".include models.inc\n.include dut.inc\n.end\n")
    (tmp_path / "models.inc").write_text("* models\n")
    (tmp_path / "dut.inc").write_text(".include sub.inc\n")
    (tmp_path / "sub.inc").write_text("Vn a b trnoise(1m 1n 0 0)\n")
    t = seeding.deck_texts(tmp_path / "deck.spice")
    assert sorted(t) == ["deck.spice", "dut.inc", "models.inc", "sub.inc"]
    assert seeding.problems(t)
    (tmp_path / "sub.inc").unlink()
    with pytest.raises(FileNotFoundError, match="sub.inc"):
        seeding.deck_texts(tmp_path / "deck.spice")


def test_runner_refuses_an_unseeded_deck_and_writes_nothing(tmp_path, monkeypatch):
    # this test's own decks stay out of the run's deck log (tests/test_run_end.py)
    monkeypatch.delenv(ng.DECK_LOG, raising=False)
    bench = tmp_path / "b.spice"
    bench.write_text(".include models.inc\n.include dut.inc\n" + CTL.format(pre="", post=""))
    kit = kitmod.load("sky130")
    job = ng.Job("x", bench, kit, includes={"dut.inc": "Vn a 0 trnoise(1m 1n 0 0)\nR a 0 1\n"})
    with pytest.raises(ng.SimError, match="trnoise cannot be seeded"):
        ng.prepare(job, tmp_path / "run")
    assert not (tmp_path / "run").exists()
    seeded = ng.Job("y", bench, kit, includes={
        "dut.inc": ".option seed=4\nVn a 0 trrandom(2 1n 0 1m 0)\nR a 0 1\n"})
    assert ng.prepare(seeded, tmp_path / "run2").is_file()


def test_runner_refuses_an_unseeded_mismatch_deck(tmp_path, monkeypatch):
    monkeypatch.delenv(ng.DECK_LOG, raising=False)
    bench = tmp_path / "b.spice"
    bench.write_text(".include models.inc\nR a 0 1\n" + CTL.format(pre="", post=""))
    job = ng.Job("x", bench, kitmod.load("sg13g2"), mismatch=True)
    with pytest.raises(ng.SimError, match="mismatch sections"):
        ng.prepare(job, tmp_path / "run")
    assert not (tmp_path / "run").exists()
