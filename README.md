# NAPLO

NAPLO is a 5.12 GHz integer-N charge-pump PLL for IHP SG13G2, the sampling
clock of a radiation-tolerant 5.12 GS/s ADC. It multiplies a 160 MHz
reference by 32 (output band 4.99 to 5.25 GHz for references of 156 to
164 MHz) at 1.2 V ±5% and -40 to 125 °C. Its LC oscillator keeps every
varactor junction at ground: each varactor reaches the tank through a
cap_cmim coupling capacitor and is biased at the tuning voltage through an
rppd resistor, so a charge deposited in a varactor junction goes to ground
instead of onto the tuning line.

```
               ┌─────┐ up/dn ┌─────────┐ vctrl ┌─────────────────────────┐ 5.12G ┌─────────────┐   ┌──────┐
ref 160M ─────►│ PFD ├──────►│ pump    ├──────►│ oscillator              ├──┬───►│ gate        ├──►│ obuf ├──► clk_out
             ┌►│     │       │ R1, C1  │       │ tank: bank, varactors   │  │    │ sync, latch │   └──────┘
             │ └──┬──┘       └─────────┘       │ core; coil pi, Q 10     │  │    └─────────────┘
             │    │ pe                         └─────────────────────────┘  │
             │fb  │      ┌────────┐ 1.28G ┌─────────┐ 2.56G ┌──────────┐    │
             └────┼──────┤ ÷8 ÷16 │◄──────┤ TSPC ÷2 │◄──────┤ CML ÷2   │◄───┘
                  │      └───┬────┘       └─────────┘       └──────────┘
                  ▼          ▼ fb2 80M
        ┌───────────────────────────────────────────────────────────────┐
        │ logic on clk80 = ref / 2: start-up, band search, lock, loss   │──► band, icp_sel, hold,
        │ of lock and reference, standby, registers (APB)               │    preset, pd, div_rst, out_en
        └───────────────────────────────────────────────────────────────┘
```

## Blocks

Leaf cells are xschem schematics on the kit's devices, netlisted at build
time. `blocks/naplo_pll.spice` is the hand-written top that connects them with
estimated wire loads. The tank's capacitive network is drawn (see Layout), and
every bench simulates its extraction in place of its schematic. The coil is a SPICE pi model (`blocks/naplo_coil.spice`)
because the kit has no inductor model. Junction areas and perimeters of every
MOS device are the kit model's own pre-layout estimate from w, l and ng.

