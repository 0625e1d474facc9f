# The one list of unmet figures: every figure not met and every row, cell, view, fault or CI
# run the statement of work asks for and not yet built, per kit. `python3 -m icicle.unmet` (the last step of
# `make test`, hence CI) holds it to the committed records (records/<kit>/) and the spec and
# prints it last; icicle/unmet.py says what each status means and when an entry is stale.
# An entry comes off the list when what closes it lands; no release while it holds a row.
# Fields: id, kit, row (spec row id), design (default first), view (default schematic), status,
# condition, measured (for 'fail': the worst committed record, held to it by the check; for
# 'plan': the plan's figure, held to the plan by tests/test_lean.py), corners ('corners'), probe
# ('not built'), closes.
# An entry stands for the records of its design and view only (a record's `design`, default
# first; `view`, default schematic): a second design (e.g. lean) or a view extracted from the
# layout is held to its own entries on the rows it has records for.
entries:
- {id: sndr-90pct-sky130, kit: sky130, row: sndr_90pct, status: fail, condition: "worst at ff -40 C 1.62 V (short form)", measured: 71.6761, closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: area-sky130, kit: sky130, row: area, status: fail, condition: "top cell boundary (375.65 x 340.27 um), DRC 0, LVS clean but for the finger census (lvs-fingers-first-sky130)", measured: 0.1278, closes: "issue 17 (lean modulator, <= 150 MOSFETs), then compaction"}
- {id: ota1-gbw-sky130, kit: sky130, row: ota1_gbw, status: fail, condition: "worst at fs 125 C 1.62 V (full form)", measured: 11.5273, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota2-gbw-sky130, kit: sky130, row: ota2_gbw, status: fail, condition: "worst at fs 125 C 1.62 V (full form)", measured: 12.5558, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota1-settle-sky130, kit: sky130, row: ota1_settle, status: fail, condition: "worst at sf 125 C 1.62 V (full form)", measured: 0.0101338, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota2-settle-sky130, kit: sky130, row: ota2_settle, status: fail, condition: "worst at sf 125 C 1.62 V (full form)", measured: 0.00256351, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota-pm-sky130, kit: sky130, row: ota_pm, status: fail, condition: "worst at sf 125 C 1.8 V, ota1 (full form)", measured: 45.8397, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: va-match-sky130, kit: sky130, row: va_match, status: fail, condition: "exported tt cases, 12 model realisations each", measured: 4.5659, closes: "issue 17 (noise in the transient; cases of the lean netlist)"}
- {id: sndr-peak-corners-sky130, kit: sky130, row: sndr_peak, status: corners, condition: "no committed record at these corner tokens", corners: [ss, ff, sf, fs, -40, 125], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: sndr-90pct-corners-sky130, kit: sky130, row: sndr_90pct, status: corners, condition: "no committed record at these corner tokens", corners: [sf, fs], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: current-corners-sky130, kit: sky130, row: current, status: corners, condition: "no committed record at these corner tokens", corners: [ss, ff, sf, fs, -40, 125], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: current-sg13g2, kit: sg13g2, row: current, status: fail, condition: "worst at tt 27 C 1.2 V (short form)", measured: 158.477, closes: "issues 14-17 (lean budget and blocks, <= 30 uA)"}
- {id: area-sg13g2, kit: sg13g2, row: area, status: fail, condition: "top cell boundary (415.44 x 367.44 um), DRC 0, LVS clean but for the finger census (lvs-fingers-first-sg13g2)", measured: 0.1526, closes: "issue 17 (lean modulator, <= 150 MOSFETs), then compaction"}
- {id: ota1-gain-sg13g2, kit: sg13g2, row: ota1_gain, status: fail, condition: "worst at ff 125 C 1.08 V (full form)", measured: 34.4011, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota2-gain-sg13g2, kit: sg13g2, row: ota2_gain, status: fail, condition: "worst at ff 125 C 1.08 V (full form)", measured: 32.4819, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota1-gbw-sg13g2, kit: sg13g2, row: ota1_gbw, status: fail, condition: "worst at ss 125 C 1.08 V (full form)", measured: 13.9326, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota2-gbw-sg13g2, kit: sg13g2, row: ota2_gbw, status: fail, condition: "worst at ss 125 C 1.08 V (full form)", measured: 13.2507, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota1-settle-sg13g2, kit: sg13g2, row: ota1_settle, status: fail, condition: "worst at ff 125 C 1.08 V (full form)", measured: 0.00320328, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota2-settle-sg13g2, kit: sg13g2, row: ota2_settle, status: fail, condition: "worst at ff 125 C 1.08 V (full form)", measured: 0.00182435, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: ota-pm-sg13g2, kit: sg13g2, row: ota_pm, status: fail, condition: "worst at sf -40 C 1.2 V, ota1 (full form)", measured: 57.1619, closes: "the lean modulator (its OTAs: the lean OTA, design lean, records/<kit>/figures/ota_lean.json)"}
- {id: sndr-peak-corners-sg13g2, kit: sg13g2, row: sndr_peak, status: corners, condition: "no committed record at these corner tokens", corners: [ss, ff, sf, fs, -40, 125], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: sndr-90pct-corners-sg13g2, kit: sg13g2, row: sndr_90pct, status: corners, condition: "no committed record at these corner tokens", corners: [ff, sf, fs], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: current-corners-sg13g2, kit: sg13g2, row: current, status: corners, condition: "no committed record at these corner tokens", corners: [ss, ff, sf, fs, -40, 125], closes: "issue 17 (lean modulator; corners in CI), the signoff issue"}
- {id: sndr-noiseless-sky130, kit: sky130, row: sndr_noiseless, status: "no record", condition: "transistor transient without noise sources, tt nominal, -3 dBFS", measured: "not built", closes: "issue 17 (lean modulator at transistor level)"}
- {id: noise-floor-sky130, kit: sky130, row: noise_floor, status: "no record", condition: "noise run less the noiseless run, tt nominal, N 16384", measured: "not built", closes: "issue 17 (lean modulator with seeded noise sources)"}
- {id: sndr-noiseless-sg13g2, kit: sg13g2, row: sndr_noiseless, status: "no record", condition: "transistor transient without noise sources, tt nominal, -3 dBFS", measured: "not built", closes: "issue 17 (lean modulator at transistor level)"}
- {id: noise-floor-sg13g2, kit: sg13g2, row: noise_floor, status: "no record", condition: "noise run less the noiseless run, tt nominal, N 16384", measured: "not built", closes: "issue 17 (lean modulator with seeded noise sources)"}
- {id: va-match-sg13g2, kit: sg13g2, row: va_match, status: "no record", condition: "no transistor case exported for sg13g2", measured: "not built", closes: "issue 17 (SG13G2 runs of the lean modulator, exported as cases)"}
- {id: ktc-match-sky130, kit: sky130, row: ktc_match, status: fail, condition: "tt 27 C, 4544 samples (8 seeded runs, seeds 7..14; sd of the pooled ratio 0.018), python3 -m icicle.sim.noise_benches --kit sky130", measured: 0.8964, closes: "the lean modulator's noise runs (issue 44): the source is sized from 4kT R_loop while the loop capacitance is 6 % above Cs1 (switch parasitics, c_loop 51.3 fF against 48.3 fF) and the held source reads up to 2.5 % low: 0.92-0.94 expected, 0.896 measured, within one sd of the limit; edges of tau/4 read 0.858"}
- {id: noise-repeat-modulator-sg13g2, kit: sg13g2, status: "not built", condition: "the modulator's noise run (modulator_tb-tran.spice with its seeded input sequences) run twice, tests/test_noise_repeats.py", measured: "not built: the first design's SG13G2 continuous transient aborts at clock 21 of 40 (timestep too small, node iref) and a noise run cannot be segmented; SKY130's runs twice with the same samples", probe: {test: test_sg13g2_modulator_noise_run_repeats}, closes: "the lean modulator (issue 27), its noise runs (issue 44)"}
- {id: sndr-noise-sky130, kit: sky130, status: "not built", condition: "SNDR with kT/C and OTA noise (seeded PWL sources) at tt nominal and 90 % supply", measured: "not built", probe: {match: {id: sndr_peak, noise: pwl}}, closes: "issue 17"}
- {id: sndr-ci-sky130, kit: sky130, status: "not built", condition: "a transistor-level modulator short form in CI (SNDR with noise, current)", measured: "not built", probe: {test: test_modulator_short_form_in_ci}, closes: "issue 17"}
- {id: sndr-pex-sky130, kit: sky130, status: "not built", condition: "post-layout SNDR and current (extracted top cell)", measured: "not built", probe: {match: {id: sndr_peak, view: post-layout*}}, closes: "issue 17, then the signoff issue"}
- {id: mc30-sky130, kit: sky130, status: "not built", condition: "30-run Monte Carlo of SNDR at 90 % supply", measured: "not built", probe: {match: {id: sndr_90pct, form: mc}}, closes: "the signoff issue after issue 17"}
- {id: mc200-sky130, kit: sky130, status: "not built", condition: "make mc N=200 (block Monte Carlo target)", measured: "not built", probe: {make: mc}, closes: "the signoff issue"}
- {id: fault-cs-half-sky130, kit: sky130, status: "not built", condition: "planted fault Cs1 halved: SNDR below 72 dB (the planted copy tests/faults/modulator/sky130-modulator-cs_half.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: cs_half}}, closes: "issue 17"}
- {id: fault-tail-sky130, kit: sky130, status: "not built", condition: "planted fault starved OTA tail: SNDR below 72 dB (the planted copy tests/faults/modulator/sky130-modulator-tail_starved.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: tail_starved, id: sndr_peak}}, closes: "issue 17"}
- {id: fault-dac-flip-sky130, kit: sky130, status: "not built", condition: "planted fault DAC polarity flipped: SNDR far below 72 dB (the planted copy tests/faults/modulator/sky130-modulator-dac_flip.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: dac_flip}}, closes: "issue 17"}
- {id: top-faults-sky130, kit: sky130, status: "not built", condition: "top cell planted faults: short, open, spacing cut, mis-sized device (LVS, DRC)", measured: "not built", probe: {test: test_top_planted_faults}, closes: "issue 18"}
- {id: signoff-sky130, kit: sky130, status: "not built", condition: "make signoff (DRC, LVS, PEX, post-layout figures in one target)", measured: "not built", probe: {make: signoff}, closes: "the signoff issue"}
- {id: phase2-order3-sky130, kit: sky130, status: "not built", condition: "phase 2: third-order variant", measured: "not built", probe: {test: test_variant_third_order}, closes: "phase 2"}
- {id: phase2-osr-sky130, kit: sky130, status: "not built", condition: "phase 2: lower-OSR variant", measured: "not built", probe: {test: test_variant_low_osr}, closes: "phase 2"}
- {id: phase2-3level-sky130, kit: sky130, status: "not built", condition: "phase 2: 3-level quantiser variant", measured: "not built", probe: {test: test_variant_three_level}, closes: "phase 2"}
- {id: sndr-noise-sg13g2, kit: sg13g2, status: "not built", condition: "SNDR with kT/C and OTA noise (seeded PWL sources) at tt nominal and 90 % supply", measured: "not built", probe: {match: {id: sndr_peak, noise: pwl}}, closes: "issue 17"}
- {id: sndr-ci-sg13g2, kit: sg13g2, status: "not built", condition: "a transistor-level modulator short form in CI (SNDR with noise, current)", measured: "not built", probe: {test: test_modulator_short_form_in_ci}, closes: "issue 17"}
- {id: sndr-pex-sg13g2, kit: sg13g2, status: "not built", condition: "post-layout SNDR and current (extracted top cell)", measured: "not built", probe: {match: {id: sndr_peak, view: post-layout*}}, closes: "issue 17, then the signoff issue"}
- {id: mc30-sg13g2, kit: sg13g2, status: "not built", condition: "30-run Monte Carlo of SNDR at 90 % supply", measured: "not built", probe: {match: {id: sndr_90pct, form: mc}}, closes: "the signoff issue after issue 17"}
- {id: mc200-sg13g2, kit: sg13g2, status: "not built", condition: "make mc N=200 (block Monte Carlo target)", measured: "not built", probe: {make: mc}, closes: "the signoff issue"}
- {id: fault-cs-half-sg13g2, kit: sg13g2, status: "not built", condition: "planted fault Cs1 halved: SNDR below 72 dB (the planted copy tests/faults/modulator/sg13g2-modulator-cs_half.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: cs_half}}, closes: "issue 17"}
- {id: fault-tail-sg13g2, kit: sg13g2, status: "not built", condition: "planted fault starved OTA tail: SNDR below 72 dB (the planted copy tests/faults/modulator/sg13g2-modulator-tail_starved.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: tail_starved, id: sndr_peak}}, closes: "issue 17"}
- {id: fault-dac-flip-sg13g2, kit: sg13g2, status: "not built", condition: "planted fault DAC polarity flipped: SNDR far below 72 dB (the planted copy tests/faults/modulator/sg13g2-modulator-dac_flip.patch applies to the first design's netlist; no command runs a planted modulator copy to SNDR yet)", measured: "not built", probe: {match: {fault: dac_flip}}, closes: "issue 17"}
- {id: top-faults-sg13g2, kit: sg13g2, status: "not built", condition: "top cell planted faults: short, open, spacing cut, mis-sized device (LVS, DRC)", measured: "not built", probe: {test: test_top_planted_faults}, closes: "issue 18"}
- {id: signoff-sg13g2, kit: sg13g2, status: "not built", condition: "make signoff (DRC, LVS, PEX, post-layout figures in one target)", measured: "not built", probe: {make: signoff}, closes: "the signoff issue"}
- {id: phase2-order3-sg13g2, kit: sg13g2, status: "not built", condition: "phase 2: third-order variant", measured: "not built", probe: {test: test_variant_third_order}, closes: "phase 2"}
- {id: phase2-osr-sg13g2, kit: sg13g2, status: "not built", condition: "phase 2: lower-OSR variant", measured: "not built", probe: {test: test_variant_low_osr}, closes: "phase 2"}
- {id: phase2-3level-sg13g2, kit: sg13g2, status: "not built", condition: "phase 2: 3-level quantiser variant", measured: "not built", probe: {test: test_variant_three_level}, closes: "phase 2"}
- {id: lean-ota-swing-sg13g2, kit: sg13g2, row: ota_swing, design: lean, status: fail, condition: "worst at ff 125 C 1.08 V, ota1 (full form; 10 of 60 records fail, all at 125 C and 90 % supply; with the bias block)", measured: 0.2028, closes: "the lean OTA's range at 125 C: three attempts recorded in issue 23 (options meeting the swing first; the lowest-Veff stack, cascodes at 0.06 V; matched devices sized at their op-point Veff, devfit jd_op) took the plan from 0.204 to 0.225 V; the two matched sources (Veff >= 0.15 V at tt) need 0.66 of the 1.08 V at ss 125 C. The plan sized for its own margin (issue 43) takes the low-Veff stack (0.195 V with its bias levels, the least current of the options whose SNDR holds; none meets 0.25 V). Next: a bias law that holds the sources' Veff over temperature (issue 24)"}
- {id: lean-ota1-settle-sg13g2, kit: sg13g2, row: ota1_settle, design: lean, status: fail, condition: "worst at ff 125 C 1.08 V (full form; 1 of 30 records fails; with the bias block)", measured: 0.0002365, closes: "not analysed yet: the integrator's gates are the first design's full width on Cs1 234 fF, and wider ones change nothing (2.365e-04 in diagnostic runs with the width of a 4, 10 or 100 x smaller reference capacitor); the step decays at 1.11 of beta 2 pi f_u there and slews at 52 V/us, OTA1's gain is the full form's least (48.7 dB) and its range 0.203 V, while the plan puts the output's first wrong-way jump (kick) at 1.03 V on Ci1 2.34 pF. Next (issue 25, with the lean switches): the recovery from that jump against the plan's tanh model at the hot fast corner"}
- {id: lean-ota2-settle-sg13g2, kit: sg13g2, row: ota2_settle, design: lean, status: fail, condition: "worst at ss -40 C 1.08 V (full form; 1 of 30 records fails; with the bias block)", measured: 0.001035, closes: "the lean switches (issue 25): the bench's integrator transmission gate, the first design's scaled to Cs2 19.3 fF (0.19 um), barely conducts at the cold slow corner; with the width of a 4 x smaller reference capacitor (0.77 um) the error there is 8.8e-06 and the step's rate 6.08 V/us (a diagnostic run, not a record: ota_lean_benches.C_SW_REF set to 25 fF)"}
- {id: lean-ota2-slew-sg13g2, kit: sg13g2, row: ota2_slew, design: lean, status: fail, condition: "worst at ss -40 C 1.08 V (full form; 1 of 30 records fails; the step's rate in the settling bench)", measured: 2.522, closes: "the lean switches (issue 25): the same gate as lean-ota2-settle-sg13g2 limits the step's rate (2.52 V/us; 6.08 V/us with the gate 4 x wider, 7.48 V/us at tt 27 C)"}
- {id: lean-ota2-settle-sky130, kit: sky130, row: ota2_settle, design: lean, status: fail, condition: "worst at ss -40 C 1.62 V (full form; 1 of 30 records fails; with the bias block)", measured: 0.00263, closes: "the lean switches (issue 25): the bench's integrator transmission gates (the first design's, nmos 0.46 / pmos 0.92 um for Cs2 46 fF) barely conduct at mid-rail at the cold slow corner, not OTA2's CMFB: with its switches as the plan sizes them (0.68 um, lean_bias.cmfb_switch) the error at ss -40 C 90 % is 0.071, 0.076 at the kit's minimum and 0.074 at 2.8 um; the integrator gates 2, 4, 8, 16 x wider give 1.3e-02, 2.6e-03, 1.05e-03, 1.07e-03 (32 x: 3.3e-03, their charge), the linear settling then decaying at 0.74 of beta 2 pi f_u (0.15 with the gates as they are). The OTA re-planned for its own margin (issue 43: a feed-forward loop, Cs2 one 9.2 fF plate, the bench's gate at the kit's least width 0.42 um): 2.63e-03 at ss -40 C 90 %, 2.8e-05 with the gate 0.92 um wide (a diagnostic run, not a record). Next: the integrator's switches sized from the levels they pass at every corner like the CMFB's, and the ~1e-03 left with wide gates"}
- {id: lean-ota2-slew-sky130, kit: sky130, row: ota2_slew, design: lean, status: fail, condition: "worst at ss -40 C 1.62 V (full form; 6 of 30 records fail, all at the slow corners: ss -40 C, 27 C and 125 C, sf -40 C; the step's rate in the settling bench)", measured: 10.66, closes: "the row reads the step's largest rate in the integrator bench, and OTA2's largest step (0.231 V with a kick of 0.055 V, the feed-forward loop the plan now takes) stays below the pair's linear range: the step does not slew (the bench's slew cross-check is not taken for it), so the rate is the linear one, dy x beta x 2 pi f_u, 12.4 V/us at ss 27 C 90 % and 14.2 at tt; wider integrator gates leave it at 11.6-12.4 (diagnostic runs). The limit is the first design's required slew (12.8 V/us). Next: a slew bench with a step that slews (the pair's full range), or OTA2's tail sized for the row's rate on its own step"}
- {id: bias-current-sky130, kit: sky130, row: bias_current, status: "no record", condition: "the first design's bias generator is not measured on this row (the lean bias block is: design lean)", measured: "not built", closes: "issue 27 (the lean modulator; the first design's blocks go)"}
- {id: bias-current-sg13g2, kit: sg13g2, row: bias_current, status: "no record", condition: "the first design's bias generator is not measured on this row (the lean bias block is: design lean)", measured: "not built", closes: "issue 27 (the lean modulator; the first design's blocks go)"}
- {id: mos-count-sky130, kit: sky130, row: mos_count, status: "no record", condition: "the first design's netlist (320 MOSFETs, records/sky130/netlist.json) is not recorded on this row", measured: "not built", closes: "issue 27 (the lean modulator's netlist check records its count)"}
- {id: mos-count-sg13g2, kit: sg13g2, row: mos_count, status: "no record", condition: "the first design's netlist (320 MOSFETs, records/sg13g2/netlist.json) is not recorded on this row", measured: "not built", closes: "issue 27 (the lean modulator's netlist check records its count)"}
- {id: mos-count-plan-sky130, kit: sky130, row: mos_count, status: plan, condition: "the lean plan's count: the bias block takes 77 of the 194 devices, its replica stacks holding ten legs of ~0.1 uA from units of larger current, to hold bias_current 1.5 uA", measured: 194, closes: "issue 27 (assembly <= 150 MOSFETs): fewer bias outputs (shared levels) or wider OTA units"}
- {id: mos-count-plan-sg13g2, kit: sg13g2, row: mos_count, status: plan, condition: "the lean plan's count: the bias block takes 62 of the 183 devices (twelve legs of ~0.15-0.21 uA) to hold bias_current 3 uA", measured: 183, closes: "issue 27 (assembly <= 150 MOSFETs): fewer bias outputs (shared levels) or wider OTA units"}
- {id: pex-gbw-ratio-sky130, kit: sky130, row: pex_gbw_ratio, status: "no record", condition: "the first design's OTAs have no extracted-over-schematic record (the lean OTA1 has: design lean, view extracted)", measured: "not built", closes: "issue 27 (the lean modulator; the first design's blocks go)"}
- {id: pex-gbw-ratio-sg13g2, kit: sg13g2, row: pex_gbw_ratio, status: "no record", condition: "the first design's OTAs have no extracted-over-schematic record (the lean OTA1 has: design lean, view extracted)", measured: "not built", closes: "issue 27 (the lean modulator; the first design's blocks go)"}
- {id: lean-ota1-settle-extracted-sky130, kit: sky130, row: ota1_settle, design: lean, view: extracted, status: fail, condition: "tt 27 C 1.8 V, OTA1 extracted from its layout (C), python3 -m icicle.sim.ota_lean_pex --kit sky130", measured: 0.0002875, closes: "the layout's parasitics on the output and CMFB nodes (outp/outn ~9.3-10.9 fF, r1/r2 ~7 fF each against the plan's 5 fF of routing): the extracted unity-gain frequency is 0.79 of the schematic's (row below); the plates and switches moved beside the output cascodes took the error from 6.0e-04 to 1.26e-04; the CMFB switches widened from 0.42 to 1.115 um (issue 35: OTA1 settles at ss -40 C) took it to 2.37e-04 (unity-gain frequency 14.87 -> 14.13 MHz extracted, 18.53 -> 17.89 schematic); the OTA re-planned for its own margin (issue 43) 2.88e-04 (schematic 1.99e-05; unity-gain 18.06 extracted, 21.41 schematic; slew 0.77 of the schematic's). Next: the plan counting the layout's node capacitance in C_L, or the output and plate nets drawn short on the upper metals"}
- {id: lean-ota1-settle-extracted-sg13g2, kit: sg13g2, row: ota1_settle, design: lean, view: extracted, status: fail, condition: "tt 27 C 1.2 V, OTA1 extracted from its layout (C), python3 -m icicle.sim.ota_lean_pex --kit sg13g2", measured: 0.0001394, closes: "the layout's parasitics (445 fF in all; inp / inn 22.0 / 20.9 fF on the summing nodes, outp / outn 13.7 / 13.0 fF, against the plan's 5 fF of routing per node): the extracted step slews at 0.76 of the schematic's and its unity-gain frequency is 0.94 of it, the error 3.25 x the schematic's 4.29e-05. Next: the plan counting the layout's node capacitance in C_L and in beta (the input pair of 14 units a side is most of the summing node's)"}
- {id: lean-pex-gbw-ratio-sky130, kit: sky130, row: pex_gbw_ratio, design: lean, view: extracted, status: fail, condition: "tt 27 C 1.8 V, OTA1 extracted (C) over the schematic in one run, python3 -m icicle.sim.ota_lean_pex --kit sky130", measured: 0.8436, closes: "the output, r1 and r2/cms nets carry ~33 fF of layout capacitance against a ~60 fF load (removing each group alone: 0.90, 0.86, 0.83; all: 0.98). Two attempts recorded in issue 24 (plates beside the devices: 0.72; plates, switches and output cascodes in their own rings beside the plates, nets kept apart: 0.80); with the CMFB switches 1.115 um wide (issue 35) 0.79; the OTA re-planned for its own margin (issue 43: Cs1 56.9 fF, a load of ~99 fF, 232.8 fF of layout capacitance in all, outp / outn 11.6 / 9.5 fF) 0.84. Next: those nets drawn short on the upper metals, or the plan's C_L counting them"}
- {id: centroid-first-sky130, kit: sky130, status: "not built", condition: "the first design's blocks (make KIT=sky130 blocks): matched groups with no common centroid in x and y; members of a single unit (W too narrow to split on the grid, one MIM plate) or p and n sides in rows apart are drawn mirror symmetric (x only), y offsets 2.4-34 um", groups: {ota1: [ota_cc, ota_co_c], ota2: [in, load, ota_c1_c, ota_cc, ota_co_c], bias: [cs, tail], int1_caps: [c1], int2_caps: [c2]}, measured: "not built", probe: {test: test_first_design_centroid_2d}, closes: "issue 27 (the first design's blocks go with the lean assembly; the lean blocks pass in x and y)"}
- {id: centroid-first-sg13g2, kit: sg13g2, status: "not built", condition: "the first design's blocks (make KIT=sg13g2 blocks): matched groups with no common centroid in x and y; members of a single unit (W too narrow to split on the grid, one MIM plate), four members of three units or p and n sides in rows apart are drawn mirror symmetric (x only)", groups: {ota1: [ota_c1_c, ota_cc, ota_co_c], ota2: [in, load, ota_c1_c, ota_cc, ota_co_c], bias: [cs, nref, tail], int1_caps: [c1], int2_caps: [c2]}, measured: "not built", probe: {test: test_first_design_centroid_2d}, closes: "issue 27 (the first design's blocks go with the lean assembly; the lean blocks pass in x and y)"}
- {id: lvs-fingers-first-sky130, kit: sky130, status: "not built", condition: "the first design's blocks and its top cell (make KIT=sky130 blocks, top): LVS's finger census finds devices drawn as more fingers than the schematic (and the benches) say: the bias block's nfet L 8.85 um (2 x 4.395 um drawn as 6 x 1.465 um), the comparator's pairs (2 x 4.6 um drawn as 4 x 2.3 um at L 0.3 and 0.45 um), OTA1's pfet L 2.01 um (2 x 4.455 um drawn as 6 x 1.485 um); netgen with the exact W/L tolerance matches every device (the totals per device are equal)", lvs_sizes: [bias, comparator, ota1_cl, modulator], measured: "not built", probe: {test: test_first_design_fingers_as_drawn}, closes: "issue 27 (the first design's blocks go with the lean assembly; the lean blocks' fingers match)"}
- {id: lvs-fingers-first-sg13g2, kit: sg13g2, status: "not built", condition: "the first design's blocks and its top cell (make KIT=sg13g2 blocks, top): LVS's finger census finds devices drawn as more fingers than the schematic (and the benches) say: the comparator's pairs (2 x 3.5 um drawn as 4 x 1.75 um at L 0.26 and 0.39 um), OTA1's nmos L 4.08 um (2 x 9.02 um drawn as 4 x 4.51 um); netgen with the exact W/L tolerance matches every device (the totals per device are equal)", lvs_sizes: [comparator, ota1_cl, modulator], measured: "not built", probe: {test: test_first_design_fingers_as_drawn}, closes: "issue 27 (the first design's blocks go with the lean assembly; the lean blocks' fingers match)"}
- {id: fault-cs-half-predicted-sky130, kit: sky130, design: lean, status: target, test: "test_faults_predicted_at_each_condition[cs_half]", limit: 71.999999999, measured: 73.14, condition: "the planted fault Cs1 halved, predicted at every condition of the plan's table (behavioural model, two seeds, N 16384, at the plan's peak level): tt 27 C 74.21 dB, ss 125 C 90 % 73.14, ff -40 C 90 % 74.88, MIM low 90 % 73.71; no condition falls below 72 dB", closes: "not by the design (a design is never made weaker so that a fault gets caught): the plan sits 3.30 dB above 72 dB at its worst condition for its own statistics, and halving Cs1 costs about 2 dB (1.8-2.2 over the conditions). The transistor-level modulator (issue 27) judges the planted copy again; three recorded attempts before a release"}
- {id: fault-cs-half-predicted-sg13g2, kit: sg13g2, design: lean, status: target, test: "test_faults_predicted_at_each_condition[cs_half]", limit: 71.999999999, measured: 73.48, condition: "the planted fault Cs1 halved, predicted at every condition of the plan's table (behavioural model, two seeds, N 16384, at the plan's peak level): tt 27 C 74.35 dB, ss 125 C 90 % 73.48, ff -40 C 90 % 75.22, MIM low 90 % 74.10; no condition falls below 72 dB", closes: "not by the design (a design is never made weaker so that a fault gets caught): the plan sits 3.38 dB above 72 dB at its worst condition for its own statistics, and halving Cs1 costs about 1.6 dB (1.4-1.9 over the conditions: OTA1's noise is the larger term). The transistor-level modulator (issue 27) judges the planted copy again; three recorded attempts before a release"}
- {id: ota-current-target-sky130, kit: sky130, design: lean, status: target, test: test_plan_meets_its_targets, limit: 4.0, measured: 4.65027, condition: "the lean plan's OTA1 + OTA2 current at tt nominal (uA), against the test's target (issue 23's 4 uA); the spec's current row (<= 100 uA) holds: 6.25 uA in all", closes: "the corner target is 72 dB + 3.30 dB, the margin the plan derives from its own design (issue 43: the analyser's bias at N 16384 and three times the spread of one estimate and of the mismatch Monte Carlo), where it was 72.5 dB: Cs1 25.06 -> 56.9 fF, OTA1's load and its current for settling with it (OTA1 2.97 uA). Next: a lower-noise OTA1 (its thermal noise, -83.7 dBFS, is the largest term: a longer or wider pair) so that Cs1 can shrink"}
- {id: ota-current-target-sg13g2, kit: sg13g2, design: lean, status: target, test: test_plan_meets_its_targets, limit: 19.0, measured: 30.1558, condition: "the lean plan's OTA1 + OTA2 current at tt nominal (uA), against the test's target (issue 23's 12 uA, raised to 19 for OTA1's unity-gain floor); the spec's current row (<= 100 uA) holds: 32.8 uA in all", closes: "the corner target is 72 dB + 3.38 dB, the margin the plan derives from its own design (issue 43: the analyser's bias at N 16384 and three times the spread of one estimate and of the mismatch Monte Carlo), where it was 72.5 dB: Cs1 171.7 -> 233.9 fF with a1 0.1 (the folded OTA's 0.195 V range), OTA1's load and its current for settling with it. Next: more range for OTA1 (a larger a1 halves Ci1 and OTA1's load), or a lower-noise OTA1 (its thermal noise, -84.0 dBFS, is the largest term)"}
- {id: switches-lean-sky130, kit: sky130, status: "not built", condition: "the lean switch cells (transmission gates on the signal path, one NMOS to the low reference and the top-plate CM node, one PMOS to the high reference, none bootstrapped): Ron over each switch's range and charge injection against the plan's error at the four conditions (tt 27 C, ss 125 C / 90 %, ff -40 C / 90 %, ss -40 C / 90 %), their layouts signed off. Seen before sizing: a TG of 1 / 2 um (n / p) at mid-supply, ss -40 C, 90 % supply measures 1.0 MOhm (SKY130) and 120 kOhm (SG13G2) against switch_ron 10 kOhm, whose limit was derived from the first design's Cs2", measured: "not built", probe: {test: test_lean_switch_ron}, closes: "issue 25 (second part)"}
- {id: refs-lean-sky130, kit: sky130, status: "not built", condition: "the top-plate CM and reference nodes settling at each phase edge within the plan's error with at most two unit plates of decoupling each, at the four conditions", measured: "not built", probe: {test: test_lean_reference_settling}, closes: "issue 25 (second part)"}
- {id: clock-bias-leg-sky130, kit: sky130, status: "not built", condition: "the lean clock generator's bias current (records/sky130/clock_bias.json, into pin ibias: the bench's source today) from a leg of the lean bias block", measured: "not built", probe: {test: test_bias_block_feeds_the_clock}, closes: "issue 27 (the lean modulator assembled)"}
- {id: clock-switch-mos-target-sky130, kit: sky130, design: lean, status: target, test: test_clock_and_switch_mosfets, limit: 40, measured: 55, condition: "MOSFETs of the clock generator and the switches (issue 25: <= 40): the lean clock generator drawn has 31 (per phase a starved NAND of 5 and a starved inverter of 3 devices, one inverter for the early phase and two for the late phase and its complement; the clock inverter and the bias diode), the switches the plan's 24 (not built). The plan assumed 16 for the generator", closes: "fewer devices per phase: the two starved gates of a phase could share one copy of the bias diode (their slow edges never overlap in time; the shared drain node's charge sharing to be measured), or the early phase taken from the starved node through the late chain; the switches' count follows the loop (issue 25 second part)"}
- {id: switches-lean-sg13g2, kit: sg13g2, status: "not built", condition: "the lean switch cells (transmission gates on the signal path, one NMOS to the low reference and the top-plate CM node, one PMOS to the high reference, none bootstrapped): Ron over each switch's range and charge injection against the plan's error at the four conditions (tt 27 C, ss 125 C / 90 %, ff -40 C / 90 %, ss -40 C / 90 %), their layouts signed off. Seen before sizing: a TG of 1 / 2 um (n / p) at mid-supply, ss -40 C, 90 % supply measures 1.0 MOhm (SKY130) and 120 kOhm (SG13G2) against switch_ron 10 kOhm, whose limit was derived from the first design's Cs2", measured: "not built", probe: {test: test_lean_switch_ron}, closes: "issue 25 (second part)"}
- {id: refs-lean-sg13g2, kit: sg13g2, status: "not built", condition: "the top-plate CM and reference nodes settling at each phase edge within the plan's error with at most two unit plates of decoupling each, at the four conditions", measured: "not built", probe: {test: test_lean_reference_settling}, closes: "issue 25 (second part)"}
- {id: clock-bias-leg-sg13g2, kit: sg13g2, status: "not built", condition: "the lean clock generator's bias current (records/sg13g2/clock_bias.json, into pin ibias: the bench's source today) from a leg of the lean bias block", measured: "not built", probe: {test: test_bias_block_feeds_the_clock}, closes: "issue 27 (the lean modulator assembled)"}
- {id: clock-switch-mos-target-sg13g2, kit: sg13g2, design: lean, status: target, test: test_clock_and_switch_mosfets, limit: 40, measured: 55, condition: "MOSFETs of the clock generator and the switches (issue 25: <= 40): the lean clock generator drawn has 31 (per phase a starved NAND of 5 and a starved inverter of 3 devices, one inverter for the early phase and two for the late phase and its complement; the clock inverter and the bias diode), the switches the plan's 24 (not built). The plan assumed 16 for the generator", closes: "fewer devices per phase: the two starved gates of a phase could share one copy of the bias diode (their slow edges never overlap in time; the shared drain node's charge sharing to be measured), or the early phase taken from the starved node through the late chain; the switches' count follows the loop (issue 25 second part)"}
