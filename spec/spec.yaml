# icicle-loop specification: one table for both kits.
# required = the statement of work's figure; limit = the specification's pass criterion.
# Limits are the specification's and never change: tests/test_spec.py holds every row's limit to
# the table of tests/cases/spec_limits.yaml. No limit is weaker than its required figure. Rows are
# never removed. Each row's `from` gives the origin of its limit.
# The plan (docs/analysis/<kit>.md) may need more or less than a derived limit; where it needs
# more, the design is sized to the plan: a limit is a floor, not a target.
# Corners are named by effect (nmos first): tt ss ff sf fs; temperatures in C.
# `setting` marks a row that is a setting of the design and its benches, not a measurement:
# its value is read from the configuration the benches actually use (icicle.unmet.settings),
# and tests/test_config.py holds that configuration to `setup` below.
# A row not met, or without a committed record, stands on the unmet list (spec/unmet.yaml).
setup:
  fs_hz: 2.56e6              # sampling clock
  osr: 128
  band_hz: 10.0e3            # fs / (2 OSR)
  vdd_low_frac: 0.9          # the statement of work's "90 % supply"
  temps: [-40, 27, 125]      # C: the corners' temperatures
rows:
# ---- the statement of work's required figures ----------------------------------------
- {id: sndr_peak, figure: peak SNDR, unit: dB, kind: min, required: 72, limit: 72, kit: all,
   conditions: "10 kHz band, OSR 128, fs 2.56 MHz, nominal supply, amplitude sweep",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125]}
- {id: sndr_90pct, figure: peak SNDR at 90 % supply, unit: dB, kind: min, required: 72, limit: 72,
   kit: all, conditions: "as sndr_peak, VDD = 0.9 x nominal", corners: [tt, ss, ff, sf, fs]}
- {id: osr, figure: oversampling ratio, unit: "", kind: eq, required: 128, limit: 128, kit: all,
   conditions: "fs = 2.56 MHz, 10 kHz band", corners: [], setting: osr}
- {id: bandwidth, figure: signal bandwidth, unit: kHz, kind: min, required: 10, limit: 10, kit: all,
   conditions: "", corners: [], setting: band_khz}
- {id: current, figure: total supply current, unit: uA, kind: max, required: 100, limit: 100,
   kit: all, conditions: "VDD nominal, fs 2.56 MHz, mean over >= 1000 clock cycles",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125]}
- {id: area, figure: block area (boundary), unit: mm2, kind: max, required: 0.04, limit: 0.04,
   kit: all, conditions: "layout boundary incl. guard rings and pins", corners: []}
- {id: supply_sky130, figure: supply voltage, unit: V, kind: eq, required: 1.8, limit: 1.8,
   kit: sky130, conditions: "SNDR also held at 1.62 V (sndr_90pct)", corners: [], setting: supply}
- {id: supply_sg13g2, figure: supply voltage, unit: V, kind: eq, required: 1.2, limit: 1.2,
   kit: sg13g2, conditions: "SNDR also held at 1.08 V (sndr_90pct)", corners: [], setting: supply}
# ---- block rows derived by the hand analysis (docs/analysis/<kit>.md, make analysis) ------
# No required figure. `from` names the origin of each limit. Where a limit is a figure of the
# plan, `budget` names that value in the lean plan (icicle.analysis.lean,
# build/<kit>/analysis/lean.json) and `scale` its unit factor. The limits stay as they are; the
# plan may need more or less than a limit, and the analysis report prints the plan's need beside
# each one. Where the plan needs more, the design is sized to the plan.
- {id: ota1_gain, figure: OTA1 open-loop DC gain (differential), unit: dB, kind: min, required: null,
   limit: 42, kit: all, conditions: "integrator 1 output at 0 and at full swing, 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: ota1.gain_req, scale: dB,
   from: "A0 >= OSR (128 = 42 dB), the textbook floor; above it the behavioural model loses < 0.5 dB SNDR to integrator leakage (budget.gain_required)"}
- {id: ota2_gain, figure: OTA2 open-loop DC gain (differential), unit: dB, kind: min, required: null,
   limit: 42, kit: all, conditions: "as ota1_gain", corners: [tt, ss, ff, sf, fs, -40, 27, 125],
   budget: ota2.gain_req, scale: dB, from: "as ota1_gain"}
