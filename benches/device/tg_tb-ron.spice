* Switch on-resistance over the level it passes, and the tail's reference level (kit-neutral).
* dut.inc (icicle.analysis.lean_bias.switch_sim, devices by Kit.mos as icicle.circuits.ota_lean
* draws the CMFB switches): per width of the sweep, a transmission gate (nmos gate on vdd, pmos
* gate on vss: the phase high and its complement at the supply; bodies at their rails), a lone
* nmos (gate on vdd) and a lone pmos (gate on vss), each from the swept node pin to a node of
* its own that its ammeter source Vr<k> holds 1 mV below pin; and the OTA's tail replica at
* its leg current, diode-connected (its output vt: the CMFB's refresh level vbt).
* The RUNS lines, one corner per run (the models load once): per temperature an `option temp`,
* then per supply an `alter` of Vdd, an `op` (the replica's output, printed as vbt<i>_<j>) and
* one sweep of pin from vss to the supply, whose ammeter currents `wrdata` writes to
* ron<i>_<j>.txt: Ron = 1 mV / |I|.  The lean plan sizes the CMFB switches with it.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vp pin 0 0
* a switch far below threshold carries ~1e-12 A at 1 mV: ngspice's default gmin (1e-12 S)
* would stand beside it; the currents to 1e-5 (the width's last grid step moves Ron ~0.4 %)
.option gmin=1e-15 reltol=1e-5
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{{RUNS}}
echo "bench_done = 1"
.endc
.end
