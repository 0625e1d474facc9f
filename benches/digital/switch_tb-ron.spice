* Switch on-resistance over the path's signal range, and charge injection onto a sampling cap.
* dut.inc: the switch (subckt sw, ports a b on onb vdd vss) and csamp (a kit capacitor of the
* budget's Cs). Off for the first half period (bootstrap cap charges), on for the second half;
* Ron is read at the end of the on phase (after any droop of the boost), injection as the step
* of the sampled voltage when the switch opens at t = T.
.include models.inc
.include dut.inc
.param tclk={1/fs}
Vdd vdd 0 {vdd}
Von on 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {2*tclk})
Vonb onb 0 pulse({vdd} 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {2*tclk})
Vin a 0 0.5
* uic: the boost node ct has no DC path in the off state worth solving for; it charges
* in the first half period. Ron: b held 10 mV above a; the switch current flows through Vt
Vt b a 0.01
X1 a b on onb vdd 0 sw
* injection: the same switch sampling a onto csamp
X2 a b2 on onb vdd 0 sw
Xc b2 0 csamp
.control
compose vins values {{VINS}}
let n = length(vins)
let ron = vins*0
let dq = vins*0
let k = 0
while k < n
  alter Vin dc = vins[k]
  tran 1n {{TSTOP}} uic
  meas tran ion find i(Vt) at={{TMEAS}}
  meas tran vb4 find v(b2) at={{TMEAS}}
  meas tran vaf find v(b2) at={{TAFTER}}
  let ron[k] = 0.01/abs(ion)
  let dq[k] = vaf - vb4
  let k = k + 1
end
* supply current of one switch (two in the bench) over one full period after the first charge
meas tran idd_neg avg i(Vdd) from={{TI0}} to={{TI1}}
let idd = -idd_neg/2
print idd
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let dv_inj_max = vecmax(dq)
let dv_inj_min = vecmin(dq)
print ron_max ron_min dv_inj_max dv_inj_min
print ron
.endc
.end