- {id: ota1_gbw, figure: OTA1 open-loop unity-gain frequency with its SC load, unit: MHz, kind: min,
   required: null, limit: 11.8, kit: sky130, conditions: "C_L 75 fF (integration phase), 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: ota1.ft_open, scale: 1.0e-6,
   from: "gm / (2 pi C_L) of the planned OTA1 (icicle.analysis.lean.size_ota): a single-stage telescopic OTA1 whose tail current slews and then settles (tau = C_L/(beta gm)) to 2^-(ENOB+1) within 0.4 T in both phases"}
- {id: ota1_gbw, figure: OTA1 open-loop unity-gain frequency with its SC load, unit: MHz, kind: min,
   required: null, limit: 25.1, kit: sg13g2, conditions: "C_L 191 fF (integration phase), 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: ota1.ft_open, scale: 1.0e-6,
   from: "as above, for the folded OTA1, whose gm is set by the hold phase (driving Cs2, 0.37 pF of minimum MIM plates)"}
- {id: ota2_gbw, figure: OTA2 open-loop unity-gain frequency with its SC load, unit: MHz, kind: min,
   required: null, limit: 13.4, kit: sky130, conditions: "C_L 58 fF (integration phase), 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: ota2.ft_open, scale: 1.0e-6,
   from: "as ota1_gbw, ln(a1 OSR/pi) fewer time constants: its error is shaped by integrator 1"}
- {id: ota2_gbw, figure: OTA2 open-loop unity-gain frequency with its SC load, unit: MHz, kind: min,
   required: null, limit: 16.9, kit: sg13g2, conditions: "C_L 307 fF (integration phase), 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: ota2.ft_open, scale: 1.0e-6,
   from: "as above, for the folded OTA2 into integrator 2's minimum-plate capacitors (a1 = 1/10 sets Cs2/Cd2 = 5)"}
- {id: ota1_settle, figure: OTA1 relative settling error at the end of the integration phase,
   unit: "", kind: max, required: null, limit: 1.22e-4, kit: all,
   conditions: "integrator 1 with its switches and caps, full-scale DAC step, 90 % supply",
   corners: [tt, ss, ff, -40, 27, 125], budget: ota1.eps, scale: 1,
   from: "2^-(ENOB+1) for the 74 dB target (budget._ota)"}
- {id: ota2_settle, figure: OTA2 relative settling error at the end of the integration phase,
   unit: "", kind: max, required: null, limit: 8.29e-4, kit: sky130, conditions: "as ota1_settle",
   corners: [tt, ss, ff, -40, 27, 125], budget: ota2.eps, scale: 1,
   from: "OTA1's error times a1 OSR/pi with the lean plan's a1 = 1/6: integrator 2's error is shaped by integrator 1"}
- {id: ota2_settle, figure: OTA2 relative settling error at the end of the integration phase,
   unit: "", kind: max, required: null, limit: 6.2e-4, kit: sg13g2, conditions: "as ota1_settle",
   corners: [tt, ss, ff, -40, 27, 125], budget: ota2.eps, scale: 1,
   from: "half the first design's figure 1.24e-3 (budget of commit a691126): OTA1's error times a1 OSR/pi at a1 = 1/4, integrator 2's error being shaped by integrator 1"}
- {id: ota_pm, figure: OTA phase margin of the integrator loop (beta x A), unit: deg, kind: min,
   required: null, limit: 60, kit: all, conditions: "both OTAs, SC load, feedback factor of the integration phase",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125],
   from: "60 deg keeps the closed-loop step overshoot < 10 % so settling time follows GBW"}
- {id: cmfb_pm, figure: CMFB loop phase margin, unit: deg, kind: min, required: null, limit: 45,
   kit: all, conditions: "both OTAs", corners: [tt, ss, ff, sf, fs, -40, 27, 125],
   from: "CM loop only has to settle between phases, not to the signal accuracy"}
- {id: ota1_slew, figure: OTA1 slew rate (differential), unit: V/us, kind: min, required: null,
   limit: 13.8, kit: sky130, conditions: "integrator step at full-scale DAC feedback",
   corners: [ss, -40, 125], budget: ota1.sr_req_diff, scale: 1.0e-6,
   from: "(dy - V_knee) / (t_s - n_tau tau) of the planned OTA1, at least dy / t_s (icicle.analysis.lean): the largest step, slewed to the knee k Veff/beta and then settled with the planned tau, ends inside 0.4 T"}
