# NAPLO datasheet

NAPLO is a 5.12 GHz integer-N charge-pump PLL on IHP SG13G2, the sampling
clock of a radiation-tolerant 5.12 GS/s ADC. It multiplies a 160 MHz
reference by 32 and covers 4.99 to 5.25 GHz, which corresponds to references
of 156 to 164 MHz. The LC oscillator keeps the n-type junctions and bulk of
every varactor at ground. Each varactor reaches the tank through a cap_cmim
coupling capacitor of 6 to 10 times its capacitance and is biased at the
tuning voltage through an rppd resistor, so the charge of an ionizing strike
on a varactor junction flows to ground instead of onto the tuning line.

A 5-bit capacitor bank is set by a binary band search at cold start. In
standby the band code is kept and the loop filter holds the tuning voltage,
so the converter gets its clock back without a new search. The control logic
runs on the reference divided by two and is configured through an APB
register port.

## Features

- 5.12 GHz output from a 160 MHz reference (N = 32), 4.99 to 5.25 GHz over
  references of 156 to 164 MHz
- NMOS cross-coupled LC oscillator with a PMOS tail, a 5-bit switched bank
  and four varactor slices on grounded junctions
- tri-state PFD with reset delay and a phase-error flag, current-steering
  pump with source degeneration and a unity-gain buffer, passive
  second-order filter
- CML divide-by-2, TSPC divide-by-2 and static divide-by-8, with an 80 MHz
  tap for the band search
- binary band search counting the feedback, pump current chosen by band
- lock, loss-of-lock and loss-of-reference detection
- standby with the band code and tuning voltage kept
- CML output buffer behind a glitch-free CML gate, whose enable is
  synchronised on the divided clocks
- 1.2 V ±5%, -40 to 125 °C

## Block diagram

```
               ┌─────┐ up/dn ┌─────────┐ vctrl ┌─────────────────────────┐ 5.12G ┌─────────────┐   ┌──────┐
ref 160M ──┬──►│ PFD ├──────►│ pump    ├──────►│ oscillator              ├──┬───►│ gate        ├──►│ obuf ├──► clk_out
           │ ┌►│     │       │ R1, C1  │       │ tank: bank, varactors   │  │    │ sync, latch │   └──────┘
           │ │ └──┬──┘       └─────────┘       │ core; coil pi, Q 10     │  │    └─────────────┘
           │ │    │ pe                         └─────────────────────────┘  │
           │ │fb  │      ┌────────┐ 1.28G ┌─────────┐ 2.56G ┌──────────┐    │
           │ └────┼──────┤ ÷8 ÷16 │◄──────┤ TSPC ÷2 │◄──────┤ CML ÷2   │◄───┘
           │      │      └───┬────┘       └─────────┘       └──────────┘
           │      │          │ fb2 80M
           │   ┌──▼──────────▼─────────────────────────────────────────────────┐
           └──►│ logic on clk80 = ref/2: start-up, band search, lock, loss of  │◄── rst_n, standby, APB
               │ lock and reference, standby, registers                        │──► ready
               └───────────────────────────────────────────────────────────────┘
                 band, icp_sel, pd_bias, pd, hold, preset, div_rst, out_en, pe_clr to the analog blocks
bias: beta multiplier for the CML stages, vdd/rppd reference for the pump and the oscillator tail, preset voltage
```

The analog blocks are connected in `naplo_pll` (SPICE) and the logic is
`naplo_logic` (SystemVerilog). The coil is a pi model of 1.0 nH
differential with a Q of 10 at 5.12 GHz, outside the drawn blocks.

## Pins

### Analog top, naplo_pll

| pin | direction | domain | meaning |
|---|---|---|---|
| vdd | supply | | 1.2 V |
| vss | ground | | |
| ref | in | reference | 160 MHz CMOS reference, also the logic's refclk |
| clk_outp, clk_outn | out | 5.12 GHz | CML output, loaded by 100 fF per side and 200 um of wire |
| fb | out | reference | divide-by-32 feedback at the PFD, brought out for test |
| fb2 | out | 80 MHz | divide-by-16 tap, to the logic's fb2 |
| b0 to b4 | in | clk80 | bank code from band[4:0], 0 is the highest frequency |
| icp_sel0 to icp_sel2 | in | clk80 | pump current code from icp_sel[2:0] |
| pd_bias | in | asynchronous | bias power-down |
| pd | in | clk80 | power-down of oscillator, dividers, gate and buffer |
| hold | in | clk80, asynchronous on loss of reference | pump output off |
| preset | in | clk80 | tuning voltage pulled to vdd/2 |
| div_rst | in | clk80 | divider reset, which also holds the PFD idle |
| out_en | in | clk80, asynchronous on loss of reference | output gate enable |
| pe | out | reference | PFD phase-error flag, set until pe_clr |
| pe_clr | in | clk80 | clears pe |

### Logic, naplo_logic

