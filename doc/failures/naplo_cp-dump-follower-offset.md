# naplo_cp: the dump followers could not hold dump at vctrl

dump was held by two five-transistor followers in parallel, an nmos pair with
a 4 uA tail and a pmos pair with about 20 uA. Between pulses both output
currents flow into dump, so the followers must absorb the difference of the
up and down currents (about 15 uA at 0.74 V at tt, up to 80 uA at the
window's top at ss_hot), and the nmos follower's tail could not. dump sat
20 mV below vctrl at 0.6 V and 48 mV below at 0.7 V at tt, and 102 mV below
at 0.7 V at ss_hot (pump DC deck at each corner, first-cut schematic). Each
time the switches steer, their common source nodes move by that offset and
their mirror drains carry the charge, -5.9 fC a cycle at tt (pump bench with
aligned sharp edges, against dump held at vctrl by a controlled source, a
diagnosis only) and about 21 ps of the static phase error at ss_hot.

Wider followers with four and eight times the tail current halved the offset
at tt and did not help at ss_hot, where the pmos pair's tail leaves
saturation above about 0.55 V. The fix turns the nmos follower into two
stages: its pair (8 um, about 55 uA tail) drives a 16 um pmos common-source
stage onto dump with an 80 uA sink, compensated by 170 fF from its gate to
dump. The common-source device is four times the pair's load mirror, so that
the stage has no systematic offset. An nmos in series with the sink, gated
by vctrl, starves it below about 0.5 V, where the pair stops; the pmos
follower then holds dump alone. dump now stays within 8 mV of vctrl from
0.5 V to 0.7 V at every corner and 18 mV below it at 0.8 V at ss_hot (pump DC
deck). At the window's ends it is 81 mV above vctrl at 0.3 V (tt) and 40 mV
below at 0.84 V (ss_hot) (pump_survey bench). Output
stages of 32 and 64 um with matching mirrors were tried and pushed the
first stage's input pair into its linear region at high vctrl. The pump
draws 970 uA at tt, 150 uA more than before.
