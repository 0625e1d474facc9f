"""In-situ common mode of the integrators (modulator_benches.cm_error): the settled CM at the
end of each half period counts, the glitches at the phase edges and the CMFB start-up do not;
a planted 50 mV settled CM offset fails the cmfb_error row (limit 30 mV), a clean record passes.
Synthetic run folders (models.inc header + states.txt as the bench writes them)."""
from __future__ import annotations

import numpy as np

from icicle import check, spec
from icicle.sim import modulator_benches as mb

FS, VDD, N = 2.56e6, 1.8, 600


def _folder(tmp_path, y1_offset=0.0, glitch=0.4, startup=0.5):
    T = 1 / FS
    t = np.arange(0, N * T, T / 100)
    ph = (t / T) % 1.0
    k = np.floor(t / T)
    vcm = VDD / 2
    # settled CM + a glitch in the first 2 % after each phase edge + a start-up excursion
    edge = ((ph < 0.02) | ((ph >= 0.5) & (ph < 0.52))) * glitch
    su = startup * (k < 64)
    y1c = vcm + y1_offset + edge + su
    y2c = vcm - 0.005 - edge
    y1d = 0.3 * np.sin(2 * np.pi * 1e4 * t)
    np.savetxt(tmp_path / "states.txt", np.column_stack([t, y1d, t, y1d, t, y1c, t, y2c]))
    (tmp_path / "models.inc").write_text(
        "* models for kit sky130, corner tt, T = 27.0 C\n"
        f".param vdd={VDD}\n.param fs={FS}\n.param tdel={32 / FS}\n")
    return tmp_path


def _status(rec):
    rows = spec.rows_for(spec.load(), "sky130")
    return "PASS" if check.evaluate("sky130", rows, [dict(rec, bench="modulator_cm")])[0]["ok"] else "FAIL"


def test_settled_cm_counts_glitches_and_startup_do_not(tmp_path):
    r = mb.cm_error(_folder(tmp_path, y1_offset=0.010))
    assert abs(r["value"] - 10.0) < 0.5 and r["integrator"] == "y1c"
    assert r["startup_mV"] > 400                      # reported beside, not counted
    assert _status(r) == "PASS"


def test_planted_cm_offset_fails_the_row(tmp_path):
    r = mb.cm_error(_folder(tmp_path, y1_offset=-0.050))
    assert abs(r["value"] - 50.0) < 0.5
    assert _status(r) == "FAIL"
