# icicle-loop

A generator of switched-capacitor delta-sigma modulators as integrated blocks, on two open
process kits, from one design source: SKY130 (`sky130A`, 1.8 V) and IHP SG13G2
(`ihp-sg13g2`, 1.2 V). First release: second-order, 1-bit, fully differential, OSR 128,
10 kHz band. The specification is [spec/spec.yaml](spec/spec.yaml) (brief figure beside each
limit).

## Two commands

On a fresh `chip` machine (tools below on PATH, kits in `$PDK_ROOT`, default `/opt/pdk`):

```sh
make deps all      # install the Python dependencies, then build the main job for both kits
make test          # run the tests (what CI runs: .ci/run)
```

`make all` currently builds, for each kit, the device characterisation, the loop budget and
the analysis report `docs/analysis/<kit>.md`, then checks and prints the specification.
GDS, LEF, post-layout simulation and datasheets join it as their issues land.

Single steps: `make KIT=sky130 analysis`, `make KIT=sg13g2 devfit`, `make spec`,
`make KIT=sky130 prims` (primitive layouts), `make clean`. Outputs go under `build/<kit>/`.

## Tools and where they come from

| tool | used for | source |
|---|---|---|
| ngspice 45 | all simulation | the `chip` machine (PATH) |
| Magic 8.3, Netgen 1.5 | SKY130 DRC/LVS/extraction; SG13G2 property LVS, extraction | the `chip` machine |
| KLayout 0.30 (`klayout` and the `klayout` Python module) | layout generation, SKY130 `sky130A_mr.drc`, SG13G2 `run_drc.py` / `run_lvs.py` | machine; Python module from PyPI |
| `$PYTHON_EXE` (/opt/eda/bin/python3) | runs the IHP decks | the `chip` machine |
| Python 3.11 + numpy, scipy, matplotlib, pyyaml, pytest, klayout | generator, analysis, tests | PyPI (`make deps`, `pyproject.toml`) |
| process kits `sky130A`, `ihp-sg13g2` | models, rule decks, tech files | `$PDK_ROOT` |

Every package the brief names is served by PyPI; none is substituted.

## Where things are

- `kits/<kit>/` every kit-specific fact (models and corners by effect, devices, capacitor,
  layer map and rules, sign-off decks). A new kit is a new folder.
- `spec/` the specification table and the brief's figures it is checked against.
- `src/icicle/` `kit.py`, `spec.py`, `sim/` (ngspice runner), `analysis/` (device fits, loop
  model, SNDR analyser, budget), `layout/` (own primitives on `klayout.db`), `signoff/`
  (DRC/LVS/PEX with the kits' own decks).
- `benches/` ngspice control scripts (`<block>_tb-<analysis>.spice`); each run leaves a
  runnable copy of its deck in its build folder.
- `docs/analysis/` generated reports; `tests/` pytest (own inputs in `tests/cases/`).
