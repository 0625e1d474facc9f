"""Modulator netlist and its noise-run sources (no transient of the modulator here).

The transistor-level SNDR and current runs cost 0.8 s (SKY130) and 1.9 s (SG13G2) per clock,
55 min to 2.3 h per N = 4096 run: they are not in CI. Their rows (SNDR, current, the DAC
polarity and the other planted faults at SNDR level) stand on the unmet list
(spec/unmet.yaml) with the commands that measure them; the committed records of the runs are
in records/<kit>/.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

from icicle import kit as kitmod
from icicle.circuits import modulator as modmod
from icicle.sim import modulator_benches as mb

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import patches  # noqa: E402

FAULTS = Path(__file__).parent / "faults" / "modulator"
# the planted copies of the modulator netlist, and the lines each may change
PLANTS = {"cs_half": ("XCs1p ", "XCs1n "), "dac_flip": ("Xdac1 ", "Xdac2 "),
          "tail_starved": ("XM5 ",)}


def test_netlist_structure():
    """Cheap (no simulation): unit counts reproduce the budget ratios, crossed DACs, pins."""
    for kit_name in ("sky130", "sg13g2"):
        kit = kitmod.load(kit_name)
        b = mb.get_budget(kit_name)
        s = modmod.build(kit, b)
        n = s.units
        assert n["cs1"] / n["ci1"] == pytest.approx(b["loop"]["a1"])
        assert n["cs2"] / n["ci2"] == pytest.approx(b["loop"]["a2"])
        assert n["cd2"] / n["ci2"] == pytest.approx(b["loop"]["b2"])
        assert s.ports == modmod.PORTS
        txt = s.spice()
        dac = [l for l in txt.splitlines() if l.startswith("Xdac1 ")][0].split()
        assert dac[6:8] == ["b1n", "b1p"], dac            # DAC1 crossed, DAC2 straight
        # nothing ideal inside the block: only kit devices and subcircuits
        for l in txt.splitlines():
            assert not l[:1].upper() in ("V", "I", "E", "G", "R", "C", "L", "B"), l
        c = modmod.device_counts(s)
        assert c["mos"] > 100 and c["cap"] > 0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_copy_changes_only_its_lines(kit, plant):
    """Each planted modulator patch (tests/faults/modulator) applies to the netlist generated
    now and changes only its own lines (the SNDR runs of the copies are on the unmet list)."""
    k = kitmod.load(kit)
    text = modmod.build(k, mb.get_budget(kit)).spice()
    out = patches.apply(FAULTS / f"{kit}-modulator-{plant}.patch", text)
    a, b = text.splitlines(), out.splitlines()
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert changed and all(x.startswith(PLANTS[plant]) and y.split()[0] == x.split()[0]
                           for x, y in changed), changed
    if plant == "dac_flip":
        assert "Xdac1 bit bitb phi2 vrefp vrefn b1p b1n" in out
        assert "Xdac1 bit bitb phi2 vrefp vrefn b1n b1p" in text


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_noise_run_sources(kit, tmp_path):
    """The noise run's seeded PWL sources follow Cs1 as drawn (kT/C as analysis/dsm.py) and
    exist only when asked for; a segmented run refuses them (it would repeat the sequence)."""
    import math
    from icicle import kit as kitmod
    from icicle.analysis import dsm
    from icicle.sim import modulator_benches as mb, ngspice as ng
    k, b = kitmod.load(kit), mb.get_budget(kit)
    nz = mb.noise_sources(b, 27.0)
    half = mb.noise_sources(dict(b, caps=dict(b["caps"], cs1=b["caps"]["cs1"] / 2)), 27.0)
    p = dsm.Params(vref=b["vref"], cs1=b["caps"]["cs1"], temp_k=300.15)
    assert math.isclose(nz["var_ktc_v2"], dsm.ktc_var(p)[0] * b["vref"] ** 2, rel_tol=1e-6)
    assert math.isclose(half["var_ktc_v2"], 2 * nz["var_ktc_v2"], rel_tol=1e-9)
    assert half["var_diff_v2"] > 2 * nz["var_ktc_v2"]
    quiet = ng.prepare(mb.job(k, b, "q"), tmp_path / "q").read_text()
    loud = ng.prepare(mb.job(k, b, "l", noise=True), tmp_path / "l").read_text()
    assert ".include noise.inc" not in quiet and ".include noise.inc" in loud
    inc = [x for x in (tmp_path / "l" / "noise.inc").read_text().splitlines()
           if not x.startswith("*")]
    # grounded sequences, each pin their sum with the bench's input source
    assert [x.split()[:3] for x in inc] == [["Vnp", "np", "0"], ["Binp", "inp", "0"],
                                            ["Vnn", "nn", "0"], ["Binn", "inn", "0"]]
    assert inc[1].split()[3] == "V=v(inp_s)+v(np)" and inc[3].split()[3] == "V=v(inn_s)+v(nn)"
    v = np.array([float(x) for x in inc[0].split("pwl(")[1].rstrip(")").split()[3::2]])
    assert abs(v.std() / nz["rms_pin"] - 1) < 0.05       # 4130 values: std error ~1 %
    with pytest.raises(ValueError):
        mb.job(k, b, "s", noise=True, bench=mb.ROOT / "benches" / "modulator_tb-seg.spice")
