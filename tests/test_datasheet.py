"""Datasheet: every spec row appears; recorded figures with their worst margin; rows without a
record say 'not measured' (never a number that was not simulated); a planted failing figure
shows FAIL."""
from __future__ import annotations

import pytest

from icicle import datasheet as ds
from icicle import spec
from icicle.sim import measured


@pytest.fixture
def tmp_measured(tmp_path, monkeypatch):
    monkeypatch.setattr(measured, "folder", lambda kit: tmp_path / kit)
    return tmp_path


def _rec(id_, value, corner="tt", temp=27.0, supply=1.8):
    return {"id": id_, "corner": corner, "temp": temp, "supply": supply, "value": value,
            "unit": "dB", "form": "short"}


def _row(md: str, id_: str) -> str:
    return next(ln for ln in md.splitlines() if ln.startswith(f"| {id_} |"))


def test_rows_and_worst_margin(tmp_measured):
    measured.write("sky130", "modulator", [_rec("sndr_peak", 76.2),
                                           _rec("sndr_peak", 73.1, "ss", 125.0)])
    md = ds.render("sky130")
    for r in spec.rows_for(spec.load(), "sky130"):
        assert f"| {r['id']} |" in md
    row = _row(md, "sndr_peak")
    assert "73.1 dB" in row and "ss 125 C" in row and "+1.1" in row and "PASS" in row
    assert "| 2 |" in row                                   # both conditions counted
    assert "not measured" in _row(md, "sndr_90pct") and "OPEN" in _row(md, "sndr_90pct")
    assert "not measured" in _row(md, "area")
    assert "modulator_benches --kit sky130" in md


def test_planted_failing_figure(tmp_measured):
    measured.write("sky130", "modulator", [_rec("sndr_peak", 70.0)])
    row = _row(ds.render("sky130"), "sndr_peak")
    assert "FAIL" in row and "-2" in row


def test_no_records_is_an_error(tmp_measured, capsys):
    assert ds.main(["--kit", "sg13g2", "--out", str(tmp_measured / "x.md")]) == 1
    assert "no measured figures" in capsys.readouterr().err
