* Lean bias block: start-up from every node at 0 V (kit-neutral).
* dut.inc (icicle.sim.bias_lean_benches): the block (Xb, supply vdd), the reference current Iref
* from vdd into iref, and both OTAs (Xo1, Xo2, supply vdda) on its outputs as their load (the
* gates the outputs charge): inputs at their vcmi, tail gates at vbt (the CMFB's reference),
* clocks static in the phi1 state.  The supplies ramp from 0 in tramp; the transient starts
* from 0 V everywhere (uic) and runs a fixed time; wrdata writes every output's level.
.include models.inc
.include dut.inc
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vp1 phi1 0 pwl(0 0 {tramp} {vdd})
Vp1b phi1b 0 0
Vp2 phi2 0 0
Vp2b phi2b 0 pwl(0 0 {tramp} {vdd})
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} uic
wrdata start.txt {{OUTS}}
.endc
.end
