* MIM capacitance of one plate under one library section of the kit's capacitor corners
* (kits/<kit>/kit.yaml capacitor.corners): the AC current at 1 MHz of a plate driven by 1 V.
* Filled by icicle.analysis.devfit.mim_corners (LIBS: a capacitor corner section) and
* mim_plates (LIBS: the tt sections).
{{LIBS}}
.include dut.inc
V1 a 0 dc 0 ac 1
Xdut a 0 mimdut
.control
ac lin 1 1e6 1e6
let cmim = imag(-i(V1)) / (2 * pi * 1e6)
print cmim
.endc
.end
