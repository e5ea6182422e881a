# NAPLO logic

The logic starts the PLL, finds the oscillator's band, judges lock, watches the
reference and runs standby. It is synthesisable SystemVerilog in `logic/rtl/`,
one module a file, with `naplo_logic` as its top. It runs on three clocks:

| clock | source | use |
|---|---|---|
| clk80 | the reference halved by the logic's first flip-flop, taken from `naplo_clkgate` after it | sequencer, search, lock, standby |
| fb2 | the divider's 80 MHz output | band count (both edges), loss of reference |
| pclk | the host | registers |

clk80 is defined on the output of the `naplo_clkgate` instance, not on the
divider flop, because the stock flow's clock-tree builder fails on a generated
clock at a divider's own output. With `SYNTHESIS` defined that instance is a
kit buffer (sg13g2_buf_4, `clk80_gate.buffer` after Yosys flattens the design);
in simulation it is a wire. Single bits cross between clocks through
two-flop synchronisers (`naplo_sync`). Register words, the status word and the
band count cross whole: the sender holds the word and flips a request that the
receiver synchronises, so the receiver loads every bit in one cycle
(`naplo_word_sync`, DR-12). Every flop has an asynchronous reset whose release
is synchronised in its own clock domain.

## Ports

| port | dir | meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| refclk | in | reference, 156 to 164 MHz |
| fb2 | in | divide-by-16 feedback, 80 MHz in lock |
| pe | in | PFD phase-error flag, set until pe_clr |
| standby | in | sleep request of the converter |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | APB subset |
| prdata[7:0] | out | read data, 0 unless psel and not pwrite |
| band[4:0] | out | bank code, 0 is the highest frequency |
| icp_sel[2:0] | out | pump current code |
| pd_bias | out | bias power-down, the inverse of rst_n and nothing else |
| pd | out | power-down of oscillator, dividers, gate and buffer |
| pd_q | out | power-down of the quadrature output path, high while pd is high or quad_en_req is clear |
| hold | out | pump hold, also raised at once by loss of reference |
| preset | out | tuning voltage preset to vdd/2 |
| div_rst | out | divider reset, which also holds the PFD idle |
| out_en | out | output gate enable, cleared at once by loss of reference |
| out_en_q | out | quadrature output gate enable, out_en one clk80 cycle later while quad_en_req is set and once pd_q has been low for QUAD_BIAS_CYCLES, cleared at once by loss of reference |
| pe_clr | out | clears pe |
| ready | out | locked and output enabled, cleared at once by loss of reference |

## Time constants

The time constants are parameters of `naplo_logic`, counted in clk80 cycles.
The two minimum waits are sized for a 164 MHz reference so that they are never
shorter than their time; the limits are exact at 160 MHz.

| parameter | default | time |
|---|---|---|
| BIAS_CYCLES | 82 | 1 us bias start-up |
| SETTLE_CYCLES | 9 | 100 ns after each band step |
| WINDOW_CYCLES | 128 | count window, 1.6 us |
| LOCK_LIMIT_CYCLES | 640 | 8 us from the hand-over to lock |
| GUARD_CYCLES | 8000 | 100 us after a relock at the same code |
| PRESET_CYCLES | 80000 | 1 ms of standby before the preset |
| WAKE_LIMIT_CYCLES | 320 | 4 us from a wake to lock |
| LOR_CYCLES | 16 | fb2 cycles, 200 ns |
| STARTUP_CYCLES | 4 | 50 ns oscillator start before div_rst is released on a wake |
| QUAD_BIAS_CYCLES | 4 | 50 ns quadrature bias start before out_en_q can rise |
| NOREF_PCLK_CYCLES | 16 | pclk cycles without a change of the clk80 count before no_ref |

## Registers

