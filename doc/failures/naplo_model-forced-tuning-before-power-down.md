# naplo_model: a forced tuning voltage was moved by the power-down that followed it

Once the model carried the charge that the tank's common level moves onto the
gate nodes at each power-up and power-down (wake_charge), the relock run of a
100 ms standby from C1 at ground fired the range assertion: vctrl -0.358 V
(wake bench at tt, relock runs with the wake parameters). The testbench forces
C1 and the gate nodes to the rail as soon as pd rises, in the same instant as
the power-down that the model had posted but not yet handled, so the
power-down's step was applied on top of the forced voltage.

force_tuning now brings the core's power state up to date before it forces
the voltages, so the forced voltage stands. The same runs then fired nothing.
