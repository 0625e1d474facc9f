* MIM local mismatch: Monte Carlo of two equal plates (dut.inc) under the kit's mismatch section
* (models.inc). Each sample: the AC current at 1 MHz of each plate driven by 1 V; printed is
* their relative difference dC/C = 2 (C1 - C2) / (C1 + C2), whose sigma is sqrt(2) times one
* plate's. Filled by icicle.analysis.devfit.mim_mismatch.
.include models.inc
.include dut.inc
V1 a 0 dc 0 ac 1
V2 b 0 dc 0 ac 1
X1 a 0 mimdut
X2 b 0 mimdut
.control
* fixed seed: the same samples on every run; mc_source draws new mismatch for each sample
setseed {{SEED}}
let k = 0
while k < {{NMC}}
  mc_source
  ac lin 1 1e6 1e6
  let c1 = imag(-i(V1))
  let c2 = imag(-i(V2))
  let dc = 2 * (c1 - c2) / (c1 + c2)
  echo "dcc$&k = $&dc"
  setplot const
  let k = k + 1
end
.endc
.end
