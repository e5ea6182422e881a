# Loop bring-up

The loop was first closed on behavioural stand-ins and the stand-ins were
then swapped for transistor blocks one stage at a time, at typical (tt,
1.2 V, 27 °C). The stand-ins live only in `benches/bringup.py`, which
`make bringup` runs. Every stage starts with the first feedback edge 200 ps
behind the reference and judges lock as the loop bench does: the last 20
reference cycles within 20 ps of their mean phase error and within 100 ppm of
5.12 GHz. Lock time is measured from the first reference edge to the first
cycle after which the phase error stays within 20 ps of the settled value.

| stage | transistor blocks | stand-ins | locked | lock time | settled phase error | CPU |
|---|---|---|---|---|---|---|
| behavioural | naplo_lpf | PFD (XSPICE flip-flops, 150 ps reset), pump (630 uA), gate-node network (4.5 pF through 1.25 kohm), oscillator and divide-by-32 (-250 MHz/V) | yes | 0.125 us | -11.4 ps | 2 s |
| pfd, first cut | naplo_pfd of kit cells, naplo_lpf | pump, gate nodes, oscillator and divider | yes | 0.131 us | -25.1 ps | 164 s |
| pfd | naplo_pfd of custom flip-flops, naplo_lpf | pump, gate nodes, oscillator and divider | yes | 0.138 us | -25.7 ps | 59 s |
| pump, first cut | naplo_pfd of kit cells, naplo_cp with kit-cell gating, naplo_bias, naplo_lpf | gate nodes, oscillator and divider | yes | 0.350 us | -100.2 ps | 272 s |
| pump | naplo_pfd, naplo_cp with transistor gating, naplo_bias, naplo_lpf | gate nodes, oscillator and divider | yes | 0.213 us | -52.4 ps | 128 s |
| oscillator | naplo_pfd, naplo_cp, naplo_bias, naplo_lpf, naplo_vco_core, naplo_tank, naplo_coil, naplo_div2cml, naplo_gate | divide-by-32 (XSPICE, on the tank's zero crossings) | yes | 0.331 us | -80.2 ps | 1708 s |
| whole loop, first cut | every block, first-cut PFD, pump gating and divide-by-8 | none | stopped | not reached | not reached | about 35 min for 120 ns |
| whole loop | every block | none | yes | 0.331 us | -79.7 ps | 3115 s |

## What each stage showed

The behavioural stage checked the bench and the measurements: the loop settles
in 20 reference cycles, and its -11 ps of settled error is the XSPICE bridges'
sampling, which adds up to one 20 ps time step to each edge.

The transistor PFD left the lock time as it was. Its settled error of about
-25 ps comes from the stand-in pump reading the PFD's analog up and dn
levels, so the PFD's own output edges set the charge balance.

The transistor pump first settled at -100 ps with a 470 ps reset pulse from
the kit flip-flops and about 25 ps of skew between the and2 and or2 paths
that gated its switches. The custom PFD (180 ps reset) and matched
transistor gating halved both the settled error and the lock time. A 4 pF
capacitor added at vctrl was tried in the same stage, gave 0.306 us and
-49.1 ps, and was not kept, because it slowed the settling and gained nothing.

With the oscillator on transistors the stand-in divider starts at whatever
phase the tank gives it, here 2.4 ns from the reference, and the loop still
locks without a cycle slip. The settled error moves to -80 ps because the
XSPICE divider's bridges add their own delay to the feedback edge.

The first whole-loop run, with the kit-cell PFD, the kit-cell gating and a
divide-by-8 of kit flip-flops, closed the phase error by only about 3.7 ps a
reference cycle (205 ps to 177 ps in 14 cycles) and simulated at about
3.4 ns of loop time a CPU minute, so it was stopped. Replacing those three
blocks by custom transistor logic (about 320 fewer transistors) made the
loop close by about 10 ps a cycle and simulate about three times faster; the
two changes were made together, so which of them sped up the settling was
not isolated.

The whole loop on transistors (loop bench, sign-off run at tt) locks in
0.331 us and settles at -80 ps. Its phase error closes about 10 ps a cycle
and then creeps for about 40 more cycles (`doc/plots/lock_transient.png`),
which is why the first loop bench ran 100 reference cycles. The loop bench
now starts from a settled preset with a 50 ps step and stops once the step has
settled (doc/loop_profile.md).
