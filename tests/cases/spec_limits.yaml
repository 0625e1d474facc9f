# The specification's limits (spec/spec.yaml) as of commit 3147d1e, one per (id, kit),
# written once from that commit. A limit never changes: tests/test_spec.py holds every row of
# the specification to this table (a changed, removed or unlisted limit fails).
limits:
- {id: sndr_peak, kit: all, limit: 72}
- {id: sndr_90pct, kit: all, limit: 72}
- {id: osr, kit: all, limit: 128}
- {id: bandwidth, kit: all, limit: 10}
- {id: current, kit: all, limit: 100}
- {id: area, kit: all, limit: 0.04}
- {id: supply_sky130, kit: sky130, limit: 1.8}
- {id: supply_sg13g2, kit: sg13g2, limit: 1.2}
- {id: ota1_gain, kit: all, limit: 42}
- {id: ota2_gain, kit: all, limit: 42}
- {id: ota1_gbw, kit: sky130, limit: 11.8}
- {id: ota1_gbw, kit: sg13g2, limit: 25.1}
- {id: ota2_gbw, kit: sky130, limit: 13.4}
- {id: ota2_gbw, kit: sg13g2, limit: 16.9}
- {id: ota1_settle, kit: all, limit: 0.000122}
- {id: ota2_settle, kit: sky130, limit: 0.000829}
- {id: ota2_settle, kit: sg13g2, limit: 0.00062}
- {id: ota_pm, kit: all, limit: 60}
- {id: cmfb_pm, kit: all, limit: 45}
- {id: ota1_slew, kit: sky130, limit: 13.8}
- {id: ota1_slew, kit: sg13g2, limit: 2.46}
- {id: ota2_slew, kit: sky130, limit: 12.8}
- {id: ota2_slew, kit: sg13g2, limit: 3.66}
- {id: ota_swing, kit: sky130, limit: 0.533}
- {id: ota_swing, kit: sg13g2, limit: 0.25}
- {id: cmfb_error, kit: all, limit: 30}
- {id: comp_offset, kit: all, limit: 20}
- {id: comp_delay, kit: all, limit: 39}
- {id: switch_ron, kit: all, limit: 10}
- {id: clock_nonoverlap, kit: all, limit: [1, 10]}
- {id: va_match, kit: all, limit: [-1.5, 1.5]}
- {id: ktc_match, kit: all, limit: [0.9, 1.1]}
- {id: sndr_noiseless, kit: all, limit: 82}
- {id: noise_floor, kit: sky130, limit: -75.5}
- {id: noise_floor, kit: sg13g2, limit: -75.2}
- {id: bias_current, kit: sky130, limit: 1.5}
- {id: bias_current, kit: sg13g2, limit: 3}
- {id: mos_count, kit: all, limit: 150}
- {id: pex_gbw_ratio, kit: all, limit: [0.9, 1.1]}
