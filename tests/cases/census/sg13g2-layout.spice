* Size census cases, SG13G2 form of the extracted netlist (Magic ext2spice lvs): lengths with
* unit suffixes, every finger its own device; the input pair drawn in a child cell placed
* three times (hierarchy expanded by the census). pair: as the schematic's pair; pair_lstep:
* one in_a unit one grid step longer; pair_w09: every in_a unit at 0.9 W on the grid.

.subckt unit_ab a b g_a g_b s vss
X0 a g_a s vss sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=2.34u
X1 b g_b s vss sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=2.34u
.ends

.subckt unit_ab_l a b g_a g_b s vss
X0 a g_a s vss sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=2.345u
X1 b g_b s vss sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=2.34u
.ends

.subckt unit_ab_w a b g_a g_b s vss
X0 a g_a s vss sg13_lv_nmos ad=0.6885p pd=4.73u as=0.6885p ps=4.73u w=2.025u l=2.34u
X1 b g_b s vss sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=2.34u
.ends

.subckt pair inp inn cmg vbsy cms outn vss vdd
X0 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab
X1 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab
X2 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab
X3 a_607_21621# vbsy vdd vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X4 vdd vbsy a_607_21621# vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X5 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X6 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X7 outn cms cap_cmim l=1.145u w=1.145u
.ends

.subckt pair_lstep inp inn cmg vbsy cms outn vss vdd
X0 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab_l
X1 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab
X2 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab
X3 a_607_21621# vbsy vdd vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X4 vdd vbsy a_607_21621# vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X5 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X6 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X7 outn cms cap_cmim l=1.145u w=1.145u
.ends

.subckt pair_w09 inp inn cmg vbsy cms outn vss vdd
X0 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab_w
X1 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab_w
X2 a_607_21621# a_702_21621# inp inn a_758_427# vss unit_ab_w
X3 a_607_21621# vbsy vdd vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X4 vdd vbsy a_607_21621# vdd sg13_lv_pmos ad=0.3825p pd=2.93u as=0.3825p ps=2.93u w=1.125u l=5.65u
X5 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X6 a_758_427# cmg vss vss sg13_lv_nmos ad=0.1207p pd=1.39u as=0.1207p ps=1.39u w=0.355u l=0.78u
X7 outn cms cap_cmim l=1.145u w=1.145u
.ends