| address | name | bits |
|---|---|---|
| 0 | CTRL | 0 run, 1 auto_recal, 2 out_en_req, 3 force_band, 4 auto_icp, 5 quad_en_req; reset 0x17 |
| 1 | BAND | read: 4:0 band in use, 7 band_valid; write: 4:0 forced code (reset 16) |
| 2 | ICP | read: 2:0 written code, 6:4 icp_sel in use; write: 2:0 code used when auto_icp is 0 (reset 4) |
| 3 | STATUS | 0 locked, 1 ready, 2 lol, 3 lor, 4 cal_fail, 5 no_ref, 7:6 state; lol, lor and cal_fail are sticky and cleared by writing 1 |
| 4 | COUNT | last band count less 128, held between 0 and 255, so the target of 256 reads 128 |

Other addresses read 0. Reset sets run, auto_recal, out_en_req and auto_icp, so
the part starts by itself once rst_n is released with the reference present.
With force_band set, each search is replaced by the forced code and the
hand-over, and a new forced code is applied while the loop acquires or is
locked. Clearing run closes the gate, powers down and clears band_valid and
cal_fail, and setting it again gives a cold start.

quad_en_req turns on the quadrature output path. pd_q is a clk80 register
that falls on the same edge as pd once quad_en_req is set, and it rises on
the edge that raises pd, or one clk80 cycle after out_en_q has fallen once
quad_en_req is cleared. The path's bias mirrors need about 50 ns to settle
after pd_q falls, so out_en_q may rise only once pd_q has been low for
QUAD_BIAS_CYCLES (4 clk80 cycles). A wake or a cold start with quad_en_req
already set meets this wait long before lock, and setting quad_en_req while
locked opens the gate 4 cycles after pd_q falls. Clearing quad_en_req
clears out_en_q first, so the gate closes on a running path, and pd_q rises
a clk80 cycle later; out_en_q is never high while the path is powered
down.

STATUS state reads 0 while off, in the bias wait or failed, 1 during the
search, 2 while acquiring, locked or waking, and 3 in standby.

## Pump current by band

With auto_icp set, icp_sel is looked up from the band code in
`ICP_BY_BAND`, a localparam in `naplo_logic.sv`, because the oscillator's
gain spreads from about -206 to -345 MHz/V over bands and corners (RV-5). The
pump current is 90 uA times (code + 3) of DC current; near lock the pump
delivers 1.3 to 1.6 times that. The codes were set from the loop equations
with that near-lock gain (model bench) at every band and locked tuning voltage
that the search picks over 156 to 164 MHz at tt, ss_hot and ff_cold, each the
code whose bandwidths there lie best about 2.12 MHz: 1 for band codes 0 to 14
and 22 to 25, 2 for 15 to 21 and 26 to 31. Bands that no corner picks take the
code that centres the bands reaching part of the output range, and bands that
none reaches repeat their neighbours' codes.

## Sequence

| state | outputs | leaves when |
|---|---|---|
| OFF | pd, hold, preset, div_rst | run |
| BIAS | as OFF | after BIAS_CYCLES |
| SETTLE, WINDOW, COUNT | pd and div_rst low, hold and preset high (DR-1) | five steps done |
| HANDOVER | div_rst high for one cycle | next cycle |
| ACQUIRE | pump on, lock judged | lock, or a limit |
| LOCKED | out_en and ready follow out_en_req | loss of lock |
| CLOSE | out_en low | after 4 cycles |
| STANDBY | pd, hold, div_rst; preset after PRESET_CYCLES | standby falls |
| WAKE | pd low, div_rst and hold high | after STARTUP_CYCLES |
| NOREF | out_en low, hold | the loss-of-reference flag clears |
| FAIL | out_en low, cal_fail | run cleared |

Cold start waits for the bias, then powers the oscillator and releases the
dividers with the pump held and the tuning voltage preset, before the first
count (DR-1). The search sets each bit from the MSB, waits SETTLE_CYCLES and
counts both edges of fb2 over 128 clk80 cycles, which is 256 at the target.
256 or more means the oscillator is fast, and the bit stays set (DR-3). A
count that has not come back within two windows of the window's start sets
cal_fail. After the fifth step div_rst is raised for one clk80 cycle and
released on a reference edge together with preset and hold, and band_valid is
set.