| pin | direction | domain | meaning |
|---|---|---|---|
| rst_n | in | asynchronous | reset, active low, released in each clock domain through its own synchroniser |
| refclk | in | reference | reference, 156 to 164 MHz |
| fb2 | in | 80 MHz | divide-by-16 feedback |
| pe | in | asynchronous | PFD phase-error flag, synchronised into clk80 |
| standby | in | asynchronous | sleep request of the converter, synchronised into clk80 |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | pclk | APB subset register port |
| prdata[7:0] | out | pclk | read data, 0 unless psel is asserted and pwrite is low |
| band[4:0] | out | clk80 | bank code |
| icp_sel[2:0] | out | clk80 | pump current code |
| pd_bias | out | asynchronous | bias power-down, the inverse of rst_n |
| pd | out | clk80 | power-down of oscillator, dividers, gate and buffer |
| hold | out | clk80 | pump hold, also raised at once by loss of reference |
| preset | out | clk80 | tuning voltage preset |
| div_rst | out | clk80 | divider and PFD reset |
| out_en | out | clk80 | output gate enable, cleared at once by loss of reference |
| pd_q | out | clk80 | power-down of the quadrature output path, high while pd is high or quad_en_req is clear |
| out_en_q | out | clk80 | quadrature output gate enable, out_en one clk80 cycle later while quad_en_req is set and once pd_q has been low for 4 clk80 cycles, cleared at once by loss of reference |
| pe_clr | out | clk80 | clears pe |
| ready | out | clk80 | locked and output enabled, cleared at once by loss of reference |

The logic's outputs connect to the analog top's pins of the same name (band
to b0 to b4, icp_sel to icp_sel0 to icp_sel2). out_en_q and pd_q have no
analog pins in naplo_pll yet, because the quadrature path runs on its own
bench and is not in the analog top (see Quadrature output).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | | 125 | °C |
| reference frequency | 156 | 160 | 164 | MHz |
| output frequency | 4.99 | 5.12 | 5.25 | GHz |
| output load | | 100 fF per side and 200 um of wire | | |

The reference is a CMOS clock. Every testbench feeds it, and every other clock
and control line, through 200 ohm with 50 ps edges. The logic's routed flow
times the APB port at a pclk of up to 100 MHz, with the inputs valid 4 ns
after pclk and prdata sampled 4 ns before the next edge
(`logic/flow/README.md`).

The figures are simulated at three corners. Mismatch is simulated at tt with
fixed seeds.

| corner | MOS process | vdd (V) | temperature (°C) | resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical |
| ss_hot | slow | 1.14 | 125 | worst case (wcs) |
| ff_cold | fast | 1.26 | -40 | best case (bcs) |

## Characteristics

The table below is generated by `doc/results.py` from the sign-off output of
both configurations (the whole IP and the drawn tank) of the run named in its
first line. It gives every row of the specification, and the project's own
rows, at each corner that the row is judged at. The source column says what was
simulated:

