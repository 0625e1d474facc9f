* Planned OTA (lean plan), DC transfer from rail to rail (kit-neutral).
* dut.inc (icicle.analysis.ota_check): the OTA at the plan's W/L (instance Xo) and its ideal
* bias (instance Xb); top-level nodes inp inn outp outn vdd vss, vbsy (load sources' gate),
* vsyr (their replica's gate), vcmi (planned input common mode).  Bodies at their rails.
* Ideal CMFB: vbsy = vsyr + kcm x (output CM - vcmt), clamped to the rails (unclamped, the
* solver finds false points with the gate tens of volts away), vcmt the middle of the plan's
* range.  The differential input is set by the swept source Vset through an ideal unity
* feedback, vid = vset - vod: the points fall evenly in the output (step {{VSTEP}} V) from
* rail to rail, whatever the gain.  Two sweeps from the balanced point vset = 0 outwards
* (dcp.txt up to {{VHI}}, dcn.txt down to {{VLO}}): vod, vid, output CM and the devices'
* op-point values ({{OPV}}); the gain dvod/dvid and the -6 dB edges are derived in Python.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmt cmt 0 {vcmt}
Ecm vbsy 0 vol='max(min(v(vsyr) + kcm*((v(outp)+v(outn))/2 - v(cmt)), v(vdd)), 0)'
Vset set 0 0
Eid vid 0 vol='v(set) - (v(outp)-v(outn))'
Eip inp 0 vol='v(vcmi) + v(vid)/2'
Ein inn 0 vol='v(vcmi) - v(vid)/2'
* the output resistance of a cascode (~1e10 Ohm) is within reach of the default gmin
* abstol 1e-13: tighter stalls Newton on the PSP models' gate currents
.option gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn vid vcmi {{OPV}}
dc Vset 0 {{VHI}} {{VSTEP}}
let vod = v(outp)-v(outn)
let vidd = v(vid)
let voc = (v(outp)+v(outn))/2
wrdata dcp.txt vod vidd voc {{OPV}}
let vcmi_c = v(vcmi)[0]
print vcmi_c
dc Vset 0 {{VLO}} -{{VSTEP}}
let vod = v(outp)-v(outn)
let vidd = v(vid)
let voc = (v(outp)+v(outn))/2
wrdata dcn.txt vod vidd voc {{OPV}}
echo "bench_done = 1"
.endc
.end
