* Lean OTA (one SC CMFB on the tail) open loop with its integration-phase load (kit-neutral):
* operating point, supply current, differential loop gain with the integrator's own capacitors,
* and the CM loop gain.
* dut.inc (icicle.sim.ota_lean_benches): the OTA (instance Xo, supply vdda: its current alone)
* and the bias block of both OTAs (Xb, supply vdd) fed by the reference current at its pin iref;
* nodes inp inn outp outn vcm vcmi vbt cms cmg phi1 phi1b phi2 phi2b.
* Clocks static in the phi2 state: the CMFB's refresh plates beside its sense plates (their load).
* DC: the SC CMFB's steady state (cms = vbt + output CM - vcm) by an E source through 1e14 H
* (closed at DC, open in AC); the differential input held by -vod through a 1e9 s low-pass, so
* the output sits at its CM whatever the offset.
* Loop: the OTA's inputs are driven (AC source Vac, differential) and the integrator's network
* hangs on separate summing nodes snp/snn: Cs (its bottom plate at AC ground), Cp (the
* routing and the gate the break removes), Ci from each output; load cl at each output.  The
* loop gain T = -(v(snp) - v(snn)) / vid; A = vod / vid.  The CM loop by Middlebrook's double
* injection between cms (the plates' node) and cmg (the tail's gate).
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcmo}
Vp1 phi1 0 0
Vp1b phi1b 0 {vdd}
Vp2 phi2 0 {vdd}
Vp2b phi2b 0 0
* --- CM loop: break between cms and cmg
Vbo cms cmg dc 0 ac 0
Iio 0 cmg dc 0 ac 0
* clamped to the rails (unclamped, Newton found false points with the gate volts away)
Eco ecm 0 vol='max(min(v(vbt) + (v(outp)+v(outn))/2 - v(vcm), v(vdd)), 0)'
Lco ecm cmg 1e14
* --- differential input: DC from -vod through the low-pass, AC from Vac
Efb fb 0 vol='-(v(outp)-v(outn))'
Rfb fb fbl 1e9
Cfb fbl 0 1
Vac vid fbl dc 0 ac 1
Eip inp 0 vol='v(vcmi) + v(vid)/2'
Ein inn 0 vol='v(vcmi) - v(vid)/2'
* --- the integrator's network on the summing nodes (outp feeds back to the inn side)
Rsp snp vcmi 1e12
Rsn snn vcmi 1e12
Csp snn 0 {cs}
Csn snp 0 {cs}
Cpp snn 0 {cp}
Cpn snp 0 {cp}
Cip outp snn {ci}
Cin outn snp {ci}
Clp outp 0 {cl}
Cln outn 0 {cl}
* rshunt: 10 TOhm from every node to ground (three decades above a cascode's output
* resistance): without it the operating point of SG13G2's OTA1 at ss 27 C failed
.option gmin=1e-15 rshunt=1e13
.control
set noaskquit
op
let isup_op = -i(Vdda)
let ibias_op = -i(Vdd)
let voc_op = (v(outp)+v(outn))/2
let vod_op = v(outp)-v(outn)
let vcmi_op = v(vcmi)
let vbt_op = v(vbt)
let cmg_op = v(cmg)
print isup_op ibias_op voc_op vod_op vcmi_op vbt_op cmg_op
{{OPV}}
ac dec 40 1 10g
let adm = v(outp)-v(outn)
let amag = mag(adm)
let aphd = 180/pi*cph(adm)
let tl = -(v(snp)-v(snn))/v(vid)
let tmag = mag(tl)
let tphd = 180/pi*cph(tl)
meas ac a0_ac find amag at=1
meas ac ugf when amag=1 fall=1
meas ac fu when tmag=1 fall=1
meas ac phu find tphd at=fu
let bmag = tmag/amag
meas ac beta_ac find bmag at=1k
let pm = 180 + phu
print pm
alter Vac ac=0
alter Vbo ac=1
ac dec 40 1 10g
let tvo = -v(cms)/v(cmg)
alter Vbo ac=0
alter Iio ac=1
ac dec 40 1 10g
let tio = -ac3.Vbo#branch/(1 + ac3.Vbo#branch)
let to = (ac2.tvo*tio - 1)/(ac2.tvo + tio + 2)
let tomag = mag(to)
let tophd = 180/pi*cph(to)
meas ac tcm_dc find tomag at=10
meas ac fucm when tomag=1 fall=1
meas ac phcm find tophd at=fucm
let pm_cm = 180 + phcm
print pm_cm
.endc
.end
