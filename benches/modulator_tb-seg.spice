* Modulator transient, one segment of a segmented run (sim/segmented.py): the same circuit and
* pin sources as modulator_tb-tran, over local time 0 .. {{TSEG}} which is global time
* {{T0}} .. {{T0}} + {{TSEG}}. The circuit state at the segment start is the node voltages of the
* previous segment at that instant (ic.inc): a circuit of MOSFETs and capacitors has no other
* state. The first segment starts from zero ('uic', supply ramp); later ones without 'uic', so
* ngspice solves the models' internal nodes (PSP's si/di/gp, which '.ic' cannot set) with every
* circuit node held at its '.ic' value before the transient starts (with 'uic' they started at
* 0 V: the first time point failed). Sources are the global-time waveforms shifted by T0 (clock
* phase, tone phase); the supply ramps up only in the first segment.
* Written as a netlist-level .tran so that 'ngspice -b -r' streams every node to the raw file
* as it goes: a segment that aborts still leaves every accepted time point on disk.
.include models.inc
.include dut.inc
.include ic.inc
Vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
Vrp vrefp 0 {vdd/2 + vref/2}
Vrn vrefn 0 {vdd/2 - vref/2}
Vcm vcm 0 {vdd/2}
Iref vdd iref {iref}
{{CLOCK}}
Vip inp 0 sin({vdd/2} {amp/2} {fin} {{SIN_TD}} 0 {{SIN_PH}})
Vin inn 0 sin({vdd/2} {-amp/2} {fin} {{SIN_TD}} 0 {{SIN_PH}})
{{OPTIONS}}
Xdut vdd 0 vrefp vrefn vcm iref clk inp inn bit bitb {{DUT}}
.save all
.tran {{TSTEP}} {{TSEG}} 0 {{TSTEP}} {{UIC}}
.end
