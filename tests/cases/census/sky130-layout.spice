* Size census cases, SKY130 form of the extracted netlist (Magic ext2spice lvs): one line per
* drawn device, lengths in um without unit, internal nets named by position. pair: as the
* schematic's pair (the tail drawn as two fingers of half its W); pair_lstep: one in_a unit one
* grid step longer; pair_w09: both in_a units at 0.9 W on the grid.

.subckt pair inp inn cmg cms outn vdd
X0 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X1 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X2 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X3 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X4 a_881_3671# cmg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X5 vdd cmg a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X6 outn cms sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends

.subckt pair_lstep inp inn cmg cms outn vdd
X0 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.355
X1 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X2 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X3 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X4 a_881_3671# cmg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X5 vdd cmg a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X6 outn cms sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends

.subckt pair_w09 inp inn cmg cms outn vdd
X0 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.12112 pd=1.42 as=0.12112 ps=1.42 w=0.425 l=1.35
X1 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X2 a_2032_3671# inn a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.13395 pd=1.51 as=0.13395 ps=1.51 w=0.47 l=1.35
X3 a_1208_3671# inp a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.12112 pd=1.42 as=0.12112 ps=1.42 w=0.425 l=1.35
X4 a_881_3671# cmg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X5 vdd cmg a_881_3671# vdd sky130_fd_pr__pfet_01v8 ad=0.34627 pd=2.95 as=0.34627 ps=2.95 w=1.215 l=0.9
X6 outn cms sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends
