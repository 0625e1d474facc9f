# Modulator simulation speed, current and convergence (measured)

Machine: `chip`, 8 cores (`nproc`), shared: other ngspice runs on it kept the load average at
7-10 during every measurement below, so wall times are inflated. Each figure is therefore given
as ngspice's own CPU time (`Transient analysis time`, one thread, `set num_threads=1`) per
simulated clock cycle where available, plus time points and Newton iterations per cycle, which
do not depend on the load. ngspice-45. Bench: `benches/modulator_tb-tran.spice`, tt 27 C,
nominal supply, -3 dBFS, `tran 10n` unless stated. Reproduce: `PYTHONPATH=src python3 -m
icicle.sim.modulator_benches --kit K [--n N] [--options ".option trtol=20"] [--tag T]`.

## Device count

| version | MOSFETs (SKY130 / SG13G2) | notes |
|---|---|---|
| bootstrapped input, Cs2 and DAC switches (before) | 375 / - | 12 bootstrapped switches x (9 MOS + 1 MIM) |
| TG sampling and DAC switches (now, `modulator.build` default) | 291 / 296 | see `modulator.py` for the settling argument |

## SKY130: speed measures (60 simulated cycles each unless stated)

| measure | CPU ms/cycle | wall ms/cycle (loaded) | points/cycle | iterations/point | effect |
|---|---|---|---|---|---|
| before: bootstrapped switches, 40 cycles | - | 1045 | ~185 | ~6.7 | reference |
| TG switches (291 MOS) | 791 | 877 (614 at 300 cycles) | 165 | 4.7 | total current 61.6 -> 45 uA |
| + `.option trtol=20` | 514 | 591 | 84 | 5.6 | SNDR 73.8 -> 39.3 dB at N = 4096: rejected |
| + `.option reltol=3e-3` (instead of trtol) | 544 | 638 | 81 | 5.6 | not taken (Newton accuracy, not LTE) |
| `.option method=gear` | 1096 | 1193 | 266 | 4.9 | slower: rejected |
| `tran 20n` (max step) | 705 | 787 | 151 | 4.8 | small gain; issue saw SNDR move 8 dB at 20n: rejected |
| `.option klu` (instead of Sparse 1.3) | 351 | 390 | 165 | 4.7 | same points and iterations: the linear solve was ~55 % of the time; taken as bench default |
| `.option klu trtol=20` | 346 | 403 | 84 | 5.6 | no gain over KLU alone; trtol=20 costs 34 dB SNDR (below): rejected |

Per Newton iteration: Sparse 0.78 ms (SKY130), 1.54 ms (SG13G2, PSP); KLU 0.46 ms (SKY130),
1.01 ms (SG13G2). SG13G2 with KLU: 777 ms/cycle CPU, 160 points/cycle (60 cycles, the only
SG13G2 KLU run that completed).

Where the time points go (SKY130, TG version, 30 cycles, histogram of the accepted points over
the clock phase): ~48 points in the first 20 ns after each clock edge (clock generator chain,
comparator regeneration, switch edges, OTA slewing) and one point per 10 ns (the `tran` max
step) in the rest of the phase: ~100 of ~136 points per cycle are edge points. The floor is the
max step (39 points/cycle at 10 ns).

