* Size census case: bare lengths under the netlist's own .option scale (metres per number),
* which overrides the kit's convention; the same device as the schematic pair's tail of the
* sg13g2 case (w 0.355 um as two fingers, l 0.78 um), written in um.
.option scale=1e-6
.subckt tail ntail cmg vss
X0 ntail cmg vss vss sg13_lv_nmos w=0.355 l=0.78
X1 ntail cmg vss vss sg13_lv_nmos w=0.355 l=0.78
.ends
