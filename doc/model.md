# Real-number model

`model/naplo_analog.sv` models NAPLO's analog blocks around the logic: PFD with its phase-error flag, pump,
loop filter with the varactor gate nodes, oscillator, dividers and output gate. It is event driven
(`timescale 1ps/1fs) and runs unchanged in Icarus 13 and Verilator 5 with `--timing`.

## Ports

| port | dir | meaning |
|---|---|---|
| refclk | in | reference at the PFD input |
| band[4:0], icp_sel[2:0] | in | bank code, pump current code |
| pd_bias | in | bias power-down; the pump and oscillator need `bias_start` after its release |
| pd | in | power-down of oscillator, dividers and gate; fb and fb2 stop, vctrl is held by C1 and leaks |
| hold | in | pump output off, only the hold leakage reaches vctrl |
| preset | in | vctrl pulled to `vpreset` through the preset switch (`preset_r`) and R1 |
| div_rst | in | dividers and PFD held idle; on release the first fb edge follows after the restart delay |
| out_en | in | output enable; `out_active` follows after `gate_delay` |
| pe_clr | in | clears the phase-error flag, which stays clear while pe_clr is high |
| fb, fb2 | out | feedback at the reference rate, and fb2 toggling on every fb edge (half rate) |
| pe | out | phase-error flag |
| out_active | out | 1 while the gate passes the oscillator |
| vctrl | out | tuning voltage at the pump output, V |
| freq | out | oscillator frequency, Hz (0 while off) |

## Equations

The pump output node has no capacitance of its own in the model. C1 sits behind R1 and the varactor gate
nodes are lumped into one branch, `cg` behind `rg`. With the pump current I (a table of vctrl by code),
the preset conductance Gp = 1/`preset_r` to `vpreset` while preset is asserted, and the states v1 (C1)
and vg (gate nodes):

    vctrl = (v1/R1 + vg/rg + I + Gp·vpreset) / (1/R1 + 1/rg + Gp)
    C1 dv1/dt = (vctrl - v1)/R1
    cg dvg/dt = (vctrl - vg)/rg

Between events the sources are constant, so the two states follow the closed form x(t) = exp(At)·x0 +
∫exp(Aτ)dτ·b, written with the two real eigenvalues of A. The pump current is taken at the node voltage it
produces (solved at each pump event), and the hold leakage at the node voltage of the last event.

The oscillator is tuned by the gate nodes, not by vctrl itself: f = f(band, vg), interpolated linearly in
1/f² between the points of the band table. Its phase is integrated against vg with the tuning curve
linearised at each event, and every prediction is refreshed at least every 4 ns. The divider counts
`divide` oscillator cycles: fb rises `div_delay` after the cycle that completes the count and falls after
half of it, and fb2 toggles `div2_delay` after the same cycle (before it, when negative). On release of
div_rst the count restarts so that the first fb edge comes `div_restart` oscillator cycles plus
`div_delay` later. The bench measures div_restart from the first clock edge of the divide-by-8 after the
release, so the wait for that edge (0 to 0.78 ns) is the restart phase, which `+naplo_restart_phase=S` or
the variable `restart_phase` adds in seconds of oscillator cycles.

The PFD sets up `pfd_delay_up` after a reference edge and dn `pfd_delay_dn` after an fb edge, and clears
both `pfd_reset` after both are set. Edges that arrive during the reset are lost. The pump's up and dn
currents start `pump_delay` after the PFD sets up or dn and stop when it clears them. A current that runs
alone takes its near-lock table (`pump_up`, `pump_dn`) for its first `pump_knee_up` or `pump_knee_dn`
seconds and its table for large errors (`pump_far_up`, `pump_far_dn`) after that, so that the charge of a
cycle grows with the phase error by the pump's gain near lock up to the knee and by its gain for large errors
beyond it. The flag samples up or dn
`pe_delay` after the first edge of a pair, as the circuit's window follows the first up or dn pulse, and
is set unless pe_clr is high; a lag past half a period is therefore flagged.

## Parameter files

`+naplo_params=PATH` holds lines `name value` (`#` starts a comment); `+naplo_band=PATH` holds 32 lines
`code f(v0) ... f(vK)` in Hz on the grid of the parameter `band_vctrl`. A missing, unknown or garbled line
stops the simulation with `$fatal`. The model bench measures every parameter at its corner, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes both files into the corner's run folder
(`naplo_params.txt`, `naplo_band.txt`). The runs are named in the table and described under Block
measurements.

| name | unit | meaning | run |
|---|---|---|---|
| vdd | V | supply | corner |
| vpreset | V | zero-current point of the preset switch on the bias's divider | pump |
| window_low, window_high | V | tuning window checked in lock, 0.3 V and vdd-0.3 V | |
| divide | | feedback division (32) | |
| r1, c1 | ohm, F | loop filter | network |
| rg, cg | ohm, F | varactor gate nodes as one branch seen from vctrl, at vdd/2 | network |
| preset_r | ohm | preset switch with the divider's source resistance | pump |
| pfd_reset | s | width of up for aligned edges | balance |
| pfd_delay_up | s | reference edge to up | balance |
| pfd_delay_dn | s | fb edge to dn, pfd_delay_up less the zero near lock, so that the model balances where the transistors do | balance, near |
| pump_delay | s | the pump's currents start this long after up or dn is set (optional, default 0); the bench gives pfd_reset | balance |
| pe_delay | s | first edge to the flag's sampling window | balance |
| div_delay, div2_delay | s | from the tank crossing that launches an fb edge to fb and to fb2 (negative when fb2 toggles first) | chain |
| div_restart | cycles | oscillator cycles from the first divider clock edge after the release of div_rst to the cycle that launches the first fb edge | chain |
| osc_start | s | pd released to 90% of the tank's final swing | startup |
| bias_start | s | pd_bias released to every bias current within 2% | bias |
| gate_delay | s | out_en to the first output edge | chain |
| lock_error | s | phase error that, held for 64 cycles with out_en high, fails the lock assertion (pe_delay) | balance |
| pump_vctrl | V | grid of the pump tables, 0 to vdd in steps of about 50 mV | pump |
| pump_up0 .. pump_up7, pump_dn0 .. pump_dn7 | A | pump current near lock by code; up sinks from vctrl, dn sources | pump, near |
| pump_far_up0 .. pump_far_up7, pump_far_dn0 .. pump_far_dn7 | A | pump current for large errors by code | pump, balance |
| pump_knee_up, pump_knee_dn | s | how long a lone up or dn current keeps its near-lock table | balance, near |
| hold_leak | A | current into vctrl on hold with up set, as in standby, pump, filter and tank together | pump |
| band_vctrl | V | grid of the band table, 0 to vdd in 25 mV | band |

`tests/cases/model_params.txt` and `tests/cases/model_band.txt` are a complete example with typical figures.

## Plusargs and bench hooks

| plusarg | meaning |
|---|---|
| +naplo_params=PATH, +naplo_band=PATH | parameter files (required) |
| +naplo_vctrl0=V | initial voltage of C1 and the gate nodes (default vpreset) |
| +naplo_powered | bias and oscillator already running at time 0 |
| +naplo_restart_phase=S | extra restart delay of the divider, s |

The task `jump(seconds)` advances the filter through a standby interval in closed form, without events,
while the oscillator is off, and `force_tuning(volts)` sets C1 and the gate nodes, as a standby's leakage
could leave them. `phase_error` holds the fb edge minus the reference edge of the last PFD pair.

## Assertions

Each assertion prints an `$error` once per episode and counts it in `assertion_failures`, which is printed
as `assertion_failures = N` at the end of the run.

| assertion | fires when |
|---|---|
| polarity | up alone drives current into vctrl or dn alone draws it out, or a band's frequency does not fall with vctrl over the window |
| range | vctrl or C1 leaves 0 to vdd by more than 10 mV |
| window | out_en is high, the pump is not on hold, and vctrl between pump pulses is outside window_low to window_high |
| codes | a control input (band, icp_sel, pd_bias, pd, hold, preset, div_rst, out_en, pe_clr) is unknown at a reference edge or when it changes |
| lock | out_en stays high through 64 PFD pairs in a row with a phase error beyond lock_error |

Verilator simulates two-state, so the check on unknown controls can fire in Icarus only.

## Block measurements

Every run feeds clocks through 200 ohm with 50 ps edges and loads each block with its next stage. The
oscillator runs contain the core, tank and coil with the bias, the CML divide-by-2 and TSPC divide-by-2
and the output gate on the tank, and the wire loads of `naplo_pll`.

| run | what it contains | what it gives |
|---|---|---|
| startup | oscillator released from pd, started by a kick of the tank's thermal noise (0.06 fC) | osc_start, the tank's common level in oscillation |
| band_0 .. band_4 | one transient each at 0.3, 0.45, vdd/2, vdd-0.45 and vdd-0.3 V, the band code stepped every 1.4 ns (all 32 codes at vdd/2, codes 0, 10, 21 and 31 elsewhere), each code's frequency over its last 0.9 ns | band table |
| band_5 | code 12 at 0.375 V, a point that the table interpolates | the table's check |
| chain | oscillator with the divide-by-8, the output gate and buffer, div_rst and out_en released | div_delay, div2_delay, div_restart, gate_delay |
| pump | bias and pump, vctrl forced from 0 to vdd for every code, up, dn, hold and preset | pump tables, hold_leak, preset_r, vpreset |
| network | small-signal impedance of naplo_lpf at 100 kHz, and of the tank's tuning input at 5 MHz with the tank nodes at AC ground | r1, c1, rg(v), cg(v) |
| feedback_start | the balance run's divide-by-8, clock and reset alone | the first fb edge after the release, which places the balance run's reference |
| balance | PFD, pump at code 4, filter and tank, fb from the real divide-by-8, the feedback delay placed from 210 to -280 ps in steps of 70 ps a cycle | the pump's charge a cycle for large errors, a first balance delay, PFD timing |
| near_find_code4_early, near_find_code4_late | the balance run's circuit with the feedback delay held 25 ps either side of the balance run's zero for three reference cycles, the last one read | the zero near lock |
| near_gain_code4_early .. near_gain_code1_late | the same held 20 ps either side of the zero near lock, at pump codes 4 and 1 | the pump's gain near lock at the two codes |
| bias | bias released from pd_bias into the input diodes of its loads | bias_start |

The pump tables are the DC currents of the pump run scaled by what the pump delivers in the PFD's pulses,
which differs for small and large errors. Near lock (the held runs) the net charge a cycle grows by the
secant of the two runs 20 ps either side of the zero: 916 uA at code 4 and 584 uA at code 1 at tt, 1.44 and
1.53 times the codes' DC currents (model bench, CI run on 8637ca1). The gain is not proportional to
the DC current, so it is taken as the straight line in the DC current through the two codes, and each code's
near-lock tables are its DC tables times its share on that line. For large errors the balance run's cycles
more than 40 ps from the zero lie on a straight line on each side, |charge| = slope |error| + offset, whose
slope over code 4's DC current (0.79 for up and 0.91 for dn at tt) scales every code's far tables. The line
meets the near-lock gain at the knee, offset / (gain - slope): 57.5 ps for up and 37.0 ps for dn at tt. The
zero near lock (-0.7 ps at tt) sets the model's balance. The balance run's own zero (-13.6 ps at tt),
extrapolated from its cycles 70 ps either side, lies 13 ps from it, because the charge bends at the knees.
The equal currents of the reset pulse deliver no net charge, so the bench sets pump_delay to the reset
pulse's width, which puts the model's balance where up's and dn's edges meet.

The runs start the tank at its oscillating common level with 20 mV across the coil, so that the coupling
capacitors hold the charge that the swing leaves on them and the gate nodes need not settle through their
bias resistors. The band table keeps every code's frequency at vdd/2 as measured and takes the shape of
1/f² against vctrl from the four curve codes, interpolated linearly in the code and by a monotone cubic in
vctrl, extended linearly beyond 0.3 V and vdd-0.3 V. The gate-node network is found by reading the tank's
netlist (each node reached from vctrl through an rppd, with its coupling capacitor and varactor), and its
values at the corner come from the small-signal run, where the varactor is at rest rather than averaged
over the tank's swing.

## Benches

`model/bench.py model` measures the blocks, writes the two files, and runs:

| run | simulator | what |
|---|---|---|
| equations | Icarus, model alone | a 50 ps step about the settled error at the 160 MHz lock point, 600 cycles, with up's and dn's tables both at the mean of their near-lock tables for every error, as the equations take them, held against the loop equations' step response; the bench fails beyond 10% of the step |
| cold_156p00mhz and two more | Verilator, model and logic | rst_n released at 100 ns, 25 us |
| sweep_156p00mhz .. sweep_164p00mhz | Verilator, model and logic | 33 cold starts from 156 to 164 MHz |
| relock_1us .. relock_100000us | Verilator, model and logic | a cold start at 160 MHz, then standby episodes |

It prints these figures:

| figure | definition |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | unity-gain frequency and phase margin from the loop equations at every (band, locked tuning voltage) of the sweep, with the logic's pump code for that band |
| cold_start_us | worst over 156, 160 and 164 MHz of the time from rst_n's release until ready has risen for good and the phase error stays within 20 ps of its settled value |
| vctrl_margin_min_mv | smallest distance of C1's voltage at the end of each of the 33 cold starts to 0.3 V or vdd-0.3 V |
| relock_us | worst over standby lengths of 1 us, 100 us, 1 ms and 100 ms, each at restart phases of 0, 195, 390 and 585 ps, and a 100 ms standby from C1 at either rail, of the time from the end of standby to the last time the phase error leaves 20 ps of its settled value |
| assertion_failures | assertions fired in all of the corner's runs |

The loop equations are G(s) = Icp·Kvco/N · (1 + sR1C1) / (s²(C1 + cg + s·C1·cg·(R1 + rg))) · exp(-sTd), where
Icp is the mean of up's and dn's near-lock currents at the locked tuning voltage (the pump's gain near lock), Kvco the band table's slope there, rg and cg the
gate-node branch at that voltage, and Td half a reference period plus div_delay. The event-driven model
needs no such delay, so its response leads the equations' by about one reference cycle.

A standby of 100 ms is not simulated edge by edge. The bench simulates it until the logic's preset has
been asserted (1 ms), then the model's `jump` integrates the rest with the oscillator off in closed form,
with the leakage held constant over steps of at most 5 mV. The logic only counts in standby, and its
count has ended by then.

`model/bench.py loop` does the same, then runs the loop bench's transistor loop (`benches/loop.py`) at
the corner from its preset band code and tuning voltage with its phase step (50 ps in the loop bench as
it stands), and the model from the same code and step. The balance and held runs are repeated at the
preset's tuning voltage first, because what the pump delivers against its DC current moves with vctrl, and
the model of the comparison takes its pump tables, knees and balance from there.
The model starts where its band table gives the frequency that the transistor start run measured at the
preset, because the table's error of a few MHz would otherwise add a frequency step to the phase step;
the run from the preset's own voltage is printed beside it (model_error_preset_voltage_pct). The bench
prints locked and power_mw from the transistor runs and model_error_pct, the largest difference of the
two phase errors over the reference cycles until the transistor run has settled (the loop bench's own
settling rule), in percent of the transistor run's step.
