* OTA output swing and output-CM error over the differential swing, CMFB ACTIVE AND CLOCKED.
* dut.inc: bias generator + OTA subckts ({{OTA}}), C_L load ({{CLOAD}}).  Ideal sources and the
* feedback network only at the pins (bench).  Closed loop: inverting gain -1 with R||C in the
* input and feedback branches (100 MOhm for DC, 0.5 pF so that the feedback factor is 1/2 at all
* frequencies: a bare 100 MOhm with the input capacitance would add a pole at ~10 kHz in the
* loop).  The source steps the differential output over the whole range ({{PWL}}: staircase,
* one level every 3 clock periods); at each level the OTA's differential input (the loop error) and
* the outputs are averaged over the last clock period.  Incremental open-loop gain between
* neighbouring levels = d(vod)/d(vid); the swing is where it stays within -6 dB of its maximum.
* The switched-capacitor CMFB runs on non-overlapping clocks at fs (no emulation).
.include models.inc
.include dut.inc
.param tper={1/fs}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vdd/2}
* non-overlapping two-phase clocks (bench sources), 0.06 T dead time at each edge.  phi2 (refresh
* caps in parallel with the sense caps) is on at t=0, so the operating point that starts the
* transient holds the refresh caps at the sense caps' steady-state charge.
Vp2 phi2 0 pulse({vdd} 0 {0.46*tper} 1n 1n {0.54*tper-1n} {tper})
Vp2b phi2b 0 pulse(0 {vdd} {0.46*tper} 1n 1n {0.54*tper-1n} {tper})
Vp1 phi1 0 pulse(0 {vdd} {0.52*tper} 1n 1n {0.44*tper-1n} {tper})
Vp1b phi1b 0 pulse({vdd} 0 {0.52*tper} 1n 1n {0.44*tper-1n} {tper})
Xb vdd 0 iref vbp vb1 vx1 vb2 vcmi1 vcmi2 bias
Xclp outp 0 {{CLOAD}}
Xcln outn 0 {{CLOAD}}
Xo inp inn outp outn vdd 0 vbp vb1 vx1 vb2 vcm phi1 phi1b phi2 phi2b cm cm x1 x1 x1p x1n {{OTA}}
* Initial state only: in the operating point that starts the transient the CMFB cap nodes
* have no DC path.  Bench switches (closed for the op and the first 20 ns, then open) tie them
* to the Castello steady state computed by E sources, so the transient starts settled; from
* 20 ns on the clocked SC loops act alone.  (A plain 10 TOhm tie lost against gmin and the op
* latched with the first stage at the rail.)
Vini ini 0 pulse(1 0 20n 1n 1n 1 2)
.model swini sw vt=0.5 vh=0.1 ron=1k roff=1e16
Eco ecm 0 vol='v(vb2) + (v(outp)+v(outn))/2 - v(vcm)'
Sco ecm cm ini 0 swini
Ec1 e1 0 vol='v(vb1) + (v(x1p)+v(x1n))/2 - v(vx1)'
Sc1 e1 x1 ini 0 swini
* source: common mode 2 vcmi - vdd/2 so that the inputs sit at vcmi with the outputs at vdd/2
Vsd sd 0 pwl({{PWL}})
Esp sp 0 vol='2*v({{VCMI}}) - v(vcm) + v(sd)/2'
Esn sn 0 vol='2*v({{VCMI}}) - v(vcm) - v(sd)/2'
Rip sp inn 100meg
Cip sp inn 0.5p
Rin sn inp 100meg
Cin sn inp 0.5p
Rfp outp inn 100meg
Cfp outp inn 0.5p
Rfn outn inp 100meg
Cfn outn inp 0.5p
.control
set noaskquit
tran {{TPRINT}} {{TEND}} 0 {{TMAX}}
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let voc = (v(outp)+v(outn))/2
{{MEAS}}
.endc
.end
