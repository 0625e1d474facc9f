* Sampled kT/C noise of integrator 1's sampling network, transient (bench-only noise source).
* {{K}} independent copies of the network as the modulator draws it: input switch {{SW}}
* (bootstrapped) in -> bottom plate b, top-plate switch {{TSW}} (TG) top plate t -> vcmi, Cs =
* kit MIM (subckt cs: ports t b); in phi2 the bottom plate goes to a reference and the top plate
* to a virtual-ground level (ideal sources: the DAC and the OTA summing node, noise-free here),
* so every sample starts from a clean state, as in the modulator.
* The switches are noiseless in a transient: the loop's thermal noise is one seeded random
* source per copy, in series with the top-plate level, of the white density the .noise bench
* found: trrandom(2 dt 0 sigma 0), a Gaussian value held for one noise step dt = {{NDT}} s,
* sigma {{NRMS}} V = sqrt(S / (2 dt)) (a held white sequence has the one-sided low-frequency
* density 2 sigma^2 dt). Why trrandom: this ngspice build does not seed trnoise (the same
* deck gave other samples on every run), while trrandom repeats exactly under .option
* seed=N (toolchain notes); a PWL drawn in Python would need one point per step per copy.
* Through the one-pole loop a held source gives sigma^2 tanh(dt / 2 tau) at a step boundary
* and up to dt / (2 tau) less (2.5 % at dt = tau / 20) between: the bench's known bias.
* The noise leaves the loop when the top switch opens on the early phase phi1e: the
* bottom-plate sampling instant.  The frozen sample is v(b,t) at the end of phi1 (top open
* for {{TE}} s, bottom settled to the clean input).
* Phases: ideal bench sources, period {{TPER}} s (compressed: only the RC loop's time constant
* matters; the bootstrap recharges in phi2); phi2 first so the boost cap charges before phi1.
* Edges of one noise step ({{TR}} s): the source keeps the on-state density while a switch
* opens (a real switch's noise rises with its resistance), so a slow opening would lower the
* sampled variance.
* Every time of the deck is a whole number of noise steps plus half a step (toff): the
* sources step on multiples of dt, so no clock edge and not the stop time ({{TSTOP}} s) falls
* on a step. (The earlier deck, its times rounded apart from its noise step, once aborted on
* SG13G2 (PSP) with 'timestep too small' at its stop time; two re-runs did not repeat it,
* its source being unseeded, so the cause was not shown.)
.include models.inc
.include dut.inc
.param tper={{TPER}} tg={{TG}} t1={{T1}} t2={{T2}} te={{TE}} tr={{TR}} toff={{TOFF}}
.option seed={{SEED}}
Vdd vdd 0 {vdd}
Vin in 0 {vin}
Vcmi cmi 0 {vcmi}
Vref ref 0 {vref}
Vvg vg 0 {vcmi}
Vp2 phi2 0 pulse(0 {vdd} {tg+toff} {tr} {tr} {t2} {tper})
Vp2b phi2b 0 pulse({vdd} 0 {tg+toff} {tr} {tr} {t2} {tper})
Vp1 phi1 0 pulse(0 {vdd} {t2+2*tg+toff} {tr} {tr} {t1} {tper})
Vp1b phi1b 0 pulse({vdd} 0 {t2+2*tg+toff} {tr} {tr} {t1} {tper})
Vp1e phi1e 0 pulse(0 {vdd} {t2+2*tg+toff} {tr} {tr} {t1-te} {tper})
Vp1eb phi1eb 0 pulse({vdd} 0 {t2+2*tg+toff} {tr} {tr} {t1-te} {tper})
{{NETS}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* boost voltage of copy 1 near the end of a late phi1 (vs the .noise bench's on-state value)
let vbx = v(xi1.ct) - v(xi1.cb)
meas tran vboost find vbx at={{TBOOST}}
{{SAMPLE}}
.endc
.end
