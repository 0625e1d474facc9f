* MOS characterisation bench (kit-neutral). dut.inc (written by icicle.analysis.devfit with
* Kit.mos) holds n devices Xn<i> with drain ammeters Vmn<i> from node d, gate g, source 0,
* bulk b, and p devices Xp<i> on the mirrored nodes dp, gp, bp (= -d, -g, -b): one sweep of
* Vg/Vd/Vb drives both polarities, pmos voltages are the negatives of the nmos ones.
* Per temperature t of the loop it writes (wrdata, one scale column, header of vector names):
*   idvg_<t>.txt  ID(VGS) at VDS = {{VREF}}, VSB = 0, with op-point gm and gds of every device
*   body_<t>.txt  ID(VGS) at VDS = {{VREF}}, nested VSB = 0 .. {{VBMAX}} (outer, step {{VBSTEP}})
*   idvd_<t>.txt  ID(VDS) nested VGS = {{VGLO}} .. {{VDD}} (outer, step {{VGSTEP}})
.include models.inc
.include dut.inc
Vg g 0 0
Vd d 0 {{VREF}}
Vb b 0 0
Egp gp 0 g 0 -1
Edp dp 0 d 0 -1
Ebp bp 0 b 0 -1
.control
set wr_singlescale
set wr_vecnames
save {{IV}} {{OPV}}
foreach t {{TEMPS}}
  option temp=$t
  dc Vg 0 {{VDD}} {{VSTEP}}
  wrdata idvg_{$t}.txt {{IV}} {{OPV}}
  destroy all
  dc Vg 0 {{VDD}} {{VSTEP2}} Vb 0 -{{VBMAX}} -{{VBSTEP}}
  wrdata body_{$t}.txt {{IV}}
  destroy all
  dc Vd 0 {{VDD}} {{VDSTEP}} Vg {{VGLO}} {{VDD}} {{VGSTEP}}
  wrdata idvd_{$t}.txt {{IV}}
  destroy all
end
echo "bench_done = 1"
.endc
.end
