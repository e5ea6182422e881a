# naplo_tank: the tank's common level moves the tuning line at every wake

The first transistor wake at tt (the whole deck with the extracted tank,
standby with C1 and the gate nodes at 0.732 V, band 11, pd released as the
logic releases it) showed the four gate nodes jumping from 0.73 V to 1.19 to
1.21 V within 2 ns of pd's fall, and the oscillator starting 2.5% slow. C1
rose 12.5 mV over the next 50 ns, and the gate nodes were still 21 mV above
it when div_rst was released (exploratory wake deck, tt, run x2 under
build/wake_helper).

## Cause

In standby the tail is off and the cross-coupled pair discharges the tank to
ground (0.1 mV at tt in the standby operating point). At wake the centre tap
rises to the oscillating common level (0.49 V at tt) within a nanosecond, and
the coupling capacitors (about 4.5 pF in all) carry that step onto the gate
nodes. The charge then settles through the bias resistors and R1 into C1 with
a time constant of about 15 ns. With the tuning line held, the oscillator's
wake run measures it as 2.19 pC at tt and 2.49 pC at ss_hot, 13.3 and 13.7 mV
on C1 and the gate nodes (wake bench, schematic with the extracted tank).

Standby entry takes the same charge back as the common level decays. The
oscillator block on a held tuning line, stopped by pd after it had settled,
gave -1.93 pC in the first 200 ns with the centre tap at 57 mV and still
falling (check deck outside the benches, tt, code 11, 0.732 V). A standby of
1 us or more therefore leaves C1 about 13 mV below its locked voltage, and the
wake brings it back.

## Fix

The model carries the charge. Each power-up of the core steps the gate nodes'
voltage by wake_charge over cg and each power-down steps it back, and the
filter's own equations settle it into C1. The model bench measures it in a
wake run of the oscillator on a held tuning line at the 160 MHz lock point
(the loop bench takes it from its start-up run), and the wake bench measures
it again at the wake's band and tuning voltage. The wake bench starts both the
transistors and the model from C1 at the locked voltage less this charge over
C1 and the gate nodes, which is the state a standby entry leaves.

The same step reaches the band search. At cold start the core powers up with
the preset on, so C1 starts the first count about 13 mV above the preset
voltage, and the preset switch returns it through R1 with about 1.7 us. With
the wake parameters the model keeps a band one code apart at a few references
of its 33-reference sweep: search_margin fell from 156.1 to 123.7 mV at tt and
from 235.1 to 199.6 mV at ff_cold and stayed 127.1 mV at ss_hot (the model
bench's sweep on the same netlists with and without the wake parameters), and
bandwidth_high at tt is 2.853 MHz against 2.652 MHz in the CI run on 47112dc,
whose search margins the same netlists give without the wake parameters.

Waiting longer before div_rst's release lets more of the step settle, but the
wait itself counts in the relock time. With STARTUP_CYCLES at 8 instead of 4,
the model's worst relock at ss_hot rose from 1.334 to 1.416 us (the model
bench's relock runs with the wake bench's parameters, logic copy outside the
tree), so the logic keeps 4.
