* Pelgrom A_VT of the input-pair device (W x L of dut.inc) from Monte Carlo local mismatch:
* two diode-connected devices at the same current; sigma(dVGS) ~ sigma(dVT) in moderate
* inversion (beta mismatch adds dbeta/beta * Veff/2, small at Veff ~ 0.1 V).
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
I1 vdd d1 {idev}
I2 vdd d2 {idev}
X1 d1 d1 0 0 pairdev
X2 d2 d2 0 0 pairdev
.control
* fixed seed: the same samples on every run; mc_source draws new mismatch for each sample
setseed {{SEED}}
let k = 0
while k < {{NMC}}
  mc_source
  op
  let dv = v(d1) - v(d2)
  echo "dvgs$&k = $&dv"
  setplot const
  let k = k + 1
end
.endc
.end
