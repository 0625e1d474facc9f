* Comparator: decision + latch delay at overdrive VOD, latch holding, kickback, supply current.
* Input (ideal source at the pins) alternates sign every period, switching in the middle of
* the reset phase, so each decision must flip the latch (worst case) and the latch must hold
* the old bit while the input already has the new sign.
*   clk rises at (k+1/2) T; input flips at k T.
.include models.inc
.include dut.inc
* mV-level decisions: default reltol (1e-3 of ~1 V nodes) is as large as the overdrive
.option reltol=1e-4
.param tclk={1/fs}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vp inp 0 pulse({vcm-vod/2} {vcm+vod/2} {tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
Vn inn 0 pulse({vcm+vod/2} {vcm-vod/2} {tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
Xdut inp inn clk q qb vdd 0 comparator
* load: the DAC gating gates each output drives
Xlq q 0 qload
Xlqb qb 0 qload
.control
* uic: the SR latch has two DC states; the first decision (0.5 T) sets it
tran 0.1n {{TSTOP}} uic
let h = {{VDD}}/2
meas tran tc2 when v(clk)=h rise=2
meas tran tc3 when v(clk)=h rise=3
meas tran tqr when v(q)=h rise=1 td={{TD2}}
meas tran tqf when v(q)=h fall=1 td={{TD3}}
let delay_r = tqr - tc2
let delay_f = tqf - tc3
let delay = max(delay_r, delay_f)
print delay_r delay_f delay
* holding: q decided 1 at 1.5 T, input negative since 2 T: q must still be 1 at 2.5 T - 2 ns
meas tran vq_h1 find v(q) at={{TH1}}
meas tran vq_h0 find v(q) at={{TH0}}
let hold_margin = min(vq_h1 - h, h - vq_h0)
print hold_margin
* kickback: differential charge pulled from the input sources during one evaluation edge
meas tran qkp integ i(Vp) from={{TK0}} to={{TK1}}
meas tran qkn integ i(Vn) from={{TK0}} to={{TK1}}
let qkick = abs(qkp - qkn)
let qkick_cm = abs(qkp + qkn)/2
print qkick qkick_cm
meas tran idd_neg avg i(Vdd) from={{TK0}} to={{TSTOP}}
let idd = -idd_neg
print idd
.endc
.end
