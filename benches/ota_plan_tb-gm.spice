* Constant-gm bias law of the lean plan: a replica of the planned input device (kit-neutral).
* dut.inc (icicle.analysis.ota_check): device Xref, source and body at its rail, drain at the
* input device's planned VDS, gate {{VMAX}} V swept from its rail through Eg.  gm.txt: the
* op-point drain current and gm ({{OPV}}) over the sweep; Python picks the current that
* gives the gm the device has at tt 27 C with the plan's current.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsw sw 0 0
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
save {{OPV}}
dc Vsw 0 {{VMAX}} 0.001
wrdata gm.txt {{OPV}}
echo "bench_done = 1"
.endc
.end
