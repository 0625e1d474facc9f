* OTA in its integrator: settling error at the end of the integration phase and slew rate.
* dut.inc: bias generator, OTA ({{OTA}}), bootstrapped switch ({{SW}}).  Per side: sampling/DAC
* cap Cs ({{CS}}), an extra summing-node cap Cx ({{CX}}: integrator 2's input cap, input held at
* VCM here), integrating cap Ci ({{CI}}), output load Co ({{CO}}: the next stage's sampling cap
* as the budget's C_L).  Caps are ideal here: they are the integrator's caps (bench), not part
* of the OTA block.  phi1: Cs samples the input (VCM: zero input) against the OTA input CM
* (vcmi); phi2: Cs's left plate goes to the DAC level VCM +- Vref/2 (full-scale step, sign
* alternating every period) and its right plate to the OTA input.  Clocks are ideal bench
* pulses at the period {{TPER}} (x4 in the reference run: the settling reference).
.include models.inc
.include dut.inc
.param tper={{TPER}}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vdd/2}
Vp2 phi2 0 pulse({vdd} 0 {0.46*tper} 1n 1n {0.54*tper-1n} {tper})
Vp2b phi2b 0 pulse(0 {vdd} {0.46*tper} 1n 1n {0.54*tper-1n} {tper})
Vp1 phi1 0 pulse(0 {vdd} {0.52*tper} 1n 1n {0.44*tper-1n} {tper})
Vp1b phi1b 0 pulse({vdd} 0 {0.52*tper} 1n 1n {0.44*tper-1n} {tper})
* DAC sign toggles in phi1 (at 0.75 T), each period
Vdd1 dd 0 pulse({-vref/2} {vref/2} {0.75*tper} 1n 1n {tper-1n} {2*tper})
Edp vdp 0 vol='v(vcm) + v(dd)'
Edn vdn 0 vol='v(vcm) - v(dd)'
Xb vdd 0 iref vbp vb1 vx1 vb2 vcmi1 vcmi2 bias
Xo inp inn outp outn vdd 0 vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b cm cm x1 x1 x1p x1n {{OTA}}
* p side: Cs into inn, Ci from outp to inn (outp follows inp: negative feedback)
Xs1p lp vcm phi1 phi1b vdd 0 {{SW}}
Xs2p tp {{VCMI}} phi1 phi1b vdd 0 {{SW}}
Xs3p lp vdp phi2 phi2b vdd 0 {{SW}}
Xs4p tp inn phi2 phi2b vdd 0 {{SW}}
Csp lp tp {{CS}}
Cxp inn 0 {{CX}}
Cip inn outp {{CI}}
Cop outp 0 {{CO}}
Xs1n ln vcm phi1 phi1b vdd 0 {{SW}}
Xs2n tn {{VCMI}} phi1 phi1b vdd 0 {{SW}}
Xs3n ln vdn phi2 phi2b vdd 0 {{SW}}
Xs4n tn inp phi2 phi2b vdd 0 {{SW}}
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
.control
set noaskquit
tran {{TPRINT}} {{TEND}} 0 {{TMAX}}
let vod = v(outp)-v(outn)
let dvod = deriv(vod)
{{MEAS}}
.endc
.end
