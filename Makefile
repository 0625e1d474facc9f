# icicle-loop. Outputs go under build/<kit>/...; generated reports under docs/.
# `make help` lists every target, one line each.
#   make all                     the main job, both kits: analysis, spec, block benches, every
#                                block laid out and signed off, the modulator top cell (GDS,
#                                DRC, LVS), its LEF and extraction, netlist, datasheet
#   make KIT=sky130 analysis     device fits, the lean plan, the first design's budget and the
#                                report docs/analysis/<kit>.md for one kit
#   make KIT=sky130 sim          OTA/bias and comparator/switch/clock benches (short form)
#   make KIT=sky130 sim-lean     the lean OTAs with their bias block, and the bias block alone
#   make KIT=sky130 sim-modulator  transistor-level modulator SNDR + current (N 4096: 25-60 min)
#   make KIT=sky130 sim-corners  modulator short form at ss/125, ff/-40 and 90 % supply (parallel)
#   make KIT=sky130 current-split  supply current by block (split-supply bench, 300 clocks)
#   make KIT=sky130 blocks       every block laid out alone, DRC/LVS/centroid with the kit's decks
#   make KIT=sky130 lean-blocks  the lean OTAs and bias block laid out and signed off alike
#   make KIT=sky130 gds          the modulator's top cell: GDS (+ PNG in docs/layout)
#   make KIT=sky130 drc lvs      the kit's DRC / LVS deck on the top cell
#   make KIT=sky130 top          gds, drc and lvs of the top cell in one run (records the area row)
#   make KIT=sky130 netlist      modulator netlist + its facts (records/<kit>/netlist.json)
#   make KIT=sky130 datasheet    docs/datasheet/<kit>.md from the committed records alone
#   make unmet                   check the committed records against the spec and the unmet list
#   make test                    the test suite, then the unmet check (what CI runs)
# Measured figures are committed under records/<kit>/ (a re-run replaces its own conditions).
KIT     ?= sky130
KITS    ?= sky130 sg13g2
PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT   ?= /opt/pdk
BUILD   := build/$(KIT)

TOPPHONY := blocks lean-blocks prims-signoff bench
.PHONY: $(TOPPHONY) top all analysis-all deps analysis devfit budget spec prims drc lvs pex sim-pex check test \
        clean sim sim-lean sim-modulator sim-corners current-split gds lef netlist datasheet kit-all unmet help

all: analysis-all  ## the main job, both kits (analysis, spec, then kit-all per kit)
	@$(MAKE) --no-print-directory spec
	@for k in $(KITS); do $(MAKE) --no-print-directory KIT=$$k kit-all || exit 1; done

# everything of one kit after its analysis, in dependency order (timed per stage)
kit-all:  ## one kit after its analysis: sim blocks top lef pex netlist datasheet (timed)
	@for t in sim blocks top lef pex netlist datasheet; do s=$$(date +%s); $(MAKE) --no-print-directory KIT=$(KIT) $$t \
	  || exit 1; echo "=== [$(KIT)] $$t: $$(( $$(date +%s) - s )) s"; done

sim:  ## OTA/bias and comparator/switch/clock/DAC benches (short form)
	$(PYTHON) -m icicle.sim.ota_benches --kit $(KIT)
	$(PYTHON) -m icicle.sim.digital_benches --kit $(KIT)

# the lean design's OTAs (with the bias block) and the bias block alone, from the lean plan
sim-lean:  ## lean OTAs, bias block and clock generator benches (short form; FULL=1, RECORD=1)
	$(PYTHON) -m icicle.sim.ota_lean_benches --kit $(KIT) $(if $(FULL),--full) $(if $(RECORD),--record)
	$(PYTHON) -m icicle.sim.bias_lean_benches --kit $(KIT) $(if $(RECORD),--record)
	$(PYTHON) -m icicle.sim.clock_lean_benches --kit $(KIT) $(if $(RECORD),--record)

sim-modulator:  ## transistor-level modulator: SNDR and current (short form, N 4096)
	$(PYTHON) -m icicle.sim.modulator_benches --kit $(KIT)

sim-corners:  ## modulator short form at ss/125, ff/-40 C and 90 % supply (parallel)
	$(PYTHON) -m icicle.sim.modulator_benches --kit $(KIT) --corners

# ms per simulated clock of the full modulator (one ngspice thread per kit, both kits at once),
# model load time; figures in build/<kit>/sim/bench/bench.json (docs/performance.md)
bench:  ## ms per simulated clock (one thread, both kits at once), model load time
	@s=$$(date +%s); for k in $(KITS); do $(PYTHON) -m icicle.sim.modulator_benches --kit $$k --bench & done; \
	  wait; echo "=== bench: both kits in $$(( $$(date +%s) - s )) s wall on $$(nproc) cores"

