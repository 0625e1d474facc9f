* Noise of integrator 1's sampling network in its sampling phase (phi1), as the modulator draws
* it: input switch {{SW}} (bootstrapped) from the input to Cs's bottom plate, top-plate switch
* {{TSW}} (TG) from the top plate to the fixed top-plate level vcmi, Cs = the kit MIM of the
* budget's Cs1 (subckt cs: ports t b).  Output: the noise density of v(b,t), the voltage the
* top switch freezes on Cs, and its integral (kT/C for a pure RC loop, whatever the Ron).
* The noise input is Vl, a 0 V source in series with the loop where the transient bench puts
* its noise source: inoise is the equivalent series density that source must have.  The same source
* measures the loop's resistance Re(Z) (AC): at Vds = 0 the switches are in thermal
* equilibrium, so Nyquist fixes the density at 4kT Re(Z) whatever the device model says.
* .noise linearises at the DC op, where the bootstrap capacitor has no DC path (its charge is
* set in the off phase).  So a transient of the real switch (X1, own Cs copy) first measures
* the boost voltage at the end of a generous on phase, then an ideal source forces it across
* the boost cap of the on-state copy ({{SWON}}: the same subcircuit with ct, cb as ports).
.include models.inc
.include dut.inc
.param tper={{TPER}}
Vdd vdd 0 {vdd}
Vin in 0 {vin}
Vcmi cmi 0 {vcmi}
* --- boost-voltage transient: on during the second half period (first half charges Cb)
Vph ph 0 pulse(0 {vdd} {tper/2} 0.2n 0.2n {tper/2-0.4n} {2*tper})
Vphb phb 0 pulse({vdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.4n} {2*tper})
X1 in b1 ph phb vdd 0 {{SW}}
X1t cmi t1 ph phb vdd 0 {{TSW}}
X1c t1 b1 cs
* --- the network in its on state (phi1 and phi1e high)
Von on 0 {vdd}
Voff off 0 0
Vbt ct cb 0
Xin in b on off vdd 0 ct cb {{SWON}}
Vl cmi cl dc 0 ac 1
Xtop cl t on off vdd 0 {{TSW}}
Xcs t b cs
.control
set noaskquit
tran 0.1n {{TSTOP}} uic
let vbx = v(x1.ct) - v(x1.cb)
meas tran vboost find vbx at={{TMEAS}}
alter vbt dc = $&vboost
* loop impedance seen by Vl: series R + 1/(jwC); Re(Z) is the loop resistance at any f
* well below the loop's pole (two points: they must agree)
ac lin 3 {{FZ}} {{FZ2}}
let zl = -1/i(vl)
let r_loop_1 = real(zl[0])
let r_loop_2 = real(zl[2])
* the loop's capacitance from the same impedance: Cs with the switches' parasitics
let c_loop = -1/(2*pi*frequency[0]*imag(zl[0]))
print r_loop_1 r_loop_2 c_loop
noise v(b,t) vl dec {{NPD}} {{FSTART}} {{FSTOP}}
setplot noise1
* white density at the low end: the switches carry no DC current, so no flicker
let s_low = onoise_spectrum[0]*onoise_spectrum[0]
* density at the top of the sweep: must have fallen far below s_low (the integral is complete)
let s_high = onoise_spectrum[length(onoise_spectrum)-1]^2
print s_low s_high
wrdata spectrum.txt onoise_spectrum
setplot noise2
let v2_total = onoise_total*onoise_total
print v2_total
.endc
.end
