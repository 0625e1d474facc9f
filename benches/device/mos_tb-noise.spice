* MOS gate capacitance and drain-current noise bench (kit-neutral). dut.inc (written by
* icicle.analysis.devfit with Kit.mos) holds, per device <k> (n0, p0, n1, ...):
*   Vg<k>  g<k> 0 DC <VGS> AC 1    its own gate source (pmos: negative VGS)
*   Vm<k>  d|dp  d<k> 0            drain ammeter from the shared drain node (d = VREF, dp = -VREF)
*   X<k>   d<k> g<k> 0 0|0         the device, source and bulk at 0
*   H<k>   o<k> 0 Vm<k> 1          1 V/A transimpedance: v(o<k>) = drain current, so the noise
*                                  output density of v(o<k>) in V/sqrt(Hz) is S_id^0.5 in A/sqrt(Hz)
* Every gate has its own AC source; drains sit on ideal sources (AC ground), so in the AC run
* the drain current of device k is gm_k * 1 V and its gate current j*w*Cgg_k * 1 V.
* Writes (echo) cgg_<k> = -imag(i(Vg<k>))/(2 pi FAC) and gm_<k> = |re i(Vm<k>)| at FAC, and
* per device noise_<k>.txt: onoise_spectrum of v(o<k>) from FLO to FHI ({{NPTS}} points/decade).
.include models.inc
.include dut.inc
Vd d 0 {{VREF}}
Vdp dp 0 -{{VREF}}
.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 {{FAC}} {{FAC}}
{{ACLETS}}
destroy all
{{NOISE}}
echo "bench_done = 1"
.endc
.end
