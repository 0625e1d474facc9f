"""The kit layer and the ngspice runner fail loudly: unknown kit, missing PDK, failing runs."""
from pathlib import Path

import pytest

from icicle import kit
from icicle.sim.ngspice import Job, SimError, run

ROOT = Path(__file__).resolve().parents[1]
SMOKE = ROOT / "benches" / "device" / "smoke_tb-op.spice"


def dut(k):
    return ".subckt dut d g s b\n" + k.mos("m1", "nmos", "d", "g", "s", "b", w=2, l=2 * k.lmin) + "\n.ends\n"


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_smoke_op_gives_numbers(name, tmp_path):
    k = kit.load(name)
    r = run(Job("smoke", SMOKE, k, params={"vdd": k.supply, "vgs": k.supply * 0.6},
                includes={"dut.inc": dut(k)}, subs={"GM": k.op_vector("nmos", "xdut.xm1", "gm")}),
            tmp_path)
    assert r["id"] > 1e-6 and r["gm"] > 1e-6


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'.*known kits: .*sky130"):
        kit.load("nokit")


def test_missing_pdk_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="process kit folder .* not found"):
        kit.load("sky130").model_lines("tt")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load("sg13g2").spiceinit()


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="no corner 'xx'"):
        kit.load("sky130").model_lines("xx")


def test_wrong_model_name(tmp_path):
    k = kit.load("sky130")
    bad = dut(k).replace("nfet_01v8", "nfet_01v9")
    with pytest.raises(SimError, match="smoke_tb-op.spice .*(missing model|error)"):
        run(Job("bad", SMOKE, k, params={"vdd": 1.8, "vgs": 1}, includes={"dut.inc": bad},
                subs={"GM": "1"}), tmp_path)


def test_nonconvergence(tmp_path):
    with pytest.raises(SimError, match="runner_nonconverge.spice"):
        run(Job("nc", ROOT / "tests/cases/runner_nonconverge.spice", kit.load("sg13g2")), tmp_path)


def test_failed_meas(tmp_path):
    with pytest.raises(SimError, match="runner_badmeas.spice .*meas failed"):
        run(Job("meas", ROOT / "tests/cases/runner_badmeas.spice", kit.load("sg13g2")), tmp_path)


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="ngspice not found"):
        run(Job("x", SMOKE, kit.load("sg13g2")), tmp_path)


def test_unfilled_field(tmp_path):
    k = kit.load("sky130")
    with pytest.raises(SimError, match=r"unfilled fields \['GM'\]"):
        run(Job("x", SMOKE, k, includes={"dut.inc": dut(k)}), tmp_path)
