* Saturation-voltage check bench (kit-neutral). dut.inc (written by icicle.analysis.devfit with
* Kit.mos) holds devices X<k> with their own fixed gate source Vg<k> (pmos: negative), source
* and bulk at 0, drain ammeter Vm<k> from node d (nmos) or dp = -d (pmos). One fine sweep of
* VDS = 0 .. {{VDD}} (step {{VSTEP}}) writes gds.txt: the ammeter currents and ngspice's own
* operating-point gds of every device ({{OPV}}).
.include models.inc
.include dut.inc
Vd d 0 {{VREF}}
Edp dp 0 d 0 -1
.control
set wr_singlescale
set wr_vecnames
save {{IV}} {{OPV}}
dc Vd 0 {{VDD}} {{VSTEP}}
wrdata gds.txt {{IV}} {{OPV}}
echo "bench_done = 1"
.endc
.end
