* Modulator transient, current breakdown (bench variant of modulator_tb-tran): every block
* has its own supply source (modulator.build(split_supply=True)), all at the same voltage.
* Modulator transient: ideal sources at the pins only (supply, references, common mode,
* reference current, clock, differential input). dut.inc holds the modulator subcircuit.
* The bit waveform is written with wrdata (time, v(bit)); Python samples it once per clock.
.include models.inc
.include dut.inc
.param tclk={1/fs}
* supply ramps up in 1 us from 0 (transient start from all-zero, 'uic': no DC operating
* point of the clocked circuit is needed; start-up settles inside the dropped clocks)
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdd_clk vdd_clk 0 pwl(0 0 1u {vdd})
Vdd_bias vdd_bias 0 pwl(0 0 1u {vdd})
Vdd_ota1 vdd_ota1 0 pwl(0 0 1u {vdd})
Vdd_ota2 vdd_ota2 0 pwl(0 0 1u {vdd})
Vdd_cmp vdd_cmp 0 pwl(0 0 1u {vdd})
Vdd_dac vdd_dac 0 pwl(0 0 1u {vdd})
Vdd_sw vdd_sw 0 pwl(0 0 1u {vdd})
Vrp vrefp 0 {vdd/2 + vref/2}
Vrn vrefn 0 {vdd/2 - vref/2}
Vcm vcm 0 {vdd/2}
Iref vdd iref {iref}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Vip inp 0 sin({vdd/2} {amp/2} {fin} {tdel})
Vin inn 0 sin({vdd/2} {-amp/2} {fin} {tdel})
{{OPTIONS}}
Xdut vdd 0 vrefp vrefn vcm iref clk inp inn bit bitb vdd_clk vdd_bias vdd_ota1 vdd_ota2 vdd_cmp vdd_dac vdd_sw {{DUT}}
.control
set noaskquit
save v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdd) i(vdd_clk) i(vdd_bias) i(vdd_ota1) i(vdd_ota2) i(vdd_cmp) i(vdd_dac) i(vdd_sw) i(vrp) i(vrn) i(vcm)
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}} uic
rusage traniter tranpoints trantime
wrdata bit.txt v(bit)
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y2d = v(xdut.y2p) - v(xdut.y2n)
let y1c = (v(xdut.y1p) + v(xdut.y1n))/2
let y2c = (v(xdut.y2p) + v(xdut.y2n))/2
wrdata states.txt y1d y2d y1c y2c
meas tran idd_avg avg i(vdd) from={{TFROM}} to={{TSTOP}}
meas tran irp_avg avg i(vrp) from={{TFROM}} to={{TSTOP}}
meas tran irn_avg avg i(vrn) from={{TFROM}} to={{TSTOP}}
meas tran icm_avg avg i(vcm) from={{TFROM}} to={{TSTOP}}
meas tran i_clk avg i(vdd_clk) from={{TFROM}} to={{TSTOP}}
meas tran i_bias avg i(vdd_bias) from={{TFROM}} to={{TSTOP}}
meas tran i_ota1 avg i(vdd_ota1) from={{TFROM}} to={{TSTOP}}
meas tran i_ota2 avg i(vdd_ota2) from={{TFROM}} to={{TSTOP}}
meas tran i_cmp avg i(vdd_cmp) from={{TFROM}} to={{TSTOP}}
meas tran i_dac avg i(vdd_dac) from={{TFROM}} to={{TSTOP}}
meas tran i_sw avg i(vdd_sw) from={{TFROM}} to={{TSTOP}}
let itotal = abs(idd_avg) + abs(i_clk) + abs(i_bias) + abs(i_ota1) + abs(i_ota2) + abs(i_cmp) + abs(i_dac) + abs(i_sw) + abs(irp_avg) + abs(irn_avg) + abs(icm_avg)
print itotal
.endc
.end
