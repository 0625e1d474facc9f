* Diode-connected devices at forced currents: their VGS at the operating point (kit-neutral).
* dut.inc (icicle.analysis.lean_bias): per item j a device with gate and drain on g<j>, its
* source on s<j> (held by an ideal source vsb from its rail: a cascode's source above the held
* device below it), its body at its rail, and the current i<j> forced into (nmos) or out of
* (pmos) g<j>.  Prints vgs<j> = |V(g<j>) - V(s<j>)|.  The lean plan sizes its bias levels with
* it: the cascodes' VGS where the plan puts them and the level diodes' VGS against length.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
.control
set noaskquit
op
{{PRINTS}}
.endc
.end
