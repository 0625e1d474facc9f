* Modulator transient: ideal sources at the pins only (supply, references, common mode,
* reference current, clock, differential input). dut.inc holds the modulator subcircuit.
* The bit waveform is written with wrdata (time, v(bit)); Python samples it once per clock.
.include models.inc
.include dut.inc
.param tclk={1/fs}
* supply ramps up in 1 us from 0 (transient start from all-zero, 'uic': no DC operating
* point of the clocked circuit is needed; start-up settles inside the dropped clocks)
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrp vrefp 0 {vdd/2 + vref/2}
Vrn vrefn 0 {vdd/2 - vref/2}
Vcm vcm 0 {vdd/2}
Iref vdd iref {iref}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Vip inp{{NSFX}} 0 sin({vdd/2} {amp/2} {fin} {tdel})
Vin inn{{NSFX}} 0 sin({vdd/2} {-amp/2} {fin} {tdel})
* noise run only: kT/C and OTA noise of integrator 1 as seeded white PWL sources (noise.inc), each
* input pin the sum of its input source and its sequence (modulator_benches.noise_sources,
* noise_pwl); otherwise the transient is noiseless
{{NOISE}}
{{OPTIONS}}
Xdut vdd 0 vrefp vrefn vcm iref clk inp inn bit bitb {{DUT}}
.control
set noaskquit
save v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdd) i(vrp) i(vrn) i(vcm)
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
let itotal = abs(idd_avg) + abs(irp_avg) + abs(irn_avg) + abs(icm_avg)
print itotal
.endc
.end
