Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. Each
fault below was shown by a failing case and fixed in the plan. A second round
of cases came later from reading the plan and the requirements without
simulation. "Pending" names the part that will carry the test while that part
is not built.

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
     - Pending (logic bench cold start at 156, 160 and 164 MHz).
   * - DR-2
     - fb2 sampled clk80 directly; both run at 80 MHz in lock, so loss of
       reference fired about 125 ns after the hand-over.
     - serious
     - A clk80/8 toggle crosses into fb2; the reference is lost after 16
       unchanged fb2 cycles.
     - Pending (logic bench, 100 us of lock at several fb2 offsets; stopped
       reference flagged within 250 ns).
   * - DR-3
     - "Fast above 128" kept bands up to 66 MHz fast, and the slow corner then
       railed at 0.89 V against a window top of 0.84 V.
     - serious
     - Both edges of fb2 are counted (256 at the target) and the oscillator is
       fast at 256 or more.
     - The loop bench's preset search uses this rule at each corner. Pending
       (logic bench sweep of 33 references on each corner's band table).
   * - DR-4
     - Lock, loss of lock and cal_fail could not see a railed loop; a
       reference beyond the top band ended in ready.
     - serious
     - Lock judged on phase from the PFD's pe flag (up or dn sampled 400 ps
       after each edge); 64 clean cycles for lock, 4 flags in 64 for loss.
     - naplo_pfd carries pe and pe_clr. Pending (logic bench cases for an
       unreachable reference, a railed loop and a lost lock).
   * - DR-5
     - One retiming latch gave runt pulses when an enable edge sat on its
       decision instant.
     - serious
     - Two CML latches clocked by the oscillator retime the enable.
     - naplo_gate has two latches. Pending (gate bench bisecting the enable
       delay at every corner and mismatch sample).
   * - DR-6
     - Without the reference the logic froze in lock, ready stayed high and
       the output reopened unlocked.
     - serious
     - The fb2-domain flag gates out_en and ready directly, the reference's
       return is a wake, and a Gray count into pclk shows no_ref.
     - Pending (logic bench: loss in lock, return, power-up without it, loss
       in standby).
   * - DR-7
     - The bandwidth rows could not both be met with one varactor, whose
       averaged gain falls to a third at the window's edges.
     - serious
     - Crossover computed from abs(G(jw)) = 1 with every parasitic; varactor
       slices with spread thresholds flatten the gain.
     - Pending (vco bench gain over the window at every corner; model rows
       bandwidth_low, bandwidth_high, phase_margin).
   * - DR-8
     - The varactor gate nodes load the tuning line as a second capacitor and
       took the phase margin to about 40 degrees.
     - serious
     - The gate nodes are the filter's second capacitor, Rb at most 2.5 kohm,
       R1 2.85 kohm, C1 160 pF, 630 uA.
     - The loop bench closes the loop through the real tank. Pending (model
       with the gate-node network; model_agreement).
   * - DR-9
     - A 3 mA beta-multiplier tail gave 0.61 V of swing and drifted about
       2:1 over temperature.
     - serious
     - 4.5 mA tail from the vdd/rppd reference.
     - naplo_bias sinks ib_tail from a vdd/rppd reference. Pending (vco bench
       amplitude and gain at every corner).
   * - DR-10
     - A standby during the search kept a half-built code and wake railed.
     - minor
     - band_valid; a wake without it runs the search.
     - Pending (logic bench standby mid-search).
   * - DR-11
     - One power-down could not keep the bias on in standby.
     - minor
     - pd_bias, driven by reset only.
     - naplo_bias has its own pd_bias. Pending (model relock row with the
       bias on).
   * - DR-12
     - Register fields crossing bit by bit could show 11111 for one cycle on a
       write from 01111 to 10000.
     - minor
     - Words cross whole with a synchronised load strobe.
     - Pending (logic bench forced-band writes at many pclk phases).
   * - DR-13
     - Presetting to vdd/2 on every wake threw away the held voltage.
     - minor
     - C1 holds through standby; only a standby over 1 ms presets.
     - Pending (model relock at 1 us, 100 us, 1 ms and 100 ms of standby).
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
     - Pending (logic bench with two widely spaced upsets).
   * - SR-2
     - A wake after the reference moved from 156 to 164 MHz cannot lock on the
       kept code, and neither lol nor cal_fail is ever set.
     - serious
     - A timer starts at every wake and reference return; without lock within
       4 us, band_valid is cleared and the search runs under its 8 us limit.
     - Pending (logic bench case of a moved reference across standby).
   * - SR-3
     - After a long standby, a 200 ns preset cannot recharge C1 through R1
       (456 ns time constant), and relock takes about 2.4 us.
     - serious
     - preset is asserted once standby reaches 1 ms and held until wake, since
       the bias stays on.
     - Pending (model relock from C1 fully leaked to either rail).
   * - SR-4
     - On wake the PFD still holds UP from standby, so a feedback edge 0.3 ns
       early pairs with the wrong reference edge and slips a cycle.
     - serious
     - naplo_pfd has a reset input (rst), tied to div_rst in naplo_pll, so
       the PFD is idle while the divider restarts and the first edges after
       the release are paired afresh.
     - The loop bench starts every run from that reset. Pending (relock runs
       sweeping the divider's restart phase across 0.78 ns).
