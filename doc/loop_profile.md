# Loop simulation profile

The whole loop on transistors (`blocks/naplo_pll.spice` with every leaf at its
schematic, driven by `benches/loop.py`) is simulated in ngspice with the
trapezoidal method, a largest step of 3.906 ps (50 steps a 5.12 GHz cycle) and
the KLU solver, one thread a run. This page records where its CPU time goes,
what was changed because of it, and what is left to the blocks' owners. Every
figure is from the schematic and names the run that made it. Runs marked
"profile" are measurements made once in a scratch folder, outside the bench,
with the bench's own deck generator.

## Time steps

The step is set by the largest step alone. In a 120-cycle profile run of the
loop at tt (preset code 14, 0.700 V, 200 ps step, netlists of commit 534fa3b),
ngspice took 197 586 steps over 766 ns. 98.8% of them are at the largest
step. The rest, about 20 a reference cycle, come where the reference source's
pulse has its corners, because ngspice puts a breakpoint on each. The smallest
step after the start is 0.39 ps. The 1.2 fs steps at time 0 are the start from
the operating point. Newton takes 3.1 iterations a step (profile runs of 40
and 60 ns, tt). No block forces short steps: the PFD, pump and dividers switch inside the
largest step, so no node without capacitance was found.

The loop run therefore costs its length in 3.906 ps steps (256 a ns, 1600 a
reference cycle) times the cost of one step, which is almost all device
evaluation.

A watched run stops at every reference cycle and resumes. Its first stop
prints "Too many iterations without convergence" and the later ones "pause
requested". The run goes on with steps of the usual size after either.

## Where the CPU goes

Each row is the share of the instructions of one step that goes away when the
block is taken out, with its outputs held by a source or a capacitor of its
input load. Instructions were counted with callgrind over steps 166 to 422 of a
loop deck at tt (0.65 to 1.65 ns, dividers released, netlists of commit
534fa3b), which makes the shares free of the machine's load. Every device is evaluated at every Newton
iteration, so a block's share follows its transistor count. The kit's PSP 103
evaluation and the mathematics it calls are 80% of all instructions.

| block | transistors | rppd | CPU share of a step | run |
|---|---|---|---|---|
| naplo_div8 | 134 | 0 | 31.4% | profile, tt, callgrind, no_div8 |
| naplo_pfd | 71 | 0 | 16.4% | profile, tt, callgrind, no_pfd |
| naplo_cp | 56 | 10 | 13.8% | profile, tt, callgrind, no_cp |
| naplo_gate | 32 | 16 | 8.4% | profile, tt, callgrind, no_gate_obuf less no_obuf |
| naplo_div2tspc | 23 | 2 | 6.0% | profile, tt, callgrind, no_tspc_div8 less no_div8 |
| naplo_bias | 27 | 9 | 6.0% | profile, tt, callgrind, no_bias |
| naplo_div2cml | 17 | 8 | 4.3% | profile, tt, callgrind, no_dividers less no_tspc_div8 |
| naplo_obuf | 5 | 2 | 0.6% | profile, tt, callgrind, no_obuf |
| core, tank, coil, filter, wires, solver | 25 | 15 | 13.1% | the rest |
| logic's synchroniser in the bench (kit flip-flop) | 34 | 0 | 8.7% more | profile, tt, callgrind, sync |

Timed runs agree within the machine's noise: taking the gate and the buffer
out of a 35 ns window saved 6.5% of the CPU seconds (profile, tt, two runs
side by side).

## What was changed

| change | effect | run |
|---|---|---|
| KLU in place of Sparse 1.3 | 18% fewer CPU seconds a step (5% more instructions) | profile, tt, 60 ns, two runs side by side |
| the logic's synchroniser flip-flop replaced by the pin capacitance of its inputs (3 fF on pe and on fb2, from the kit's Liberty) | 8.7% fewer instructions a step | profile, tt, callgrind |
| pe carries a 30 fF wire load, as fb2 does, since both run to the logic | a load that was missing from the top | |
| no separate start run: the preset's last run is the loop deck itself without the reference, so it gives the first feedback edge | one 37.5 ns run less | |
| preset runs hold the tuning line with a bench source, so the gate nodes settle in 4 ns instead of the 60 ns that the filter takes | three preset runs of 18 to 24 ns instead of five of 15 to 28 ns | |
| the loop starts with the varactor gate nodes charged where the swing leaves them, released 8 ns after time 0 instead of 25 ns, with no frequency step | the 200 ps step closes about 20 ps a cycle instead of 10 | profile, tt, 120 cycles, netlists of commit 534fa3b |
| the run is watched cycle by cycle through ngspice's pipe mode and stops once the step has settled (settle_stop) | the comparison runs end after 25 cycles at ss_hot and 41 at ff_cold instead of a fixed count | loop_transistor, ss_hot and ff_cold |
| the bench steps the phase by 50 ps instead of 200 ps | lock at tt is met within 46 cycles | loop_transistor, tt |
| the watched run gives its .save list again after the first `delete all`, which also clears the saves | the step run's raw file holds the 11 saved vectors, 8.8 MB instead of 2493 vectors and 1.56 GB; its CPU did not change (653 and 655 s) | loop bench, tt, development runs before and after, 2026-12-22 |
| lock at ss_hot and ff_cold in the specification's two runs | the behavioural settling run costs about 3 CPU minutes for 120 cycles | loop_transistor, ss_hot and ff_cold |

