* Size census cases, SKY130 form of the schematic (the project's flat netlist, Kit.mos lines):
* W is the total width over the fingers, lengths in um without unit (the kit's libraries set
* .option scale=1u). pair: the nominal devices; pair_lstep: in_a one grid step (0.005 um)
* longer; pair_w09: in_a at 0.9 W on the grid (0.47 -> 0.425 um).
.subckt pair inp inn nx_a nx_b ntail cmg outn cms vdd
Xin_a nx_a inp ntail vdd sky130_fd_pr__pfet_01v8 W=0.47 L=1.35 nf=1 m=2
Xin_b nx_b inn ntail vdd sky130_fd_pr__pfet_01v8 W=0.47 L=1.35 nf=1 m=2
Xtail ntail cmg vdd vdd sky130_fd_pr__pfet_01v8 W=2.43 L=0.9 nf=2 m=1
Xc outn cms sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends pair

.subckt pair_lstep inp inn nx_a nx_b ntail cmg outn cms vdd
Xin_a nx_a inp ntail vdd sky130_fd_pr__pfet_01v8 W=0.47 L=1.355 nf=1 m=2
Xin_b nx_b inn ntail vdd sky130_fd_pr__pfet_01v8 W=0.47 L=1.35 nf=1 m=2
Xtail ntail cmg vdd vdd sky130_fd_pr__pfet_01v8 W=2.43 L=0.9 nf=2 m=1
Xc outn cms sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends pair_lstep

.subckt pair_w09 inp inn nx_a nx_b ntail cmg outn cms vdd
Xin_a nx_a inp ntail vdd sky130_fd_pr__pfet_01v8 W=0.425 L=1.35 nf=1 m=2
Xin_b nx_b inn ntail vdd sky130_fd_pr__pfet_01v8 W=0.47 L=1.35 nf=1 m=2
Xtail ntail cmg vdd vdd sky130_fd_pr__pfet_01v8 W=2.43 L=0.9 nf=2 m=1
Xc outn cms sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends pair_w09
