# naplo_cp: where the hold leakage at 125 C comes from

The wake bench's standby deck (bias and pump on hold with the PFD idle, the
tuning line forced over the window, DC) gives the pump's leakage into the
tuning line as 2.61 nA at 0.3 V and 1.10 nA at 0.8 V at ss_hot, 33 pA at tt
and 73 pA at ff_cold, as the pump_survey bench did. The earlier note put it
on the drain junction of the down switch on the tuning line (XM20, 30 um).
Trial copies of naplo_cp in the same deck at ss_hot narrow that down:

| trial | leakage at 0.3 V |
|---|---|
| as drawn | 2.605 nA |
| XM20 removed | 0.163 nA |
| XM20 with source and drain areas and perimeters set to almost nothing | 2.604 nA |
| XM20 with two fingers | 2.613 nA |
| XM20's gate on its source (ps) instead of vdd | 2.674 nA |
| XM18, XM32 or XM33 junctions set to almost nothing | 2.61 to 2.45 nA |
| the follower inputs on vctrl (XM22, XM27, XMG) driven from a copy of vctrl | 2.599 nA |
| XM20 and XM21 at 15 um | 1.384 nA |
| XM20 and XM21 at 10 um | 0.980 nA |

So the current is XM20's, but neither its drawn junction areas nor its gate
drive nor its channel set it. It scales with the device's width and falls as
vctrl rises, that is with the reverse bias between the drain and the n-well at
vdd, which is the gate-edge part of the drain junction that the kit's model
takes from the width alone. On hold the down source's drain (ps) sits at
0.91 V, so tying the n-well to ps (the earlier trial, 1.85 nA) leaves most of
that bias.

Only narrower down switches met 1 nA here: XM20 and XM21 at 10 um give
0.98 nA at 0.3 V at ss_hot. That triples their on-resistance, which the
pump's headroom at the window's top and its balance have to be checked
against on the pump bench, so the pump is left as drawn. The relock row runs the model with the measured leakage, and the
preset after 1 ms of standby bounds its effect.
