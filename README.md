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
             ┌►│     │       │ R1, C1  │       │ tank: bank, varactors   │  │    │ two latches │   └──────┘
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
estimated wire loads. The coil is a SPICE pi model (`blocks/naplo_coil.spice`)
because the kit has no inductor model. Junction areas and perimeters of every
MOS device are the kit model's own pre-layout estimate from w, l and ng.

| cell | ports | contents |
|---|---|---|
| naplo_bias | vdd vss pd_bias ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset | beta multiplier on rppd with start-up for the CML stages (50 uA each), vdd/rppd reference for the oscillator tail (100 uA) and the pump (50 uA), vdd/2 preset divider |
| naplo_pfd | vdd vss ref fb up upb dn dnb pe pe_clr rst | tri-state PFD of two ratioed static flip-flops, reset pulse about 210 ps, phase-error flag pe sampled about 615 ps after the first up or dn edge of a pair, so a lag of half a period or more is flagged; rst (driven by div_rst) holds it idle |
| naplo_cp | vdd vss up upb dn dnb icp_ref icp_sel0 icp_sel1 icp_sel2 hold preset vpreset vctrl | current-steering pump, 90 uA x (code + 3), rppd degeneration, interlocked switch drivers that make before they break, dump node held at vctrl by a two-stage follower and 3.9 pF, hold and preset |
| naplo_lpf | vctrl vss | R1 2.85 kohm rppd and C1 160 pF cmim |
| naplo_coil | tankp tankn ct vss | 1.0 nH differential, Q 10 at 5.12 GHz, SPICE pi model |
| naplo_vco_core | vdd vss ct tankp tankn ib pd | NMOS cross-coupled pair, 4.5 mA PMOS tail into the centre tap |
| naplo_tank | tankp tankn vctrl b0 b1 b2 b3 b4 vss | 5-bit cmim bank, two varactor slices (lv and hv NMOS, junctions and bulk at vss) each coupled by cmim of about 7.7 times its capacitance and biased through 2.4 kohm rppd |
| naplo_div2cml | vdd vss inp inn outip outin outqp outqn ib pd | CML divide-by-2, AC-coupled to the tank |
| naplo_div2tspc | vdd vss inp inn out pd | CML-to-CMOS converter and TSPC divide-by-2 |
| naplo_div8 | vdd vss in rst fb fb2 | static Johnson divide-by-8 and toggle divide-by-16 of custom flip-flops, synchronous reset release, fb retimed and buffered by two inverters |
| naplo_gate | vdd vss clkp clkn en outp outn ib pd | enable level-shifted to CML and retimed by two CML latches, glitch-free CML AND |
| naplo_obuf | vdd vss inp inn outp outn ib pd | CML output buffer, 3 mA |

The schematics are maintained as xschem files. Their first versions were
placed by short throwaway scripts, which are not kept, and they are still
placed as grids of devices joined by labels; drawing each in its topology is
an open item in `signoff/pending`.

The logic (`logic/rtl`, synthesisable SystemVerilog, `doc/logic.md`) starts
the loop, searches the band by counting fb2 against clk80, judges lock on the
PFD's flag, watches lock and the reference, runs standby and holds the
registers. It sets the pump code from the band it found (`ICP_BY_BAND`),
because the oscillator's gain spreads over the bands. The real-number model
(`model/`, `doc/model.md`) wraps the logic's RTL with the analog blocks,
their parameters measured by the same bench at the same corner.

## Results

Every figure below is from the schematic (no layout is drawn yet) and names
the run that made it.

Block benches (`make benches` runs them at every corner) were read at
typical from `signoff sim signoff/naplo.toml BENCH --corner tt`, which
simulates the schematics. The closed loop is from the sign-off run of the
loop bench (`benches/loop.py`) at each corner, also on the schematics.

| figure | value | run | source |
|---|---|---|---|
| lock at typical (`lock_typical`) | locked (1); last 20 cycles within 3.2 ps of their mean | loop, tt | schematic |
| lock time from a 200 ps phase step | 0.331 us | loop, tt | schematic |
| settled phase error in the closed loop | -79.7 ps (feedback edge ahead) | loop, tt | schematic |
| output frequency error over the judged cycles | +52 ppm | loop, tt | schematic |
| supply power in lock, output loaded (`power`) | 16.85 mW (13.83 at ss_hot, 19.70 at ff_cold) | loop, tt | schematic |
| lock at ss_hot and ff_cold (`lock_corners`) | locked at both; lock time 0.325 and 0.319 us, settled error -128.7 and -59.4 ps | loop, ss_hot and ff_cold | schematic |
| band code and tuning voltage for 5.12 GHz | code 14, 0.744 V, -285 MHz/V (codes 9 and 19 at ss_hot and ff_cold) | loop, tt | schematic |
| oscillator, code 0 at 0.3 V and code 31 at 0.9 V | 5.661 and 4.696 GHz (tt), 5.529 and 4.535 GHz (ss_hot), 5.755 and 4.846 GHz (ff_cold) | vco, each corner | schematic |
| oscillator gain, codes 0 to 31 | -320 to -238 MHz/V (tt) | vco, tt | schematic |
| band step, overlap of band 16 | 25.8 MHz, 84% | vco, tt | schematic |
| smallest tank amplitude over the swept points | 0.68 V differential peak | vco, tt | schematic |
| bias outputs | 50.0 uA (CML), 99.6 uA (tail), 49.8 uA (pump), 0.40 mW | bias, tt | schematic |
| pump current, 0.3 / 0.6 / 0.9 V, code 4 | up 607 / 638 / 644 uA, down 635 / 633 / 613 uA | pump_survey, tt | schematic |
| up and down mismatch over the window | -4.5% to +4.8% | pump_survey, tt | schematic |
| PFD reset pulse | 182 ps | pump_survey, tt | schematic |
| delay from reference to feedback edge for zero net charge (a first look, not the `static_phase_error` bench) | -14.1 ps | pump_survey, tt | schematic |
| divider, tank to fb | 0.554 ns, fb 160 MHz, fb2 80 MHz | divider, tt | schematic |
| output swing and shortest pulse over 8 enable phases (a first look, not the `output_pulse` bench) | 0.63 V peak to peak, 45.9% | output, tt | schematic |

The loop locks with the feedback edge about 80 ps ahead of the reference
(60 to 129 ps over the corners), beyond the specification's 40 ps of static
phase error. The pump alone balances at -14 ps. What adds the rest in the
closed loop has not been found yet, and the bench that judges this row is
not built. At ss_hot the top of the tuning window is 0.84 V, so the vco
bench's 0.9 V points there lie outside it.

What is not met or not built is listed, each with its reason, in
`signoff/pending`, which CI prints.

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