| cell | ports | contents |
|---|---|---|
| naplo_bias | vdd vss pd_bias ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset | beta multiplier on rppd with start-up for the CML stages (50 uA each), vdd/rppd reference for the oscillator tail (100 uA) and the pump (50 uA), vdd/2 preset divider |
| naplo_pfd | vdd vss ref fb up upb dn dnb pe pe_clr rst | tri-state PFD of two ratioed static flip-flops, reset pulse about 210 ps, phase-error flag pe sampled about 615 ps after the first up or dn edge of a pair, so a lag of half a period or more is flagged; rst (driven by div_rst) holds it idle |
| naplo_cp | vdd vss up upb dn dnb icp_ref icp_sel0 icp_sel1 icp_sel2 hold preset vpreset vctrl | current-steering pump, 90 uA x (code + 3), rppd degeneration, interlocked switch drivers that make before they break, dump node held at vctrl by a two-stage follower and 3.9 pF, hold and preset |
| naplo_lpf | vctrl vss | R1 2.85 kohm rppd and C1 160 pF cmim |
| naplo_coil | tankp tankn ct vss | 1.0 nH differential, Q 10 at 5.12 GHz, SPICE pi model |
| naplo_vco_core | vdd vss ct tankp tankn ib pd | NMOS cross-coupled pair, 4.5 mA PMOS tail into the centre tap, the tail's gate filtered by 5 kohm and 40 pF against the mirror's noise |
| naplo_tank | tankp tankn vctrl b0 b1 b2 b3 b4 vss | 5-bit cmim bank, Cf, and four varactor slices (an lv and an hv NMOS on each side, junctions and bulk at vss), each coupled by cmim (23.3 um square on the lv slices, 30.8 um on the hv) of 6.3 to 9.3 times the capacitance on its gate node, and biased through 2.4 kohm rppd; drawn |
| naplo_div2cml | vdd vss inp inn outip outin outqp outqn ib pd | CML divide-by-2, AC-coupled to the tank, each latch's tail 96 units wide because it runs in triode at 1.14 V |
| naplo_div2tspc | vdd vss inp inn out clk pd | CML-to-CMOS converter and TSPC divide-by-2; clk is the converter's 2.56 GHz clock, which also clocks the synchroniser |
| naplo_div8 | vdd vss in rst fb fb2 | static Johnson divide-by-8 and toggle divide-by-16 of custom flip-flops, synchronous reset release, fb retimed and buffered by two inverters |
| naplo_sync | vdd vss fast slow en s sb pd | the output enable's synchroniser: two static flip-flops on the divider's 1.28 GHz clock (slow), where a decision has most of 780 ps to settle, then a TSPC flip-flop with a weak keeper on its 2.56 GHz converter clock (fast); every stage cleared by pd |
| naplo_gate | vdd vss clkp clkn dqp dqn s sb outp outn ib pd | a CML flip-flop on the divide-by-two's Q (dqp, dqn) takes the synchronised enable s/sb, whose arrival after Q's rise is fixed at each corner, and hands it to the gating latch while that latch holds; gating latch on the 5.12 GHz clock, glitch-free CML AND; 3.1 mA at tt (gate bench, CI run on f8938e0) |
| naplo_obuf | vdd vss inp inn outp outn ib pd | CML output buffer, 3 mA |
| naplo_qbuf | vdd vss ip in qp qn bip bin bqp bqn fqp fqn ib pd | buffers of the divide-by-two's I and Q for the quadrature output path (quad bench, not yet in naplo_pll): one for each gate's clock, one of Q for the gates' flip-flops and its twin on I, so the feedback divider keeps a light and balanced load; 3 mA |

The output enable crosses into the oscillator's clocks in two steps, so that nothing asynchronous reaches a
5.12 GHz latch:

```
            1.28 GHz (d4)   2.56 GHz (converter clock)         Q of the CML ÷2        tank
                  │              │                                   │                  │
                  ▼              ▼                                   ▼                  ▼
out_en ──► ┌────────────────────────────┐  s, sb   ┌───────────────────────────────────────────┐   ┌──────┐
           │ naplo_sync: flop ─► flop ─►│─────────►│ naplo_gate: CML master ─► CML slave ─►    ├──►│ obuf ├──► clk_out
           │ TSPC flop                  │          │ gating latch ─► glitch-free AND           │   └──────┘
           └────────────────────────────┘          └───────────────────────────────────────────┘
```

The two flops on the 1.28 GHz clock resolve the asynchronous enable. The TSPC flop retimes it onto the
converter's clock, so it reaches the gate at a fixed time after Q's rise at each corner (74 to 307 ps at the
three corners, development runs on netlist copies). The gate's CML master closes on Q's rise, away from that arrival, and its
slave hands the enable to the gating latch 52 to 79 ps after the gate's own clock rises, while the gating
latch holds, so the gating latch never decides on a moving input.

The schematics are maintained as xschem files, each drawn in its topology
with its rails at the top and bottom, the signal from left to right and the
reasons for the sizes beside the devices. They were redrawn from device
grids with their netlists unchanged: `make compare_netlists` netlists every
leaf and compares its sorted device lines with those before the redraw, and
says "same devices" for all eleven. The target applies the one change made on
purpose after the redraw (the tank's low coupling capacitors, 22.6 to
23.3 um) to the netlist before it, and compares the oscillator core with
its netlist once the tail's gate filter was added.

## Layout

