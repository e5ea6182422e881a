# naplo_pll: slow tail after the phase step

The first sign-off run of the loop bench at tt (schematic, commit 25f8bb2)
closed the 200 ps step by about 10 ps a reference cycle, then crept for about
40 more cycles and still moved 6 ps over the 20 judged cycles (+52 ppm). Its
preset tuning voltage was 28 mV (8 MHz) from the locked one.

## Causes

The preset was read from the oscillator 12 to 14.5 ns after it started, with
the tuning line held only by C1. When the swing starts, rectification in the
varactors pulls the gate nodes' mean 85 to 120 mV below the tuning voltage,
and that charge comes back from C1 through R1 and the gate-node bias
resistors in about 60 ns. Over that time the frequency falls by about 16 MHz
(profile run, tt, code 14, 0.72 V on C1, 90 ns). The preset was therefore
read about 10 MHz high, and every run started with a frequency step on top of
the phase step, whose integral the loop then had to return through its slow
pole. That was most of the creep.

What is left once the loop starts on frequency is the loop's own slow pole.
A type-II loop whose zero (350 kHz) lies a few times below its crossover has
a closed-loop pole just above the zero. A phase step leaves part of itself in
that pole, so the error passes the settled phase and comes back with a time
constant of about 300 ns. The lower the crossover against the zero, the
larger that part. The other candidates were checked and ruled out:

| candidate | what was measured | run |
|---|---|---|
| the gate-node network's second time constant | 2 to 4 ns through the bias resistors with the line held, 17 to 20 ns through R1 | tuning run of a profile preset, tt |
| pump current against vctrl, and the static offset moving with vctrl | vctrl moves less than 10 mV over the tail, and the pump's up and down currents change by about 1.6% in 100 mV (pump_survey, tt), under 0.3 ps of offset | loop_transistor, tt |
| the PFD and pump themselves | the behavioural settling run (transistor PFD, pump, bias, filter and tank gate nodes, oscillator and dividers fitted) follows the transistor loop within 5 ps over the first 13 cycles and has the same undershoot and return | profile runs, tt, netlists of commit 534fa3b |

With the preset fixed and the blocks of commit 534fa3b, a 120-cycle profile
run at tt closed the step about 20 ps a cycle, passed its settled phase at
cycle 13, reached -131 ps at cycle 38 and came back towards -104 ps.
Exponentials fitted to cycles 60 to 120 and 80 to 120 give -103 and -104 ps
with 300 and 268 ns. A linear model of the loop with an ideal PFD and pump
(630 uA, -285 MHz/V, R1, C1 and the gate nodes; a short script, not kept)
undershoots by a tenth of the step in the same way.

The pump, PFD and dividers changed while this was done (the edits committed
in 9d4dbf4 and 2e33f7c, which every loop_transistor figure below uses).
With them the loop closes a 200 ps step about 10 ps a cycle, crosses its
settled phase only at cycle 30 and is still falling 0.7 ps a cycle at cycle
46 (loop_transistor, tt, first run). The slow pole now holds a larger part of
the step.

## Fix

The preset is now measured where the loop will run. Two levels held on the
tuning line by the bench give the gain against the gate nodes' mean and the
charge that the start-up moves onto each gate node. The loop deck itself,
without its reference, then checks the frequency with the dividers running
and the pump idle, and corrects the tuning voltage until it lies within
1 MHz. The loop run starts with the gate nodes charged where the swing will
leave them, so the oscillator is on frequency within about 5 ns and the loop
sees the phase step alone.

The slow pole belongs to the loop and stays. Extrapolated from the first
run's return, a 200 ps step needs about 70 reference cycles before its last 20
meet lock's 100 ppm (12.5 ps of movement over 20 cycles), and about 130 before
they move less than 2 ps, which is 25 and 45 CPU minutes on transistors. The bench therefore steps the phase by
50 ps, and the settled phase error at ss_hot and ff_cold comes from the
behavioural settling run, which runs 120 cycles from the same 50 ps step.

Results of `signoff sim signoff/naplo.toml loop_transistor --corner CORNER`
(schematic, the blocks named above):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code, preset tuning voltage | 14, 0.7003 V | 9, 0.6450 V | 19, 0.7128 V |
| preset frequency error, loop deck without reference | -0.11 MHz | -0.01 MHz (second try) | -0.29 MHz |
| oscillator gain at the preset | -296 MHz/V | -308 MHz/V | -268 MHz/V |
| initial phase error | 50.4 ps | 49.9 ps | 51.0 ps |
| lock judged on | one transistor run, cycles 27 to 46 | behavioural run, cycles 101 to 120, and ten transistor cycles | the same |
| locked | 1 | 1 | 1 |
| judged phase error | -0.65 ps (spread 4.6 ps) | -11.1 ps (behavioural) | -3.4 ps (behavioural) |
| frequency error over the judged cycles | +64.5 ppm | -11.4 ppm (behavioural) | -7.3 ppm (behavioural) |
| movement over the judged cycles | -7.1 ps | 1.3 ps (behavioural) | 1.0 ps (behavioural) |
| ten transistor cycles started in lock: count, correction, error from start to end | | 32, right sign, 8.8 to 3.1 ps | 32, right sign, 17.6 to 15.4 ps |

At tt the transistor run from the 50 ps step is still in its slow return at
cycle 46. Two more transistor runs at tt from the same preset (closed_loop with
the reference placed so that the first error is as given, 21 cycles, same
netlists) bracket where it goes. Started at -10.9 ps, the error rose 13 ps in
21 cycles. Started at +4.4 ps, it stayed between 3.8 and 4.5 ps and moved
-0.5 ps over its last 20 cycles (+4.9 ppm). The loop's settled phase error on
transistors at tt is therefore +4.0 ps, and started there the settled error
moves less than 2 ps over the judged cycles.

The behavioural settling run settles about 15 ps below the transistor loop at
tt (-11.3 ps from a 200 ps step over 150 cycles) and about 13 ps below it at
ff_cold, where ten transistor cycles started at +10.0 ps stayed between 10.0
and 10.5 ps (first run of loop_transistor at ff_cold). What the oscillator and
dividers add to the static phase error was not traced. The settled errors at
ss_hot and ff_cold above are therefore the behavioural ones, and the
transistor figures are +4.0 ps at tt, about +10 ps at ff_cold and below
+3 ps at ss_hot, where no transistor run reached its settled phase.