current-split:  ## supply current by block (split-supply bench, 300 clocks)
	$(PYTHON) -m icicle.sim.modulator_benches --kit $(KIT) --split

# every block laid out and signed off alone (a failure names its block)
blocks:  ## every block laid out alone + DRC/LVS/centroid (build/<kit>/blocks)
	$(PYTHON) -m icicle.layout.blocks --kit $(KIT) --out $(BUILD)/blocks

# the lean design's OTAs and bias block, from the lean plan record (after analysis)
lean-blocks:  ## lean OTAs + bias block laid out + DRC/LVS/centroid (docs/layout summary)
	$(PYTHON) -m icicle.layout.blocks --kit $(KIT) --design lean --out $(BUILD)/blocks-lean \
	  --png docs/layout

# the modulator laid out whole (top cell 'modulator'): GDS, then the kit's DRC and LVS decks;
# `make top` = gds drc lvs in one run (records the area row once both are clean)
TOPCMD = $(PYTHON) -m icicle.layout.blocks.top --kit $(KIT) --out $(BUILD)/top
gds:  ## the modulator's top cell: GDS (+ PNG in docs/layout)
	$(TOPCMD) --png docs/layout --steps gds
drc:  ## the kit's DRC deck on the top cell
	$(TOPCMD) --steps drc
lvs:  ## the kit's LVS deck on the top cell
	$(TOPCMD) --steps lvs
top:  ## gds, drc and lvs of the top cell in one run (records the area row)
	$(TOPCMD) --png docs/layout

# LEF abstract of the top cell (after `make top`): pins with direction, obstructions per layer
LEF_DIRS := --dir clk=INPUT --dir inp=INPUT --dir inn=INPUT --dir vcm=INPUT --dir vrefp=INPUT \
            --dir vrefn=INPUT --dir iref=INPUT --dir bit=OUTPUT --dir bitb=OUTPUT
lef:  ## LEF abstract of the top cell (after top)
	@test -f $(BUILD)/top/modulator.gds || { echo "no $(BUILD)/top/modulator.gds: run 'make KIT=$(KIT) top' first"; exit 1; }
	$(PYTHON) -m icicle.views.lef --kit $(KIT) --gds $(BUILD)/top/modulator.gds --cell modulator \
	  --out $(BUILD)/top/modulator.lef $(LEF_DIRS)

netlist:  ## modulator netlist and its facts (records/<kit>/netlist.json)
	$(PYTHON) -m icicle.datasheet --kit $(KIT) --netlist

# from the committed records only (byte-identical on a clean clone: tests/test_datasheet.py)
datasheet:  ## docs/datasheet/<kit>.md from the committed records alone
	$(PYTHON) -m icicle.datasheet --kit $(KIT)

deps:  ## install the Python dependencies (pip install -e .)
	$(PYTHON) -m pip install -q -e .

devfit:  ## device fits of one kit (build/<kit>/analysis/devfit.json, plots)
	$(PYTHON) -m icicle.analysis.devfit --kit $(KIT)

budget:  ## the first design's budget alone
	$(PYTHON) -m icicle.analysis.budget --kit $(KIT)

# devfit writes build/<kit>/analysis/devfit.json and the plots; report runs the budget on it
analysis: devfit  ## devfit, then the lean plan, budget and docs/analysis/<kit>.md
	$(PYTHON) -m icicle.analysis.report --kit $(KIT)

spec:  ## check the specification table and print it per kit
	$(PYTHON) -m icicle.spec --check
	@for k in $(KITS); do echo "## $$k"; $(PYTHON) -m icicle.spec --kit $$k; done

# primitive matrix (layout foundation): GDS + subcircuit per primitive under build/<kit>/prims
prims:  ## primitive matrix: GDS + subcircuit per primitive (build/<kit>/prims)
	$(PYTHON) -m icicle.layout.primitives --kit $(KIT) --out $(BUILD)/prims --png ''

# the primitive matrix signed off with the kit's own decks (layout foundation)
prims-signoff: prims  ## the primitive matrix signed off with the kit's own decks
	$(PYTHON) -m icicle.signoff.batch --kit $(KIT) --dir $(BUILD)/prims --steps drc,lvs \
	  --report $(BUILD)/prims/signoff.md

