# Logic flow

`naplo_logic` is synthesised, placed and routed on sg13g2_stdcell by the
kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2), and the routed
block is then timed at the slow and fast corners by `run.py`. The flow reads
the SystemVerilog of `logic/rtl` through its slang front end
(`SYNTH_HDL_FRONTEND = slang`, with `SYNTHESIS` defined), so `naplo_clkgate`
becomes the kit buffer `clk80_gate.buffer` on which clk80 is defined. All of
the flow's work goes to `build/flow`.

`make flow` runs it as the `flow` bench of `signoff/naplo.toml`. The bench
has no process corner of its own, because the slow and fast Liberty corners
are timed inside it.

## Settings

`config.mk` keeps the platform's defaults except for these.

| variable | value | reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, 1.08 V 125 °C and 1.32 V -40 °C | the flow repairs both corners, not only the typical one |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the repair |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | the SDC is read again once the tree is built, because the register port's budgets count from its mean clock arrival |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | Liberty's fanout limit of 8 binds the tree, root included |
| MAKE_TRACKS | `tracks.tcl` | tracks at the layers' own pitches (0.48 um across, 0.42 um along the rows) |
| FASTROUTE_TCL | `fastroute.tcl` | layer adjustment 0.3 |
| FILL_CELLS | fill_1 to fill_8 | fill is placed after detailed routing, and the decap cells carry Metal1 supply shapes into the row |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | the SDC's periods are variables, which the platform's scan can't read |

## Clocks

| clock | source | period | note |
|---|---|---|---|
| refclk | port | 6.0 ns | 167 MHz, above the 164 MHz reference |
| clk80 | `clk80_gate.buffer/X`, refclk / 2 | 12.0 ns | generated on the buffer after the divider flop, because the tree builder crashes on a generated clock at a divider's own output |
| fb2 | port | 10.0 ns | oscillator / 64 at 6.4 GHz, 14% above the fastest band (5.625 GHz at ff_cold); both edges are used, and the half-cycle paths get 0.5 ns of setup uncertainty for the divider's duty cycle |
| pclk | port | 10.0 ns | APB at 100 MHz, a common host rate, since the project states none |

Every clock has 0.1 ns of setup and 0.05 ns of hold uncertainty. clk80, fb2
and pclk are asynchronous. Single bits cross through two-flop synchronisers,
and register words and the band count are read only while their source holds
them. Each crossing therefore has a bound of 5 ns on its data path
(`set_max_delay -ignore_clock_latency`) and no hold check. Clock groups are
not used, because they would remove that bound too.

## Ports

Inputs are driven by sg13g2_buf_4, outputs carry 20 fF, and the fanout limit
is 8. Cell and net delays are derated by 5% early and late.

| ports | constraint |
|---|---|
| psel, penable, pwrite, paddr, pwdata | 4.0 ns after pclk (40%), 0 ns minimum, from the mean clock arrival at the registers |
| prdata | sampled by the host 4.0 ns before the next pclk edge, 0 ns hold |
| band, icp_sel, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, pe_clr, ready | settled within 4 ns of the reference edge that launched them (output delay 2.0 ns against refclk), so div_rst, preset and hold are released before the next edge reaches the PFD |
| hold, out_en, out_en_q, ready from the loss-of-reference flag | the same 4 ns from the fb2 edge |
| rst_n, pe, standby | asynchronous, 3 ns bound on the wire, no hold check |
| pd_bias | the inverse of rst_n, 3 ns bound |

## Timing and checks