- "transistors, tank extracted" is every analog block from its schematic's
  netlist, with the tank's capacitive network from its extracted layout
  (capacitance only, each device's fingers merged).
- "model" is the real-number model around the logic's RTL, its parameters
  measured by the same bench on that netlist at the same corner.
- "extracted" is the drawn tank network alone.

The margin is the distance to the nearer limit, in the row's unit and, where
a share means something, as a percentage of that limit. A negative margin
is outside the limit. The status is the sign-off's verdict on the whole row.
At ss_hot and ff_cold, lock_corners comes from the specification's two runs:
a settling run with the oscillator and dividers behavioural, fitted at that
corner, and ten reference cycles on transistors started in lock. The jitter
row is an estimate from `.noise` and the oscillator's impulse
sensitivity carried through the loop's transfer functions, because ngspice
has no periodic noise analysis and its devices are silent in transient. It
is not the jitter of a noiseless transient.

<!-- results.py figures begin -->
Generated by `doc/results.py` from the CI run on 8637ca1, which ended PASS on naplo and PASS on naplo_tank.

| row | corner | figure | limit | margin | source | status |
|---|---|---|---|---|---|---|
| `range_low` | tt | 4.637 GHz | at most 4.99 GHz | 0.353 GHz (7.1%) | transistors, tank extracted | met |
| `range_low` | ss_hot | 4.488 GHz | at most 4.99 GHz | 0.502 GHz (10.1%) | transistors, tank extracted | met |
| `range_low` | ff_cold | 4.777 GHz | at most 4.99 GHz | 0.213 GHz (4.3%) | transistors, tank extracted | met |
| `range_high` | tt | 5.522 GHz | at least 5.25 GHz | 0.272 GHz (5.2%) | transistors, tank extracted | met |
| `range_high` | ss_hot | 5.389 GHz | at least 5.25 GHz | 0.139 GHz (2.6%) | transistors, tank extracted | met |
| `range_high` | ff_cold | 5.625 GHz | at least 5.25 GHz | 0.375 GHz (7.1%) | transistors, tank extracted | met |
| `band_overlap` | tt | 73.33 % | at least 10 % | 63.3 % (633.3%) | transistors, tank extracted | met |
| `band_overlap` | ss_hot | 69.97 % | at least 10 % | 60 % (599.7%) | transistors, tank extracted | met |
| `band_overlap` | ff_cold | 76.08 % | at least 10 % | 66.1 % (660.8%) | transistors, tank extracted | met |
| `ref_spur` | tt | -79.67 dBc | at most -42 dBc | 37.7 dB | pump bench estimate (PFD, pump and filter locked alone, ripple times the oscillator's gain), not the locked loop's output sideband; transistors, tank extracted | met |
| `ref_spur` | ss_hot | -79.62 dBc | at most -42 dBc | 37.6 dB | pump bench estimate (PFD, pump and filter locked alone, ripple times the oscillator's gain), not the locked loop's output sideband; transistors, tank extracted | met |
| `ref_spur` | ff_cold | -79.32 dBc | at most -42 dBc | 37.3 dB | pump bench estimate (PFD, pump and filter locked alone, ripple times the oscillator's gain), not the locked loop's output sideband; transistors, tank extracted | met |
| `static_phase_error` | tt | -1.141 ps | -40 to 40 ps | 38.9 ps (97.1%) | transistors, tank extracted | met |
| `static_phase_error` | ss_hot | -5.874 ps | -40 to 40 ps | 34.1 ps (85.3%) | transistors, tank extracted | met |
| `static_phase_error` | ff_cold | 3.222 ps | -40 to 40 ps | 36.8 ps (91.9%) | transistors, tank extracted | met |
| `static_phase_error_mismatch` | tt, 20 samples | -17.55, 18.52 ps (mean ±3 sigma; samples from -10.99 to 9.755) | -40 to 40 ps | 21.5 ps (53.7%) | transistors, tank extracted | met |
| `output_pulse` | tt | 46.38 % | at least 40 % | 6.38 % (16.0%) | transistors, tank extracted | met |
| `output_pulse` | ss_hot | 46.44 % | at least 40 % | 6.44 % (16.1%) | transistors, tank extracted | met |
| `output_pulse` | ff_cold | 47.08 % | at least 40 % | 7.08 % (17.7%) | transistors, tank extracted | met |
| `output_pulse_mismatch` | tt, 10 samples | 45.84 % at worst (samples from 45.84 to 48.21) | at least 40 % | 5.84 % (14.6%) | transistors, tank extracted | met |
| `power` | tt | 17.64 mW | at most 36 mW | 18.4 mW (51.0%) | transistors, tank extracted | met |
| `lock_typical` | tt | 1 | at least 1 | 0 | transistors, tank extracted | met |
| `lock_corners` | tt | 1 | at least 1 | 0 | transistors, tank extracted | met |
| `lock_corners` | ss_hot | 1 | at least 1 | 0 | transistors, tank extracted | met |
| `lock_corners` | ff_cold | 1 | at least 1 | 0 | transistors, tank extracted | met |
| `model_agreement` | tt | 2.67 % | at most 20 % | 17.3 % (86.6%) | model against transistors, tank extracted | met |
| `model_agreement` | ss_hot | 7.34 % | at most 20 % | 12.7 % (63.3%) | model against transistors, tank extracted | met |
| `model_agreement` | ff_cold | 3.23 % | at most 20 % | 16.8 % (83.8%) | model against transistors, tank extracted | met |
| `bandwidth_low` | tt | 2.102 MHz | at least 1.5 MHz | 0.602 MHz (40.1%) | model, blocks measured with the tank extracted | met |
| `bandwidth_low` | ss_hot | 2.043 MHz | at least 1.5 MHz | 0.543 MHz (36.2%) | model, blocks measured with the tank extracted | met |
| `bandwidth_low` | ff_cold | 1.817 MHz | at least 1.5 MHz | 0.317 MHz (21.1%) | model, blocks measured with the tank extracted | met |
| `bandwidth_high` | tt | 2.683 MHz | at most 3 MHz | 0.317 MHz (10.6%) | model, blocks measured with the tank extracted | met |
| `bandwidth_high` | ss_hot | 2.474 MHz | at most 3 MHz | 0.526 MHz (17.5%) | model, blocks measured with the tank extracted | met |
| `bandwidth_high` | ff_cold | 2.822 MHz | at most 3 MHz | 0.178 MHz (5.9%) | model, blocks measured with the tank extracted | met |
| `phase_margin` | tt | 62.9 deg | at least 55 deg | 7.9 deg (14.4%) | model, blocks measured with the tank extracted | met |
| `phase_margin` | ss_hot | 62.08 deg | at least 55 deg | 7.08 deg (12.9%) | model, blocks measured with the tank extracted | met |
| `phase_margin` | ff_cold | 63.74 deg | at least 55 deg | 8.74 deg (15.9%) | model, blocks measured with the tank extracted | met |
| `cold_start` | tt | 11.52 us | at most 20 us | 8.48 us (42.4%) | model, blocks measured with the tank extracted | met |
| `cold_start` | ss_hot | 11.6 us | at most 20 us | 8.4 us (42.0%) | model, blocks measured with the tank extracted | met |
| `cold_start` | ff_cold | 11.9 us | at most 20 us | 8.1 us (40.5%) | model, blocks measured with the tank extracted | met |
| `relock` | tt | 1.347 us | at most 2 us | 0.653 us (32.6%) | model, blocks measured with the tank extracted | met |
| `relock` | ss_hot | 1.628 us | at most 2 us | 0.372 us (18.6%) | model, blocks measured with the tank extracted | met |
| `relock` | ff_cold | 1.128 us | at most 2 us | 0.872 us (43.6%) | model, blocks measured with the tank extracted | met |
| `jitter` | tt | 0.1425 ps | at most 1.5 ps | 1.36 ps (90.5%) | model, an estimate from .noise and simulated sensitivities, tank extracted | met |
| `model_assertions` | tt | 0 | at most 0 | 0 | model, blocks measured with the tank extracted | met |
| `model_assertions` | ss_hot | 0 | at most 0 | 0 | model, blocks measured with the tank extracted | met |
| `model_assertions` | ff_cold | 0 | at most 0 | 0 | model, blocks measured with the tank extracted | met |
| `logic_bench` | no corner | 0 | at most 0 | 0 | model, RTL around the real-number model | met |
| `logic_reset` | no corner | 0 | at most 0 | 0 | model, RTL around the real-number model | met |
| `logic_setup_slack` | no corner | 0.3277 ns | at least 0 ns | 0.328 ns | extracted, routed logic | met |
| `logic_hold_slack` | no corner | 0.1044 ns | at least 0 ns | 0.104 ns | extracted, routed logic | met |
| `logic_routed` | no corner | 0 | at most 0 | 0 | extracted, routed logic | met |
| `varactor_upset` | tt | 0.00209 | at most 0.1 | 0.0979 (97.9%) | transistors, tank extracted | met (stretch) |
| `varactor_upset` | ss_hot | 0.00131 | at most 0.1 | 0.0987 (98.7%) | transistors, tank extracted | met (stretch) |
| `varactor_upset` | ff_cold | 0.00175 | at most 0.1 | 0.0983 (98.2%) | transistors, tank extracted | met (stretch) |
| `divider_fmax` (the project's own) | tt | 5.85 GHz | at least 5.7 GHz | 0.15 GHz (2.6%) | transistors, the tank's swing from a sine through 30 ohm | met |
| `divider_fmax` (the project's own) | ss_hot | 5.85 GHz | at least 5.7 GHz | 0.15 GHz (2.6%) | transistors, the tank's swing from a sine through 30 ohm | met |
| `divider_fmax` (the project's own) | ff_cold | 5.85 GHz | at least 5.7 GHz | 0.15 GHz (2.6%) | transistors, the tank's swing from a sine through 30 ohm | met |
| `divider_fmax_cold` (the project's own) | ss_hot temp=-40 | 5.7 GHz | at least 5.7 GHz | 0 GHz (0.0%) | transistors, the tank's swing from a sine through 30 ohm | met |
| `search_margin` (the project's own) | tt | 123.9 mV | at least 50 mV | 73.9 mV (147.8%) | model, blocks measured with the tank extracted | met |
| `search_margin` (the project's own) | ss_hot | 128.4 mV | at least 50 mV | 78.4 mV (156.8%) | model, blocks measured with the tank extracted | met |
| `search_margin` (the project's own) | ff_cold | 234.8 mV | at least 50 mV | 185 mV (369.6%) | model, blocks measured with the tank extracted | met |
| `pump_current` (the project's own) | tt | 10.28 % | at most 20 % | 9.72 % (48.6%) | transistors, tank extracted | met |
| `pump_current` (the project's own) | ss_hot | 10.98 % | at most 20 % | 9.02 % (45.1%) | transistors, tank extracted | met |
| `pump_current` (the project's own) | ff_cold | 12.43 % | at most 20 % | 7.57 % (37.9%) | transistors, tank extracted | met |
| `quad_iq_error` (the project's own) | tt | 1.359 deg | at most 2 deg | 0.641 deg (32.0%) | transistors, tank extracted | met |
| `quad_iq_error` (the project's own) | ss_hot | 0.343 deg | at most 2 deg | 1.66 deg (82.8%) | transistors, tank extracted | met |
| `quad_iq_error` (the project's own) | ff_cold | 0.843 deg | at most 2 deg | 1.16 deg (57.9%) | transistors, tank extracted | met |
| `quad_duty_low` (the project's own) | tt | 51.01 % | at least 45 % | 6.01 % (13.4%) | transistors, tank extracted | met |
| `quad_duty_low` (the project's own) | ss_hot | 51.88 % | at least 45 % | 6.88 % (15.3%) | transistors, tank extracted | met |
| `quad_duty_low` (the project's own) | ff_cold | 50.83 % | at least 45 % | 5.83 % (13.0%) | transistors, tank extracted | met |
| `quad_duty_high` (the project's own) | tt | 51.35 % | at most 55 % | 3.65 % (6.6%) | transistors, tank extracted | met |
| `quad_duty_high` (the project's own) | ss_hot | 51.95 % | at most 55 % | 3.05 % (5.6%) | transistors, tank extracted | met |
| `quad_duty_high` (the project's own) | ff_cold | 51.08 % | at most 55 % | 3.92 % (7.1%) | transistors, tank extracted | met |
| `quad_first_pulse` (the project's own) | tt | 48.65 % | at least 40 % | 8.65 % (21.6%) | transistors, tank extracted | met |
| `quad_first_pulse` (the project's own) | ss_hot | 48.05 % | at least 40 % | 8.05 % (20.1%) | transistors, tank extracted | met |
| `quad_first_pulse` (the project's own) | ff_cold | 48.92 % | at least 40 % | 8.92 % (22.3%) | transistors, tank extracted | met |
| `quad_last_pulse` (the project's own) | tt | 48.65 % | at least 40 % | 8.65 % (21.6%) | transistors, tank extracted | met |
| `quad_last_pulse` (the project's own) | ss_hot | 48.07 % | at least 40 % | 8.07 % (20.2%) | transistors, tank extracted | met |
| `quad_last_pulse` (the project's own) | ff_cold | 48.9 % | at least 40 % | 8.9 % (22.2%) | transistors, tank extracted | met |
| `logic_lvs` (the project's own) | no corner | 0 | at most 0 | 0 | routed logic's layout against the flow's netlist | met |
| `wake_oscillator_start` (the project's own) | tt | 4.672 ns | at most 50 ns | 45.3 ns (90.7%) | transistors, tank extracted | met |
| `wake_oscillator_start` (the project's own) | ss_hot | 7.475 ns | at most 50 ns | 42.5 ns (85.0%) | transistors, tank extracted | met |
| `wake_oscillator_start` (the project's own) | ff_cold | 3.518 ns | at most 50 ns | 46.5 ns (93.0%) | transistors, tank extracted | met |
| `wake_restart_count` (the project's own) | tt | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_restart_count` (the project's own) | ss_hot | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_restart_count` (the project's own) | ff_cold | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_first_correction` (the project's own) | tt | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_first_correction` (the project's own) | ss_hot | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_first_correction` (the project's own) | ff_cold | 1 | at least 1 | 0 (0.0%) | transistors, tank extracted | met |
| `wake_first_pulse` (the project's own) | tt | 46.66 % | at least 40 % | 6.66 % (16.7%) | transistors, tank extracted | met |
| `wake_first_pulse` (the project's own) | ss_hot | 46.51 % | at least 40 % | 6.51 % (16.3%) | transistors, tank extracted | met |
| `wake_first_pulse` (the project's own) | ff_cold | 47.32 % | at least 40 % | 7.32 % (18.3%) | transistors, tank extracted | met |
| `wake_model_difference` (the project's own) | tt | 7.5 % | at most 20 % | 12.5 % (62.5%) | model against transistors, tank extracted | met |
| `wake_model_difference` (the project's own) | ss_hot | 6.8 % | at most 20 % | 13.2 % (66.0%) | model against transistors, tank extracted | met |
| `wake_model_difference` (the project's own) | ff_cold | 8.2 % | at most 20 % | 11.8 % (59.0%) | model against transistors, tank extracted | met |
| `coupling_ratio` | tt | 7.377, 7.646 | 6 to 10 | 1.38 (22.9%) | extracted | met |
| `coupling_ratio` | ss_hot | 8.647, 9.322 | 6 to 10 | 0.678 (6.8%) | extracted | met |
| `coupling_ratio` | ff_cold | 6.288, 6.33 | 6 to 10 | 0.288 (4.8%) | extracted | met |

| configuration | check | item | result | status |
|---|---|---|---|---|
| naplo_tank | drc | naplo_tank | no violation | passed |
| naplo_tank | lvs | naplo_tank | 48 devices and 9 ports match | passed |
| naplo_tank | lvs | naplo_tank.area_um2 | 24770 | |
| naplo_tank | pex | naplo_tank | 785.2 fF and 44 resistors of wiring in build/signoff/naplo_tank/netlists/naplo_tank.spice | passed |
| naplo_tank | pex | naplo_tank.wiring_fF | 785.2 | |
<!-- results.py figures end -->

The bench logs of the CI run on commit 8637ca1 give these figures of the
locked loop (read from the loop, vco and model benches at each corner, not
judged):

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| band code found, pump code set | 11, 1 | 6, 1 | 16, 2 | transistors, tank extracted |
| preset tuning voltage | 0.673 V | 0.624 V | 0.650 V | transistors, tank extracted |
| oscillator gain at the preset | -293 MHz/V | -301 MHz/V | -267 MHz/V | transistors, tank extracted |
| oscillator gain over the tuning window | -229 to -306 MHz/V | -222 to -302 MHz/V | -228 to -299 MHz/V | transistors, tank extracted |
| settled phase error | -4.6 ps | -4.1 ps | +2.1 ps | transistors, tank extracted (behavioural settling run at ss_hot and ff_cold) |
| power | 17.64 mW | 14.47 mW | 21.20 mW | transistors, tank extracted |
| cold start at 156, 160 and 164 MHz | 11.29, 11.52, 10.89 us | 11.60, 11.58, 11.19 us | 11.90, 11.38, 11.25 us | model |

The specification bounds power at tt only.

## Area

The tank network is drawn, and its area is the bounding box of its layout
(249.2 by 99.4 um). The other blocks are not drawn yet, and their areas are
estimates. Each is the sum of the bounding boxes of the kit's PCells for
every device in the block's netlist (build/netlist), drawn by KLayout,
times a wiring factor of 2. The drawn tank's bounding box is 3.3 times the
PCell area of its own devices, so a block placed as loosely as the tank
would come out larger than its estimate. The loop filter's C1 (160 pF of
cap_cmim) is about two thirds of the total. The coil is outside the drawn
blocks and is not included. The area is reported and not binding.

<!-- results.py areas begin -->
Generated by `doc/results.py` from the netlists and the drawn areas of the CI run on 8637ca1.

| block | area (um²) | from |
|---|---|---|
| naplo_bias | 3 052 | estimate, 1 526 um² of devices times 2 |
| naplo_cp | 23 812 | estimate, 11 906 um² of devices times 2 |
| naplo_div2cml | 2 189 | estimate, 1 095 um² of devices times 2 |
| naplo_div2tspc | 577 | estimate, 289 um² of devices times 2 |
| naplo_div8 | 513 | estimate, 257 um² of devices times 2 |
| naplo_gate | 2 959 | estimate, 1 479 um² of devices times 2 |
| naplo_lpf | 220 336 | estimate, 110 168 um² of devices times 2 |
| naplo_obuf | 824 | estimate, 412 um² of devices times 2 |
| naplo_pfd | 225 | estimate, 112 um² of devices times 2 |
| naplo_qbuf | 1 381 | estimate, 690 um² of devices times 2 |
| naplo_sync | 267 | estimate, 134 um² of devices times 2 |
| naplo_tank | 24 770 | drawn, bounding box of the layout (lvs of naplo_tank) |
| naplo_vco_core | 59 537 | estimate, 29 769 um² of devices times 2 |
| naplo_logic | 86 860 | the routed flow on sg13g2_stdcell |
| all blocks | 427 303 | sum |
<!-- results.py areas end -->

## Start-up and calibration

Cold start begins when rst_n is released with the supply and the reference
present. pd_bias falls with rst_n, and the logic waits 1 us for the bias.
It then powers up the oscillator and releases the dividers, with the pump on
hold and the tuning voltage preset to vdd/2, before the first count.

The band search sets one bit of the bank code a step, from the MSB. Each
step waits 100 ns and counts both edges of fb2 over 128 clk80 cycles
(1.6 us), which gives 256 at the target frequency. A count of 256 or more
means that the oscillator is fast, and the bit stays set. After the fifth
step the kept band lies within -20 to +25 MHz of the target at the preset.
div_rst is then asserted for one clk80 cycle and released on a reference
edge together with preset and hold, and band_valid is set. A count that has
not come back within two windows sets cal_fail.

Lock is judged on phase. The PFD's flag pe is read and cleared every clk80
cycle, and 64 clean cycles in a row are lock. out_en and ready then follow
out_en_req. The cold start from reset to lock, band search included, is in
the cold_start rows above.

With auto_icp set (the reset value), the pump current code is taken from the
band code, because the oscillator's gain spreads over the bands. The pump
gives 90 uA times (code + 3) of DC current, and near lock 1.3 to 1.6 times
that, the gain for which the table is set.

| band codes | icp_sel | pump current (DC) |
|---|---|---|
| 0 to 14, 22 to 25 | 1 | 360 uA |
| 15 to 21, 26 to 31 | 2 | 450 uA |

With auto_icp cleared the code written to ICP is used.

## Standby and wake

Standby is requested on the standby pin. The logic closes the output gate,
waits 4 clk80 cycles, holds the pump and powers down the oscillator,
dividers, gate and buffer. The bias stays on, the band code is kept, and C1
holds the tuning voltage. Once standby has lasted 1 ms, preset is asserted
and held until the wake, so C1 sits at vdd/2 through R1 whatever it leaked.

When standby falls, the blocks power up with the kept code. After 4 clk80
cycles (50 ns) div_rst and the hold are released on a reference edge, and
the output is enabled when lock is seen again. The relock rows above give
the time from the end of standby to the last time the phase error leaves
20 ps of its settled value, worst over standby lengths of 1 us to 100 ms
(model). A timer starts at every wake. Without lock within 4 us, band_valid
is cleared and the search runs, so a reference that moved during standby
still locks. A wake without band_valid also runs the search.

The wake bench runs the whole transistor deck from standby at each corner,
with the tuning line held where the kept band locks 160 MHz, and wakes it as
the logic does. The model is started from the same state and its phase
error is compared cycle by cycle.

The wake bench of the CI run on commit 8637ca1 gives (transistors, tank
extracted; the model's difference is model against transistors):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator start, pd's fall to 90% of the settled swing | 4.67 ns | 7.48 ns | 3.52 ns |
| first reference cycles counted right, correction of the right sign | yes | yes | yes |
| first error after the release (at tt with the kick reversed) | -198 ps | -355 ps | -370 ps |
| first output pulse after the wake | 46.67% | 46.50% | 47.32% |
| model's phase error against the transistors' over 20 cycles | 7.5% | 6.8% | 8.2% |
| tuning line's leakage on hold | 1.44 nA | 2.60 nA | 4.69 nA |
| supply current in standby | 0.95 mA | 0.85 mA | 1.26 mA |

## Loss of reference and loss of lock

The reference is watched from the fb2 domain. A toggle at clk80/8 (10 MHz)
is synchronised into fb2, and the reference is lost when the toggle has not
changed for 16 fb2 cycles (200 ns). The flag holds the pump and clears
out_en and ready at once, without a clk80 edge. Its return is handled as a
wake. A free-running Gray count of clk80 is synchronised into pclk, and
STATUS no_ref is set when it has not changed for 16 pclk cycles, so the host
sees a missing reference even while the oscillator is off.

Loss of lock is 4 set flags within 64 cycles. With auto_recal set, a new
search starts. cal_fail is set when lock is not reached within 8 us of the
search's hand-over, or when lock is lost again within 100 us of relocking
after a search that found the same code. A loss after that is treated as a
fresh upset and searches again. cal_fail keeps the output off until run is
cleared.

## Output gate

The output gate passes the oscillator to the buffer only while out_en is
asserted, and makes no pulse shorter than 40% of a period when out_en
changes. out_en is asynchronous to the oscillator. naplo_sync resolves it in
two static flip-flops on the feedback divider's 1.28 GHz clock, where a
decision taken close to a clock edge has most of 780 ps to settle, and
retimes it with a TSPC flip-flop on the divider's 2.56 GHz converter clock.
It therefore reaches naplo_gate at a fixed time after a rise of the
divide-by-two's Q at each corner. In naplo_gate a CML flip-flop on Q takes
it. The master closes on Q's rise, well away from that arrival, and the
slave hands the enable to the gating latch while the gating latch holds. The
gating latch changes only while the AND holds the output low, so the first
and the last pulse are whole. The output follows out_en 12 to 16 periods
later (about 3 ns). pd clears every flip-flop of the synchroniser, so the
output stays off while the oscillator starts.

The gate bench runs the dividers, the synchroniser, the gate and the buffer
on the tank's clock at 5.12 and 5.25 GHz, with the swing of the loaded
oscillator at the band and tuning voltage of each frequency. The enable's
edges are bisected onto the first flip-flop's decision, placed at seeded
offsets across its period and at the eight phases of the output bench, on
standby exit, loss and return of the reference and standby entry. The table
above gives the shortest pulse at each corner (output_pulse) and over 10
mismatch samples at tt (output_pulse_mismatch). The same 10 samples at
ss_hot run outside CI (`make gate_ss_hot`, run on commit d1378e4, transistors,
tank extracted): 44.53 to 47.02%, the corner itself 45.23%. Every case gives
about the steady-state low pulse, 44.5 to 47% of a period.

## Registers

The registers are 8 bits wide on the APB port. Other addresses read 0.

| address | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 run, 1 auto_recal, 2 out_en_req, 3 force_band, 4 auto_icp, 5 quad_en_req | 0x17 |
| 1 | BAND | read: 4:0 band in use, 7 band_valid. Write: 4:0 forced code | forced code 16 |
| 2 | ICP | read: 2:0 written code, 6:4 icp_sel in use. Write: 2:0 code used while auto_icp is 0 | written code 4 |
| 3 | STATUS | 0 locked, 1 ready, 2 lol, 3 lor, 4 cal_fail, 5 no_ref, 7:6 state | |
| 4 | COUNT | last band count less 128, held between 0 and 255 (the target of 256 reads 128) | |

lol, lor and cal_fail are sticky and cleared by writing 1. STATUS state
reads 0 while off, in the bias wait or failed, 1 during the search, 2 while
acquiring, locked or waking, and 3 in standby.

Reset sets run, auto_recal, out_en_req and auto_icp, so the part starts by
itself once rst_n is released with the reference present. With force_band
set, each search is replaced by the forced code and the hand-over, and a new
forced code is applied while the loop acquires or is locked. Clearing run
closes the gate, powers down and clears band_valid and cal_fail, and setting
it again gives a cold start.

## Quadrature output

The CML divide-by-2 gives I and Q at 2.56 GHz. The quadrature path buffers both phases in naplo_qbuf, passes
each through its own naplo_gate into its own naplo_obuf, loaded as the main output, and enables both gates
through one naplo_sync, so I and Q start on the same decision with Q a quarter period ahead. The logic
asserts out_en_q one clk80 cycle after out_en while CTRL quad_en_req is set, and drives pd_q, a power-down
for the path that the path does not take yet. The path is measured on its own
bench behind the oscillator (`doc/quadrature.md`) and is not yet in naplo_pll, because it would add about
330 devices to the whole transistor loop and about 19 mW, which would leave the power row less than the
margin aimed at. Its figures are the project's own rows in the table above (quad_*).

## Known limitations

- At ss, 1.14 V and -40 °C, outside the three corners, the output path
  swings 0.33 V peak to peak differential, because the gate's and the
  buffer's bias follows the beta multiplier's 31.7 uA there. Its shortest
  pulse is 45.2% of a period on the gate bench, and the feedback chain
  divides from 4.95 up to 5.7 GHz (`doc/crossings.md`).
- At ss, 1.14 V and -40 °C with best-case passives, the feedback chain
  divides only up to 5.4 GHz, which covers the output band but not the
  oscillator's whole range (`doc/crossings.md`).
- After a wake the model's phase error departs from the transistors' by
  up to 7.5% of the first error at tt, 6.8% at ss_hot and 8.2% at ff_cold
  (the project's row wake_model_difference, at most 20%, CI run on
  8637ca1). The first error lands at one of four points a tank cycle apart,
  which the oscillator's start phase picks, and the same difference weighs
  more on a smaller landing, so the bench runs a wake that lands within
  50 ps again with the oscillator's start kick reversed.
- The pump's hold leakage into the tuning line is 1.4 nA at tt, 2.6 nA at
  ss_hot and 4.7 nA at ff_cold (wake bench) against a budget of 1 nA. The
  relock rows use the measured figure, and the standby rule presets C1
  after 1 ms.
- The pump's up and down currents differ by up to 9.1% at the edge of the
  tuning window at ss_hot, and by 13.7% at ss with best-case passives,
  against an aim of 5%. At the locked voltages they differ by 1 to 3%.
- For large phase errors the pump delivers less than its DC current: 0.72
  (up) and 0.77 (down) of it at ff_cold, against an aim of 0.9, because the
  tuning line swings in the long pulses. Near lock it delivers more, 1.26 to
  1.31 times its DC current at ff_cold and 1.44 to 1.53 at tt, and the
  bandwidth rows and the pump codes by band take that gain (model bench,
  CI run on 8637ca1, `doc/failures/naplo_model-near-lock-pump-gain.md`).
  Bands that reach part of the output range but that the search does not
  pick give 1.48 to 3.06 MHz at ff_cold (bw_window figures, not judged).
- The quadrature path is not yet in naplo_pll and does not take the
  logic's pd_q: only pd stops it, and with pd high it still draws 10.3 uA
  at ss_hot (0.85 uA at tt; quad bench, development runs on 24d5aaf). Three
  attempts to put it in naplo_pll at about 8 mW stopped the divide-by-two
  at ss_hot (`doc/quadrature.md`).
- The synchroniser's last flip-flop loads the feedback divider's converter
  clock, and its state moves the divider's edges by 2 to 3 ps (gate bench,
  clock_shift figures), so the feedback edge moves by that much when the
  output is enabled or disabled, and the loop corrects it.

## Plots

![Tuning curves](plots/tuning.png)

`plots/tuning.png` shows the frequency of every band code over the tuning
window at tt, ss_hot and ff_cold. It is drawn from the vco bench of the CI
run on commit 8637ca1 (transistors, tank extracted).

![Lock transient](plots/lock_transient.png)

`plots/lock_transient.png` shows the phase error and tuning voltage of the
closed loop after a phase step of about 50 ps at tt. It is drawn from the
loop bench of the same run (transistors, tank extracted).

![Phase noise by source](plots/phase_noise.png)

`plots/phase_noise.png` shows the closed-loop phase noise of each source at
tt with the assumed reference apart. It is drawn from the jitter budget of
the model bench of the same run, an estimate from charge kicks and `.noise`
(model, tank extracted).

![Tank layout](plots/layout.png)

`plots/layout.png` shows the drawn tank network. It is rendered from the
GDS that the layout script of commit 47112dc writes.