Cost per Newton iteration is ~1 ms for ~291 devices (~3.5 us per device evaluation, BSIM4 with
the kit's bins, on a loaded machine): the 50 ms/cycle target would need <= ~50 iterations per
cycle, i.e. fewer than the two clock edges alone take. Not reached: best measured 351 ms/cycle
CPU (KLU; the trtol=20 figures are void, see SNDR).

The bit pattern of a 60-cycle run is not a usable comparison between options: the 1-bit loop is
chaotic and patterns diverge within the first cycles after start-up (equal fraction 0.63-0.72
against the default-option run, first difference at cycle 0-1 of the record). Option effects are
judged on SNDR at N = 4096 instead (below).

## SG13G2: convergence

Every SG13G2 transient of the full modulator aborts with `Timestep too small` (reported node
`iref`, sometimes `xclkgen.clkb`, `xclkgen.e1`, `xclkgen.xnand1.x`); the time of failure moves
with any change (1.2-80 us).

Findings (raw dumps of all nodes up to the failing point):
- Every failure occurs at a late-phase edge (phi1 or phi2 starting to rise).
- With trapezoidal integration, phase nodes ring point to point (phi2e 1.14 / 1.24 / 1.16 /
  1.23 V on successive points; clkb +-0 alternating).
- Weakly driven nodes are kicked above the supply at these edges: the clock generator's delay-cell
  output e2 (L = 12 Lmin driving another L = 12 Lmin gate) to 1.41 V, the comparator's SR-NOR
  series node to 1.39 V, StrongARM outputs to 1.36 V (supply 1.2 V).
- The StrongARM tail is not floating in the current drawing: in reset the input pair ties it
  to x/y (reset to VDD), it sits at Vin,cm - Vt (0.45-0.56 V in the dumps).
- Bootstrapped switches: their regenerative turn-on also aborted runs (a clock generator + two
  bootstrapped switches alone aborted at 31 us; each alone ran 40 us). Replacing them by TGs
  moved the failure from ~10 us to 74-80 us but did not remove it.
- Options tried, all still abort: `method=gear` (earlier: 2-3 us), gear + trtol, `xmu=0.4`,
  `itl4=100`, `reltol=1e-4`, `abstol=1e-10 vntol=1e-5`, `gmin=1e-15`, `tran 2n`, a 5 ns clock
  pin edge (with and without gear).

- Static node check (flattened netlist, both kits): every node has at least one MOSFET
  channel (drain/source) or a pin on it; no node is tied to gates and capacitor plates only.
  Nodes that float in one phase by design are the SC charge-storage nodes (top plates, the
  shorted Cd2 bottom pair in phi1), each reset by a switch in the other phase.
- Runs that did complete 300 cycles: TG version with each block on its own supply source
  (split bench, trapezoidal) and TG version with `method=gear` (1715 ms/cycle CPU, 239
  points/cycle). The same circuit with one supply source (trap) aborted at 74 us: the failure
  is a rare per-edge event, not a deterministic one.

Fixes made (each a real circuit defect the dumps showed):
1. Comparator tail floating: with integrator 2 near its swing limit (one StrongARM input ~VDD,
   the other ~0) neither input device conducts in reset and the tail floated, pumped to
   1.87 V on a 1.2 V supply. Now a pmos precharges the tail to VDD in reset (x, y, tail all at
   VDD: no static current, no memory between decisions). Dump after the fix: tail at 1.200 V
   in reset. Comparator block rows still pass (tests/test_comparator.py: 8 passed).
2. Top-plate CM references vcmi1/vcmi2 (diode-connected devices of a few uA in the bias block)
   were kicked by 0.19 V at every phi1e edge; vcmi2 also biases the OTAs. Now 16-unit MIM
   reservoirs on each (kick < 1 mV in the dump). The KLU run that had aborted at 19.9 us then
   completed 60 cycles.
3. Bootstrapped switches replaced by TGs (above).

Status: NOT fixed. With all three, runs still abort at a late-phase edge, later (22-123 us,
i.e. 60-300 cycles, depending on options) rather than at 1-22 us. Clock-generator delay cells
at 6 and 4 Lmin (instead of 12), `rshunt=1e12`, and the IHP maintainers' relaxed set
(`reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11`) also abort. What the last dump shows at
the failing edge: phi1 rising with a 65 mV overshoot, the StrongARM evaluating with its inputs
24 mV apart (kickback of 40 mV onto the OTA2 outputs), and phi1e ringing point to point
(+-30 mV, trapezoidal ringing) for the whole phase. The NAND/NOR series nodes of the clock
generator, DAC gating and SR latch swing to -0.17..-0.31 V and the delay-cell outputs to
1.42 V (kicked through the next stage's gate-drain capacitance of the L = 12 Lmin delay cell).
Once Newton fails at a normal step, the step is cut to 1e-20 s, where C/dt (~1e7 S) against
gmin makes the matrix numerically singular: 'trouble with node iref' (or the first non-source
node of a smaller deck, `xcg.clkb`) names the first node in the ordering, not the cause.
Slower phase edges (the clock generator's output buffers at size 1 or 2 instead of 4, via
`modulator.build(clk_buf=...)`): with KLU both completed 300 cycles (993 / 1055 ms/cycle CPU,
139 / 147 points/cycle); with Sparse, size 1 aborted at 31.6 us. A 1000-cycle KLU run
with size 1 aborted at 173 us (443 cycles; size 4: 22 us): slower edges delay the failure,
they do not remove it; the default stays at 4 (the clock block's non-overlap rows are measured at 4).
Before these, only two 300-cycle SG13G2 runs completed (TG version with split supplies, and with
`method=gear`); no N = 4096 run has completed on SG13G2.

## Current breakdown (SKY130, tt, nominal, `benches/modulator_tb-split.spice`)

`modulator.build(split_supply=True)` gives every block its own vdd pin; the split bench drives
each from its own source (bench-only variant, circuit otherwise identical). Bootstrapped
version, 100 cycles:

| source | uA | budget (analysis.budget) uA |
|---|---|---|
| OTA1 | 42.0 | 11.2 (its own sizing: 16.9) |
| OTA2 | 11.7 | 4.9 |
| bias block | 10.9 (+1.0 Iref) | 0.5 |
| clock generator | 1.85 | 0.69 |
| DACs (logic + switch gates) | 0.32 | - |
| comparator | 0.26 | 0.14 |
| switches (bootstrap charge) | 0.17 | - |
| vrefp / vrefn / vcm | 0.15 / 0.05 / 0.00 | 0.40 (DAC charge) |
| total | 68.4 | 17.9 |

91 % of the current is in OTA1, OTA2 and the bias block (owned by the OTA/bias work; OTA1 draws
2.5x its own design current in the loop). The blocks drawn here (clock, comparator, DAC,
switches) total 2.6 uA; the clock generator's 1.85 uA against 0.69 uA is the crowbar current of
the slow L = 12 Lmin delay cells' edges into the next stages.

After (TG switches, vcmi reservoirs, tail precharge; SKY130 split bench, 100 cycles): OTA1
19.9, OTA2 10.8, bias 10.9 (+1.0 Iref), clock 1.97, comparator 0.27, DACs 0.12, switches 0.00,
references 0.19 uA: total 45.2 uA. The 22 uA drop is in OTA1 (42 -> 20 uA): with the
bootstrapped switches in its loop OTA1 drew 2.5x its design current; the mechanism (kicks of
the boosted gates into the summing nodes making OTA1 slew every phase is the likely one) was
not isolated. Still 2.5x the budget's 17.9 uA, now almost all in OTA1, OTA2 and the bias
block (10.9 uA against a 0.5 uA budget line), none of which is a switch, reference or clock
path: the remaining excess is in the OTA/bias sizing, not a static path in the blocks here.

SG13G2 (TG version, split bench, 300 cycles, trap): OTA1 51.6, OTA2 21.4, bias 17.4 (+1.0
Iref), clock 2.0, comparator 0.25, DACs 0.15, switches 0.00, references 0.37 uA: total 94 uA
(budget 37.8; OTA1's own sizing is 79 uA). The `method=gear` run read 149 uA total at the single
supply: not explained (start-up state?), open.

## `make bench`-style figures (one core each, machine loaded: 8 cores, load 9-16)

| kit | model load + op | ms per clock cycle (CPU), best measured | options |
|---|---|---|---|
| SKY130 | 3.2 s | 351 (291 MOSFETs) | `.option klu` (default) |
| SG13G2 | 0.1 s | 777 (296 MOSFETs), 60 cycles only | `.option klu` |

Targets (issue): <= 50 ms SKY130, <= 100 ms SG13G2: not reached (7x and 8x away).

CI estimate for the short form (N = 4096 + 32 start-up clocks, one run per kit, kits in
parallel on 2 cores): SKY130 4128 x 0.35 s = 24 min; SG13G2 4128 x 0.78 s = 54 min (if it
converged). Both together exceed the 60-minute CI budget with the rest of CI; the short form
needs either N = 2048 (sigma(SNDR) ~ 3 dB, too coarse) or a 3-5x faster simulation.

## SNDR (short form, N = 4096, -3 dBFS, tt 27 C, nominal supply)

| kit | version | options | SNDR dB (sigma) | current uA | ms/cycle wall |
|---|---|---|---|---|---|
| SKY130 | TG switches, no reservoir, old comparator | none (Sparse, trtol 7) | 73.8 (+-1.8) | 45.1 | 539 |
| SKY130 | now: TG, vcmi reservoirs, tail precharge | klu (default) | 76.2 (+-1.8) | 45.2 | 406 |
| SKY130 | TG, no reservoir, old comparator | trtol=20 | 39.3 (+-1.8) | 46.9 | 305 |
| SKY130 | TG, no reservoir, old comparator | klu trtol=20 | 36.9 (+-1.8) | 46.8 | 270 |

trtol=20 is rejected: it halves the time points but costs 34 dB. With it, the bitstream's
out-of-band noise rose only ~25 dB/decade, runs of up to 18 equal bits appeared and integrator 2
left its range (y2 differential 1.89 V peak against 0.74 V at trtol 7, output CM 0.34..1.57 V
against 0.73..1.30 V): the coarse truncation-error control lets the integrators' charge
transfer at the phase edges go wrong. Option changes are judged here by SNDR at N = 4096, not
by the bit pattern of a short run (the loop is chaotic: patterns diverge within cycles for any
change). KLU changes only the linear solver (same points and iterations), so it is kept.

SG13G2: no N = 4096 run has completed (convergence, above): no SNDR figure. Step convergence
(tran 10n vs 5n at N = 4096) was not run (as of commit 59414bc, 2026-12-16).

## SG13G2 convergence: measured 2026-12-16 (commit a075c88)

Runs (tt 27 C, nominal, KLU, `tran 10n`; `--options` as listed; machine loaded, load 6-8):

| run | options | result | failure time | clock phase at failure |
|---|---|---|---|---|
| N 1024 (1056 clocks) | default | aborted, 'trouble with node iref' | 387.901 us (cycle 993) | 10.5 ns after clk rise |
| N 4096 | default | aborted, node iref | 142.196 us (cycle 364) | 7.8 ns after clk rise |
| N 4096 | + `Ciref iref 0 1p` at the bench pin | aborted, node iref | 149.228 us (cycle 382) | 7.8 ns after clk rise |
| 150 us (384 clocks) x 5 | default / `trtol=1` / Ciref 1 pF / `nobypass` / `method=gear maxord=2` | all completed | - | - |

CPU per 384 clocks: default 666 s, Ciref 661 s, nobypass 664 s, gear 898 s, trtol=1 1215 s
(1.7 s/cycle on the loaded machine, against 0.78 s/cycle measured earlier).

Findings: every failure falls 8-10 ns after the clock pin's rising edge, i.e. at the phi2 ->
phi1 transition (non-overlap + early phase), never mid-phase. A 1 pF capacitor on iref does not
move it (the reported node is the first node of the ordering, as found before: at a 1.25e-20 s
step C/dt dominates every node and the matrix is numerically singular, whatever node is named).
The failure is a rare per-edge event (1 in 360-1000 edges), so 150 us runs cannot tell options
apart; only runs to >= 1000 clocks can. Running: `.option cshunt=1e-16` (0.1 fF from every node
to ground, below any wire's capacitance; gives internal and series nodes of the PSP devices a
capacitance at tiny steps) at N 2048 and 4096: both aborted earlier (41.415 us = cycle 106 and
83.602 us = cycle 214, again 8 ns after the clock rise): rejected.

Where 8-10 ns after the clock rise falls (clock generator, delay cells ~2 ns each at tt): phi2e
falls at ~3 ns, phi2 at ~5 ns, phi1e rises at ~8 ns, phi1 at ~10 ns. The failures sit at phi1e
rising: the top-plate TGs (s1cm, s2cm) reconnect the top plates to vcmi1/vcmi2 after a window
(5-8 ns) in which both plates of every Cs float (top open since phi2e fell, bottom open since
phi2 fell), held only by the off switches' junctions. Next experiment (not run): close the
double-float window (bottom plate to the input on phi1e's complement of phi2, i.e. keep the
DAC connected until phi1e rises) and see whether the abort moves; or a bench with the clock
generator and the Cs1 branch only, run for > 2000 edges.

## SKY130 step convergence at N = 4096 (measured 2026-12-16, commit ce5679b)

`python3 -m icicle.sim.modulator_benches --kit sky130 --step-check --n 4096` (tt 27 C, 1.8 V,
-3 dBFS, KLU; netlist before the grid snapping, W changed <= 0.1 %):

| tran max step | SNDR (1 sigma 1.8 dB) | current | ms/cycle wall (loaded) |
|---|---|---|---|
| 10 ns | 83.7 dB | 45.17 uA | 627 |
| 5 ns | 79.3 dB (recorded, the finer step) | 45.17 uA | 701 |

The bit patterns agree in 69 % of the clocks (chaotic loop, first difference at clock 0). The
4.4 dB difference is ~1.7 sigma of the difference of two estimates: not shown converged; a
2.5 ns run or N 16384 would tell. The earlier 76.2 dB (10 ns, same options) lies between.

## SG13G2 abort: bisection (measured 2026-12-16, commit 18f8ef9)

Diagnostic decks (ideal elements allowed there only; kept outside the repo, built from the
TG-version `dut.inc`), 1056 clocks each unless aborted, tt 27 C, KLU, `tran 10n`:

| variant | result |
|---|---|
| full circuit (reference) | aborts at clock 993, 10.2 ns after the clock edge |
| comparator replaced by an ideal decision | completes |
| clock generator replaced by ideal phases (1 ns or 0.15 ns edges) | completes (one run to 1903 clocks, no abort) |
| bias block replaced by ideal voltages | aborts, clock 545 |
| OTAs replaced by single-pole transconductors | aborts, clock 744 |
| bias and OTAs ideal; real clock generator, comparator, switches, DAC | aborts, clock 80 (the cheap reproducer, ~130 s CPU) |
| same, `method=gear` | aborts, clock 176 |
| same, comparator clocked by an ideal copy of phi1 | completes |
| reproducer + comparator clock from its own buffer on `l1` | aborts, clock 64 |
| reproducer + comparator clock through two inverters after phi1 | aborts, clock 200 |
| reproducer + 20 fF on every delay-chain node | aborts, clock 12 |
| reproducer + 20 fF on delay-chain and buffer-input nodes | aborts, clock 152 |

The step does not shrink before an abort: the last accepted steps are a normal 0.25-0.65 ns,
then Newton fails at one instant and every cut (x1/8, 12 times) fails too, down to 1.25e-20 s.
Every abort lies 7.7-10.2 ns after the clock pin's edge (phi1e/phi1 rising), with the
comparator still in reset (inputs 12-208 mV apart: not metastability). It needs the real clock
generator and the real comparator together; every circuit change above moves it and none
removes it. The named node ('iref', 'xclkgen.clkb', ...) is the first of the ordering. A
circuit cause was not found; the evidence (Newton failing at vanishing steps where the
capacitive companion dominates, the instant moving with any change of step history, SKY130
BSIM4 never failing on the same circuit) points to the PSP/OSDI model evaluation at that
edge. Bootstrapped switches make it far more frequent: with all 8 sampling and DAC switches
bootstrapped a run aborted every ~5-15 clocks; with the 4 signal-path switches only, every
~30-50 clocks.


### The abort is a NaN in the Newton solution (measured 2026-12-16, commit 3389845)

Reproducer: the first segment of `corner_tt_27C_120_4096_seg` (`build/sg13g2/sim/modulator/...`,
written by `modulator_benches --kit sg13g2 --corners --segmented --conds tt:27:1.0`), its stop
time cut to 12.2-60 us, run alone with `ngspice -b -r seg.raw deck.spice` (~40 s CPU to the
abort). With `set ngdebug` in its `.spiceinit`, ngspice prints `Warning: non-convergence, node
iref is nan` at the failing step: the Newton solution holds a NaN. `iref` is only the first
unknown of the node list (the NaN test stops at the first node, which is why the 'trouble'
node is always the first non-source node). A `show all` after the abort lists every device
current as NaN. Once a NaN is in the iterate, every retry starts from it, which explains why
each step cut down to 1.25e-20 s fails (the capacitive companion cannot pull a NaN back).

| variant of the reproducer (model copy outside the repo, `sg13g2_moslv_parm.lib` edited) | abort time |
|---|---|
| kit models as shipped, KLU | 12.1183 us (clock 31, 8.9 ns after the clock edge) |
| `swigate=0 swimpact=0 swgidl=0` (no gate tunnelling, impact ionisation, GIDL) | 12.1183 us |
| `swjuncap=0` (no S/D junctions) | 12.1183 us |
| same as shipped, `set ngdebug` (other time points before) | 12.1183 us |
| Sparse 1.3 instead of KLU | 3.915 us (clock 10) |

The instant does not move when PSP's gate-current, GIDL, impact-ionisation or junction branches
are switched off, although the time points before it do: those branches are not the source of
the NaN. It moves with the linear solver (KLU vs Sparse round differently). At the failing
point phi1_n falls through mid-rail, phi1 starts to rise (0.11 V) and the delay-cell output
`lb1` sits at 1.33 V (kicked above the 1.2 V supply), as found before. Which device evaluation
(or pivot) produces the NaN is not identified: ngspice does not name it, and every device reads
NaN once the iterate is poisoned. The segmented runner's restart from the last checkpoint is
therefore the right remedy within this simulator; it costs < 1 clock per abort.
## Segmented transient (sim/segmented.py)

Because no circuit change removes the abort, SG13G2 runs are segmented: segments of 48 clocks
end at a checkpoint 0.3 T after the clock edge (phase 1, quiet); the next segment starts there
with every circuit node's voltage (`.ic`, an operating point with those nodes held solves the
PSP internal nodes), the pin sources shifted to the global time. An aborted segment leaves every
accepted point in its raw file (`ngspice -b -r`); the run continues from the last checkpoint
it passed, with another step sequence. Checked in tests/test_segmented.py: the shifted clock
and tone equal the global ones (< 1 uV), a cut raw file is read to its last complete point,
every node is handed over. A SKY130 run of 160 clocks, segmented against continuous: pin
current 47.25 vs 47.33 uA; the bit patterns part at clock 39, inside the first segment (the
first segment differs from the continuous deck only in its stop time): the chaotic 1-bit loop
diverges on any change of step history, so segmentation is judged on SNDR statistics.
Cost: each restart re-simulates < 1 clock and an OP; on the loaded machine (load 8-10) SG13G2
ran at ~2.5-3 s per clock wall including restarts.

## Current by block (make current-split, 300 clocks, tt 27 C, nominal supply)

| block | SKY130 uA (TG switches) | SKY130 uA (bootstrapped signal + DAC switches) | SG13G2 uA (TG switches) |
|---|---|---|---|
| OTA1 | 19.95 | 19.95 | 77.20 |
| OTA2 | 10.79 | 11.75 | 47.61 |
| bias | 10.88 | 10.88 | 26.02 |
| clock generator | 1.97 | 2.04 | 2.03 |
| comparator | 0.27 | 0.26 | 0.29 |
| DAC | 0.12 | 0.31 | 0.15 |
| switches | 0.00 | 0.18 | 0.00 |
| references + Vcm | 0.19 | 0.19 | 0.34 |
| Iref | 1.00 | 1.00 | 1.00 |
| total | 45.18 | 46.57 | 154.64 (limit 100) |

SG13G2 misses the required 100 uA by 55 %. The OTAs and their bias are 150 uA of it. The OTA
benches give the same: OTA1 with its bias draws 102.5 uA, OTA2 72.7 uA at tt 1.2 V
(`current_ota*`), against the budget's 26.2 and 9.8 uA. Why: the op-point loop
(ota_benches.tune) scales gm1 and gm6 until the open-loop GBW at ss/125 C, 90 % supply
meets the budget's ft_open (x1.06); at a fixed reference current GBW falls 1.5x from tt to
ss/125 (tt 21.4 MHz, ss/125 13.9 MHz for OTA1), and the two-stage OTA's second stage
(p2 > 2.2 GBW into C_L 389 / 270 fF) carries 2 x 24 uA (OTA1) and 2 x 18 uA (OTA2) at tt. A
trial with the CS at Veff 0.16 V instead of 0.22 V (more gm per uA) raised the current
(109 uA OTA1 + bias): GBW at ss/125, not the CS's efficiency, sets it. What would bring it
under 100 uA is a design change at milestone level: bias currents that track mobility
(constant-gm) so that tt is not designed with the slow corner's 1.5x, smaller integrator-2
capacitors (its noise is shaped by integrator 1; the MIM's 7 um minimum plate limits it to
~1/2 on SG13G2), and replica branches of the bias block at a fraction of a unit (26 uA
against a 0.5 uA budget line). OPEN.

### Segmented SG13G2 runs of 2026-12-16 (outcome, commit 7b3160a)

Three segmented SG13G2 runs of 2080 clocks completed (4 bootstrapped signal switches, TG DAC
switches; -3 dBFS; loaded machine, load 8-11):

| condition | restarts | wall | wall per clock |
|---|---|---|---|
| ss 125 C, 1.2 V | 57 | 6300 s | 3.0 s |
| tt 27 C, 1.08 V | 65 | 6167 s | 3.0 s |
| ff -40 C, 1.08 V | 86 | 5986 s | 2.9 s |

They give no SNDR: N = 2048 leaves too few noise bins in the band for the analyser, which
raised after the runs, and the segmented runner held the bits only in memory. Both are fixed
(a job whose N cannot be analysed is refused when it is built; the bits and conditions are
written before the analysis). An N = 4096 tt run needs ~3.4 h at this rate: not run to the end
at that commit. The segmented runner does get SG13G2 through thousands of clocks: one abort
per ~25-35 clocks, each costing < 1 clock of re-simulation.

## Post-layout (measured 2026-12-16, commit b0c2334)

Extraction: Magic with each kit's own tech (`kits/<kit>/signoff.yaml`, `pex:`), flat, ports in
the schematic's order; the integrator outputs y1p/y1n/y2p/y2n carry top-level labels so the
extracted netlist keeps the names the bench probes. `make KIT=<kit> top pex`.

| kit | mode | devices | R | C | extraction time |
|---|---|---|---|---|---|
| sky130 | C (coupling + ground) | 472 | 0 | 1985 | 11-15 s |
| sky130 | RC (extresist, tolerance 10) | 472 | 95 880 | 43 659 | 20 s |
| sg13g2 | C | 485 | 0 | 1940 | 6 s |
| sg13g2 | RC | 485 | 9 767 | | 8 s |

Speed on this machine (8 cores, load 11-14), 132 clocks each, sky130 tt 1.8 V
(`/tmp`-free reproduction: `job(..., pex='C')` in `sim/modulator_benches.py`):

| netlist | s per clock | current (132 clocks) |
|---|---|---|
| schematic | 1.38 | 45.3 uA |
| extracted C | 2.14 | 61.9 uA |
| extracted RC | > 11 (stopped after 25 min unfinished) | |

- The SNDR runs after extraction use the C netlist. The RC netlist's 96 k resistors are mostly
  local-interconnect and MIM-plate segments in series with kOhm switches. They would make every
  run more than 5x slower, and they are not used here. A designer would reduce them, for
  example by extracting R only on the nets longer than one block. That is not done.
- On sky130 the extracted C netlist draws 16.6 uA more than the schematic (+37 %). At 1.8 V and
  2.56 MHz that is 3.6 pF switched once per clock. Clock nets routed across the top (phi1/phi2
  and their early phases run from the clock generator to 16 switches and 2 DACs) are the likely
  load. This is not broken down by net.
- SG13G2 extracted: the segmented run aborted every 1-30 clocks (clock edges, as with the
  schematic) and reached 289 of 4128 clocks in 20 min at load 14. At that rate the run needs
  more than 5 h, so it was stopped to give its core to the schematic corner runs. There is no
  SG13G2 post-layout SNDR.

## Noise in the transient (modulator_benches --noise)

The transient has no device noise of its own. A noise run adds two seeded noise sources in
the bench, in series with the input pins. Their total differential variance per sample is
4 kT / Cs1 (Cs1 as drawn) plus OTA1's white density sampled through its closed-loop
bandwidth. This is the same expression as the Python and Verilog-A loop models.

The first form used `trnoise` with a one-clock step. trnoise puts its points on multiples of
T, on the clock edges, and all three SKY130 noise runs aborted at 2 T ('timestep too small',
node phi1e); trnoise cannot be seeded in this ngspice build either (the same deck gives other
samples on every run). The sources are now PWL sources of one white value per clock, linear in
between, drawn in Python with a fixed seed, with their points a quarter period after the clock edges
(`modulator_benches.noise_pwl`, seeded). Each sample is then a moving average of two white
values whose weights sum to one, so the in-band density is exactly that of white samples with
the source's variance, at any sampling phase. The sample variance itself depends on the phase:
(1-f)^2 + f^2. `tests/test_noise.py::test_noise_source_has_exact_inband_density` shows both in
ngspice: 65 536 samples of each pin at three phases, the in-band density within 10 % of rms^2,
the variance as predicted, and the two pins independent.

The sequences are grounded PWL sources, and each input pin is a B source summing the bench's
input source and its sequence. A noise run uses ngspice's default solver, Sparse 1.3, not KLU
(`modulator_benches.NOISE_OPTIONS`). With KLU the first design's transient crawled once the
sequences were at its input pins: about 0.5 ns of simulated time per second after the supply
ramp. This happened on SKY130 with the sequences as PWL sources in series with the pins, even
as 0 V DC sources, and on SG13G2 with the grounded sum, even with the sequences zeroed. On
Sparse both run as the noiseless bench does. For 2 us from rest: SKY130 757 time points
noiseless against 769 with noise, SG13G2 778 against 782. This was measured 2026-12-18 on
copies of the bench's deck.

## Verilog-A against transistor level (views/va_vs_transistor.py)

The comparison is run like for like: the noiseless transistor runs against the model with
noise off and no comparator offset. The model takes OTA gain, GBW and slew from the block
benches. Each transistor run is one chaotic realisation with a ~1.8 dB estimate spread, so
the model is averaged over 12 realisations (amplitude nudged by 0.002 dB each). On SKY130 the
model is optimistic by 4.6 dB on average (standard error 1.3 dB, 2 cases).

A half-band split of the in-band noise shows where the difference is. The transistor records
have -83 to -88 dBFS in the lower half-band, against about -95 for the model. The excess is
unshaped, low-frequency error. Its source is not found. Candidates are the simulator's
numerical error, signal-dependent charge injection, and reference or vcmi settling.

## SKY130 corners at N = 4096 (measured 2026-12-16, commit 003f85b)

`python3 -m icicle.sim.modulator_benches --kit sky130 --corners --conds ss:125:0.9,ff:-40:0.9`
and `... --conds tt:27:1.0,tt:27:0.9` (continuous, KLU, `tran 10n`, -3 dBFS, one ngspice
thread per run, 5-8 runs at once on 8 cores). The sigma of each SNDR estimate is 1.8 dB (9 noise bins).

| condition | comparator pair W | SNDR | limit | margin | current | CPU s (ms/clock) |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 4.6 um | 83.7 dB | 72 | +11.7 | 45.5 uA | 3468 (840) |
| tt 27 C 1.62 V | 4.6 um | 74.9 dB | 72 | +2.9 | 44.5 uA | 3384 (820) |
| ss 125 C 1.62 V | 4.0 um | 79.9 dB | 72 | +7.9 | 45.4 uA | 3671 (889) |
| ff -40 C 1.62 V | 4.0 um | 74.2 dB | 72 | +2.2 | 43.5 uA | 5722 (1386) |

- The two 90 % supply runs at tt and ff/-40 pass by only 1.2-1.6 sigma of one estimate. N = 4096 cannot resolve that margin; the full form (N = 16384, sigma ~0.75 dB) can.
- At 1.62 V, the earlier tt run (netlist of commit 1408c24) read 80.5 dB; this one reads 74.9 dB. The difference is 2.2 sigma of a difference.
- The ss and ff runs started before the comparator benches had run. They therefore simulated the 4.0 um fallback pair; commit 3ccad9a removed that fallback. Since then the pair is always 4.6 um (sky130) / 3.5 um (sg13g2), sized from the measured A_VT.
- ff/-40 C costs 1.6x the CPU of tt: it has more time points per clock.

In-situ integrator common mode (`--cm-error`, new at commit 8a94c51): the settled CM at the end of each half period, after 128 clocks.

| condition | y1 CM about VDD/2 | y2 CM about VDD/2 | cmfb_error | start-up excursion |
|---|---|---|---|---|
| tt 27 C 1.8 V | -28..+7 mV | -17..-3 mV | 28.4 mV (limit 30, +1.6) | 19 mV |
| tt 27 C 1.62 V | -18..+2 mV | -10..-2 mV | 18.0 mV | 13 mV |
| ss 125 C 1.62 V | -14..+3 mV | -13..+1 mV | 14.3 mV | 10 mV |
| ff -40 C 1.62 V | -16..+2 mV | -11..+2 mV | 16.1 mV | 491 mV (integrator 2, settles in < 100 clocks) |

The OTA-alone bench (`ota_tb-swing`) reads 2-4 mV, so the modulator is 5-10x worse than the OTA bench predicts, and at tt 1.8 V it is within 1.6 mV of the limit. Between the phase edges the instantaneous CM swings by up to 0.4 V for a few ns. That is the switches' charge and the kicks, not the settled CM, so it is not counted. At ff/-40 C the record's first ~100 clocks (of the 32-clock skip plus the analysed record) include integrator 2's CM start-up.

`make bench` (2026-12-16, commit 8f5d63a; both kits at once on 2 dedicated cores, the other 6 busy; load 7):
SKY130 763 ms per clock (continuous, 60 clocks, one thread), model load 5.36 s; SG13G2
1683 ms per clock (the continuous run aborted at clock 16; segmented, 60 clocks), model load
0.79 s. Targets 50 / 100 ms: 15x and 17x away. Wall 157 s.

## SG13G2: first SNDR figures (measured 2026-12-16, commit aeab6fd)

`python3 -m icicle.sim.modulator_benches --kit sg13g2 --corners --segmented --conds
tt:27:1.0,tt:27:0.9,ss:125:0.9` (N = 4096, -3 dBFS, KLU, `tran 10n`, segmented with restarts,
three runs at once on a loaded 8-core machine; comparator pair 4.0 um: started before the comparator
fix of commit 3ccad9a, the signed-off pair is 3.5 um).

| condition | SNDR (1 sigma 1.8 dB) | current (all pins, mean) | wall | wall per clock |
|---|---|---|---|---|
| tt 27 C 1.2 V | 81.1 dB | 158.6 uA (limit 100: FAIL) | 7987 s | 1.94 s |
| tt 27 C 1.08 V | 82.6 dB | 146.1 uA | 7794 s | 1.89 s |
| ss 125 C 1.08 V | 84.5 dB | 143.3 uA | 8285 s | 2.01 s |

One abort per ~30-40 clocks, each restarted from the last checkpoint. The SNDR passes with
+9 dB or more; the current misses the required figure by 59 % (OTA and bias sizing, see the current breakdown above).
