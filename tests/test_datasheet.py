"""Datasheet: every spec row appears; recorded figures with their worst margin; rows without a
record say 'not measured' (never a number that was not simulated); a planted failing figure
shows FAIL; the committed datasheets regenerate byte-identical from the committed records."""
from __future__ import annotations

import pytest

from icicle import ROOT
from icicle import datasheet as ds
from icicle import spec
from icicle.sim import measured

NETLIST = {"kit": "sky130", "pdk": "sky130A", "supply": 1.8, "ports": ["vdd", "vss"],
           "counts": {"mos": 2, "nmos": 1, "pmos": 1, "cap": 1, "cap_units": 4},
           "nmos_model": "n", "pmos_model": "p", "cap_model": "c",
           "loop": {"a1": 0.25, "a2": 0.5, "b2": 0.25}, "vref": 0.8, "unit_cap_fF": 48.3,
           "netlist": "0123456789abcdef", "command": "python3 -m icicle.datasheet --netlist"}


@pytest.fixture
def tmp_records(tmp_path, monkeypatch):
    monkeypatch.setenv("ICICLE_RECORDS", str(tmp_path))
    measured.write_doc("sky130", "netlist", NETLIST)
    return tmp_path


def _rec(id_, value, corner="tt", temp=27.0, supply=1.8):
    return {"id": id_, "corner": corner, "temp": temp, "supply": supply, "value": value,
            "unit": "dB", "form": "short"}


def _row(md: str, id_: str) -> str:
    return next(ln for ln in md.splitlines() if ln.startswith(f"| {id_} |"))


def _write(recs):
    measured.write("sky130", "modulator", recs, command="python3 -m icicle.sim.modulator_benches "
                   "--kit sky130", netlist="* a netlist\n")


def test_rows_and_worst_margin(tmp_records):
    _write([_rec("sndr_peak", 76.2), _rec("sndr_peak", 73.1, "ss", 125.0)])
    md = ds.render("sky130")
    for r in spec.rows_for(spec.load(), "sky130"):
        assert f"| {r['id']} |" in md
    row = _row(md, "sndr_peak")
    assert "73.1 dB" in row and "ss 125 C" in row and "+1.1" in row and "PASS" in row
    assert "| 2 |" in row                                   # both conditions counted
    assert "not measured" in _row(md, "sndr_90pct") and "OPEN" in _row(md, "sndr_90pct")
    assert "not measured" in _row(md, "area")
    assert "BY DESIGN" in _row(md, "osr")
    assert "modulator_benches --kit sky130" in md


def test_rerun_replaces_its_condition_and_keeps_the_others(tmp_records):
    _write([_rec("sndr_peak", 76.2), _rec("sndr_peak", 73.1, "ss", 125.0)])
    _write([_rec("sndr_peak", 75.0)])                       # tt again: replaces tt only
    vals = sorted(r["value"] for r in measured.read("sky130"))
    assert vals == [73.1, 75.0]
    assert all(r["command"] and len(r["netlist"]) == 16 for r in measured.read("sky130"))


def test_planted_failing_figure(tmp_records):
    _write([_rec("sndr_peak", 70.0)])
    row = _row(ds.render("sky130"), "sndr_peak")
    assert "FAIL" in row and "-2" in row


def test_record_without_command_or_netlist_is_refused(tmp_records):
    with pytest.raises(ValueError, match="command"):
        measured.write("sky130", "x", [_rec("sndr_peak", 70.0)], command="", netlist="x")
    with pytest.raises(ValueError, match="netlist"):
        measured.write("sky130", "x", [_rec("sndr_peak", 70.0)], command="c", netlist="")
    with pytest.raises(ValueError, match="planted-fault"):
        measured.write("sky130", "x", [dict(_rec("sndr_peak", 70.0), fault="cs_half")],
                       command="c", netlist="x")


def test_no_records_is_an_error(tmp_records, capsys):
    assert ds.main(["--kit", "sg13g2", "--out", str(tmp_records / "x.md")]) == 1
    assert "no committed figures" in capsys.readouterr().err


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_datasheet_regenerates_byte_identical(kit, tmp_path, monkeypatch):
    """`make datasheet` from the repository alone gives the committed datasheet and PSD."""
    monkeypatch.setenv("ICICLE_RECORDS", str(measured.COMMITTED))
    md = ds.render(kit, assets=tmp_path)
    committed = ROOT / "docs" / "datasheet" / f"{kit}.md"
    assert md == committed.read_text(), f"{committed} differs from its records: make datasheet"
    for png in tmp_path.glob("*.png"):
        assert png.read_bytes() == (committed.parent / png.name).read_bytes(), png.name


def test_lean_table_shows_each_view_and_the_views_side_by_side(tmp_records):
    """The lean blocks' table: a view column (the schematic's worst, the extracted view's
    worst), then the extracted figure beside the schematic's at the same condition."""
    sch = [dict(_rec("ota1_gbw", 18.0), unit="MHz", design="lean", view="schematic",
                form="full"),
           dict(_rec("ota1_gbw", 12.5, "ss", 125.0, 1.62), unit="MHz", design="lean",
                view="schematic", form="full")]
    ext = [dict(_rec("ota1_gbw", 13.5), unit="MHz", design="lean", view="extracted",
                form="nominal")]
    measured.write("sky130", "ota_lean", sch, command="c sch", netlist="* schematic\n")
    measured.write("sky130", "ota_lean", ext, command="c ext", netlist="* extracted\n")
    md = ds.render("sky130")
    lines = [ln for ln in md.splitlines() if ln.startswith("| ota1_gbw |")]
    views = [ln.split(" | ")[2] for ln in lines[1:3]]      # the first is the first design's
    assert views == ["schematic", "extracted"], lines
    assert "12.5 MHz" in lines[1] and "ss 125 C" in lines[1] and "| 2 |" in lines[1]
    assert "13.5 MHz" in lines[2] and "tt 27 C" in lines[2] and "| 1 |" in lines[2]
    side = lines[3]
    assert side.startswith("| ota1_gbw | tt 27 C 1.8 V | 18 MHz | 13.5 MHz | 0.750 | ")
    hs, hx = (measured.netlist_hash(t) for t in ("* schematic\n", "* extracted\n"))
    assert side.endswith(f"| {hs}, {hx} |")
