# icicle-loop specification: one table for both kits.
# brief = the brief's figure; limit = the project's pass criterion. A limit weaker than the brief
# needs `revised: {milestone: 1, reason: ...}` (hand analysis or physics). Rows are never removed.
# Corners are named by effect (nmos first): tt ss ff sf fs; temperatures in C.
rows:
# ---- the brief ---------------------------------------------------------------------------
- {id: sndr_peak, figure: peak SNDR, unit: dB, kind: min, brief: 72, limit: 72, kit: all,
   conditions: "10 kHz band, OSR 128, fs 2.56 MHz, nominal supply, amplitude sweep",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125]}
- {id: sndr_90pct, figure: peak SNDR at 90 % supply, unit: dB, kind: min, brief: 72, limit: 72,
   kit: all, conditions: "as sndr_peak, VDD = 0.9 x nominal", corners: [tt, ss, ff, sf, fs]}
- {id: osr, figure: oversampling ratio, unit: "", kind: eq, brief: 128, limit: 128, kit: all,
   conditions: "fs = 2.56 MHz, 10 kHz band", corners: []}
- {id: bandwidth, figure: signal bandwidth, unit: kHz, kind: min, brief: 10, limit: 10, kit: all,
   conditions: "", corners: []}
- {id: current, figure: total supply current, unit: uA, kind: max, brief: 100, limit: 100,
   kit: all, conditions: "VDD nominal, fs 2.56 MHz, mean over >= 1000 clock cycles",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125]}
- {id: area, figure: block area (boundary), unit: mm2, kind: max, brief: 0.04, limit: 0.04,
   kit: all, conditions: "layout boundary incl. guard rings and pins", corners: []}
- {id: supply_sky130, figure: supply voltage, unit: V, kind: eq, brief: 1.8, limit: 1.8,
   kit: sky130, conditions: "SNDR also held at 1.62 V (sndr_90pct)", corners: []}
- {id: supply_sg13g2, figure: supply voltage, unit: V, kind: eq, brief: 1.2, limit: 1.2,
   kit: sg13g2, conditions: "SNDR also held at 1.08 V (sndr_90pct)", corners: []}
