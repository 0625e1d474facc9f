# Drawing data for the sign-off harness's own test layouts (tests/cases/signoff_layouts.py):
# layer numbers and the few rule values a hand-drawn single-metal MOSFET needs, per kit.
# Values from the kits' rule manuals / toolchain notes; all on the 5 nm grid.
sky130:
  grid: 0.005
  layers:
    diff: [65, 20]
    tap: [65, 44]
    poly: [66, 20]
    nimp: [93, 44]
    pimp: [94, 20]
    npc: [95, 20]          # needed around poly contacts
    nwell: [64, 20]
    met1: [68, 20]
    met1_label: [68, 5]
    met1_pin: [68, 16]
  # contact stack from diffusion/poly to met1: cut layer, landing metal, cut size/space,
  # metal enclosure of the cut (across, along the strip)
  stack:
    - {cut: [66, 44], metal: [67, 20], size: 0.17, space: 0.17, enc: [0.0, 0.08], space_metal: 0.17}
    - {cut: [67, 44], metal: [68, 20], size: 0.17, space: 0.19, enc: [0.03, 0.06], space_metal: 0.14}
  diff_enc_cont: 0.06      # licon.5
  tap_enc_cont: 0.12       # licon.7
  cont_gate: 0.055         # licon.11
  cont_poly_diff: 0.19     # licon.14 (poly contact to diff)
  poly_enc_cont: 0.08      # licon.8a
  npc_enc_cont: 0.1
  poly_ext: 0.13           # poly.8
  poly_space: 0.21
  imp_enc: 0.125           # nsdm/psdm enclose diff/tap
  nwell_enc: 0.18
  met1_width: 0.14
  met1_space: 0.14         # met1.2 (the planted spacing fault cuts this by one grid step)
  met1_space_rules: [met1.2, m1.2]     # names the decks give that rule (Magic, KLayout)
  met1_area: 0.083
  tap_gap: 0.3             # source rail to tap
sg13g2:
  grid: 0.005
  layers:
    diff: [1, 0]
    tap: [1, 0]
    poly: [5, 0]
    nimp: null
    pimp: [14, 0]
    npc: null
    nwell: [31, 0]
    met1: [8, 0]
    met1_label: [8, 25]
    met1_pin: [8, 2]
  stack:
    - {cut: [6, 0], metal: [8, 0], size: 0.16, space: 0.18, enc: [0.0, 0.05], space_metal: 0.18}
  diff_enc_cont: 0.07      # Cnt.c
  tap_enc_cont: 0.07
  cont_gate: 0.11          # Cnt.f
  cont_poly_diff: 0.14     # Cnt.e
  poly_enc_cont: 0.07      # Cnt.d
  npc_enc_cont: 0.0
  poly_ext: 0.18           # Gat.c
  poly_space: 0.18
  imp_enc: 0.3             # pSD.i (pSD around a pfet gate; pSD.c 0.18 for Activ)
  nwell_enc: 0.31
  met1_width: 0.16
  met1_space: 0.18         # M1.b (the planted spacing fault cuts this by one grid step)
  met1_space_rules: [M1.b]
  met1_area: 0.09
  tap_gap: 0.4
