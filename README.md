# icicle-loop

A generator of switched-capacitor delta-sigma modulators as integrated blocks, on two open
process kits, from one design source: SKY130 (`sky130A`, 1.8 V) and IHP SG13G2
(`ihp-sg13g2`, 1.2 V). First release: second-order, 1-bit, fully differential, OSR 128,
10 kHz band. The specification is [spec/spec.yaml](spec/spec.yaml) (the statement of work's
required figure beside each limit; limits never change).

## Two commands

On a fresh `chip` machine (tools below on PATH, kits in `$PDK_ROOT`, default `/opt/pdk`):

```sh
make deps all      # install the Python dependencies, then build the main job for both kits
make test          # run the tests, then check the unmet list (what CI runs: .ci/run)
```

## Status

Not released: figures are still unmet. The one list of unmet figures and unbuilt parts of the
statement of work is [spec/unmet.yaml](spec/unmet.yaml); `make unmet`
(`python3 -m icicle.unmet`) checks it against the committed records and prints it, and CI
prints it last with its count. Today it holds, on both kits: the area (0.13 / 0.15 mm2 against
0.04); the first design's OTA rows that fail at the hot or skewed corners of the full form or
against the lean plan's derived limits (settling, phase margin, GBW; on SG13G2 also the DC gain
at ff/125 C); the corners the modulator runs have not covered; SNDR with noise, the noiseless
floor and the noise floor, post-layout SNDR, the Monte Carlo, the planted faults at SNDR level
and in the top cell, `make signoff` and the phase-2 variants; on SG13G2 the
supply current (158.5 uA against 100) and the modulator's noise run twice (the first design's
continuous transient aborts); on SKY130 the SNDR at 90 % supply at ff/-40 C (71.7 dB, N 4096),
the kT/C match (0.896 against 0.9, 4544 samples, sd 0.018) and the Verilog-A model's match to
the transistor level.

The lean redesign's plan (single-stage cascode OTAs, one SC CMFB each) is in
`docs/analysis/<kit>.md` (`make KIT=<kit> analysis` prints it, with every option it weighed),
its record in `build/<kit>/analysis/lean.json`. It sizes Cs1 for a corner target of 72 dB plus
a margin it derives from its own design at the worst condition at 90 % supply: the analyser's
bias at the spec runs' N 16384 against N 65536, and three times the spread of one N 16384
estimate with noise and of a 30-draw mismatch Monte Carlo (capacitor ratios from the kit's
plate mismatch, the comparator's offset at the spec's limit), never below 2 dB (3.30 dB on
SKY130, 3.38 dB on SG13G2); no planted fault enters the plan. The lean OTAs and their bias block (every bias
from one reference pin, legs of ~0.1-0.2 uA) are drawn from that record
(`icicle.circuits.ota_lean`) and held to the spec and to the plan at transistor level (`make
KIT=<kit> sim-lean`, records with `design: lean`); `make KIT=<kit> lean-blocks` lays them out
and signs them off, every matched group a common centroid in x and in y (the summary
`docs/layout/<kit>-lean-blocks.txt` prints each group's offsets; a matched device is at least
two units, the plan sizes it so); `python3 -m icicle.sim.ota_lean_pex --kit <kit>` extracts
OTA1 from its layout and runs its AC and settling benches on both netlists (records with
`view: extracted`). The lean clock generator (`icicle.circuits.clock_lean`: two phases, their
early versions and complements from the one clock pin; each delay a copy of a bias current
discharging a kit plate, no long-L delay cell) is benched at tt 27 C, ss 125 C, ff -40 C and
ss -40 C (90 % supply) on every edge, its non-overlap read at VDD/2 and at 10/90 %, every node
against the rails (`sim-lean`); its bias current is chosen by simulation and recorded
(`records/<kit>/clock_bias.json`, `python3 -m icicle.sim.clock_lean_benches --kit <kit>
--tune`), and `lean-blocks` draws and signs it off with the OTAs. The first design's blocks keep groups with no common centroid (single-unit
members, the integrator arrays' p and n rows): the check fails them and the unmet list names
them by block and group.
The CMFB switches are sized by the plan from the levels they pass, simulated at every
condition of the full form (`lean_bias.cmfb_switch`, `benches/device/tg_tb-ron.spice`): OTA1
settles at every condition on both kits. On the list for the lean blocks: the plan's
194 / 183 MOSFETs against the 150 of the mos_count row (the bias block's replica stacks hold
it under 1.5 / 3 uA); OTA2's settling at ss -40 C and 90 % supply on both kits and SG13G2's
OTA2 step rate there (the bench's integrator transmission gates barely conduct at the cold
slow corner; the lean switches are to come); SKY130's OTA2 step rate at the slow corners
(10.7-12.7 V/us against the first design's 12.8: its step no longer slews, so the bench reads
the linear rate); SG13G2's OTA1 settling at ff 125 C (2.4e-4); OTA1 extracted from its layout
(settling 2.9e-4 on SKY130, 1.4e-4 on SG13G2; SKY130's unity-gain frequency 0.84 of the
schematic's); SG13G2's linear swing at 125 C (0.203 V against 0.25); the OTA1 + OTA2 current
against the tests' targets (SKY130 4.65 uA against 4, SG13G2 30.2 uA against 19: the plan's
margin now its own, 3.3-3.4 dB); and the planted 'Cs1 halved', which the plan's prediction
no longer catches at any condition (73.1 / 73.5 dB at the least: the design is not weakened
for it).

