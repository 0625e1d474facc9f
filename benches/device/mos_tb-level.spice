* Bias legs at forced currents, at their operating point (kit-neutral).
* dut.inc (icicle.analysis.lean_bias, level_sim and the bias block's mirrors): each leg's
* devices, bodies at their rails, with its current forced into (nmos) or out of (pmos) its
* node; held nodes by ideal sources.  The PRINTS lines: the figures of each leg (a level and the VDS
* it gives, a copy's current, a replica's VGS offset), one `print` each.  The lean plan sizes
* its bias legs, levels and mirror copies with it.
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
