"""Comparator, switches, clock generator, DAC: short-form benches on both kits must pass their
spec rows, and planted faults must be seen to fail (a check that cannot fail is a defect).
Each planted fault is a patch under tests/faults/digital/ applied to a copy of one block's
generated text (digital_benches.blocks), simulated in its place."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

from icicle import check, unmet
from icicle import kit as kitmod
from icicle.sim import digital_benches as D
from icicle.sim import measured

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

FAULTS_DIR = Path(__file__).parent / "faults" / "digital"
KITS = ["sky130", "sg13g2"]
ROWS = {"comp_offset", "comp_delay", "switch_ron", "clock_nonoverlap"}


def _verdicts(kit, recs):
    return check.evaluate(kit, recs=[{"kit": kit, "bench": "digital", **r} for r in recs])


_RUNS: dict = {}


def _short(kit, tmp_path_factory):
    if kit not in _RUNS:
        _RUNS[kit] = D.run(kit, write=False, root=tmp_path_factory.mktemp(f"digital_{kit}"))
    return _RUNS[kit]


@pytest.mark.parametrize("kit", KITS)
def test_short_form_passes(kit, tmp_path_factory):
    recs, info, cur = _short(kit, tmp_path_factory)
    res = _verdicts(kit, recs)
    assert {r["id"] for r in res} == ROWS
    errs = unmet.fresh(kit, res)          # a FAIL must stand on the unmet list
    assert not errs, "\n".join(errs)
    assert set(cur) == {"comparator", "clockgen", "switch", "dac"}
    # every block only switches (dynamic current, no static path)
    assert all(0 < cur[b] < 20e-6 for b in ("comparator", "clockgen", "dac", "switch")), cur
    comp = [x for x in info if x.get("block") == "comparator" and "hold_margin_V" in x]
    assert comp and all(x["hold_margin_V"] > 0 for x in comp), "latch did not hold the bit"
    dac = [x for x in info if x.get("block") == "dac"]
    assert dac and all(x["plate_error_mV"] < 1.0 for x in dac), dac


FAULTS = [("pair_small", "comparator", "comp_offset"),
          ("no_delay", "clockgen", "clock_nonoverlap"),
          ("switch_min", "switch", "switch_ron")]


def _block_text(kit, block):
    k = kitmod.load(kit)
    return D.blocks(k, D.cmp.pair_width(k, D.avt(k), D.OFFSET_TARGET))[block]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fault,block,row", FAULTS)
def test_planted_fault_fails(kit, fault, block, row, tmp_path):
    """The block patched with tests/faults/digital/<kit>-<block>-<fault>.patch fails its row
    (the unpatched blocks pass it: test_short_form_passes)."""
    patched = patches.apply(FAULTS_DIR / f"{kit}-{block}-{fault}.patch", _block_text(kit, block))
    conds = [("ss", -40, 0.9), ("ff", -40, 1.0)]
    recs, _, _ = D.run(kit, which=(block,), conds=conds, write=False, root=tmp_path,
                       texts={block: patched})
    res = [r for r in _verdicts(kit, recs) if r["id"] == row]
    assert res, f"no {row} figure measured"
    print(f"{kit} {fault}: " + "; ".join(check.fmt(r) for r in res))
    assert any(not r["ok"] for r in res), \
        f"planted fault {fault} not seen:\n" + "\n".join(check.fmt(r) for r in res)


def test_texts_of_an_unknown_block_are_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown block"):
        D.run("sky130", write=False, root=tmp_path, texts={"comparater": ""})
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("kit", KITS)
def test_committed_records_reproduce(kit, tmp_path_factory):
    """The committed digital records are this netlist's and reproduce here."""
    recs, _, _ = _short(kit, tmp_path_factory)
    k = kitmod.load(kit)
    blk = D.blocks(k, D.cmp.pair_width(k, D.avt(k), D.OFFSET_TARGET))
    assert measured.reproduce(kit, recs, D.netlist_text(blk), ("digital",)) == []