# parasitic extraction of the top cell (Magic, kit tech; C: coupling + ground caps, RC: plus
# wire resistance by extresist), ports in the schematic's order (after `make top`)
pex:  ## parasitic extraction of the top cell, C and RC (after top)
	@test -f $(BUILD)/top/modulator.gds || { echo "no $(BUILD)/top/modulator.gds: run 'make KIT=$(KIT) top' first"; exit 1; }
	@for m in C RC; do $(PYTHON) -m icicle.signoff pex --kit $(KIT) --gds $(BUILD)/top/modulator.gds \
	  --cell modulator --spice $(BUILD)/top/modulator.spice --workdir $(BUILD)/top/pex --mode $$m || exit 1; done

# post-layout SNDR and current (extracted top, C), tt at nominal and 90 % supply
sim-pex:  ## post-layout SNDR and current, tt at nominal and 90 % supply
	$(PYTHON) -m icicle.sim.modulator_benches --kit $(KIT) --corners --pex C --conds tt:27:1.0,tt:27:0.9

# every measured figure against the spec table
check:  ## every committed figure (records/<kit>/figures) against the spec
	$(PYTHON) -m icicle.check --kit $(KIT)

# the tests read each kit's budget (build/<kit>/analysis): build it first.  The kits run side
# by side (the plan is one Python thread per kit; each kit's log is printed when both end)
analysis-all:  ## analysis of every kit in KITS (in parallel, logs in build/analysis-<kit>.log)
	@mkdir -p build; for k in $(KITS); do \
	  ( $(MAKE) --no-print-directory KIT=$$k analysis > build/analysis-$$k.log 2>&1; \
	    echo $$? > build/analysis-$$k.rc ) & \
	done; wait; rc=0; for k in $(KITS); do cat build/analysis-$$k.log; \
	  [ "$$(cat build/analysis-$$k.rc)" = 0 ] || { echo "analysis of $$k failed"; rc=1; }; \
	done; exit $$rc

# every test runs (no skip, xfail or deselection); the unmet list is checked and printed last.
# The test files run in two pytest runs side by side, one per core (TESTS_A, and TESTS_B: every
# other file), balanced by their measured times (the longest: tests/test_ota_lean.py in A and
# tests/test_ota.py in B, about 13 and 9 min on 2 cores); then TESTS_END alone: test_cli
# watches build/ for writes, and the end-of-run checks read the decks and planted files of both
# runs (the two logs named in the environment). tests/test_config.py holds the three lists to
# every test file. Caches both runs may build (the OTA trims, the A_VT) are locked (filelock).
TESTS_END := tests/test_cli.py tests/test_run_end.py
TESTS_A   := tests/test_ota_lean.py tests/test_signoff.py tests/test_block_layout.py \
             tests/test_top_layout.py tests/test_noise_repeats.py tests/test_lvs_exact.py \
             tests/test_clock_lean.py tests/test_lean.py tests/test_antenna.py \
             tests/test_bias_lean.py tests/test_modulator.py
TESTS_B   := $(filter-out $(TESTS_A) $(TESTS_END),$(sort $(wildcard tests/test_*.py)))
PYTEST    := $(PYTHON) -m pytest -q -p no:cacheprovider --durations=8

test: analysis-all  ## analysis-all, every test (two runs side by side), then the unmet check (what CI runs)
	@t=$$(mktemp -d); export ICICLE_DECK_LOG=$$t/decks.txt ICICLE_FAULT_LOG=$$t/faults.txt; \
	echo "tests: two pytest runs side by side ([a], [b]; lines as they complete), then $(TESTS_END)"; \
	( $(PYTEST) --basetemp=$$t/a $(TESTS_A) 2>&1; echo $$? > $$t/a.rc ) | sed -u 's/^/[a] /' & \
	( $(PYTEST) --basetemp=$$t/b $(TESTS_B) 2>&1; echo $$? > $$t/b.rc ) | sed -u 's/^/[b] /' & \
	wait; \
	$(PYTEST) --basetemp=$$t/end $(TESTS_END); e=$$?; \
	a=$$(cat $$t/a.rc 2>/dev/null); b=$$(cat $$t/b.rc 2>/dev/null); \
	echo "pytest exit codes: a $${a:-none}, b $${b:-none}, end $$e"; rm -rf $$t; \
	[ "$$a" = 0 ] && [ "$$b" = 0 ] && [ "$$e" = 0 ]
	$(PYTHON) -m icicle.unmet

unmet:  ## the committed records against the spec and the unmet list; prints the list
	$(PYTHON) -m icicle.unmet

clean:  ## remove build/
	rm -rf build .pytest_cache

# every target of the .PHONY list with its `## ` note, one line each (tests/test_config.py
# holds the two lists equal)
help:  ## this list
	@awk -F':[^#]*## ' '/^[a-z][a-z0-9-]*:[^=]*## /{printf "  %-15s %s\n", $$1, $$2}' $(firstword $(MAKEFILE_LIST))
