# naplo_pll: locked starts began 2 mV off the lock voltage

Short transistor runs of the loop started in lock held their phase error 10
to 15 ps later than the locked pump bench: +4.0 ps at tt against -5.4 ps, and
about +10 ps at ff_cold against -2.0 ps. Ammeters at the pump's output, the
filter and the tank's tuning input in a copy of naplo_pll showed that the
pump was not balanced there. Started at +4.4 ps from the old preset (0.7003
V at tt, closed_loop, 12 cycles, 236 CPU seconds), the loop delivered -3.8 fC
every cycle, 96% of it into C1, which fell by 23 uV a cycle. The pump bench
gives -4.1 fC at that delay. The window was still in the slow return of the
type-II loop, not in lock.

## Cause

The preset reads the oscillator 12 to 14 ns after the start, and two sets of
the tank's nodes were still moving then:

- The switch nodes of the bank's off bits are biased from the tank through
  100 kohm. They started at the operating point, and the swing pulled them
  down only to about 20 mV above the tank's common mode. They settle with
  about 50 ns (bit 4 at tt).
- The gate nodes, pre-charged from the tuning run, started 0.7 to 0.9 mV
  below C1 and settle with about 17 ns through R1.

With the pump on hold at the old tt preset, the loop deck's frequency fell
from -0.18 MHz at 12.5 ns to -0.56 MHz at 100 ns (closed_loop deck with hold,
tt, 100 ns, 238 CPU seconds). The preset was therefore 2.1 mV too high at tt
(0.7003 V against 0.6982 V), 2.7 mV at ff_cold (0.7128 V against 0.7101 V)
and 0.4 mV too low at ss_hot (0.6450 V against 0.6454 V). Its tolerance of
1 MHz allowed another 3.4 mV.

A locked start with C1 off by dV holds the phase where the pump's mean
current through R1 makes up the frequency error, T dV / (R1 x slope), which is
5 ps per mV at tt (6.25 ns, 2.85 kohm, 0.44 fC/ps). The slow pole returns it
with about 300 ns, longer than any window that the bench can afford.

## Fix

benches/loop.py now starts the off bits' switch nodes and the gate nodes
where the swing leaves them. Each start run measures every node's mean over
whole tank periods in its window, against the tank's common mode for a
switch node and against C1 for a gate node. The next start run moves each
node's start by that error over the share of it that the window still sees
(a secant of the last two runs, or a first guess), while the tuning voltage
is corrected as before. The preset is accepted once the frequency lies
within 0.1 MHz (formerly 1 MHz), every gate node within 0.3 mV and bit 4's
switch nodes within 2 mV, with a tolerance twice as wide for each lower bit.
It took 3 start runs at tt and ss_hot and 4 at ff_cold.

Started from the new preset at the pump bench's figure, 15-cycle windows
settled with the pump's charge crossing zero at -3.8 ps (tt), -5.8 ps
(ss_hot) and -0.7 ps (ff_cold), within 3.3 ps of the pump bench. The runs
and figures are in doc/static_phase_error.md, section "The closed loop
against the bench".
