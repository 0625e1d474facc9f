* Behavioural Verilog-A modulator (veriloga/dsm2.va, loaded through OSDI) in a transient bench:
* ideal sources at the pins only (supply, references, common mode, clock, differential sine).
* The bit waveform is written with wrdata (time, v(bit)); Python samples it once per clock.
* Fields: OSDI (path of the compiled model), MODEL (the .model line with its parameters),
* VDD, VREF, AMP (differential peak, V), FIN, FS, TSTOP, TSTEP.
.param vdd={{VDD}} vref={{VREF}} amp={{AMP}} fin={{FIN}} fs={{FS}}
.param tclk={1/fs} tedge={tclk/100}
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vdd/2 + vref/2}
Vrn vrefn 0 {vdd/2 - vref/2}
Vcm vcm 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Vip inp 0 sin({vdd/2} {amp/2} {fin} 0)
Vin inn 0 sin({vdd/2} {-amp/2} {fin} 0)
Ndut vdd 0 inp inn clk bit vrefp vrefn vcm dsm2
{{MODEL}}
* gear: the state nodes are stiff track-and-holds (tau = c_hold/g_on); trapezoidal integration
* would ring on them with steps much longer than tau
.option method=gear
.control
pre_osdi {{OSDI}}
set noaskquit
save v(bit)
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}} uic
rusage trantime tranpoints
wrdata bit.txt v(bit)
.endc
.end
