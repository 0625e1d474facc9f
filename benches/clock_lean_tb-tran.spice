* Lean clock generator: non-overlap, early/late lead and complement timing, each edge on its
* own, measured two ways (crossings at VDD/2, and at 10 % / 90 % of VDD); every node's
* excursion outside the rails; the supply current.
* dut.inc: the generator (clock_lean) and the load of each phase line (loads: kit capacitors
* standing for the switch gates and the wiring each phase drives).
* The bias current into pin ibias is the bench's one source besides the supply and the clock.
.include models.inc
.include dut.inc
.param tclk={1/fs}
Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Vclk clk 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
Xdut clk ibias phi1 phi1b phi1e phi2 phi2b phi2e vdd 0 clock_lean
Xld phi1 phi1b phi1e phi2 phi2b phi2e 0 loads
.control
* the operating point first (the bias copies settled, the generator in one of its states);
* the first period brings the generator into step with the clock, the second is measured
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
let hi = {vdd}*0.9
let mid = {vdd}*0.5
let lo = {vdd}*0.1
* window after T0 = one period: clk rises at 1.25 tclk (phase 2 ends, phase 1 starts), falls
* at 1.75 tclk (phase 1 ends, phase 2 starts)
{{MEAS}}
meas tran idd_neg avg i(Vdd) from={{T0}} to={{TSTOP}}
let idd = -idd_neg
print idd
{{RAILS}}
.endc
.end
