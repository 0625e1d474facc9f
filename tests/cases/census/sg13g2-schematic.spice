* Size census cases, SG13G2 form of the schematic (the project's flat netlist, Kit.mos lines):
* w is the total width over the ng fingers, lengths with the unit suffix u. pair: the nominal
* devices; pair_lstep: in_a one grid step (0.005 um) longer; pair_w09: in_a at 0.9 W on the
* grid (2.25 -> 2.025 um).
.subckt pair inp inn nf_a nf_b ntail vbsy cmg outn cms vdd vss
Xin_a nf_a inp ntail vss sg13_lv_nmos w=2.25u l=2.34u ng=1 m=3
Xin_b nf_b inn ntail vss sg13_lv_nmos w=2.25u l=2.34u ng=1 m=3
Xsrc_y_a nf_a vbsy vdd vdd sg13_lv_pmos w=2.25u l=5.65u ng=2 m=1
Xtail ntail cmg vss vss sg13_lv_nmos w=0.355u l=0.78u ng=1 m=2
Xc outn cms cap_cmim w=1.145u l=1.145u m=1
.ends pair

.subckt pair_lstep inp inn nf_a nf_b ntail vbsy cmg outn cms vdd vss
Xin_a nf_a inp ntail vss sg13_lv_nmos w=2.25u l=2.345u ng=1 m=3
Xin_b nf_b inn ntail vss sg13_lv_nmos w=2.25u l=2.34u ng=1 m=3
Xsrc_y_a nf_a vbsy vdd vdd sg13_lv_pmos w=2.25u l=5.65u ng=2 m=1
Xtail ntail cmg vss vss sg13_lv_nmos w=0.355u l=0.78u ng=1 m=2
Xc outn cms cap_cmim w=1.145u l=1.145u m=1
.ends pair_lstep

.subckt pair_w09 inp inn nf_a nf_b ntail vbsy cmg outn cms vdd vss
Xin_a nf_a inp ntail vss sg13_lv_nmos w=2.025u l=2.34u ng=1 m=3
Xin_b nf_b inn ntail vss sg13_lv_nmos w=2.25u l=2.34u ng=1 m=3
Xsrc_y_a nf_a vbsy vdd vdd sg13_lv_pmos w=2.25u l=5.65u ng=2 m=1
Xtail ntail cmg vss vss sg13_lv_nmos w=0.355u l=0.78u ng=1 m=2
Xc outn cms cap_cmim w=1.145u l=1.145u m=1
.ends pair_w09