- {id: ota1_slew, figure: OTA1 slew rate (differential), unit: V/us, kind: min, required: null,
   limit: 2.46, kit: sg13g2, conditions: "as above", corners: [ss, -40, 125],
   budget: ota1.sr_req_diff, scale: 1.0e-6,
   from: "half the first design's figure 4.92 V/us (budget of commit a691126): the largest integrator step slewed in the slewing part of its settling window (budget._ota)"}
- {id: ota2_slew, figure: OTA2 slew rate (differential), unit: V/us, kind: min, required: null,
   limit: 12.8, kit: sky130, conditions: "as above", corners: [ss, -40, 125],
   budget: ota2.sr_req_diff, scale: 1.0e-6, from: "as ota1_slew, for the planned OTA2"}
- {id: ota2_slew, figure: OTA2 slew rate (differential), unit: V/us, kind: min, required: null,
   limit: 3.66, kit: sg13g2, conditions: "as above", corners: [ss, -40, 125],
   budget: ota2.sr_req_diff, scale: 1.0e-6,
   from: "half the first design's figure 7.32 V/us (budget of commit a691126), as the sg13g2 ota1_slew row"}
- {id: ota_swing, figure: OTA linear differential output swing (gain within -6 dB of A0),
   unit: V, kind: min, required: null, limit: 0.533, kit: sky130, conditions: "90 % supply (1.62 V)",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: loop.swing_need_v, scale: 1,
   from: "the larger integrator peak at the peak-SNDR level x swing_margin 1.1 (icicle.analysis.lean.choose_loop): a1 = 1/6 keeps integrator 1's peak at 0.48 V (0.50 Vref at -4 dBFS, behavioural model)"}
- {id: ota_swing, figure: OTA linear differential output swing (gain within -6 dB of A0),
   unit: V, kind: min, required: null, limit: 0.25, kit: sg13g2, conditions: "90 % supply (1.08 V)",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125], budget: loop.swing_need_v, scale: 1,
   from: "half the first design's figure 0.50 V (budget of commit a691126): integrator 1's peak 0.417 V (0.77 Vref at the peak-SNDR level, behavioural model) x 1.2"}
- {id: cmfb_error, figure: output common-mode error over the full differential swing,
   unit: mV, kind: max, required: null, limit: 30, kit: all,
   conditions: "differential output stepped over +-ota_swing, 90 % supply",
   corners: [tt, ss, ff, sf, fs, -40, 27, 125],
   from: "30 mV keeps both stages' devices in saturation with the 0.2 V headroom per side the budget assumed"}
- {id: bias_current, figure: "bias block supply current, its reference current included",
   unit: uA, kind: max, required: null, limit: 1.5, kit: sky130,
   conditions: "one reference pin, every OTA bias output loaded by its OTA's gates",
   corners: [tt, ss, ff, -40, 27, 125],
   from: "the lean blocks' share of the 100 uA supply current: SKY130's lean OTAs take 1.6-1.7 uA each; the bias block under either one's"}
- {id: bias_current, figure: "bias block supply current, its reference current included",
   unit: uA, kind: max, required: null, limit: 3, kit: sg13g2,
   conditions: "as above", corners: [tt, ss, ff, -40, 27, 125],
   from: "as above: SG13G2's lean OTA2 takes 2.6 uA and OTA1 16 uA; the bias block at most 3 uA, 15 % of the OTAs'"}
- {id: comp_offset, figure: "comparator input offset (3 sigma, Monte Carlo)", unit: mV, kind: max,
   required: null, limit: 20, kit: all, conditions: "input CM = VDD/2", corners: [tt],
   from: "budget assumes 20 mV; the loop tolerates > 150 mV (comp_offset_tolerance), so it is not critical"}
- {id: comp_delay, figure: comparator decision + latch delay at 1 mV overdrive, unit: ns,
   kind: max, required: null, limit: 39, kit: all, conditions: "90 % supply",
   corners: [tt, ss, ff, -40, 27, 125], budget: comparator.t_decide_s, scale: 1.0e9,
   from: "decision inside the non-overlap + early-phase window (budget)"}
