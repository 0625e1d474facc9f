* DAC: the bit (pin, ideal source) selects the references onto two kit-capacitor bottom plates
* during phi. Bit = 1 in the first period, 0 in the second, so each plate is driven from one
* reference to the other (both directions). Result: plate error against the selected
* reference at the end of each phi, and the supply current of the gating and boost.
.include models.inc
.include dut.inc
.param tclk={1/fs}
Vdd vdd 0 {vdd}
Vphi phi 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vq q 0 pwl(0 {vdd} {tclk} {vdd} {tclk+1n} 0)
Vqb qb 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vrp vrefp 0 {vcm+vref/4}
Vrn vrefn 0 {vcm-vref/4}
Xdut q qb phi vrefp vrefn botp botn vdd 0 dac
Xcp botp 0 cdac
Xcn botn 0 cdac
.control
tran 0.5n {{TSTOP}} uic
meas tran vp1 find v(botp) at={{T1}}
meas tran vn1 find v(botn) at={{T1}}
meas tran vp0 find v(botp) at={{T2}}
meas tran vn0 find v(botn) at={{T2}}
let err1 = max(abs(vp1 - v(vrefn)[0]), abs(vn1 - v(vrefp)[0]))
let err0 = max(abs(vp0 - v(vrefp)[0]), abs(vn0 - v(vrefn)[0]))
let dac_err = max(err1, err0)
print err1 err0 dac_err
meas tran idd_neg avg i(Vdd) from=0 to={{TSTOP}}
let idd = -idd_neg
print idd
.endc
.end