Lock is judged on phase (DR-4). pe passes through a two-flop synchroniser;
each time a set flag is read, pe_clr is raised for one cycle, and the two
samples still in the synchroniser are not counted again. Lock is 64 clean
cycles in a row, and loss of lock is 4 flags within 64 cycles of the first.
With auto_recal a loss of lock starts a new search. cal_fail is set when lock
is not reached within 8 us of the hand-over, or when lock is lost again within
100 us of relocking after a search that found the same code. A loss after that
is a fresh upset and searches again (SR-1). cal_fail keeps the output off until
run is cleared.

Loss of reference is watched from fb2 (DR-2). A clk80/8 toggle (10 MHz) is
synchronised into fb2, and the flag rises when it has not changed for 16 fb2
cycles. The flag holds the pump and clears out_en and ready directly, with no
clk80 edge needed (DR-6), and it falls after two changes of the toggle once the
reference is back. clk80 then sees it, holds the pump and waits with the
dividers running, and handles the return as a wake. A free-running Gray count
of clk80 is synchronised into pclk, and STATUS no_ref is set when it has not
changed for NOREF_PCLK_CYCLES, so the host sees a missing reference even while
the oscillator is off.

Standby closes the gate, waits 4 clk80 cycles, then holds the pump and powers
down with the bias on and the band code kept. After PRESET_CYCLES of standby
preset is asserted and held until the wake (SR-3). A wake powers up with the
kept code and, after STARTUP_CYCLES, releases div_rst and the hold on a
reference edge. A timer starts at every wake and every return of the reference:
without lock within 4 us, band_valid is cleared and the search runs under its
8 us limit (SR-2). A wake without band_valid runs the search (DR-10).

## Testbench

`logic/tb/tb_naplo_logic.sv` closes the loops around the real-number model
`model/naplo_analog.sv`. It reads its own loop parameters and band table,
`tests/cases/logic_params.txt` and `tests/cases/logic_band_table.txt`, which are
round figures of the first loop (630 uA at code 4, R1 2.85 kohm, C1 160 pF,
gate nodes of 4.5 pF behind 1.2 kohm, -285 MHz/V, bands 25.45 MHz apart from
5.66 GHz at code 0 and 0.3 V to 4.70 GHz at code 31 and 0.9 V) and not a
corner's fit. The flag threshold is 150 ps. Each case is one run, chosen by
`+case=NAME`, and every check prints a PASS or FAIL line. Every Icarus run
records each output bit that is ever X or Z once reset has been applied.
Every case also checks the quadrature rules throughout the run: out_en_q is
never high while pd_q is high, never rises within 4 clk80 cycles of pd_q's
fall, and pd_q is high whenever pd is.

`logic/bench.py` builds both simulators in `$SIGNOFF_DIR`, runs every case in
Verilator and the shorter ones in Icarus as well, and prints `failures` (both
simulators together) and `unknown_outputs` (output bits unknown in any Icarus
run). It exits non-zero when a tool or file is missing or a run crashes or
ends early, including the bench's own watchdog on simulated time.