- {id: switch_ron, figure: sampling/DAC switch on-resistance over the signal range, unit: kOhm,
   kind: max, required: null, limit: 10, kit: all, conditions: "90 % supply, input range of the path",
   corners: [tt, ss, ff, -40, 27, 125],
   from: "2 Ron Cs2 <= (T/2)/27 (9 time constants for 13 b in a third of the phase) gives 13.6 kOhm (sg13g2, Cs2 266 fF) and 37 kOhm (sky130, 97 fF); 10 kOhm keeps margin on both"}
- {id: clock_nonoverlap, figure: non-overlap between phi1 and phi2 (and early/late lead),
   unit: ns, kind: range, required: null, limit: [1, 10], kit: all, conditions: "90 % supply",
   corners: [tt, ff, ss, -40, 27, 125],
   from: ">= 1 ns at the fastest corner so no two switches conduct at once; <= 10 ns (5 % of T/2) so settling time is not eaten"}
# ---- project checks of the views and the noise model (no required figure) ----------------
- {id: pex_gbw_ratio, figure: "OTA1 unity-gain frequency, the netlist extracted from its layout over the schematic",
   unit: "", kind: range, required: null, limit: [0.9, 1.1], kit: all,
   conditions: "tt 27 C, nominal supply, the same bench and run for both netlists", corners: [tt],
   from: "the plan budgets a few fF of routing on each OTA node (c_route 5 fF): a layout within that keeps the unity-gain frequency within 10 % of the schematic's, so the plan's figures hold after layout"}
- {id: mos_count, figure: MOSFETs of the modulator, unit: "", kind: max, required: null,
   limit: 150, kit: all, conditions: "the modulator netlist, every block; a series stack counts its devices",
   corners: [],
   from: "the lean budget (issue 14): transient time per clock grows with the devices; the first design's 320 cost 0.8 / 1.9 s a clock, a 142-device probe 4x less"}
- {id: va_match, figure: "Verilog-A SNDR minus transistor-level SNDR, mean over the kit's cases",
   unit: dB, kind: range, required: null, limit: [-1.5, 1.5], kit: all,
   conditions: "same input and conditions as each exported transistor run (tests/cases/transistor)",
   corners: [tt],
   from: "the model stands in for the transistor level in system simulation: within the 1.5 dB that one N 16384 SNDR estimate resolves"}
- {id: ktc_match, figure: "sampled variance of integrator 1's sampling network over kT/Cs1",
   unit: "", kind: range, required: null, limit: [0.9, 1.1], kit: all,
   conditions: "tt 27 C, transient with a seeded noise source sized from .noise, >= 4500 samples (sd <= 2 %)",
   corners: [tt], from: "the noise run's sources are sized from kT/C: 10 % is 0.4 dB of in-band noise"}
# ---- the lean plan's noise rows (issue 14; measured by the modulator runs of issue 17) --------
- {id: sndr_noiseless, figure: SNDR of the transistor-level transient without noise sources,
   unit: dB, kind: min, required: null, limit: 82, kit: all,
   conditions: "tt 27 C, nominal supply, -3 dBFS, N 4096, no noise sources", corners: [tt],
   from: "the plan puts the noise floor at ~73.5 dB SNDR: quantisation, distortion and settling >= 8 dB below it cost < 0.7 dB"}
- {id: noise_floor, figure: "in-band noise the noise sources add (noise run less the noiseless run)",
   unit: dBFS, kind: max, required: null, limit: -75.5, kit: sky130,
   conditions: "tt 27 C, nominal supply, peak-SNDR level, N 16384", corners: [tt],
   budget: sndr.noise_floor_limit_dbfs, scale: 1,
   from: "kT/C of every sampling capacitor + OTA1 thermal and flicker + OTA2 + jitter (icicle.analysis.lean.noise_terms) + 1 dB"}
- {id: noise_floor, figure: "in-band noise the noise sources add (noise run less the noiseless run)",
   unit: dBFS, kind: max, required: null, limit: -75.2, kit: sg13g2,
   conditions: "tt 27 C, nominal supply, peak-SNDR level, N 16384", corners: [tt],
   budget: sndr.noise_floor_limit_dbfs, scale: 1, from: "as above"}
