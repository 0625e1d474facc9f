* Clock generator: non-overlap and early/late lead, two clock periods at fs.
* dut.inc holds the generator (clockgen) and the load on each phase (loads: kit capacitors
* standing for the switch gates each phase drives).
.include models.inc
.include dut.inc
.param tclk={1/fs}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
Xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clockgen
Xld phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb 0 loads
.control
* uic: the cross-coupled NAND pair has two DC states; starting from 0 V lets the
* clock settle it within the first period (measurements use the second period)
tran 0.2n {{TSTOP}} uic
let h = {{VDD}}/2
* window after T0 = one period: clk rises at 1.25 tclk (phi2 falls, then phi1e rises), falls
* at 1.75 tclk (phi1 falls, then phi2e rises)
meas tran t2f when v(phi2)=h fall=1 td={{T0}}
meas tran t1er when v(phi1e)=h rise=1 td={{T0}}
meas tran t1r when v(phi1)=h rise=1 td={{T0}}
meas tran t1ef when v(phi1e)=h fall=1 td={{T0}}
meas tran t1f when v(phi1)=h fall=1 td={{T0}}
meas tran t2er when v(phi2e)=h rise=1 td={{T0}}
meas tran t2ef when v(phi2e)=h fall=1 td={{T0}}
meas tran t1bf when v(phi1b)=h fall=1 td={{T0}}
meas tran t2ebr when v(phi2eb)=h rise=1 td={{T0}}
meas tran t2br when v(phi2b)=h rise=1 td={{T0}}
meas tran t1ebf when v(phi1eb)=h fall=1 td={{T0}}
let no12 = t2er - t1f
let no21 = t1er - t2f
let lead1 = t1f - t1ef
let lead2 = t2f - t2ef
let no12b = t1ebf - t2br
print no12 no21 lead1 lead2 no12b
meas tran idd_neg avg i(Vdd) from={{T0}} to={{TSTOP}}
let idd = -idd_neg
print idd
.endc
.end