The largest step stays at 50 steps a cycle. With the trapezoidal method an LC
oscillator runs slow by (2πf·h)²/12, 1316 ppm (6.7 MHz, about 23 mV of tuning)
at 50 steps a cycle. The same oscillator deck at 100 steps a cycle ran
5.1 MHz faster (profile, tt, code 14, 0.72 V, 2 to 30 ns), as that formula
gives. The error is the same in every run with the same step, so the preset
and the loop agree and lock is not touched, but a coarser step would move the
tuning voltage of the locked loop and with it the oscillator's gain and the
pump's operating point. Newton's tolerances were left at ngspice's defaults.

## Findings for the blocks' owners

- naplo_div8 takes a third of every step with 134 transistors. The PFD
  spends 12 of its 71 on the inverter chain that delays the flag's sample.
- With the netlists of commit 534fa3b the feedback edge at the PFD took 323 ps
  from 10 to 90% at tt, although naplo_div8 drives fb with a 24/12 um inverter
  into about 40 fF (start run of a profile preset). With the divider edits
  named below it takes 50, 72 and 36 ps at tt, ss_hot and ff_cold (start runs
  of loop_transistor).
- naplo_tank: when the swing starts, rectification in the varactors pulls the
  gate nodes' mean 85 to 120 mV below the tuning voltage (tuning run of a
  profile preset, tt, code 14). Through the bias resistors and R1 that charge
  comes back from C1 in about 60 ns, during which the frequency falls by about
  16 MHz, and C1 ends about 3 mV lower (profile, tt, code 14, 0.72 V held on
  C1, 90 ns). The band search and every wake from standby see the same
  transient.
- naplo_tank: the switch nodes of a bank bit that is off are biased through
  100 kohm (rppd 200 um long) and settle in about 50 ns after the swing
  starts or a code changes. Their effect on the frequency is about 0.1 MHz
  late in that time.

## Bench CPU time

CPU seconds of the `loop_transistor` bench (`signoff sim signoff/naplo.toml
loop_transistor --corner CORNER --out build/loop/run3/CORNER`, two corners side
by side on a shared machine), by run. The leaf netlists were those of the
blocks as committed in f96a38a (the pump, PFD and divider edits of 9d4dbf4
and 2e33f7c), with the pe wire load of this work in naplo_pll.

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| band sweep (codes 0, 16, 31 at vdd/2, 18 ns) | 71 | 65 | 69 |
| tuning levels (two levels at the chosen code, 24 ns) | 88 | 88 | 95 |
| start runs (the loop deck without its reference, 15 ns each) | 53 | 105 (two) | 57 |
| step run (50 ps step) | 927 (46 cycles) | 475 (25 cycles, settle_stop) | 842 (41 cycles, settle_stop) |
| behavioural settling run (120 cycles) | | 139 | 113 |
| ten cycles on transistors started in lock | | 257 | 235 |
| total | 1139 | 1129 | 1412 |

The first runs of the same netlists took 1372 s at tt (200 ps step, 46 cycles,
not locked) and 1483 s at ss_hot (200 ps step). ff_cold passes the 20-minute
budget of the transistor part by 3.5 minutes, because its loop closes the step
slowest (at most 1.8 ps a cycle) and its step run needs 41 cycles to settle.
The machine ran five to eight simulations at once throughout, so an idle
machine takes fewer seconds.

The same bench after the preset that starts the tank's slow nodes settled
and the interlocked pump at the band's own code (`signoff sim
signoff/naplo.toml loop_transistor --corner ss_hot,ff_cold --out
build/lead/lt2_CORNER`, leaf netlists of commit 4a3863e, five to eight
simulations at once):

| run | ss_hot | ff_cold |
|---|---|---|
| band sweep | 59 | 66 |
| tuning levels | 67 | 63 |
| start runs | 98 (three) | 145 (four) |
| step run (50 ps step, settle_stop) | 318 (19 cycles) | 334 (19 cycles) |
| behavioural settling run (120 cycles) | 111 | 114 |
| ten cycles on transistors started in lock | 208 | 246 |
| total | 862 | 968 |

The step now settles in 14 cycles at both corners, so ff_cold is inside the
20-minute budget of the transistor part.