The tank's network is the one drawn block. `layout/naplo_tank/naplo_tank.py`
(KLayout Python, run by `make layout`) places the kit's PCells (cap_cmim,
rppd, sg13_lv_nmos, sg13_hv_nmos and ptap1) and wires them, with the tankp
half mirrored onto tankn about the tank's axis. The TopMetal2 rails run down
both sides of the bank, the bank's bits sit between them with the series
switches on the axis and Cf above them, and the varactor slices sit outboard
under their coupling capacitors. Each 200 um bias resistor of the bank is
four 50 um segments. The coil stays a pi model outside the cell.

| figure | value | from |
|---|---|---|
| area | 24 770 um² (249.2 x 99.4 um) | lvs (naplo_tank.area_um2) of `signoff run signoff/naplo_tank.toml` in the CI run on d31eabd |
| DRC | no errors in the kit's KLayout deck | the same run |
| LVS | match (Magic and netgen; 48 devices and 9 ports in a run of `signoff run signoff/naplo_tank.toml` outside CI on the first drawn layout) | the same run |
| wiring capacitance | 785 fF in all | pex (naplo_tank.wiring_fF) in a run outside CI on the first drawn layout, before the low coupling capacitors grew |
| layout fault | tank_bias_contact, the vctrl contact of each varactor bias resistor left out, caught by lvs | the same CI run |

Magic writes every gate finger as a device, so the tank's 19 transistors come
back as 407 and the oscillator bench ran past its 30 minutes. With rfmode=1
the kit's model also corrects the length and width of every device with fewer
than three fingers, so 26 single fingers simulate a different varactor from
one device of 26 fingers. `make build/merged/naplo_tank.spice` therefore runs
`signoff extract` and merges each device's fingers back into one
(`layout/merge_fingers.py`: total width, ng, and each diffusion net's summed
area), and both configurations name that netlist as the tank's `extracted`.
The four varactors, whose drain, source and bulk are one net, are written
in the kit's pre-layout form as in the schematic, because with pre_layout=0
the rfmode model stalled ngspice's first step in mismatch samples
(`doc/failures/naplo_tank-extracted-varactor-first-step.md`).
Signoff's lvs matches it against the schematic. The extraction is
capacitance only. `doc/plots/layout.png` is drawn from the built GDS by
`layout/naplo_tank/render.py`. Failures met on the way are in
`doc/failures/naplo_tank-layout-*.md`.

The logic (`logic/rtl`, synthesisable SystemVerilog, `doc/logic.md`) starts
the loop, searches the band by counting fb2 against clk80, judges lock on the
PFD's flag, watches lock and the reference, runs standby and holds the
registers. It sets the pump code from the band it found (`ICP_BY_BAND`),
because the oscillator's gain spreads over the bands. The real-number model
(`model/`, `doc/model.md`) wraps the logic's RTL with the analog blocks,
their parameters measured by the same bench at the same corner.

## Results

Every figure below comes from one CI run (`.ci/run` in a fresh clone with an
empty HOME), named in the table's first line. The table is generated by
`doc/results.py` from that run's sign-off folders, as is the datasheet's
(`doc/datasheet.md`). The source column says what was simulated:
"transistors, tank extracted" is every block as its schematic with the tank
as its extraction (the drawn network, capacitance only, fingers merged),
which is what every transistor bench of both configurations simulates;
"model" is the real-number model whose parameters the same bench measured on
that netlist at that corner; "extracted" alone is the tank's network, or the
routed logic with the flow's own extraction. Signoff's own table calls the
transistor runs "on the schematic", because not every cell is drawn. Rows
whose name says so are the project's own, not the specification's.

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

The loop bench of the CI run on 8637ca1 gave these figures of the closed loop on
transistors (`benches/loop.py` inside the `loop` bench, extracted tank):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code found, pump code that the logic sets | 11, 1 | 6, 1 | 16, 2 |
| preset tuning voltage, its frequency error | 0.6727 V, -0.05 MHz | 0.6236 V, -0.06 MHz | 0.6496 V, -0.07 MHz |
| cycles until the 50 ps step settles | 20 | 18 | 19 |
| settled phase error (at ss_hot and ff_cold from the behavioural settling run) | -4.6 ps | -4.1 ps | +2.1 ps |
| movement of the settled error over the judged 20 cycles | 2.7 ps | | |
| lock time from the step | 0.088 us | | |
| power in lock | 17.64 mW | 14.47 mW | 21.20 mW |

