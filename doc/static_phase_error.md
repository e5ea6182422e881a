# Static phase error

In lock the pump must deliver no net charge to the tuning line over a
reference cycle. The static phase error is the delay from the reference edge
to the feedback edge, at mid-swing at the PFD's inputs, at which that holds.
Any charge that reaches vctrl besides the up and down pulses moves it by that
charge divided by the pump's charge-against-delay slope, which is 0.81 to
1.00 fC a cycle per ps over the corners. The first closed loop on transistors
settled with the feedback edge 80 ps ahead of the reference at tt (129 ps at
ss_hot, 59 ps at ff_cold), against the specification's 40 ps. Every figure
here is from the schematics; none is from the model or an extracted layout.

## The locked pump bench

`benches/pump.sp` (bench `pump`) holds the PFD, the pump and the filter in
lock with their real neighbours:

| part | in the bench |
|---|---|
| reference | 160 MHz, 50 ps edges, through 200 ohm and the 30 fF reference wire |
| feedback | naplo_div8 clocked at 1.28 GHz (50 ps edges through 200 ohm), released from reset with the PFD, its fb and fb2 wires (30 fF) |
| PFD, pump, filter | naplo_pfd, naplo_cp at code 4 on naplo_bias, naplo_lpf, with the wire loads of naplo_pll.spice |
| tuning line load | naplo_tank with its tank nodes held by naplo_coil at the core's mean level (0.5 V), as at loop frequencies |
| start | vctrl, C1 and the varactor gate nodes at the corner's lock voltage (0.712 V, or 0.684 V above 75 C, from the spur bench) |

A first run finds the first feedback edge. Each later run places the first
reference edge near it and integrates the current into the filter and the
tank over reference cycles 2 and 3. The first two runs lie at least 10 ps
apart, the third lands on the zero of their secant and is corrected along it,
and the bench prints that delay as `spe_ps`. Where the charge does not fall as
the feedback edge comes later, no delay can hold vctrl, and the bench prints
half a period (3125 ps) in the direction the charge drives the phase. One
sample takes about 65 CPU seconds. With a 5 ps time step in place of 20 ps
the result at tt moves by 0.7 ps.

## Charge a cycle by path

The `pump_paths` bench takes the pump bench at tt with its reference and
feedback edges aligned at mid-swing and changes one path at a time, for the
diagnosis only: the feedback from a 50 ps source through 200 ohm in place of
the divider, dump held at vctrl by a controlled source in place of the
followers, and the tank oscillating on its core (16.7 mV peak to peak of
common mode on vctrl at 10.3 GHz) in place of the held coil. Each variant is
also searched to its zero of charge. The first cut was measured by the same
bench on a copy of the project with the first-cut schematics of naplo_cp and
naplo_div8 (`signoff sim signoff/naplo.toml pump_paths --corner tt`, 781 CPU
seconds there and 491 here, with the interlocked switch drivers of
doc/failures/naplo_cp-pulse-share.md).

| path | first cut (fC a cycle) | now (fC a cycle) | fix |
|---|---|---|---|
| feedback edge: the divider's slow edge against a 50 ps edge | -61.3 | -4.3 | fb buffered by two inverters in naplo_div8 |
| dump offset: the followers against dump held at vctrl | -5.0 | +2.2 | two-stage upper follower in naplo_cp |
| pump switches and currents, with a sharp edge and an ideal dump | -7.1 | +2.9 | interlocked switch drivers that make before they break |
| of which the up and down currents' difference, 10 uA over about 200 ps (estimate from the DC currents) | -2.0 | -2.0 | none |
| tank's common mode through the bias resistors | +1.8 | +0.7 | none, below a tenth of the budget |
| leakage, hold leakage times a period (8 pA at tt, 1.8 nA at ss_hot) | under 0.02 | under 0.02 | none |
| total with the edges aligned | -73.3 | +0.9 | |

| variant | first cut: zero-charge delay (ps) | now: zero-charge delay (ps) |
|---|---|---|
| as built | -103.8 | -0.3 |
| feedback from a 50 ps source | -18.0 | +4.1 |
| and dump held at vctrl | -9.7 | +1.9 |
| as built, tank oscillating | -102.5 | +0.1 |

The failure notes give each cause and its fix:
`naplo_div8-slow-feedback-edge.md`, `naplo_cp-switch-break-before-make.md`,
`naplo_cp-dump-follower-offset.md` and
`naplo_tank-common-mode-on-tuning-line.md` in doc/failures.

## Results

Static phase error from the locked pump bench, with the slope of its search
(`signoff sim signoff/naplo.toml pump --corner tt,ss_hot,ff_cold --samples 0`):

| corner | static phase error | slope | first closed loop |
|---|---|---|---|
| tt | -0.3 ps | -0.88 fC/ps | -79.7 ps |
| ss_hot | -5.1 ps | -0.81 fC/ps | -128.7 ps |
| ff_cold | +3.9 ps | -1.00 fC/ps | -59.4 ps |

The 20 fixed-seed mismatch samples at tt (`static_phase_error_mismatch`,
`signoff sim signoff/naplo.toml pump --corner tt`) give a mean of +0.3 ps and
a standard deviation of 6.5 ps, so the mean plus and minus three sigma spans
-19.3 to +19.8 ps. The samples range from -10.6 to +13.7 ps.

The reference spur from `benches/spur.py` (bench `spur`,
`signoff sim signoff/naplo.toml spur --corner tt,ss_hot,ff_cold`) runs the
same locked bench at the tuning voltage where the loaded oscillator gives
5.12 GHz in the band that the search keeps, with the pump code that the
logic's ICP_BY_BAND sets for that band, and the oscillator's gain there
from two points 60 mV apart:

