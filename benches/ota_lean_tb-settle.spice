* Lean OTA in its integrator, clocked at fs with the modulator's switches: one largest step
* (kit-neutral).
* dut.inc (icicle.sim.ota_lean_benches): the OTA (Xo, supply vdda, its CM loop closed here:
* cms joined to cmg) and the bias block (Xb) fed by the reference current at its pin iref; the modulator's
* bottom-plate switch ({{SW}}) and top-plate switch ({{TSW}}).  Per side: the input capacitor
* Cs ({{CS}}: Cs, + Cd for integrator 2), its bottom plate switched between two levels, its top
* plate to vcmi on phi1 and to the summing node on phi2; Ci ({{CI}}) from the output to the
* other side's summing node; cp ({{CP}}: the routing at the summing node, the OTA's gates are
* its own); cl ({{CL}}: the output's load outside the loop, the routing included).  The caps are
* the integrator's (bench), not the OTA block's.
* {{NWARM}} clock periods with both levels equal (the SC CMFB and the summing nodes reach their
* periodic steady state; the integrator holds zero), then the bottom plates step by +-va
* ({{VA}} V per side: the plan's largest differential output step dy = 2 va Cs/Ci) and the
* phi2 that starts at {{TEDGE}} stays high for 4 T: one largest step from a known state.  The
* output 4 T after the edge is the final value (finite gain included);
* settling error = |vod(edge + window) - final| / |final - vod(before the edge)|, window
* {{TWIN}} - edge (the plan's settling time, 0.4 T).
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcmo}
* phase waveforms in units of vdd (pwl written by the bench generator)
Vu1 u1 0 pwl({{PWL1}})
Vu2 u2 0 pwl({{PWL2}})
Vus us 0 pwl(0 0 {{TSTEP}} 0 {{TSTEP1}} 1)
Ep1 phi1 0 vol='v(u1)*vdd'
Ep1b phi1b 0 vol='(1-v(u1))*vdd'
Ep2 phi2 0 vol='v(u2)*vdd'
Ep2b phi2b 0 vol='(1-v(u2))*vdd'
* bottom-plate levels: phi1 (sample) and phi2 (integrate), per side
Eap a1p 0 vol='v(vcm) + v(us)*{{VA}}/2'
Ean a1n 0 vol='v(vcm) - v(us)*{{VA}}/2'
Ebp a2p 0 vol='v(vcm) - v(us)*{{VA}}/2'
Ebn a2n 0 vol='v(vcm) + v(us)*{{VA}}/2'
* p side: Cs into inn, Ci from outp to inn (outp follows inp: negative feedback)
Xs1p lp a1p phi1 phi1b vdd vss {{SW}}
Xs2p tp vcmi phi1 phi1b vdd vss {{TSW}}
Xs3p lp a2p phi2 phi2b vdd vss {{SW}}
Xs4p tp inn phi2 phi2b vdd vss {{TSW}}
Csp lp tp {{CS}}
Cxp inn 0 {{CP}}
Cip inn outp {{CI}}
Cop outp 0 {{CL}}
Xs1n ln a1n phi1 phi1b vdd vss {{SW}}
Xs2n tn vcmi phi1 phi1b vdd vss {{TSW}}
Xs3n ln a2n phi2 phi2b vdd vss {{SW}}
Xs4n tn inp phi2 phi2b vdd vss {{TSW}}
Csn ln tn {{CS}}
Cxn inp 0 {{CP}}
Cin inp outn {{CI}}
Con outn 0 {{CL}}
* Initial state only (bench switches, closed for the op and the first 20 ns): summing nodes at
* vcmi, outputs at vcm, the CMFB node at its steady state (integrator reset).
Vini ini 0 pulse(1 0 20n 1n 1n 1 2)
.model swini sw vt=0.5 vh=0.1 ron=1k roff=1e16
Sip inp vcmi ini 0 swini
Sin inn vcmi ini 0 swini
Sop outp vcm ini 0 swini
Son outn vcm ini 0 swini
Eco ecm 0 vol='v(vbt) + (v(outp)+v(outn))/2 - v(vcm)'
Sco ecm cmg ini 0 swini
* the CM loop closed: the plates' node drives the tail's gate
Vcmj cms cmg 0
* 1e-4-level settling needs the solution accurate below the default reltol (1e-3 of the node):
* reltol 1e-5 (5 uV on a 0.5 V node, the default vntol 1 uV: both well under 1e-4 of a 0.2 V
* step); vntol 1e-7 made the SG13G2 OTA1 run 50x slower for nothing
.option reltol=1e-5 gmin=1e-15 method=gear
.control
set noaskquit
tran {{TPRINT}} {{TEND}} 0 {{TMAX}}
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
* the output before the phase starts (the step's kick through Ci comes with the edge itself)
meas tran v0 find vod at={{TPRE}}
meas tran ve find vod at={{TWIN}}
meas tran vf find vod at={{TFIN}}
let dv = vf - v0
let settle_err = abs(ve - vf) / abs(dv)
print settle_err dv
* the step's rate: the largest |d vod/dt| from 5 ns after the edge (the switches' feedthrough
* at the edge itself is not the OTA) to the end of the window: the slew rate when the step
* slews
let dvod = deriv(vod)
meas tran rmax max dvod from={{TEDGE5}} to={{TWIN}}
meas tran rmin min dvod from={{TEDGE5}} to={{TWIN}}
let step_rate = max(abs(rmax), abs(rmin))
print step_rate
* the linear settling's decay: when the error last falls through 1e-2 and 1e-3 of the step
let err = abs(vod - vf) / abs(dv)
meas tran t_e2 when err=1e-2 fall=last from={{TEDGE}} to={{TFIN}}
meas tran t_e3 when err=1e-3 fall=last from={{TEDGE}} to={{TFIN}}
* the settling time: when the error last falls through the plan's eps ({{EPS}})
meas tran t_eps when err={{EPS}} fall=last from={{TEDGE}} to={{TFIN}}
echo "t_edge = {{TEDGE}}"
* the output CM over the step (clocked CMFB) and the supply current over the warm clocks
meas tran voc_win find voc at={{TWIN}}
meas tran voc_max max voc from={{TEDGE}} to={{TWIN}}
meas tran voc_min min voc from={{TEDGE}} to={{TWIN}}
meas tran isup avg i(Vdda) from={{TAVG0}} to={{TAVG1}}
.endc
.end
