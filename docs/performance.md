# Modulator simulation speed, current and convergence (measured)

Machine: `chip`, 8 cores (`nproc`), shared: other helpers' ngspice runs kept the load average at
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
| + `.option trtol=20` | 514 | 591 | 84 | 5.6 | SNDR: see N = 4096 below |
| + `.option reltol=3e-3` (instead of trtol) | 544 | 638 | 81 | 5.6 | not taken (Newton accuracy, not LTE) |
| `.option method=gear` | 1096 | 1193 | 266 | 4.9 | slower: rejected |
| `tran 20n` (max step) | 705 | 787 | 151 | 4.8 | small gain; issue saw SNDR move 8 dB at 20n: rejected |

Where the time points go (SKY130, TG version, 30 cycles, histogram of the accepted points over
the clock phase): ~48 points in the first 20 ns after each clock edge (clock generator chain,
comparator regeneration, switch edges, OTA slewing) and one point per 10 ns (the `tran` max
step) in the rest of the phase: ~100 of ~136 points per cycle are edge points. The floor is the
max step (39 points/cycle at 10 ns).

Cost per Newton iteration is ~1 ms for ~291 devices (~3.5 us per device evaluation, BSIM4 with
the kit's bins, on a loaded machine): the 50 ms/cycle target would need <= ~50 iterations per
cycle, i.e. fewer than the two clock edges alone take. Not reached: best measured 514 ms/cycle
CPU (trtol=20).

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

Status: NOT fixed (see the session report for the delay-cell length experiments).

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
the slow L = 12 Lmin delay cells' edges into the next stages. TG version total: 45 uA.

SG13G2 (TG version, split bench, 300 cycles, trap): OTA1 51.6, OTA2 21.4, bias 17.4 (+1.0
Iref), clock 2.0, comparator 0.25, DACs 0.15, switches 0.00, references 0.37 uA: total 94 uA
(budget 37.8; OTA1's own sizing is 79 uA). The `method=gear` run read 149 uA total at the single
supply: not explained (start-up state?), open.