| corner | band | pump code | lock voltage | gain | ripple at 160 MHz | spur | CPU |
|---|---|---|---|---|---|---|---|
| tt | 14 | 2 | 0.712 V | -279 MHz/V | 112 uV | -80.2 dBc | 179 s |
| ss_hot | 9 | 3 | 0.684 V | -296 MHz/V | 91 uV | -81.5 dBc | 114 s |
| ff_cold | 19 | 4 | 0.712 V | -251 MHz/V | 142 uV | -79.1 dBc | 137 s |

The pump's currents at code 4, the mismatch of up and down over the window
(0.3 V to vdd-0.3 V) and the leakage into vctrl on hold
(`signoff sim signoff/naplo.toml pump_survey`):

| corner | up at 0.3 V / vdd/2 / top | down at 0.3 V / vdd/2 / top | mismatch over the window | hold leakage, worst |
|---|---|---|---|---|
| tt | 607 / 638 / 644 uA | 635 / 633 / 613 uA | -4.5% to +4.8% | 33 pA |
| ss_hot | 512 / 536 / 541 uA | 531 / 527 / 493 uA | -3.6% to +9.1% | 2.6 nA |
| ff_cold | 719 / 760 / 768 uA | 762 / 760 / 743 uA | -5.9% to +3.3% | 73 pA |

## The closed loop against the bench

A locked start with C1 off by a millivolt holds the phase about 5 ps off
through the slow pole's 300 ns, so the loop bench's preset now starts the
tank's slow nodes (the varactor gate nodes and the switch nodes of the bank's
off bits) where the swing leaves them and lands within 0.1 MHz
(doc/failures/naplo_pll-locked-start-off-lock.md). Short transistor runs of
the loop started at the pump bench's figure then held their phase within
3.3 ps of it: -3.4 ps at tt, -5.5 ps at ss_hot and -1.1 ps at ff_cold over
15 cycles, with the pump's charge a cycle crossing zero there.

The loop bench's own settled error agrees with the pump bench within 10 ps
at every corner. The first set of runs was made with the pump of commit
c63eaba at code 4, the second with the interlocked pump at the code that the
logic sets for the band (`signoff sim signoff/naplo.toml loop_transistor
--corner C`, and `loop --corner tt` for the second tt run):

| corner | pump bench, first / now | loop bench, first | loop bench, now | run of the loop bench | judged cycles move by, now | CPU, now |
|---|---|---|---|---|---|---|
| tt | -5.4 / -0.3 ps | -8.2 ps | -4.1 ps | transistor step run, 46 cycles | 0.2 ps | 1182 s |
| ss_hot | -9.1 / -5.1 ps | -8.6 ps | -3.6 ps | behavioural settling run, 120 cycles | 0.3 ps | 862 s |
| ff_cold | -2.0 / +3.9 ps | -5.6 ps | +3.7 ps | behavioural settling run, 120 cycles | 0.3 ps | 968 s |

With the pump at code 4 delivering half its current in the pulses, the
46-cycle run at tt ended in the loop's slow return and its judged cycles
moved by 6.9 ps. With the pump's current delivered in the pulses the step
settles in 16 cycles at tt and in 14 at the corners.

## Crossings

The pump's benches and the bias bench were run once outside CI at the
crossings of the specification's ranges, from a configuration file that
includes signoff/naplo.toml and adds four corners, kept in the build folder
and not committed (`signoff sim build/pump/crossings.toml pump pump_survey
bias --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0`, 286 CPU
seconds in all). The pump and pump_survey benches were run there again after
the pump's interlocked switch drivers (doc/failures/naplo_cp-pulse-share.md),
which moved only the static phase error. The locked pump bench starts at
0.712 V below 75 C and 0.684 V above it there too.

| corner | process, vdd, temperature, passives | static phase error | up and down mismatch over the window | hold leakage, worst | CML bias / tail / pump reference |
|---|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 C, wcs | -15.0 ps | -0.2% to +7.8% | 6 pA | 31.7 / 86.6 / 43.3 uA |
| ff_hot_low | ff, 1.14 V, 125 C, bcs | +4.6 ps | -6.6% to +4.8% | 3.2 nA | 74.8 / 103.6 / 52.0 uA |
| ss_hot_bcs | ss, 1.14 V, 125 C, bcs | -6.7 ps | -2.4% to +13.7% | 2.6 nA | 62.6 / 100.6 / 50.6 uA |
| ff_cold_wcs | ff, 1.26 V, -40 C, wcs | +3.6 ps | -6.2% to +2.7% | 71 pA | 36.2 / 96.4 / 48.2 uA |

Every block kept working and the static phase error stayed inside 40 ps.
The bias starts with its supply at every crossing. Its CML current follows
the beta multiplier from 31.7 uA (ss_cold) to 74.8 uA (ff_hot_low), and the
tail and pump references move by -13% to +4%.

## Open

- At the window's edges the up and down currents differ by more than 5% at
  the corners: +9.1% at 0.84 V at ss_hot and -5.9% at 0.3 V at ff_cold. The
  locked voltages lie between 0.68 and 0.72 V, where they differ by 1 to 3%.
- Hold leakage at 125 C is 1.0 to 2.6 nA over the window, above the budget's
  1 nA (doc/failures/naplo_cp-hold-leakage.md).
- The tank's common mode on vctrl is left unfiltered (+0.7 fC a cycle).
