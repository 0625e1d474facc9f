* OTA open-loop AC with the SC load: differential gain / GBW / phase margin, and the loop gain
* of both CM loops (output CMFB and first-stage CMFB) by Middlebrook voltage injection.
* dut.inc: bias generator + OTA subckts ({{OTA}}). Ideal sources only at the pins.
* DC: the SC CMFB steady state (ctl = vbias + sensed CM - reference) is emulated by E sources
* through 1e14 H inductors (closed at DC, open at AC); the differential DC loop likewise sets the
* inputs so the output sits at its CM (open-loop offset cannot rail the output).
* Clocks static in the phi2 state: refresh caps in parallel with the sense caps (their load).
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vdd/2}
Vp1 phi1 0 0
Vp1b phi1b 0 {vdd}
Vp2 phi2 0 {vdd}
Vp2b phi2b 0 0
Xb vdd 0 iref vbp vb1 vx1 vb2 vcmi1 vcmi2 bias
* load per side: C_L of the budget, kit MIM plates (integrator Ci in series with Cs+Cp, + Co)
Xclp outp 0 {{CLOAD}}
Xcln outn 0 {{CLOAD}}
Xo inp inn outp outn vdd 0 vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b cms cmg x1s x1g x1p x1n {{OTA}}
* --- output CM loop: break between cms (cap node) and cmg (sink gates)
Vbo cms cmg dc 0 ac 0
Iio 0 cmg dc 0 ac 0
Eco ecm 0 vol='v(vb2) + (v(outp)+v(outn))/2 - v(vcm)'
Lco ecm cmg 1e14
* --- first-stage CM loop: break between x1s and x1g (load gates)
Vb1 x1s x1g dc 0 ac 0
Ii1 0 x1g dc 0 ac 0
Ec1 e1 0 vol='v(vb1) + (v(x1p)+v(x1n))/2 - v(vx1)'
Lc1 e1 x1g 1e14
* --- differential input: DC from the outputs (inverting: outp follows inp), AC through 1 uF
Efp fbp 0 vol='v({{VCMI}}) - 0.5*(v(outp)-v(outn))'
Efn fbn 0 vol='v({{VCMI}}) + 0.5*(v(outp)-v(outn))'
Lfp fbp inp 1e9
Lfn fbn inn 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cap acp inp 1e-6
Can acn inn 1e-6
.control
set noaskquit
op
print v(outp) v(outn) v(x1p) v(x1n) v(cmg) v(x1g) v({{VCMI}}) v(vx1)
let voc_op = (v(outp)+v(outn))/2
print voc_op
* first-stage CM and its reference (first-stage CM loop error)
let x1_op = (v(x1p)+v(x1n))/2
let vx1_op = v(vx1)
print x1_op vx1_op
let isup_op = -i(Vdd)
print isup_op
{{OPCHECK}}
ac dec 40 10 1e9
let adm = v(outp)-v(outn)
let amag = mag(adm)
let aphd = 180/pi*cph(adm)
let lg = amag*{{BETA}}
meas ac a0_lin find amag at=100
let a0_db = 20*log10(a0_lin)
print a0_db
meas ac gbw when amag=1 fall=1
meas ac fu when lg=1 fall=1
meas ac phu find aphd at=fu
let pm = 180 + phu
print pm
* CM loops by Middlebrook double injection (Tian): the break sits between a capacitive sense
* node (high Z) and large gate capacitance (low Z), where voltage injection alone is wrong.
* Tv = -v(drv)/v(load) (voltage source in the break), Ti = -i(Vb)/(1 + i(Vb)) (1 A into the
* load-side node), T = (Tv Ti - 1)/(Tv + Ti + 2).
alter Vacp ac=0
alter Vacn ac=0
alter Vbo ac=1
ac dec 40 10 1e9
let tvo = -v(cms)/v(cmg)
alter Vbo ac=0
alter Iio ac=1
ac dec 40 10 1e9
let tio = -ac3.Vbo#branch/(1 + ac3.Vbo#branch)
alter Iio ac=0
let to = (ac2.tvo*tio - 1)/(ac2.tvo + tio + 2)
let tomag = mag(to)
let tophd = 180/pi*cph(to)
meas ac tco_dc find tomag at=100
meas ac fuco when tomag=1 fall=1
meas ac phco find tophd at=fuco
let pm_co = 180 + phco
print pm_co
alter Vb1 ac=1
ac dec 40 10 1e9
let tv1 = -v(x1s)/v(x1g)
alter Vb1 ac=0
alter Ii1 ac=1
ac dec 40 10 1e9
let ti1 = -ac5.Vb1#branch/(1 + ac5.Vb1#branch)
let t1 = (ac4.tv1*ti1 - 1)/(ac4.tv1 + ti1 + 2)
let t1mag = mag(t1)
let t1phd = 180/pi*cph(t1)
meas ac tc1_dc find t1mag at=100
meas ac fuc1 when t1mag=1 fall=1
meas ac phc1 find t1phd at=fuc1
let pm_c1 = 180 + phc1
print pm_c1
.endc
.end
