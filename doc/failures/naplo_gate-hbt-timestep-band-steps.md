# naplo_gate: the HBT latches stop the oscillator decks at band steps

The CI run on 306daee failed. At tt and ss_hot, every deck that steps the
band codes with the output gate enabled and clocked by the tank stopped with
"Timestep too small" on one of the gate's npn13G2 devices. This happened in
the vco bench (xgate.xq4 at 36.5 ns) and in the model's band_2 run (xgate.xq2
at 31.9 ns, the instant the band bits change). The model, loop and wake
benches measure their blocks with that run, so all three gave no figure at
tt or ss_hot. The gate bench never steps the band, and ff_cold ran
everywhere, which is why neither showed it.

The model's band_2 deck of that run, rerun alone at tt (trap, 4 ps maximum
step):

| change | result | CPU s |
|---|---|---|
| none | stops at 31.9 ns | 43 |
| gmin 1e-10 | stops at 31.9 ns | 45 |
| xmu 0.4 | stops at 31.9 ns | 46 |
| base resistors of the hold pairs doubled | stops at 31.9 ns | 47 |
| maximum step 2 ps | runs | 125 |
| trtol 1 (default 7) | runs | 98 |
| reltol 1e-4 | runs | 110 |
| gear | runs | 72 |
| chgtol 1e-16 (default 1e-14) | runs | 59 |
| chgtol 1e-17 | runs | 76 |

The same run at ss_hot (model bench, band_2, on the same netlists):

| change | result | CPU s |
|---|---|---|
| chgtol 1e-16 | stops at 33.3 ns (xgate.xq2) | |
| trtol 1 | stops at 31.9 ns (xgate.xq2) | |
| reltol 1e-4 | stops at 43.1 ns (xgate.xq4) | |
| chgtol 1e-17 | runs | 72 |
| chgtol 1e-16 and trtol 1 | runs | 84 |

A charge tolerance of 1e-17 got through at both corners for about a fifth
more CPU time than the default would take. The other tighter settings cost
about twice the CPU time of every oscillator deck, which the loop bench
cannot afford, and gear damps the tank and moves its frequency. Neither the
cause nor a setting for every deck is settled yet: chgtol 1e-17 has been
run on this one deck only. It stays open in
signoff/pending until the gate converges in every deck at the project's
trap settings, or the settings change with their cost measured.

With chgtol 1e-17 given to every deck through the configuration's spice
includes (a trial configuration outside the tree), the vco bench at ss_hot
ran and gave 5.390 GHz for range_high and 69.97% for band_overlap, as the
two-latch gate did, and the loop bench's band runs at ss_hot all ran. The
vco bench at tt and the rest of the loop bench had not finished when this
was written, and no CI run has used the setting.

Every deck of naplo.toml was then given chgtol 1e-17 (commit 5fc6bf9). In
the CI run on that commit the spur bench stopped at ff_cold, 0.11 ns into its
code run, on xpll.xgate.xq2, where it had run with the default. The setting
moves the failure instead of removing it, so it was taken out again. The fix
must be in the gate's circuit.

## Cause

The next session reran the band_2 deck of the CI run on 306daee at tt and
ss_hot, with the gate changed in a copy of the netlist each time (plain
ngspice, one deck a run, trap, 4 ps maximum step):

- Every stop falls on a breakpoint of the band-bit sources (31.9, 33.3,
  37.5 ns), in an npn13G2 that carries the whole 300 uA of its pair with its
  base-collector junction forward biased: 0.51 V at tt while its latch
  tracks an input that agrees with the held state, so that the track and
  hold currents add in one load. Moving every breakpoint 1 ps later stops
  the run 1 ps later; moving them 5 ps moves the stop to the next
  breakpoint; a maximum step of 4.0001 ps runs through.
- A copy of the kit's npn13G2 with its epitaxial-collector parameter gamm
  set to 0 runs through at tt and ss_hot (a diagnostic only, not the kit's
  device). A copy with qco raised, cth set to 0, or the thermal node tied
  down stops at the same instant, as do Nx=2, 2 to 5 fF on the bases or the
  emitters, ideal base and emitter resistors, and klu, pivtol, pivrel,
  bypass, abstol, vntol or reltol settings.
- Changes that lower the forward bias help at tt only. Half the load
  resistance, a clock-steered hold tail that turns each pair off while its
  latch tracks, or half the hold current run at tt, but at ss_hot the run
  still stops with the pair on at 0.12 to 0.27 V of forward bias.

So at 125 C any conducting npn13G2 with its collector below its base stops
ngspice at some breakpoint. A cross-coupled pair at 1.2 V always has its
base one output swing above its collector, and a level shift that would put
the base below the collector leaves no headroom for the tail at -40 C, where
the base-emitter voltage is 0.93 V.

## Fix

The hold pairs are 8 um by 0.13 um sg13_lv_nmos devices on the same
never-switched 300 uA tails, with the base resistors taken out. The model's
band_2 deck at tt and ss_hot and the two decks with moved breakpoints run
through (development runs). The MOS pairs regenerate more slowly, so the
gate meets output_pulse at the corners only with a thin margin and misses
output_pulse_mismatch (naplo_gate-mos-hold-resolution.md).
