"""Views of the modulator for other tools: behavioural Verilog-A (veriloga), LEF abstract (lef)."""
