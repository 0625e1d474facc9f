# The statement of work's required figures, as given. The specification table (spec.yaml) must
# carry a row for each, with a limit at least as strict: no limit is weaker than its figure.
# kind: min = figure must be >= limit; max = figure must be <= limit; eq = nominal value.
sndr_peak:   {figure: peak SNDR, unit: dB, kind: min, value: 72, kits: [sky130, sg13g2],
              conditions: "10 kHz band, OSR 128, nominal supply"}
sndr_90pct:  {figure: peak SNDR at 90 % supply, unit: dB, kind: min, value: 72, kits: [sky130, sg13g2],
              conditions: "10 kHz band, OSR 128, VDD = 0.9 x nominal"}
osr:         {figure: oversampling ratio, unit: "", kind: eq, value: 128, kits: [sky130, sg13g2]}
bandwidth:   {figure: signal bandwidth, unit: kHz, kind: min, value: 10, kits: [sky130, sg13g2]}
current:     {figure: total supply current, unit: uA, kind: max, value: 100, kits: [sky130, sg13g2]}
area:        {figure: block area, unit: mm2, kind: max, value: 0.04, kits: [sky130, sg13g2]}
supply_sky130: {figure: supply voltage, unit: V, kind: eq, value: 1.8, kits: [sky130]}
supply_sg13g2: {figure: supply voltage, unit: V, kind: eq, value: 1.2, kits: [sg13g2]}