The hand analysis takes its device relations from the reference documents and corrects them by
fits to ngspice (`icicle.analysis.devfit`): gm = 2 I_D / V_eff and gds = lambda I_D, hence the
intrinsic gain (MOS Device Equations and Matching, small-signal gm, gds, gb); the square law
(same document, Triode and Active regions); lambda against L (same document, Derivation of I_D
vs V_DS with channel-length modulation). Matched pairs are planned at the V_eff and L of the
matching rules (same document, Matching, Rule of thumb 1 and Rule of thumb 2).

## Measured records

Every figure the datasheets cite is committed under `records/<kit>/` (sim/measured.py):
`figures/<bench>.json` (one record per spec row and condition, with the command that re-makes
it and the hash of the netlist it was measured on), `bitstreams/<tag>.bits|.json` (modulator
bitstreams, one bit per line, and conditions), `netlist.json`, `current_split.json`,
`vs_transistor.json`. A bench re-run replaces the records of its own conditions and keeps
every other; tests never write there. Figures of planted copies are to be kept apart in
`records/<kit>/faults/` (sim/measured.py writes that folder apart from the design's figures,
and the unmet check requires each of its records to fail its row); no command records one yet,
so no kit has that folder.

## Noise that repeats

Every random number a bench draws comes from a seed the simulator honours, so the same deck
gives the same samples on every run (`icicle.sim.seeding`): the kT/C bench's sources are
`trrandom` under `.option seed=N` (this ngspice build does not seed `trnoise`), the
modulator's noise run takes PWL sequences drawn in Python with a fixed seed, the Monte Carlo
benches `setseed N` and redraw every sample with `mc_source`, the Verilog-A model takes its
seed as a parameter. The ngspice runner refuses a deck with a random source this build cannot
seed, or one the deck leaves unseeded, before it writes anything;
`tests/test_noise_repeats.py` runs each such bench's short form twice in two run folders and
requires the same samples, byte for byte; `tests/test_run_end.py`, after every other test,
reads every deck the test run wrote again and holds each bench that draws random numbers to
that list.

## Tests and their time

`make test` (what `.ci/run` runs) first runs the analysis of both kits side by side, then the
test files in two pytest runs side by side, one per core (`TESTS_A` and `TESTS_B` in the
Makefile, balanced by their measured times; their progress lines carry `[a]` and `[b]`), then
`tests/test_cli.py` (it watches `build/` for writes) and the end-of-run checks, which read the
decks and planted files both runs listed. `tests/test_config.py` holds the three lists to every
test file. Caches both runs may build (the first design's OTA trims, the comparator's A_VT) are
built under a lock file by the first that needs them.

What keeps it short, each held to the slower form it replaced:
- the behavioural loop and the budget's settling search run in C (`src/icicle/analysis/*.c`,
  built at run time with exact IEEE flags): the same bits as the same equations on Python
  floats (`tests/test_dsm.py`);
- a SKY130 deck loads only the continuous models of its corner section, not the section's
  legacy discrete models (RF, vpp caps, SONOS, SRAM; `section_skip` in
  `kits/sky130/kit.yaml`): 0.2 s in place of 5-9 s per deck, every device's currents equal to
  15 digits at every corner section (`tests/test_kit_models.py`); the mismatch section is
  loaded whole (without the legacy files its Monte Carlo draws would be other samples);
