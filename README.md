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
             ┌►│     │       │ R1, C1  │       │ tank: bank, varactors   │  │    │ 3 latches   │   └──────┘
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
| naplo_div2cml | vdd vss inp inn outip outin outqp outqn ib pd | CML divide-by-2, AC-coupled to the tank |
| naplo_div2tspc | vdd vss inp inn out pd | CML-to-CMOS converter and TSPC divide-by-2 |
| naplo_div8 | vdd vss in rst fb fb2 | static Johnson divide-by-8 and toggle divide-by-16 of custom flip-flops, synchronous reset release, fb retimed and buffered by two inverters |
| naplo_gate | vdd vss clkp clkn en outp outn ib pd | enable level-shifted to CML and retimed by three CML latches, each holding with a MOS cross-coupled pair on a current that is never switched, so the decision has a full period before the gating latch; glitch-free CML AND; 3.9 mA at tt |
| naplo_obuf | vdd vss inp inn outp outn ib pd | CML output buffer, 3 mA |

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
| area | 24 770 um² (249.2 x 99.4 um) | lvs (naplo_tank.area_um2) of `signoff run signoff/naplo_tank.toml` in the CI run on 47112dc |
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
No generated table stands here yet. The CI run on 306daee, the first with
the gate, wake, quadrature and flow benches, failed: the three-latch gate
stopped the oscillator decks at tt and ss_hot (gate_hbt_timestep in
`signoff/pending`). A run on 5fc6bf9 with a tighter charge tolerance for
every deck stopped at the spur bench at ff_cold instead and was cut short. The datasheet's table is still the one of the CI run on
a383307, before those benches. In the run on 306daee the gate bench gave
47.90 / 46.37 / 48.43% (tt / ss_hot / ff_cold) and 45.68% at worst over 10
mismatch samples, the flow bench 0.401 ns setup and 0.099 ns hold slack with
no route violation, and the quad bench 0.53 / 0.13 / 0.38 degrees of I/Q
error.
<!-- results.py figures end -->

The loop bench of the CI run on 47112dc gave these figures of the closed loop on
transistors (`benches/loop.py` inside the `loop` bench, extracted tank):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code found, pump code that the logic sets | 11, 4 | 6, 2 | 16, 4 |
| preset tuning voltage, its frequency error | 0.6732 V, -0.06 MHz | 0.6249 V, -0.06 MHz | 0.6494 V, -0.07 MHz |
| cycles until the 50 ps step settles | 13 | 16 | 14 |
| settled phase error (at ss_hot and ff_cold from the behavioural settling run) | -4.3 ps | -4.1 ps | +3.0 ps |
| movement of the settled error over the judged 20 cycles | 1.9 ps | | |
| lock time from the step | 0.056 us | | |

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
The plots are generated and committed, from the same CI run's folders:
`doc/plots/tuning.png` by `benches/plot_tuning.py` from the vco bench at
every corner, `doc/plots/lock_transient.png` by `benches/plot_lock.py` from
the loop bench at tt, and `doc/plots/phase_noise.png` by
`benches/plot_phase_noise.py` from the model bench at tt.
`doc/plots/layout.png` is drawn from this commit's GDS.

What is not met or not built is listed, each with its reason, in
`signoff/pending`, which CI prints.

## CPU time

CPU seconds of the command benches at each corner, from the figures that
each prints, in the CI run on 47112dc. The machine was shared with two
other simulations in the run's first minutes.

| bench | tt / ss_hot / ff_cold |
|---|---|
| loop: block measurements, of which the transistor loop | about 1650 in all at tt; transistor loop 1275 / 1132 / 1162 |
| model (block measurements, loop equations, model runs) | about 290 a corner, and the jitter budget about 580 more at tt |
| spur | 149 / 142 / 152 |
| charge | 43 / 35 / 36 |
| logic (no corner) | 210 (build 49, Icarus 151, Verilator 10) |

The run took 43 minutes on 8 cores and 203 CPU minutes in all (netlists,
tests, the tank's GDS and extraction, both sign-offs side by side and the
four faults). That is more than the 30 minutes that CI should take on 8
cores, and just over the architecture's budget of about 200 CPU minutes,
which keeps a 2-core machine inside CI's two hours. signoff starts its benches in the order of the rows in the locked
limits, so the loop bench, the longest at about 27 minutes a corner, starts
only after the vco, spur and pump benches with the pump's 20 mismatch
samples, and the three faults run after every bench. Earlier CI runs, on the
schematics alone, took 36 and 44 minutes.

The deck benches print no CPU figure. Outside CI the vco bench took about
11 minutes of wall time a corner on the extracted tank on a shared machine,
and the pump bench's 20 mismatch samples about 4 minutes of wall time with
signoff's parallel runs.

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
| `make bringup` | the bring-up sequence of `doc/bringup.md` |
| `make doc/plots/tuning.png` | the tuning plot from the vco bench |

## Benches

| bench | what it runs | rows |
|---|---|---|
| `vco` | the loaded oscillator stepped over all 32 codes at both ends of the tuning window | range_low, range_high, band_overlap |
| `pump` | PFD, pump and filter locked on the divider's feedback, the reference through 200 ohm with 50 ps edges, searched for the delay that holds vctrl; 20 mismatch samples at tt | static_phase_error, static_phase_error_mismatch |
| `spur` | the locked pump bench at the tuning voltage where the loaded oscillator gives 5.12 GHz in the band that the search keeps, with that band's pump code | ref_spur |
| `model` | the blocks measured at the corner, the loop equations over every band that can lock, and the real-number model around the logic's RTL: search at 156, 160 and 164 MHz, 33 references, relock after standby | bandwidth_low, bandwidth_high, phase_margin, cold_start, relock, model_assertions, search_margin (the project's own) |
| `loop` | the model bench, then the whole transistor loop from a measured preset and a 50 ps phase step, and the model from the same start | lock_typical, lock_corners, power, model_agreement |
| `logic` | the logic's self-checking testbench around the model, in Icarus and Verilator | logic_bench, logic_reset |
| `charge` | one 0.5 pC strike into a varactor junction of the running oscillator, the drawn network against the same varactor with its junction on the tuning line (`doc/tank.md`) | varactor_upset (stretch) |
| `gate` | the output gate and buffer clocked by the running oscillator, loaded as the specification says, through standby entry and exit and reference loss with the enable's edges bisected onto the first and the gating latch's decision instants and at seeded offsets across a period; 10 mismatch samples at tt | output_pulse, output_pulse_mismatch |
| `wake` | the blocks measured at the corner, the whole transistor deck woken from standby with the tuning line held, as the logic wakes it, and the model from the same state | wake_oscillator_start, wake_restart_count, wake_first_correction, wake_first_pulse, wake_model_difference (the project's own) |
| `quad` | the oscillator, the CML divide-by-two, both converters and the quadrature path (`doc/quadrature.md`), with out_en_q switched at six phases | quad_iq_error, quad_duty_low, quad_duty_high, quad_first_pulse, quad_last_pulse (the project's own) |
| `flow` | the kit's stock OpenROAD flow on the logic's RTL, then OpenSTA on the routed block at the slow and fast Liberty corners (`logic/flow/README.md`) | logic_setup_slack, logic_hold_slack, logic_routed |
| `tank` (naplo_tank.toml) | AC at 5.12 GHz on the extracted network alone over the tuning window, each slice's coupling capacitor over its gate node's largest capacitance (`doc/tank.md`) | coupling_ratio |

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
reference cycles on transistors started in lock. Where the CPU time goes is
in `doc/loop_profile.md`.