| case | simulators | rule | what is checked |
|---|---|---|---|
| reset | both | reset | outputs in reset, reset values of every register, reset during the search |
| registers | both | registers | ICP and its table, out_en_req, run cleared and set again |
| cold_156, cold_160, cold_164 | both | DR-1, DR-3 | bias wait, each step's count against the model's frequency and its decision, hand-over on a reference edge, lock within 20 us, tuning voltage, STATUS, BAND, COUNT |
| below_bands, above_bands | both | DR-4 | 140 and 182 MHz: cal_fail 8 us after the hand-over, the gate never opens |
| railed | both | DR-4 | 450 ppm above the top of band 0: no lock, cal_fail |
| lost_lock | both | DR-4 | phase jump of 3 ns, loss of lock, new search, relock, lol sticky |
| quick_upsets | both | SR-1 | second loss 50 us after relocking at the same code sets cal_fail |
| two_upsets | Verilator | SR-1 | two upsets 1 ms apart both relock, no cal_fail |
| lor_lock | both | DR-2, DR-6 | flag within 250 ns of the last edge, hold, out_en and ready at the flag's instant, return handled as a wake |
| no_reference | both | DR-6 | power-up without the reference shows no_ref, cold start once it comes |
| standby_lor | both | DR-6 | reference lost in standby: no_ref, no flag, wake after its return |
| standby | Verilator | standby, SR-3 | gate closed 4 cycles before the power-down, wake without a search, preset 1 ms into standby and released at the wake |
| standby_search | both | DR-10 | standby in mid-search, wake runs a full search |
| moved_reference | both | SR-2 | wake at 164 MHz after lock at 156 MHz: search 4 us after the wake, lock |
| forced_band | both | DR-12 | 40 forced writes between 01111 and 10000 over all clk80 phases, no other code on band |
| quad | both | quadrature | pd_q held by pd before the loop is powered, falls with pd; quad_en_req cleared and set while locked (out_en_q 4 to 5 clk80 cycles after pd_q falls, out_en_q low no later than pd_q rises); pd_q with pd into standby and out of it; out_en_q cleared by loss of reference |
| offsets | Verilator | DR-2 | 100 us of lock each with fb2 at 0 (the aperture), 3.125, 6.25 and 9.375 ns after clk80, no flag |
| sweep | Verilator | DR-3 | 33 references from 156 to 164 MHz, each locked 50 mV or more inside the window |

The long cases run only in Verilator because Icarus needs about 0.2 CPU
seconds for each microsecond of locked loop. Verilator is two-state, so each
Verilator run starts with a reset released while the reference runs, which
brings the flops behind the synchronised resets to their reset values as the
falling edge from X does in Icarus.

## Results

From `signoff sim signoff/naplo.toml logic --out build/logic/sim` (RTL with
the real-number model, on the bench's own parameters and band table):

| figure | value |
|---|---|
| failures | 4, all in the railed case (2 in each simulator) |
| unknown_outputs | 0 |
| cold start, reset to ready, at 156, 160 and 164 MHz | 12.03, 11.72 and 11.49 us |
| loss of reference flagged after the last reference edge | 193.2 ns (Verilator), 199.7 ns (Icarus) |
| relock after 10 us and after 1 ms of standby | 1.80 and 1.81 us |
| locked tuning voltage over the 33-reference sweep | 0.545 to 0.658 V, smallest margin 0.242 V |
| CPU | 46 s build, 132 s Icarus, 10 s Verilator |

The railed case fails: the loop is declared locked twice and the gate opens
before cal_fail is set (doc/failures/naplo_logic-railed-lock.md). The PFD's
flag is blind while the feedback lags by more than half a reference period.

## Physical design

The logic is placed and routed on sg13g2_stdcell by the kit's stock OpenROAD
flow, which reads the RTL through its slang front end. `logic/flow/run.py`
runs it into `build/flow` and times the routed block at the slow (1.08 V,
125 °C) and fast (1.32 V, -40 °C) Liberty corners, each in a session of its
own, with the flow's extraction scaled by 1.12 and 0.88 and a 5% derate.
Constraints, settings and checks are described in `logic/flow/README.md`.

| figure | slow | fast |
|---|---|---|
| setup slack | 0.401 ns | 1.305 ns |
| hold slack | 0.325 ns | 0.099 ns |

The routed block has no DRC marker, antenna violation or unrouted net. It is
86 407 um² (66 378 um² core, 32 053 um² of cells) with 1629 cells
(`signoff sim signoff/naplo.toml flow`, on the RTL with the synchronised
reset of the reference divider; 379 CPU s). The flow bench also runs the
kit's KLayout LVS deck on the routed layout against the flow's netlist and
prints lvs_mismatches, the project's row logic_lvs (`logic/flow/README.md`,
section LVS).

