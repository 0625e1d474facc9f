"""Re-analysis of a finished modulator run folder (modulator_benches.reanalyse): SNDR and
current come from the folder alone. A synthetic folder holds the bitstream of an ideal
second-order loop (SQNR ~85 dB at -3 dBFS, N 4096); an aborted run must be refused."""
from __future__ import annotations

import numpy as np
import pytest

from icicle.analysis import sndr as sa
from icicle.sim import measured
from icicle.sim import modulator_benches as mb

FS, N, SKIP = 2.56e6, 4096, 32


def _folder(tmp_path, log_extra=""):
    f_in, _ = sa.coherent_tone(FS, N, mb.tone_target(N), mb.F_BW)
    amp = 10 ** (-3 / 20)
    k = np.arange(N + SKIP)
    u = amp * np.sin(2 * np.pi * f_in * (k - SKIP) / FS) * (k >= SKIP)
    y1 = y2 = 0.0
    bits = np.zeros(N + SKIP)
    for i in range(N + SKIP):              # Boser-Wooley, a1 1/4, a2 1/2, b2 1/4
        v = 1.0 if y2 >= 0 else -1.0
        bits[i] = v
        y2 += 0.5 * y1 - 0.25 * v
        y1 += 0.25 * (u[i] - v)
    t = (np.repeat(k, 2) + np.tile([0.05, 0.95], N + SKIP)) / FS
    vb = np.repeat((bits > 0) * 1.8, 2)
    d = tmp_path / "run"
    d.mkdir()
    np.savetxt(d / "bit.txt", np.column_stack([t, vb]))
    (d / "models.inc").write_text(
        "* models for kit sky130, corner tt, T = 27.0 C\n"
        f".param vdd=1.8\n.param vref=0.8\n.param amp={0.8 * amp}\n.param fs={FS}\n"
        f".param fin={f_in}\n.param tdel={SKIP / FS}\n")
    (d / "deck.spice").write_text(f"tran 1e-08 {(N + SKIP) / FS:.6g} 0 1e-08 uic\n")
    (d / "ngspice.log").write_text("Transient analysis time = 12.5\nitotal = 4.5e-05\n" + log_extra)
    (d / "dut.inc").write_text("* the netlist simulated\n")
    return d


def test_reanalyse_ideal_loop(tmp_path, monkeypatch):
    monkeypatch.setenv("ICICLE_RECORDS", str(tmp_path / "records"))
    monkeypatch.setattr(mb, "out_dir", lambda kit: tmp_path / "out" / kit)
    i = mb.reanalyse(_folder(tmp_path))
    assert i["n"] == N and i["amp_dbfs"] == -3.0 and i["cpu_s"] == 12.5
    assert 78 < i["sndr"] < 95, i["sndr"]
    assert abs(i["itotal_uA"] - 45.0) < 1e-9
    recs = {r["id"]: r for r in measured.read("sky130")}
    assert recs["sndr_peak"]["value"] == i["sndr"] and recs["current"]["value"] == 45.0
    # the run is cited with its bits and the command that re-makes it; the figures carry the
    # netlist's hash
    cited = measured.runs("sky130")
    assert [c["tag"] for c in cited] == ["run"] and "--corners --conds tt:27:1" in cited[0]["command"]
    assert recs["sndr_peak"]["netlist"] == measured.netlist_hash("* the netlist simulated\n")


def test_reanalyse_refuses_aborted_run(tmp_path):
    d = _folder(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1e-5\n")
    with pytest.raises(ValueError, match="did not complete"):
        mb.reanalyse(d, record=False)