- the first design's budget is computed once per process for the same fits file; the plan runs
  a level deck of the same content once.

Measured on 2 cores (`taskset -c 0,1`, this machine): `make analysis-all` 10.2 min
(611-626 s; it was 18.5 min), `docs/analysis/` byte-identical; the test files one after
another 84 min (5044 s, 888 passed, before the budget and level caches).

## Planted faults

A planted fault is a file under `tests/faults/` (a patch, or for the layout a script), never a
switch in the product: a test applies it to a copy of the generated netlist text, layout or
source and runs the check that must catch it (the benches take a block's text in place of the
generated one: `texts=`). Each file's first line says it is a deliberate test bug;
`tests/test_faults.py` holds the fixed list of files and the test that applies each, and
holds `src/` free of fault parameters, options, functions, locals and fault-keyed tables (what
its scanner still finds stands on the unmet list by name). A patch that no longer applies
to the generated text fails its test (`tests/cases/patches.py`: exact hunks, no fuzz). The
applier lists every file it applies; `tests/test_run_end.py`, after every other test, fails
on a listed file that no test applied in the run. The starved tail's fraction is fixed in
its patch (its `Tail fraction:` line); the plan holds no fault.
`make datasheet` renders `docs/datasheet/<kit>.md` from these records alone (byte-identical
on a clean clone).

`make all` builds, for each kit: the device characterisation, loop budget and analysis report
`docs/analysis/<kit>.md`; the specification check; the OTA/bias and comparator/switch/clock
benches (short form); the block layouts (GDS) signed off with the kit's own DRC and LVS decks
plus the centroid check; the modulator top cell (GDS, DRC, LVS), its LEF and its parasitic
extraction; the modulator netlist and its facts; and the datasheet `docs/datasheet/<kit>.md`,
which lists every spec row with its worst measured margin or 'not measured'. Each stage prints
its time (~6 min for both kits on 8 cores). The transistor-level modulator runs (SNDR, current)
take 55-95 min per kit (SKY130) and ~2.3 h segmented (SG13G2) and run separately:
`make KIT=<kit> sim-corners`, then `make KIT=<kit> datasheet`. Post-layout runs (extracted top cell, C): `make KIT=<kit> sim-pex`
(SKY130 ~2 s per clock loaded; SG13G2 needs the segmented runner, see docs/performance.md).

Sign-off of a block (`make KIT=<kit> lean-blocks`, `blocks`; `python3 -m icicle.signoff
drc|antenna|lvs|pex`):
- **DRC** with the kit's full decks (density and fill only on a finished tile).
- **Antenna** with the kit's own check: SG13G2 `run_drc.py --antenna_only` (cumulative metal
  and via ratios), SKY130 Magic `antennacheck` (the kit tech file's `model partial` rules).
  Where the layout engine's own estimate of a net's ratio reaches the kit's rule, the block
  gets the kit's protection diode on that net (SG13G2 `dpantenna` in an n-well region of its
  own, SKY130 `diode_pw2nd_05v5`), drawn by the project and listed in the block's flat LVS
  netlist (physical only: the benches simulate the circuit without it; the extracted views
  carry it). Never on the OTA inputs.
- **LVS exact per device and by port order:** the kit's flows (SG13G2 also IHP's
  `run_lvs.py`), netgen run with a project setup that sources the kit's and tightens the size
  properties the kit's setup compares on every sized device from 1 % to below one grid step
  of the largest value: W and L, or what the kit compares in their place (SG13G2's `cap_cmim`:
  an area and a perimeter derived from w and l, which it deletes). Its log line counts only
  the cells it tightened and names each one whose W and L were deleted; a sized device with
  nothing left to tighten fails. netgen matches each device by connectivity, parallel copies
  merged; the finger census (per model, L and W per finger: the number of fingers, so the
  multiplicity too, and a +-1 step pair of plates netgen merges by added area); and the
  schematic's `.subckt` port order held against the block's declared order (a parent
  connects by position; every flow matches pins by name). Planted copies:
  `tests/faults/lvs/`, `tests/test_lvs_exact.py`. A size off the kit's grid, in a schematic
  handed to LVS or in a block's devices, fails in one line naming the device and the grid
  before any tool runs.

