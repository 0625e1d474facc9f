* Lean OTA: input-referred noise density, differential (kit-neutral).
* dut.inc (icicle.sim.ota_lean_benches): the OTA (Xo, supply vdda) and the bias block (Xb) fed
* by the reference current at its pin iref (the block's own noise included).
* Operating point as in ota_lean_tb-ac (CMFB steady state through 1e14 H, the input held by
* -vod through a 1e9 s low-pass); load cl at each output.  .noise of v(outp, outn) referred to
* the differential source Vac, 1 Hz to 100 MHz, written to noise.txt (V^2/Hz); Python reads the
* density at a low (1/f) and a high (white) frequency and separates the white floor and the
* 1/f coefficient (V^2 at 1 Hz).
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
* clamped to the rails (unclamped, Newton found false points with the gate volts away)
Eco ecm 0 vol='max(min(v(vbt) + (v(outp)+v(outn))/2 - v(vcm), v(vdd)), 0)'
Lco ecm cmg 1e14
Rco cms cmg 1
Efb fb 0 vol='-(v(outp)-v(outn))'
Rfb fb fbl 1e9
Cfb fbl 0 1
Vac vid fbl dc 0 ac 1
Eip inp 0 vol='v(vcmi) + v(vid)/2'
Ein inn 0 vol='v(vcmi) - v(vid)/2'
Clp outp 0 {cl}
Cln outn 0 {cl}
.option gmin=1e-15
.control
set noaskquit
noise v(outp,outn) Vac dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=8
let sin = inoise_spectrum^2
wrdata noise.txt sin
echo "bench_done = 1"
.endc
.end
