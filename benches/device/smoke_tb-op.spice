* Smoke bench: one nmos at a fixed bias, prints its drain current and gm.
.include models.inc
.include dut.inc
Vd d 0 {vdd/2}
Vg g 0 {vgs}
Xdut d g 0 0 dut
.control
op
print -i(Vd)
let id = -i(Vd)
let gm = {{GM}}
print id gm
.endc
.end
