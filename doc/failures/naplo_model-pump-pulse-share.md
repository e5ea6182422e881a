# naplo_model: the pump delivers a fraction of its DC current in the PFD's pulses

The first model took the pump's currents from its DC sweeps. The loop bench at tt then gave a
model_agreement of 21.3%: from the same preset (code 14, 0.700 V) and a 200 ps step, the transistor loop
corrected its phase about 0.69 times as fast as the model, cycle after cycle (loop bench, tt, schematic,
run loop_tt under build/model). A charge of 235 fC put into vctrl of the oscillator with its filter moved
the tank's phase within 3% of the model's prediction, so the oscillator, the filter and the gate nodes
were not the cause.

The balance run showed it. The pump's output current builds up over about 200 ps and never reaches its
DC value inside a pulse of 300 ps: the net charge a cycle falls by 353 uA per second of feedback delay
above the balance and by 236 uA below it at tt and 0.63 V, against about 640 uA of DC current at code 4
(model bench, tt, run final_model_tt). The reset pulse of 177 ps delivers almost no net charge.

The model now takes the pump tables as the DC currents times those shares (0.55 for up and 0.37 for dn
at tt, 0.64 and 0.38 at ss_hot, 0.53 and 0.36 at ff_cold) and starts the pump's currents one reset pulse
behind the PFD. Rerun with these parameters from the loop_tt preset and step, it follows the transistor
loop within 3.8% of the step.

The loop's bandwidth at these currents is 1.06 to 1.49 MHz at tt, 1.16 to 1.56 MHz at ss_hot and 1.00
to 1.52 MHz at ff_cold over the sweep's lock points with pump code 4 (model bench, runs final_model_*),
so bandwidth_low fails at every corner. Pump code 7 for every band would give 1.34 to 2.07 MHz over the
three corners, still short at ff_cold. The pump's switching, not the model, has to bring the bandwidth
back; this is also why the transistor loop settled more slowly than its filter in the review of the
first loop (RV-2).
