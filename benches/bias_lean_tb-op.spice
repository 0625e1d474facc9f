* Lean bias block (both OTAs' bias from one reference pin) at its operating point (kit-neutral).
* dut.inc (icicle.sim.bias_lean_benches): the block (instance Xb, supply vdd) and the reference
* current Iref from vdd into its pin iref.  Its outputs drive only gates, so it runs unloaded.
* Prints each output's level from its rail (lv_<out>), each copy's current (ic_<out>) and the
* supply current with the reference (isup).
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
.control
set noaskquit
op
let isup = -i(Vdd)
print isup
{{PRINTS}}
.endc
.end
