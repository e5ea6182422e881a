# naplo_pll: the wake bench landed within 15 ps and had no correction to judge

The wake bench starts the oscillator with one charge kick of the tank's thermal noise, and the CML
divide-by-two and the TSPC stage run from then on while div_rst holds the divide-by-8. Which of the four
phases of the divide-by-4 meets div_rst's release therefore depends on the oscillator's start phase, and the
first error after the wake lands at one of four points a tank cycle (195 ps) apart. With the divider's wider
tails, whose mirror gate now takes about 10 ns to charge after pd falls, the typical wake landed at -14.5 ps
instead of -201 ps, so none of the first three errors reached the 15 ps that wake_first_correction judges and
the bench stopped (wake bench, tt, schematic, commit 5007da8). The same deck with the kick reversed landed at
-198 ps.

Fix: a wake whose first error lands within 50 ps is run again with the kick reversed, which moves the
oscillator's start by half a cycle and the landing by a tank cycle, and that run is judged; the bench prints
kick_reversed. At tt the rows then give 18.8% for wake_model_difference and 1 for wake_first_correction
(development run of the wake bench on the change).
