# Jitter budget

The specification's jitter row is judged on `model.jitter_rms_ps`, the rms jitter of the IP's own sources
integrated from 10 kHz to 80 MHz at 5.12 GHz. It is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so `model/jitter.py` combines the oscillator's impulse sensitivity,
found from small charge kicks in a transient, with the devices' noise densities from `.noise`, and carries
every source through the loop equations of `doc/model.md` with the parameters that the model bench
measured at the same corner. No jitter of a noiseless transient enters it. The model bench runs the
budget in its `model` mode at tt only, after the model runs, and prints every source's share, the total
(`jitter_rms_ps`) and the total with an assumed reference (`jitter_with_reference_ps`). It writes the
closed-loop phase noise by source to `phase_noise.csv` in its run folder.

## Oscillator sources

Every oscillator run holds the loaded oscillator of the vco bench (bias, core, tank, coil, CML and TSPC
divide-by-2 and the output gate, with the wire loads of `naplo_pll`) at the band code and tuning voltage
where the corner's band table gives 5.12 GHz in the band that the search keeps. The tank comes from
`$SIGNOFF_NETLIST`, so a drawn tank is simulated as extracted.

| run | what it contains | what it gives |
|---|---|---|
| isf_none | 3 ns to settle, 24 spans of 5 + 1/24 periods and 6 ns more, trap with 200 steps a cycle | reference crossings, tank nodes and centre tap at 16 points of the cycle |
| isf_tankp | the same deck with 24 kicks of 5 fC (10 ps wide) into tankp, one every 5 + 1/24 periods | sensitivity of tankp against phase |
| isf_ct | the same with 24 kicks of 20 fC into ct | sensitivity of the centre tap |
| split_none, split_sg13_lv_nmos, split_sg13_hv_nmos | 5 uA dc into the gate nodes of one varactor kind, 14 ns, 4 ps steps | each gate node's tuning sensitivity (Hz/V) and share |
| split_ct | 100 uA dc into ct | the dc part of the sensitivity |
| harness | bias, core, coil and tank with tankp, tankn and ct held at their voltages at each of the 16 points through current probes | each generator's current density into tankp, tankn, tankp-tankn and ct, 10 kHz to 10 GHz |

Each kick shifts the kicked run's later crossings against the unkicked run's. One least-squares fit over
all crossings gives each kick a step and a slow part a(1 - exp(-t/tau)), with one tau for the run chosen
from 0.5 to 8 ns, and leaves out the first crossing after each kick. The sensitivity is the phase advance
per coulomb. A Fourier series of order 5 fitted to the 24 samples gives it at the 16 cycle points. The
tankn sensitivity is taken as that of tankp half a cycle later, by the core's symmetry. The kicks' slow
tails outlast their spacing, so the dc part of both series is replaced by 2 pi times the frequency shift
per ampere of the split_ct run. The coil joins the tank nodes and the centre tap at dc, so one run serves
both nodes. At tt the kicks' own dc parts are -7.1e-5 rad/fC (tankp) and -4.7e-5 rad/fC (ct), and the
pushing run gives -4.7e-5 rad/fC.

For a source with white densities S_p and S_n into the two tank nodes and cross density C_pn (from the
probe of tankp - tankn), and sensitivities h_p and h_n, the free-running phase noise is

    S_phi(f) = [ <h_p² S_p + h_n² S_n + 2 h_p h_n C_pn> + <h_p √F_p(f)>² + <h_n √F_n(f)>² ] / (2 pi f)²

