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

Tighter truncation control gets through, but at about twice the CPU time of
every oscillator deck. The loop bench cannot afford that. Gear damps the
tank and moves its frequency. The cause is not found yet. It stays open in
signoff/pending until the gate converges in every deck at the project's
trap settings, or the settings change with their cost measured.