Bad input fails in one line (`<command>: error: ...`, exit 2) before any simulation or drawing
and leaves `build/` and `records/` untouched (`icicle.cli`, `tests/test_cli.py`): an unknown
kit, a missing `$PDK_ROOT` or process-kit folder, a missing tool (ngspice, magic, ...), an N the
SNDR analyser cannot use, a malformed or unknown corner condition, an unknown view, an
option the product does not have (`--fault`: planted faults are tests' files).

Single steps (outputs under `build/<kit>/`):

| command | what |
|---|---|
| `make KIT=sky130 analysis` | device fits (`benches/device/`), MIM corners, the lean plan (printed; `build/<kit>/analysis/lean.json`), the first design's budget, `docs/analysis/<kit>.md` |
| `python3 -m icicle.analysis.devfit --kit K --refit build/K/analysis/device` | the device fits again from the run folders, without simulating (fits at 6 significant digits, plots at 4: the same bytes on any BLAS kernel, thread count or SIMD level) |
| `python3 -m icicle.analysis.lean --kit K` | the lean plan alone, sized for the corner target of its own margin, with its behavioural SNDR at the corners |
| `make spec` | check the specification table and print it per kit |
| `make KIT=sky130 sim` | OTA/bias + digital block benches, figures to `records/<kit>/figures/` |
| `make KIT=sky130 sim-modulator` | transistor-level modulator: SNDR and current (short form, N 4096) |
| `make KIT=sky130 sim-corners` | modulator short form at ss/125, ff/-40 C and 90 % supply (parallel) |
| `python3 -m icicle.sim.modulator_benches --kit sg13g2 --corners --segmented --conds tt:27:1.0` | segmented run (restart after an abort; SG13G2, see docs/performance.md) |
| `make bench` | ms per simulated clock (one thread, both kits at once), model load time |
| `make KIT=sky130 current-split` | supply current by block (split-supply bench, 300 clocks) |
| `make KIT=sky130 blocks` | every block laid out alone + DRC/LVS/centroid under `build/<kit>/blocks/` |
| `make KIT=sky130 gds drc lvs` | modulator top cell: GDS (+ PNG in docs/layout), then the kit's DRC, LVS |
| `make KIT=sky130 top lef pex` | the same in one run (records the area row), LEF, extraction (C and RC) |
| `make KIT=sky130 sim-pex` | post-layout SNDR and current, tt at nominal and 90 % supply |
| `python3 -m icicle.sim.modulator_benches --kit K --cm-error RUN_DIR...` | in-situ integrator CM (cmfb_error) of finished continuous runs (every `--corners` run records it) |
| `python3 -m icicle.sim.modulator_benches --kit K --noise` | run with kT/C + OTA noise (seeded PWL sources at the input pins) |
| `python3 -m icicle.views.va_vs_transistor --kit K` | Verilog-A model vs the exported transistor runs |
| `make KIT=sky130 netlist` | modulator netlist (`build/<kit>/modulator/`) and its facts (`records/<kit>/netlist.json`) |
| `make KIT=sky130 datasheet` | `docs/datasheet/<kit>.md` from the committed records alone |
| `make unmet` | the committed records against the spec and the unmet list; prints the list |
| `make KIT=sg13g2 prims-signoff` | primitive matrix, signed off with the kit's own decks |
| `make KIT=sky130 check` | every committed figure (`records/<kit>/figures/`) against the spec |
| `python3 -m icicle.sim.ota_lean_benches --kit K [--full] [--record]` | the lean OTAs (one SC CMFB each) at transistor level with their bias block (one reference current at its pin), `benches/ota_lean_tb-{ac,swing,settle,noise}.spice`: short form tt 27 C nominal, ss 125 C and ff -40 C at 90 % supply; `--full` every corner, temperature and both supplies; `--record` writes `records/<kit>/figures/ota_lean.json` (design `lean`) and `records/<kit>/ota_lean.json` |
| `python3 -m icicle.sim.bias_lean_benches --kit K [--record]` | the lean bias block, `benches/bias_lean_tb-{op,start}.spice`: every output level and copy current against the plan, start-up from 0 V with both OTAs as load, supply current (row bias_current), at the OTA benches' three conditions; `--record` writes `records/<kit>/figures/bias_lean.json` |
| `python3 -m icicle.sim.clock_lean_benches --kit K [--tune] [--record]` | the lean clock generator, `benches/clock_lean_tb-tran.spice`, at the four conditions: each edge's non-overlap (late to early, late to late, complement to early) and early/late lead at VDD/2 and 10/90 %, every node's excursion past the rails, the supply current; `--tune` chooses and records the bias current (`records/<kit>/clock_bias.json`), `--record` writes `records/<kit>/figures/clock_lean.json` (row clock_nonoverlap, design `lean`) |
| `python3 -m icicle.sim.ota_lean_benches --kit K --write DIR` | the filled lean-OTA decks with their `models.inc` and `dut.inc`, not simulated: `cd DIR/<run> && ngspice deck.spice` |
| `python3 -m icicle.sim.ota_benches --kit K [--full]` | OTA/bias benches (short form; `--full`: all corners, MC) |
| `python3 -m icicle.sim.digital_benches --kit K [--full]` | comparator, switch, clock generator, DAC benches |
| `python3 -m icicle.sim.modulator_benches --kit K` | transistor-level modulator, bitstream + SNDR |
| `python3 -m icicle.layout.placer --kit K --check` | placer/router demo cells with the centroid check |
| `python3 -m icicle.layout.blocks --kit K --out build/K/blocks` | block layouts with sign-off table |
| `python3 -m icicle.views.veriloga --kit K --compare` | behavioural Verilog-A model (OpenVAF/OSDI) vs Python |
| `python3 -m icicle.views.lef --kit K --gds G --cell C --out X.lef` | LEF abstract |
| `make clean` | remove `build/` |
| `make help` | every make target, one line each |

Python entry points need `PYTHONPATH=src` unless `make deps` installed the package.

## Tools and where they come from

| tool | used for | source |
|---|---|---|
| ngspice 45 | all simulation | the `chip` machine (PATH) |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice | the `chip` machine |
| OpenROAD | reads the LEF back in the tests | the `chip` machine |
| Magic 8.3, Netgen 1.5 | SKY130 DRC/LVS/extraction; SG13G2 property LVS, extraction | the `chip` machine |
| KLayout 0.30 (`klayout` and the `klayout` Python module) | layout generation, SKY130 `sky130A_mr.drc`, SG13G2 `run_drc.py` / `run_lvs.py` | machine; Python module from PyPI |
| `$PYTHON_EXE` (/opt/eda/bin/python3) | runs the IHP decks | the `chip` machine |
| C compiler (`cc`, gcc 12) | the behavioural loop and the settling search in C (`src/icicle/analysis/*.c`, built at run time into the temporary folder, exact IEEE flags, no host-specific instruction set) | the `chip` machine (Debian's gcc; `.ci/run` installs it when missing) |
| Python 3.11 + numpy, scipy, matplotlib, pyyaml, pytest, klayout | generator, analysis, tests | PyPI (`make deps`, `pyproject.toml`) |
| process kits `sky130A`, `ihp-sg13g2` | models, rule decks, tech files | `$PDK_ROOT` |

Every package the statement of work names is served by PyPI; none is substituted.

## Where things are

- `kits/<kit>/` every kit-specific fact (models and corners by effect, devices, capacitor,
  layer map and rules, sign-off decks). A new kit is a new folder. Each MIM capacitor fact
  names the kit file it stands in (`capacitor.sources`; `tests/test_kit_capacitor.py` reads
  them and checks capacitance and mismatch against ngspice).
- `spec/` the specification table, the statement of work's required figures it is checked
  against (`required.yaml`), and the unmet list (`unmet.yaml`).
- `records/<kit>/` the committed measured records (above).
- `src/icicle/` `kit.py`, `spec.py`, `check.py` (measured vs spec), `sim/` (ngspice runner,
  bench drivers), `analysis/` (device fits, loop model, SNDR analyser, budget, report),
  `circuits/` (ota, bias, comparator, switches, clockgen, dac, modulator; kit-neutral),
  `layout/` (own primitives on `klayout.db`, placer, router, centroid check, block layouts),
  `signoff/` (DRC/LVS/PEX with the kits' own decks), `views/` (LEF, Verilog-A).
- `veriloga/` behavioural Verilog-A model of the modulator.
- `benches/` ngspice control scripts (`<block>_tb-<analysis>.spice`); each run leaves a
  runnable copy of its deck in its build folder.
- `docs/analysis/` generated reports; `tests/` pytest (own inputs in `tests/cases/`).