with < > the mean over the cycle. The white densities are taken at 5.12 GHz. F is the slow part, the
density at the offset less the white one, and is kept only for the devices that carry dc current (core
pair, tail and tail mirror). The held nodes short the coil's resistance at low frequencies, so its excess
there is not noise that the running oscillator sees. Noise into ct is summed in the same way with the
centre tap's sensitivity. The sources are grouped by device: the core pair, the tail (the tail device and
its power-down switch), the tail mirror (the diode, its switch copy, the gate filter and the whole bias),
the coil, the bank switches (with the bank's bias resistors), the varactors and the varactor bias
resistors.

## Loop sources

| run | what it contains | source, and where it enters |
|---|---|---|
| pump_noise | bias and pump with up and dn both on, at the band's pump code, output held at the lock voltage through a probe | pump and bias: current into vctrl, white part times the duty (reset pulse over the reference period, 0.033 at tt), slow part times the duty squared |
| tuning_noise | loop filter and the tank's tuning input, tank nodes at ac ground, pump open; output the gate nodes' voltages weighted by their share of the tuning | R1 and the varactor bias resistors (and the varactors): open-loop tuning noise |
| divider_edges | the chain deck of the model bench (oscillator with the whole divider and output path) | slope of each stage's output at its crossings |
| divider_noise | the three divider stages at the operating point of a resting input | rms noise of each stage's output, 10 kHz to 100 GHz |

Each divider stage's edge jitter is its rms output noise over its slope at the crossing. The three add in
power to the jitter of each feedback edge, which is white and sampled at 160 MHz, so its phase noise at
the PFD is (2 pi 160 MHz)² · 2 sigma² / 160 MHz. At rest the CML stage's latches sit at their balance,
because its clock is coupled through capacitors, as they do during an edge. The CMOS stages rest where
their operating point puts them, which the run prints.

## Through the loop

With G(s) the open-loop gain of `loopcalc.open_loop` (pump current, the band table's gain, R1, C1, the
gate nodes as one branch, divide by 32, half a reference period and the divider's delay), each source
reaches the output phase as follows.

| source | injection | transfer to the output phase |
|---|---|---|
| oscillator sources | output phase | 1/(1 + G), high pass |
| pump, bias | current into vctrl | 2 pi N / Icp · G/(1 + G), low pass |
| dividers | phase at the feedback input | N · G/(1 + G) |
| R1, varactor bias resistors, varactors | open-loop voltage at the gate nodes | 2 pi Kvco / s · 1/(1 + G) |
| reference (assumed) | phase at the reference input | N · G/(1 + G) |

The reference's noise is not the IP's. The budget assumes a clean 160 MHz crystal oscillator of -135 dBc/Hz
at 1 kHz, -150 at 10 kHz, -158 at 100 kHz and -162 dBc/Hz from 1 MHz on, and shows it apart.

## Results at tt

Both columns come from the model bench at tt on the schematics, with the tank as drawn in its schematic,
run with the kit header and cell netlists that `signoff sim signoff/naplo.toml model --corner tt` writes.
They differ only in the tail gate filter of `naplo_vco_core` described below. Each source's share is its
rms jitter alone in fs, 10 kHz to 80 MHz, closed loop.

| source | before the filter | with the filter |
|---|---|---|
| tail mirror (and the bias that feeds it) | 194.1 | 61.5 |
| pump | 62.4 | 62.7 |
| core pair | 51.9 | 54.3 |
| loop filter R1 | 50.2 | 50.5 |
| dividers | 45.4 | 45.7 |
| coil | 34.2 | 35.3 |
| varactor bias resistors | 29.6 | 30.0 |
| bias (the pump's reference) | 26.1 | 26.3 |
| tail | 22.4 | 23.6 |
| varactors | 17.7 | 18.3 |
| bank switches | 12.1 | 12.4 |
| jitter_rms_ps, the IP's sources | 0.2292 ps | 0.1385 ps |
| assumed reference alone | 26.3 | 26.4 |
| jitter_with_reference_ps | 0.2307 ps | 0.1410 ps |

On the drawn tank (extracted, with its fingers merged and the varactors in the kit's pre-layout form, the
netlist that the configuration simulates), the model bench at tt of the CI run on 8637ca1, with the pump's
near-lock gain in the loop equations and the pump codes by band set for it (band 11 at code 1, 2.2 MHz
there), gives the following shares in fs: tail mirror 76.0, pump 54.9, core pair 53.6, dividers 51.3, loop
filter R1 49.7, coil 36.0, varactor bias resistors 29.2, tail 25.9, varactors 18.3, bias 15.3, bank switches
12.0, and 0.0 for the extraction's 1e15 ohm ties of floating wiring. jitter_rms_ps is 0.1425 ps and
jitter_with_reference_ps 0.1447 ps (the assumed reference alone 25.1 fs). The band that locks at tt moved
with the extraction (band 11 against 14 on the schematic). `doc/plots/phase_noise.png` is drawn from that
run.

Figures of the same runs (with the filter):

| figure | value |
|---|---|
| sensitivity of tankp, rms over the cycle | 5.0e-4 rad/fC |
| sensitivity of ct, rms over the cycle | 1.7e-4 rad/fC |
| dc sensitivity from split_ct | -4.7e-5 rad/fC (-6.3e-5 before the filter) |
| tuning sensitivity by gate node, glp, gln, ghp, ghn | -25.8, -24.4, -124.6, -107.0 MHz/V |
| edge jitter of the CML, TSPC and divide-by-8 stages | 67, 173, 14 fs |

`make doc/plots/phase_noise.png` runs the model bench at tt into `build/model_tt` and draws the
closed-loop phase noise by source with `benches/plot_phase_noise.py` from that run's `phase_noise.csv`.

## Tail gate filter

The tail mirror led the budget with 194 fs of 229 fs. Its low-frequency noise (the 1/f noise of the diode
and of the bias's reference, 45 times the diode's current) reaches the frequency through the dc part of
the sensitivity, the tank's amplitude turned into frequency. `naplo_vco_core` now takes the tail's gate
through 5 kohm of rppd with 40 pF of cmim to vdd, a corner at 800 kHz under the loop's crossover. The
budget fell to 0.139 ps and the mirror's share to 62 fs. The dc sensitivity fell as well, from -6.3e-5 to
-4.7e-5 rad/fC.

The same bench's other figures moved as follows (before and with the filter): bw_min 1.704 and 1.708 MHz,
bw_max 2.737 and 2.656 MHz, pm_min 63.40 and 63.75 degrees, cold_start 11.358 and 11.320 us, relock 1.172
and 1.166 us, vctrl_margin_min 130.2 and 126.0 mV, osc_start 10.9 and 5.6 ns, bias_start 298 and 80 ns,
assertion_failures 0 and 0.

The filter slows one thing that the model does not see. When pd falls, the tail's channel charge pulls the
filtered gate, so the tail current starts 3.8% low, is 2.7% low 0.1 us later, 1.3% at 0.3 us and within
0.25% after 0.8 us. This comes from a check outside the benches (bias settled, pd falling, ct held at
0.45 V, tt, gear with 1 ns steps), in which the core without the filter is within 0.1% 0.1 us after pd
falls. With the frequency's sensitivity to the tail current of about -7.5 MHz/mA, the error is about
1.3 MHz at wake and decays over 0.3 us. The gate's dip is the channel charge over the capacitance and
its recovery is RC, so a small resistor with a large capacitor gives the least error for a given corner.
A filter of 10 kohm with 20 pF, the same corner, was tried first and started 5.0% low at 0.1 us and 1.5%
at 0.4 us on the same check.

## Limits of the estimate

- The PFD's own edge noise, the output gate and buffer, the supply and the substrate are not in the budget.
- The sensitivity is sampled at 24 phases and the noise at 16. The tankn sensitivity is taken from tankp's
  by symmetry, and cross densities between the tank nodes and the centre tap are left out.
- The kicks' slow tails are fitted with one time constant, which at tt ends at the grid's 8 ns limit for
  tankp. Only the harmonics of that fit are used, and the dc part comes from the pushing run.
- The divider's edge jitter takes the noise of a stage at rest for the noise that its edges cross with.
- The pump's noise is taken with up and dn both on, gated by the reset pulse. Its noise while off, and the
  follower's, are left out.
- The gate nodes' tuning noise is taken with the tank nodes at ac ground.

## CPU time

The budget adds about 306 CPU seconds to the model bench at tt with the filter: isf_none 85, isf_tankp 76,
isf_ct 74, the four split runs 47, divider_edges 15, divider_noise 5 and the three `.noise` runs 5. The
whole bench at tt took 578 s of user time, against 260 s for the same bench without the budget, and about
6.5 minutes on a shared machine instead of 3.5. The runs use the schematic tank. The drawn tank's
extraction, with each finger a device, made isf_tankp alone run past 600 CPU seconds. With the fingers
merged the budget took about 540 CPU seconds at tt on a machine shared with seven other simulations
(isf_none 147, isf_tankp 142, isf_ct 139).
