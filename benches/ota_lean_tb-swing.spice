* Lean OTA: DC transfer over the output range, gain and output CM error (kit-neutral).
* dut.inc (icicle.sim.ota_lean_benches): the OTA (Xo, supply vdda) and the bias block (Xb) fed
* by the reference current at its pin iref.  The SC CMFB at its steady state (cms = cmg = vbt +
* output CM - vcm, the charge balance its plates reach after a few clocks; clocks static).
* The differential input is set by the swept source Vset through an ideal unity feedback
* (vid = vset - vod), so the points fall evenly in the output (step {{VSTEP}} V) from rail to
* rail whatever the gain.  Two sweeps from the balanced point outwards (dcp.txt up to {{VHI}},
* dcn.txt down to {{VLO}}): vod, vid, output CM.  Python derives the incremental gain, the
* -6 dB edges (the swing), the gain at the integrator's peak and the CM error over the swing.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcmo}
Vp1 phi1 0 0
Vp1b phi1b 0 {vdd}
Vp2 phi2 0 {vdd}
Vp2b phi2b 0 0
Eco cmg 0 vol='max(min(v(vbt) + (v(outp)+v(outn))/2 - v(vcm), v(vdd)), 0)'
Rco cms cmg 1
Vset set 0 0
Eid vid 0 vol='v(set) - (v(outp)-v(outn))'
Eip inp 0 vol='v(vcmi) + v(vid)/2'
Ein inn 0 vol='v(vcmi) - v(vid)/2'
* the output resistance of a cascode (~1e10 Ohm) is within reach of the default gmin
.option gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn vid
dc Vset 0 {{VHI}} {{VSTEP}}
let vod = v(outp)-v(outn)
let vidd = v(vid)
let voc = (v(outp)+v(outn))/2
wrdata dcp.txt vod vidd voc
dc Vset 0 {{VLO}} -{{VSTEP}}
let vod = v(outp)-v(outn)
let vidd = v(vid)
let voc = (v(outp)+v(outn))/2
wrdata dcn.txt vod vidd voc
echo "bench_done = 1"
.endc
.end
