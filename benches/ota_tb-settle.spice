* OTA in its integrator, one integration step: settling error at the end of the budget's
* settling window and the rate of the full-scale step.
* dut.inc: bias generator, OTA ({{OTA}}), the modulator's switches: bottom plate ({{SW}}),
* top plate ({{TSW}}).  Per side: DAC cap Cs
* ({{CS}}), the other switched input cap on the summing node Cx ({{CX}}, its input held at VCM),
* integrating cap Ci ({{CI}}), output load Co ({{CO}}: the budget's C_L less Ci's share).
* Caps are ideal: they are the integrator's caps (bench), not part of the OTA block.
* {{NWARM}} normal clock periods with a zero DAC level (the SC CMFB and the summing nodes' common
* mode reach their periodic steady state; the differential integrator holds zero), then the DAC
* level steps to VCM +- Vref/2 during phi1 and the next phi2 (edge at {{TEDGE}}) stays high for 4 T:
* one full-scale step from a known state, no signal history.  The output 4 T after the edge is
* this OTA's final value (finite gain included); settling error =
* |v(t_edge + window) - v_final| / |v_final - v(t_edge)|, window = the budget's settling time.
.include models.inc
.include dut.inc
.param tper={{TPER}}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vdd/2}
* phase waveforms in units of vdd (pwl written by the bench generator)
Vu1 u1 0 pwl({{PWL1}})
Vu2 u2 0 pwl({{PWL2}})
Vus us 0 pwl(0 0 {{TSTEP}} 0 {{TSTEP1}} 1)
Ep1 phi1 0 vol='v(u1)*vdd'
Ep1b phi1b 0 vol='(1-v(u1))*vdd'
Ep2 phi2 0 vol='v(u2)*vdd'
Ep2b phi2b 0 vol='(1-v(u2))*vdd'
Edp vdp 0 vol='vdd/2 + v(us)*vref/2'
Edn vdn 0 vol='vdd/2 - v(us)*vref/2'
Xb vdd 0 iref vbp vb1 vx1 vb2 vcmi1 vcmi2 bias
Xo inp inn outp outn vdd 0 vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b cm cm x1 x1 x1p x1n {{OTA}}
* p side: Cs into inn, Ci from outp to inn (outp follows inp: negative feedback)
Xs1p lp vcm phi1 phi1b vdd 0 {{SW}}
Xs2p tp {{VCMI}} phi1 phi1b vdd 0 {{TSW}}
Xs3p lp vdp phi2 phi2b vdd 0 {{SW}}
Xs4p tp inn phi2 phi2b vdd 0 {{TSW}}
Csp lp tp {{CS}}
Cxp inn 0 {{CX}}
Cip inn outp {{CI}}
Cop outp 0 {{CO}}
Xs1n ln vcm phi1 phi1b vdd 0 {{SW}}
Xs2n tn {{VCMI}} phi1 phi1b vdd 0 {{TSW}}
Xs3n ln vdn phi2 phi2b vdd 0 {{SW}}
Xs4n tn inp phi2 phi2b vdd 0 {{TSW}}
Csn ln tn {{CS}}
Cxn inp 0 {{CX}}
Cin inp outn {{CI}}
Con outn 0 {{CO}}
* Initial state only (bench switches, closed for the op and the first 20 ns): summing nodes at
* vcmi, outputs at VCM, CMFB cap nodes at the Castello steady state (integrator reset).
Vini ini 0 pulse(1 0 20n 1n 1n 1 2)
.model swini sw vt=0.5 vh=0.1 ron=1k roff=1e16
Sip inp {{VCMI}} ini 0 swini
Sin inn {{VCMI}} ini 0 swini
Sop outp vcm ini 0 swini
Son outn vcm ini 0 swini
Eco ecm 0 vol='v(vb2) + (v(outp)+v(outn))/2 - v(vcm)'
Sco ecm cm ini 0 swini
Ec1 e1 0 vol='v(vb1) + (v(x1p)+v(x1n))/2 - v(vx1)'
Sc1 e1 x1 ini 0 swini
* 1e-4-level settling needs the solution accurate below the default reltol (1e-3 of the node)
.option reltol=1e-5
.control
set noaskquit
tran {{TPRINT}} {{TEND}} 0 {{TMAX}}
let vod = v(outp)-v(outn)
meas tran v0 find vod at={{TEDGE}}
meas tran ve find vod at={{TWIN}}
meas tran vf find vod at={{TFIN}}
let dv = vf - v0
let settle_err = abs(ve - vf) / abs(dv)
print settle_err dv
* step rate: the largest |d vod/dt| from 5 ns after the edge (the switches' Cs-Ci feedthrough
* at the edge itself is not the OTA) to the end of the window: the OTA's slew rate when the
* full-scale step slews, a lower bound of it when the step settles linearly
let dvod = deriv(vod)
meas tran rmax max dvod from={{TEDGE5}} to={{TWIN}}
meas tran rmin min dvod from={{TEDGE5}} to={{TWIN}}
let step_rate = max(abs(rmax), abs(rmin))
print step_rate
meas tran isup avg i(Vdd) from={{TEDGE}} to={{TFIN}}
.endc
.end
