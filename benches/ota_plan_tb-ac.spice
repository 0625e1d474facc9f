* Planned OTA (lean plan), open-loop differential AC (kit-neutral).
* dut.inc (icicle.analysis.ota_check): the OTA at the plan's W/L (instance Xo) and its ideal
* bias (instance Xb); top-level nodes inp inn outp outn vdd vss, vbsy, vsyr, vcmi.
* Ideal CMFB: vbsy = vsyr + kcm x (output CM - vcmt).  The operating point is the centre
* (vod = 0) held by a unity feedback through a 1e9 s low-pass (open above 1e-9 Hz); the AC
* source sits after the low-pass.  Load cl at each output (the integration phase's external
* load).  Gain at 1 Hz, unity-gain frequency and phase margin.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmt cmt 0 {vcmt}
Ecm vbsy 0 vol='max(min(v(vsyr) + kcm*((v(outp)+v(outn))/2 - v(cmt)), v(vdd)), 0)'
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
ac dec 20 1 100g
let g = mag(v(outp)-v(outn))
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac a0_ac find g at=1
meas ac ugf when g=1 fall=1
meas ac phu find ph at=ugf
let pm = 180 + phu
print pm
.endc
.end
