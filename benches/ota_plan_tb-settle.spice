* Planned OTA (lean plan) in the integrator of its integration phase: one step (kit-neutral).
* dut.inc (icicle.analysis.ota_check): the OTA at the plan's W/L (instance Xo) and its ideal
* bias (instance Xb); top-level nodes inp inn outp outn vdd vss, vbsy, vsyr, vcmi.
* Ideal CMFB: at the operating point vbsy = vsyr + kcm x (output CM - vcmt), clamped to the
* rails, as in the DC bench; in the transient vbsy is held there (1 MOhm, 1 uF, as the bias
* nodes in dut.inc) and a CM-only conductance gcm at the outputs holds the CM (an
* instantaneous loop through the load sources' gates ran away on the step's kick, through
* their Cgd into the fold nodes).  Per side: Cs (the switched input capacitance) from the step
* source into the input, Ci from the output back to it, cp at the input (the routing: the
* OTA's gate capacitance is its own), cl at the output.  Reset until tr (a conductance holds
* both inputs at vcmi, the outputs settle at the CM target with zero difference), then at t0
* the source steps by vstep (differential, +-vstep/2 per side, rise 100 ps) = dy Ci/Cs: the
* output steps by dy.  The output 3 t_settle after the step is the final value (finite gain
* included); settling error = |vod(t0 + t_settle) - final| / |final - vod(t0)|; kick = the
* largest excursion against the final step.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmt cmt 0 {vcmt}
Ecm ecm 0 vol='max(min(v(vsyr) + kcm*((v(outp)+v(outn))/2 - v(cmt)), v(vdd)), 0)'
Rcm ecm vbsy 1meg
Ccm vbsy 0 1u
Gcp outp 0 cur='gcm*((v(outp)+v(outn))/2 - v(cmt))'
Gcn outn 0 cur='gcm*((v(outp)+v(outn))/2 - v(cmt))'
Vu u 0 pwl(0 0 {t0} 0 {t0+100p} 1)
Esp sp 0 vol='vdd/2 + v(u)*vstep/2'
Esn sn 0 vol='vdd/2 - v(u)*vstep/2'
Csp sp inn {cs}
Csn sn inp {cs}
Cip outp inn {ci}
Cin outn inp {ci}
Cpp inn 0 {cp}
Cpn inp 0 {cp}
Clp outp 0 {cl}
Cln outn 0 {cl}
* reset: a conductance of 100 uS from each input to vcmi, ramped to exactly zero from tr to
* tr + 1 ns (smooth: an ideal switch's jump stalls the time step)
Vr r 0 pwl(0 1 {tr} 1 {tr+1n} 0)
Brp inp vcmi I=1e-4*v(r)*v(inp,vcmi)
Brn inn vcmi I=1e-4*v(r)*v(inn,vcmi)
* 1e-4-level settling needs the solution accurate below the default reltol (1e-3 of the node)
* (Gear integration: the trapezoidal rule stalled on the 100 ps step at some corners; where both
* run they agree to 7 digits)
.option gmin=1e-15 reltol=1e-5 vntol=1e-7 abstol=1e-14 method=gear
.control
set noaskquit
tran {{TPRINT}} {{TEND}} 0 {{TMAX}}
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
meas tran v0 find vod at={{T0}}
meas tran ve find vod at={{TW}}
meas tran v2 find vod at={{T2}}
meas tran vf find vod at={{TEND}}
meas tran vmin min vod from={{T0}} to={{TW}}
meas tran vmax max vod from={{T0}} to={{TW}}
meas tran vocf find voc at={{TEND}}
.endc
.end