Block figures from `signoff sim signoff/naplo.toml BENCH --corner tt` on the
schematics, from before the tank was drawn, are collected in
`doc/static_phase_error.md` (pump, spur, pump survey and pump paths),
`doc/crossings.md` (the crossings of the specification's ranges),
`doc/model.md` (the blocks that the model measures) and
`doc/loop_profile.md`. The tank's benches are described in `doc/tank.md`
and the jitter budget in `doc/jitter.md`. The bias gives 50.0 uA (CML),
99.6 uA (tail) and 49.8 uA (pump) at tt. The PFD's reset pulse is 211 ps at
tt (pump_survey). The divider's delay from tank to fb is 0.49 ns at tt and
0.75 ns at ss_hot (loop_transistor). On the extracted tank the oscillator's
gain over the window spreads from -227 to -306 MHz/V at tt (vco, before the
low coupling capacitors grew to 23.3 um), which the pump code by band takes
up.
The plots are generated and committed, from the folders of the CI run on 8637ca1:
`doc/plots/tuning.png` by `benches/plot_tuning.py` from the vco bench at
every corner, `doc/plots/lock_transient.png` by `benches/plot_lock.py` from
the loop bench at tt, and `doc/plots/phase_noise.png` by
`benches/plot_phase_noise.py` from the model bench at tt.
`doc/plots/layout.png` is drawn from this commit's GDS.

What is not met or not built is listed, each with its reason, in
`signoff/pending`, which CI prints.

The release check, `signoff run signoff/NAME.toml --release` on each
configuration, was run once outside CI on commit d31eabd, in the fresh clone
of its CI run (empty HOME for CI; the release runs after it with the
machine's own HOME). naplo_tank ended SIGNOFF PASS (6 passed). naplo ended
SIGNOFF FAIL: the release bars allow nothing open, and its spec check passed
35 of 36 items, the one failed being wake_model_difference at ss_hot (30.4%
against the project's 20%, signoff/pending), with lock and faults (3 of 3)
passed. Every row of the specification was met in that run. The earlier
release check, on d81e5e0, had failed output_pulse_mismatch (22.42% against
40%).

## CPU time

CPU seconds of the command benches at each corner, from the figures that
each prints, in the CI run on 663e558.

| bench | tt / ss_hot / ff_cold |
|---|---|
| loop (block measurements, cpu_blocks_s; loop_cpu_s), of which the transistor step run | 120 / 115 / 127; 472 / 433 / 436; 359 / 173 / 168 |
| model (block measurements and model runs, and at tt the jitter budget, summed from the figures it prints) | 461 / 197 / 211 |
| wake (block measurements, transistor wake, model wake; at tt the wake ran twice, the second with the kick reversed) | 650 / 413 / 443 |
| gate | 285 / 294 / 297, and 99 to 112 for each of the 10 mismatch samples at tt |
| quad | 143 / 139 / 152 |
| spur | 65 / 62 / 67 |
| charge | 16 / 15 / 18 |
| pump_dc | 3 / 2 / 4 |
| flow (no corner; the LVS included) | 169 |
| logic (no corner) | 69 (build 17, Icarus 48, Verilator 3) |

The run took 30 minutes on 8 cores, 172 CPU minutes in all (netlists,
tests, the tank's GDS and extraction, both sign-offs side by side, with the
spec stage of naplo at 1465 s and its three faults at 327 s), and ended
SIGNOFF PASS on both configurations. The CI runs on 5fa2094 and 84f2acc
took 42 minutes (253 and 260 CPU minutes) with fewer benches, and the
landing check of the stop before this one 2623 s. The same benches took
fewer CPU seconds in this run (the typical step run 359 s against 641 s),
which this record does not explain. The loop, model and wake benches each measure
the same blocks at each corner (110 to 190 CPU s each), which a shared
measurement would save.

The CI run on 8637ca1 (the pump's near-lock gain measured by six held runs of
13 to 22 CPU s in each block measurement of the model, loop and wake benches)
took 51 minutes on 8 cores, with the spec stage of naplo at 2644 s and its
faults at 387 s, and ended SIGNOFF PASS on both configurations. Its benches
took about twice the CPU seconds of the run above (the typical step run 640 s
against 359 s, loop_cpu_s 1067 / 1027 / 1062 against 472 / 433 / 436), which
the held runs do not explain; whether the machine was shared was not
recorded.

The deck benches print no CPU figure. The vco bench took about 11 minutes
of wall time at tt outside CI, and the divider band bench about 2.5 minutes
of wall time a corner in the CI run on 663e558.

## Building and checking

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice,
Icarus Verilog and Verilator (for the logic and the model), Python 3 (make
installs NumPy, pytest and Matplotlib with pip), and `signoff`, the
project's sign-off tool. `signoff run signoff/naplo.toml` judges every row of
the specification (`signoff/naplo.limits.toml`, a copy of the locked
limits), and `signoff run signoff/naplo_tank.toml` the tank's own row. The
last line of each run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make check` | what CI runs (`.ci/run`): netlists, the tests in `tests/`, then `signoff run` on every configuration in `signoff/` (the whole IP and the tank) |
| `make` | netlists every leaf cell, runs the loop bench at typical and draws `doc/plots/lock_transient.png` |
| `make layout` | the tank's GDS in `build/gds`, from its drawing script |
| `make compare_netlists` | every leaf's netlist against the one before the schematics were redrawn |
| `make doc/plots/layout.png`, `make doc/plots/phase_noise.png` | the layout plot from the GDS, and the phase noise by source from the model bench at tt |
| `make benches` | the block benches at every corner: bias, pump_survey, pump, spur, vco, divider, output, pfd_flag |
| `make loop_transistor` | the transistor part of the loop bench at every corner |
| `make logic` | the logic bench (Icarus and Verilator) |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, once outside CI (`doc/crossings.md`) |
| `make gate_ss_hot` | the gate bench's 10 mismatch samples at ss_hot, outside CI (figures below) |
| `make bringup` | the bring-up sequence of `doc/bringup.md` |
| `make doc/plots/tuning.png` | the tuning plot from the vco bench |

## Benches

| bench | what it runs | rows |
|---|---|---|
| `vco` | the loaded oscillator stepped over all 32 codes at both ends of the tuning window | range_low, range_high, band_overlap |
| `pump` | PFD, pump and filter locked on the divider's feedback, the reference through 200 ohm with 50 ps edges, searched for the delay that holds vctrl; 20 mismatch samples at tt | static_phase_error, static_phase_error_mismatch |
| `spur` | the locked pump bench at the tuning voltage where the loaded oscillator gives 5.12 GHz in the band that the search keeps, with that band's pump code | ref_spur |
| `model` | the blocks measured at the corner, the loop equations over every band that can lock, and the real-number model around the logic's RTL: search at 156, 160 and 164 MHz, 33 references, relock after standby | bandwidth_low, bandwidth_high, phase_margin, cold_start, relock, model_assertions, search_margin (the project's own) |
| `pump_dc` | the pump's up and down currents by code at vdd/2 against 1.8 x (code + 3) times the bias's 50 uA pump reference, seconds a corner, which a slip of the pump's mirrors fails (51% for the fault pump_half_mirror, which is judged on bandwidth_low, a row of the model, as the specification asks of one circuit fault) | pump_current (the project's own) |
| `loop` | the model bench, then the whole transistor loop from a measured preset and a 50 ps phase step, and the model from the same start | lock_typical, lock_corners, power, model_agreement |
| `logic` | the logic's self-checking testbench around the model, in Icarus and Verilator | logic_bench, logic_reset |
| `charge` | one 0.5 pC strike into a varactor junction of the running oscillator, the drawn network against the same varactor with its junction on the tuning line (`doc/tank.md`) | varactor_upset (stretch) |
| `gate` | the divider's first stages, the synchroniser, the output gate and the buffer on the tank's clock at 5.12 and 5.25 GHz, its swing taken from the loaded oscillator at the band and tuning voltage of each frequency, the buffer loaded as the specification says; standby entry and exit and reference loss with the enable's edges bisected onto the synchroniser's first flip-flop, at seeded offsets across its 1.28 GHz period, and at the output bench's eight phases; 10 mismatch samples at tt at 5.12 GHz, each bisected to 1.5 ps with four seeded offsets; the same 10 samples at ss_hot by `make gate_ss_hot`, outside CI | output_pulse, output_pulse_mismatch |
| `wake` | the blocks measured at the corner, the whole transistor deck woken from standby with the tuning line held, as the logic wakes it, and the model from the same state; the oscillator starts from a kick of the tank's thermal noise, whose sign picks which phase of the divide-by-4 meets the release, and a wake whose first error lands within 50 ps is run again with the kick reversed | wake_oscillator_start, wake_restart_count, wake_first_correction, wake_first_pulse, wake_model_difference (the project's own) |
| `quad` | the oscillator, the CML divide-by-two, both converters and the quadrature path (`doc/quadrature.md`), with out_en_q switched at six phases | quad_iq_error, quad_duty_low, quad_duty_high, quad_first_pulse, quad_last_pulse (the project's own) |
| `divider_band` | the CML and TSPC divide-by-two and the divide-by-8 with the synchroniser, the output gate and its buffer on their clocks as in naplo_pll, stepped from 4.95 to 5.85 GHz by 150 MHz at 0.5 V differential peak through 30 ohm, each step judged on d4 (the tank over 4) and fb (over 32) | divider_fmax, and divider_fmax_cold at ss, 1.14 V, -40 C (the project's own) |
| `flow` | the kit's stock OpenROAD flow on the logic's RTL, then OpenSTA on the routed block at the slow and fast Liberty corners, and the kit's KLayout LVS deck on the routed layout (`logic/flow/README.md`) | logic_setup_slack, logic_hold_slack, logic_routed, logic_lvs (the project's own) |
| `tank` (naplo_tank.toml) | AC at 5.12 GHz on the extracted network alone over the tuning window, each slice's coupling capacitor over its gate node's largest capacitance (`doc/tank.md`) | coupling_ratio |

The gate bench's 10 mismatch samples at ss_hot run outside CI (`make
gate_ss_hot`, signoff/pending). Run on commit d1378e4 (transistors, tank
extracted, 5.12 GHz, each sample bisected to 1.5 ps with four seeded
offsets): the shortest pulse is 44.53% (sample 5), the ten samples give 44.53
to 47.02%, and the ss_hot corner itself 45.23% over both frequencies, against
the 40% that the specification asks at tt. Each sample took 156 to 224 CPU s
with three runs side by side.

The model bench at tt also runs the jitter budget (`model/jitter.py`,
`doc/jitter.md`): the oscillator's impulse sensitivity from 24 charge kicks
in one transient against an unkicked run, each device's noise from `.noise`
at 16 points of the cycle, and the pump, bias, R1, varactor bias resistors
and dividers from `.noise`, each through the loop's transfer function with
the parameters that the bench measured, integrated from 10 kHz to 80 MHz.
It is an estimate, and it never uses the jitter of a noiseless transient.

The loop bench (`benches/loop.py`) finds the band code by the binary search
that the logic runs and presets the tuning voltage from short runs of the
loaded oscillator, with the varactor gate nodes and the bank's switch nodes
started where the swing leaves them. It then starts the whole transistor
loop there with the reference 50 ps ahead of the first feedback edge. At tt
one run of 46 reference cycles judges lock: the last 20 cycles within 20 ps
of their mean and the output within 100 ppm of 5.12 GHz. At ss_hot and
ff_cold the specification's two runs stand in: a settling run with the
oscillator and dividers behavioural, fitted at that corner, and ten
reference cycles on transistors started in lock. The raw files of the
closed-loop runs (step, behavioural and locked) stay in the bench's run
folder for review, and every run's stop time is written 1 ps past the end of
its last window, so the bench also runs at 156 and 164 MHz
(`tests/test_loop.py`). Where the CPU time goes is in `doc/loop_profile.md`.