After the flow has finished, `run.py` times `6_final.odb` with OpenSTA (in
OpenROAD) in one session for each corner, with only that corner's Liberty
loaded. Both sessions read the flow's own extraction (`6_final.spef`) with
resistance and capacitance scaled by 1.12 at the slow corner and 0.88 at the
fast one, and then the same SDC with the clocks propagated. Recovery and
removal checks are included. A driver with a load but no parasitics, a
constraint that `check_setup` reports as missing, an unconstrained endpoint,
a missing report or an unparsed line stops the bench with an error. Drivers
without a load (the unused pwdata[7:6] and the tree builder's dummy loads)
have no parasitics and are passed over.

A further session on the same layout counts the cells and the area, the
signal nets without a routed wire, and the antenna violations of
`check_antennas`. The detailed router's DRC markers are its last count, which
must agree with its report.

| figure | meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst slack over both corners |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | each corner's worst slack |
| electrical_violations_slow, electrical_violations_fast | slew, capacitance and fanout violations |
| route_violations | drc_markers + antenna_nets + unrouted_nets |
| area_um2, core_area_um2, cell_area_um2 | die, core and cell area (cells without fill) |
| cells | instances without fill |
| lvs_mismatches | mismatches of the LVS below: lvs_circuits + lvs_nets + lvs_devices + lvs_subcircuits + lvs_pins + lvs_renamed_top_pins |
| lvs_circuits, lvs_nets, lvs_devices, lvs_subcircuits, lvs_pins | pairs of the LVS database whose status is neither Match nor MatchWithWarning |
| lvs_ambiguous_nets | nets matched only by ambiguity (MatchWithWarning), not counted as mismatches |
| lvs_renamed_top_pins | top-level pins paired with a pin of another name |
| cpu_flow_s, cpu_s | CPU of the flow, and of the whole bench |

## Results

From `signoff sim signoff/naplo.toml flow --out build/flow_helper/sim` on
the RTL of commit c1dee03 (routed layout, flow's extraction scaled at each
corner):

| figure | slow | fast |
|---|---|---|
| setup slack | 0.451 ns | 1.327 ns |
| hold slack | 0.339 ns | 0.102 ns |
| electrical violations | 0 | 0 |

| figure | value |
|---|---|
| route_violations | 0 (0 DRC markers, 0 antenna nets, 0 unrouted nets) |
| area | 86 031 um² die (293.3 um square), 65 280 um² core, 31 162 um² of cells |
| cells | 1623, of which 318 flip-flops |
| CPU | 378 s, in 4 min 9 s with two threads, of which detailed routing took 130 s |

The worst setup path is the register read from paddr to prdata, which has 2 ns
between the input and output budgets. The worst hold slack is at the pwdata
inputs at the fast corner.

## LVS

After timing, `run.py` writes the routed instances of `6_final.odb` as CDL
with OpenROAD's `write_cdl` (`cdl.tcl`), puts the platform's cell netlists
(`sg13g2_stdcell.cdl`) before them, and runs the kit's KLayout LVS deck
(`run_lvs.py` of the kit) in its hierarchical mode on `6_final.gds` against
that netlist. `lvs_count.py`, run in KLayout, then reads the LVS database and
counts what does not match (figures above). The count must agree with the
deck's own verdict, or the bench stops with an error, as it does when the deck
or the count fails or a line of either is missing. The row logic_lvs of
`signoff/naplo.toml` (the project's own) asks for no mismatch.

The mismatch seen before (RV-15) had two causes, traced in runs of the kit's
deck outside the bench on the routed layout of the RTL of 4740dbb:

- The flow's CDL of the block holds only the top cell's instances. Without
  the platform's cell netlists before it, every cell of the layout stood
  unmatched (37 cells).
- With them, in the deck's default flat mode, every circuit, net and device
  matched, but two nets matched only by ambiguity and the strict port check
  failed. out_en and ready are the same function in the RTL
  (out_en_core && !lor), so synthesis drives both from one net through two
  identical sg13g2_buf_1, and the flat comparison paired the two output pins
  crosswise. The layout is right either way, since the two buffers are
  interchangeable. The deck's hierarchical mode compares cell by cell and
  matched with no warning, so the bench uses it.

The flow's own `make lvs` still compares nothing on this platform (it writes
"LVS not supported on this platform", because the platform sets no KLayout
LVS deck); the bench does not use it.

## Not covered

The kit's minimal KLayout DRC deck (`make drc` of the flow, also run outside
the bench) reports 13 errors, all of them minimum density of the metals, of
Activ and of their fill shapes, because the block carries no fill shapes.
