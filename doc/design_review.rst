Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. Each
fault below was shown by a failing case and fixed in the plan. A second round
of cases came later from reading the plan and the requirements without
simulation. A third table holds the review of the first transistor loop, and a fourth
the review of the calibrated loop, its drawn tank and its wake. A fifth holds
a fault found in development.
"Pending" names the part that will carry the test while that part is not
built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The band search counted a divider held in reset, so every step read 0,
       the code ended at 00000 and every cold start set cal_fail.
     - serious
     - Oscillator powered and dividers released after the bias wait, before
       the first count; div_rst pulsed and released on a reference edge at the
       hand-over; a count that does not return within two windows sets cal_fail.
     - Logic bench cases cold_156, cold_160 and cold_164 (model's divider
       honours div_rst); model bench row cold_start at every corner.
   * - DR-2
     - fb2 sampled clk80 directly; both run at 80 MHz in lock, so loss of
       reference fired about 125 ns after the hand-over.
     - serious
     - A clk80/8 toggle crosses into fb2; the reference is lost after 16
       unchanged fb2 cycles.
     - Logic bench case offsets (100 us of lock with fb2 at four fixed
       offsets, the synchroniser's aperture among them) and lor_lock
       (stopped reference flagged within 250 ns).
   * - DR-3
     - "Fast above 128" kept bands up to 66 MHz fast, and the slow corner then
       railed at 0.89 V against a window top of 0.84 V.
     - serious
     - Both edges of fb2 are counted (256 at the target) and the oscillator is
       fast at 256 or more.
     - Model bench: the logic's search over 33 references from 156 to
       164 MHz on the band table measured at each corner, worst margin of the
       locked tuning voltage to the window printed for the project's row
       search_margin (at least 50 mV); logic bench case sweep on its own
       table.
   * - DR-4
     - Lock, loss of lock and cal_fail could not see a railed loop; a
       reference beyond the top band ended in ready.
     - serious
     - Lock judged on phase from the PFD's pe flag (up or dn sampled 400 ps
       after each edge); 64 clean cycles for lock, 4 flags in 64 for loss.
     - Logic bench cases below_bands, above_bands, railed and lost_lock. The
       railed case found the flag blind to a lag past half a period; the
       flag's window now follows every up or dn pulse (naplo_pfd and the
       model; bench pfd_flag at every corner).
   * - DR-5
     - One retiming latch gave runt pulses when an enable edge sat on its
       decision instant.
     - serious
     - The enable is resolved by two CMOS flip-flops on the divider's
       1.28 GHz clock and handed to the gating latch through a CML
       flip-flop on the divide-by-two's Q (since RV-9).
     - Gate bench: the enable bisected onto the synchroniser's decision
       instant at every corner, at 5.12 and 5.25 GHz, and in 10 mismatch
       samples at tt, rows output_pulse and output_pulse_mismatch; the
       samples at ss_hot outside CI.
   * - DR-6
     - Without the reference the logic froze in lock, ready stayed high and
       the output reopened unlocked.
     - serious
     - The fb2-domain flag gates out_en and ready directly, the reference's
       return is a wake, and a Gray count into pclk shows no_ref.
     - Logic bench cases lor_lock, no_reference and standby_lor.
   * - DR-7
     - The bandwidth rows could not both be met with one varactor, whose
       averaged gain falls to a third at the window's edges.
     - serious
     - Crossover computed from abs(G(jw)) = 1 with every parasitic; varactor
       slices with spread thresholds flatten the gain.
     - The vco bench prints the gain over quarter windows at codes 0, 8, 12,
       14, 15 and 31 at every corner; the gain still spreads beyond 15%
       (RV-5), which the pump code by band takes up. Model rows
       bandwidth_low, bandwidth_high and phase_margin at every corner.
   * - DR-8
     - The varactor gate nodes load the tuning line as a second capacitor and
       took the phase margin to about 40 degrees.
     - serious
     - The gate nodes are the filter's second capacitor, Rb at most 2.5 kohm,
       R1 2.85 kohm, C1 160 pF, 630 uA.
     - The model carries the gate-node network read from the tank's
       netlist; the pump bench loads vctrl with the tank; row
       model_agreement at every corner.
   * - DR-9
     - A 3 mA beta-multiplier tail gave 0.61 V of swing and drifted about
       2:1 over temperature.
     - serious
     - 4.5 mA tail from the vdd/rppd reference.
     - naplo_bias sinks ib_tail from a vdd/rppd reference. The vco bench
       prints the smallest amplitude and the gain at every corner, and the
       crossings in doc/crossings.md.
   * - DR-10
     - A standby during the search kept a half-built code and wake railed.
     - minor
     - band_valid; a wake without it runs the search.
     - Logic bench case standby_search.
   * - DR-11
     - One power-down could not keep the bias on in standby.
     - minor
     - pd_bias, driven by reset only.
     - naplo_bias has its own pd_bias; the model's relock runs keep the bias
       on through standby (row relock).
   * - DR-12
     - Register fields crossing bit by bit could show 11111 for one cycle on a
       write from 01111 to 10000.
     - minor
     - Words cross whole with a synchronised load strobe.
     - Logic bench case forced_band.
   * - DR-13
     - Presetting to vdd/2 on every wake threw away the held voltage.
     - minor
     - C1 holds through standby; only a standby over 1 ms presets.
     - Model bench row relock: standby of 1 us, 100 us, 1 ms and 100 ms
       with the leakage measured at the corner. The wake bench wakes the
       whole transistor deck from standby at every corner, measures the hold
       leakage there, and holds the model's wake against it (rows wake_*).
   * - DR-14
     - The transistor loop had no CPU margin when settling from 1 ns.
     - minor
     - Start about 200 ps from lock; the two-run form where a corner would
       pass 20 minutes.
     - The loop bench starts 200 ps from lock and prints cpu_s; the README
       records it at each corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - Two upsets weeks apart: the second loss of lock after a search at the
       same code sets cal_fail, and the output stays off for good.
     - serious
     - The same-code rule applies only when lock is lost again within 100 us
       of relocking; an older loss is forgotten.
     - Logic bench cases two_upsets (1 ms apart, no cal_fail) and
       quick_upsets (inside 100 us, cal_fail).
   * - SR-2
     - A wake after the reference moved from 156 to 164 MHz cannot lock on the
       kept code, and neither lol nor cal_fail is ever set.
     - serious
     - A timer starts at every wake and reference return; without lock within
       4 us, band_valid is cleared and the search runs under its 8 us limit.
     - Logic bench case moved_reference (156 to 164 MHz across standby).
   * - SR-3
     - After a long standby, a 200 ns preset cannot recharge C1 through R1
       (456 ns time constant), and relock takes about 2.4 us.
     - serious
     - preset is asserted once standby reaches 1 ms and held until wake, since
       the bias stays on.
     - Logic bench case standby (preset from 1 ms until wake); model bench
       row relock from C1 leaked to either rail.
   * - SR-4
     - On wake the PFD still holds UP from standby, so a feedback edge 0.3 ns
       early pairs with the wrong reference edge and slips a cycle.
     - serious
     - naplo_pfd has a reset input (rst), tied to div_rst in naplo_pll, so
       the PFD is idle while the divider restarts and the first edges after
       the release are paired afresh.
     - The loop bench starts every run from that reset. Model bench row
       relock over the divider's restart phase across 0.78 ns.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - The loop settled 60 to 130 ps off while the pump alone balanced at
       -14 ps; that charge was also the reference spur.
     - serious
     - Charge a cycle measured by path (doc/static_phase_error.md). The
       divide-by-8 drives fb through two inverters (a 320 ps edge had cost
       about 85 ps), the pump's switches make before they break, and its
       upper dump follower has two stages. The tank's common mode on vctrl
       (+0.7 fC a cycle) and leakage were measured and left.
     - Rows static_phase_error, static_phase_error_mismatch and ref_spur at
       every corner; bench pump_paths; fault pump_swapped_drive. The loop
       bench's settled error agrees with the pump bench within 3.6 ps at
       every corner (doc/static_phase_error.md, section The closed loop
       against the bench).
   * - RV-2
     - The transistor loop settled three times slower than its filter, and
       its preset was 8 MHz off.
     - serious
     - The preset is measured where the loop runs and lands within 0.1 MHz,
       with the varactor gate nodes and the bank's off switch nodes started
       where the swing leaves them
       (doc/failures/naplo_pll-locked-start-off-lock.md). The slow tail is the loop's pole near
       the filter zero, and the slow correction was the pump delivering a
       fraction of its current in the PFD's pulses
       (doc/failures/naplo_pll-slow-tail.md,
       doc/failures/naplo_model-pump-pulse-share.md). The pump's switch
       drivers are interlocked so that it delivers its current in the
       pulses (doc/failures/naplo_cp-pulse-share.md).
     - Row model_agreement at every corner. The loop bench at tt settles
       from its step in 16 cycles and its judged 20 cycles move by 0.2 ps
       (README, results).
   * - RV-3
     - The sign-off took 55 minutes on 8 cores.
     - serious
     - Profile by block and time step (doc/loop_profile.md); KLU; runs stop
       once settled; lock at ss_hot and ff_cold in the specification's two
       runs.
     - CPU seconds of the command benches in the README, from the CI run
       (the deck benches print none, so theirs come from runs outside CI);
       the CI run took 36 minutes on 8 cores and 164 CPU minutes (44 and
       188 in a later run that shared the machine). On the drawn tank, with
       the jitter budget, the charge bench and the tank's configuration, it
       took 43 minutes and 203 CPU minutes, still over the 30 minutes aimed
       at.
   * - RV-4
     - The output gate still makes runts at ss_hot over an 18 ps window of
       enable timing.
     - serious
     - Three latches, the first two a flip-flop ahead of the gating latch,
       so the decision has a full period, each holding with a cross-coupled
       pair on a current that is never switched. npn13G2 pairs met both
       rows but stop ngspice at band steps, so the pairs are MOS, which
       resolve too slowly for an edge that the first latch only just takes.
       Replaced by the synchroniser of RV-9.
     - See RV-9.
   * - RV-5
     - The oscillator's gain spreads from -206 to -345 MHz/V over bands and
       corners.
     - serious
     - The logic sets icp_sel from the band it found (ICP_BY_BAND, codes 2
       to 5 from the model bench's bandwidths by band); the loop, spur and
       model benches run the pump at that code.
     - Rows bandwidth_low, bandwidth_high and phase_margin at every corner,
       over every band and locked tuning voltage of the 33-reference sweep.
   * - RV-6
     - The schematics cannot be read as circuits.
     - minor
     - Each leaf drawn in its topology (rails at the top and bottom,
       signal left to right, devices joined by wires, the reasons for the
       sizes beside the devices) with its netlist unchanged. The pump's two
       fault patches were cut again against the redrawn naplo_cp.
     - ``make compare_netlists`` netlists every leaf and compares its sorted
       device lines with the netlist before the redraw: "same devices" for
       all eleven. The pump's patched netlists equal those of the old
       schematic with the old patches.
   * - RV-7
     - A debug deck with machine paths sat in the root.
     - minor
     - Removed.
     - The tree holds no deck outside benches/.
   * - RV-8
     - The tail's mirror noise and the tank's amplitude at ss_hot were
       unassessed.
     - minor
     - The divider's input margin shown at the smallest swing. The tail's
       mirror led the jitter budget (194 of 229 fs at tt), so the tail's
       gate is filtered by 5 kohm and 40 pF, which cut its share to 62 fs
       (doc/failures/naplo_vco_core-tail-mirror-noise.md).
     - doc/crossings.md (margin at least 1.3 at every corner and crossing).
       Row jitter at tt from the model bench, with the table by source in
       doc/jitter.md and doc/plots/phase_noise.png.

Review of the calibrated loop, its drawn tank and its wake
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-9
     - The output gate was not glitch-free: five of ten mismatch samples at
       tt gave 22.4 to 38.4%, the output bench's unbisected edges 21.7% at
       ss_hot, and the gate bench ran its clock from band 16 at vdd/2.
     - serious
     - naplo_sync resolves the enable in two static flip-flops on the
       divider's 1.28 GHz clock and retimes it with a TSPC flip-flop on the
       converter's 2.56 GHz clock; naplo_gate takes it through a CML
       flip-flop on Q, whose master closes on Q's rise, 74 ps or more from
       the enable's arrival at every corner, and whose slave hands it to the
       gating latch while that latch holds. The quadrature output's gates
       share one synchroniser (doc/failures/naplo_gate-handover-latch-phase.md
       and the naplo_sync notes).
     - Gate bench at each corner at 5.12 and 5.25 GHz, the oscillator at the
       band and tuning voltage of each, the enable bisected onto the first
       flip-flop's decision, seeded offsets across its period and the
       output bench's eight phases; rows output_pulse,
       output_pulse_mismatch (10 samples at tt); the same 10 samples at
       ss_hot by ``make gate_ss_hot`` outside CI (signoff/pending,
       gate_samples_ss_hot). Quad bench figure misaligned_starts.
   * - RV-10
     - The model settles 10 to 15 ps from where the transistors settle and
       agrees on one sign of step only.
     - serious
     - Pending.
     - Pending: model_agreement over both signs of step. The same slower
       recovery of the model failed wake_model_difference at ss_hot in the
       CI runs on f8938e0 and d31eabd (30.4% of a 55 ps first error); in
       the CI run on 6e61e1e, after the gate's bias divider was switched,
       the wake landed with a first error of 146 ps and the row gave 10.0%.
   * - RV-11
     - Standby draws 1.1 to 2.0 mW.
     - serious
     - Pending.
     - Pending: a standby_power row from the wake bench.
   * - RV-12
     - The quadrature output is a bench, not part of the IP, and draws
       17.4 mW whether enabled or not.
     - serious
     - One synchroniser for both quadrature gates (RV-9). naplo_gate's clock
       bias divider opens with pd, so with pd high the path draws 0.11 to
       10.3 uA instead of 21 to 29 uA. The logic drives pd_q, a power-down
       of the path's own. Three attempts to put the path in naplo_pll at
       about 8 mW (half-current gates and buffers, with and without a
       lighter naplo_qbuf) stopped the divide-by-two at ss_hot and left
       4.96 to 6.18 degrees of I/Q error; the path in naplo_pll, its use of
       pd_q and its lighter bias are pending.
     - Logic bench, quad case (pd_q); quad bench rows; development runs of
       the quad bench recorded in
       doc/failures/naplo_quad-divider-margin-ss-hot.md; pending
       quadrature_in_top and quadrature_power_down.
   * - RV-13
     - The sign-off run takes 45 minutes, bound by its total work.
     - minor
     - The pump_dc bench (the pump's currents by code against the bias's
       reference, seconds a corner, row pump_current) catches a slip of the
       pump's mirrors, but the fault pump_half_mirror stays on bandwidth_low
       through the model bench at every corner, because the specification
       asks that one circuit fault move a row of the model (it was moved to
       pump_current in the CI runs on f8938e0 to 2f99226, and moved back);
       the gate bench's mismatch samples bisect to 1.5 ps,
       and its samples at ss_hot run outside CI. The block measurements
       that the loop, model and wake benches each repeat are not shared yet.
     - The CI runs on f8938e0, d31eabd and 2f99226 took 36, 41 and 40
       minutes on 8 cores; pending signoff_time until 35 is held.
   * - RV-14
     - The loop bench keeps no waveform and fails at 164 MHz.
     - minor
     - The loop bench keeps the raw files of its step, behavioural and
       locked runs in its run folder, and writes every stop time 1 ps past
       the end of its last window.
     - tests/test_loop.py (the bench at 156, 160 and 164 MHz); the loop
       bench's run at tt.
   * - RV-15
     - The routed logic's LVS mismatch is not traced.
     - minor
     - Traced: the flow's CDL lacked the platform's cell netlists, and the
       kit deck's flat mode pairs the identical output buffers of out_en and
       ready crosswise. The flow bench runs the kit's deck in its
       hierarchical mode and prints lvs_mismatches.
     - Flow bench, the project's row logic_lvs; tests/test_flow.py.

Found in development
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DV-1
     - Under the output path's loads the feedback chain miscounted from
       4.95 GHz at ss, 1.14 V, -40 C.
     - serious
     - Each CML latch's tail widened to 96 units.
     - Divider band bench, rows divider_fmax and divider_fmax_cold.
   * - DV-2
     - The bandwidth rows took the pump's large-error gain; near lock it is
       1.26 to 1.57 times its DC current, and bandwidth_high read 3.99 MHz.
     - minor
     - Model pump with near-lock gain and knee; pump codes reset.
     - Model bench: bandwidth_high, model_agreement.
