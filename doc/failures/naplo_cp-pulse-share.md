# naplo_cp: the pump delivered half its current in the PFD's pulses

The model bench's balance run (PFD, pump, filter and tank on the divider's
feedback, the feedback delay swept by 70 ps a cycle) gave a net charge
against delay of 0.55 (up) and 0.37 (down) times the pump's DC current at
tt, 0.64 and 0.38 at ss_hot and 0.53 and 0.36 at ff_cold (model bench, each
corner, schematic). With these currents the loop's bandwidth fell to 1.0 to
1.16 MHz at its lowest.

Two causes were found in the balance run's waveforms. The switch drivers
turned each switch off through a 0.3 to 0.9 um device, so the switch that
was turning off held most of the current for about 200 ps and the dump
switches never turned fully off within a reset pulse of 180 ps. Dump had
only 5 fF, so whenever one pulse ran alone the steered current, which the
followers cannot carry, moved dump by about 40 mV, and the mirrors' common
nodes with it.

The fix interlocks each steering pair. The device that turns a switch off
is in series with one gated by the other switch's gate, so a switch turns
off only once its partner is on, and the pairs still make before they
break. With the order held by the interlock, the turning-off drive is made
strong (2 to 6 um in place of 0.3 to 0.9 um). A 3.9 pF cmim capacitor
(51 um by 51 um) on dump keeps it within 4 mV of its level through the
pulses near the balance at tt (12 mV at ff_cold), so that the followers
only carry the average current. The PFD's
reset driver pull-up is narrowed from 3 um to 1 um, which lengthens the
reset pulse from 182 to 211 ps at tt (pump_survey). The phase-error flag's
sample still comes about 615 ps after the first edge (610 ps before), and the
flag reads as before (pfd_flag bench, each corner): clean for lags of -0.2
to +0.2 ns at every corner, and set in both directions from 0.4 ns (1 ns at
ss_hot) to half a period and beyond.

| corner | reset pulse | share up / down, before | share up / down, now | static phase error, before / now |
|---|---|---|---|---|
| tt | 205 ps | 0.55 / 0.37 | 0.89 / 1.05 | -5.4 / -0.3 ps |
| ss_hot | 282 ps | 0.64 / 0.38 | 1.10 / 1.07 | -9.1 / -5.1 ps |
| ff_cold | 147 ps | 0.53 / 0.36 | 0.82 / 0.85 | -2.0 / +3.9 ps |

Shares and reset pulses are from the model bench (`signoff sim
signoff/naplo.toml model --corner CORNER`), the static phase error from the
pump bench, both on the schematic. ns now dips by 10 mV at the steering
edges and ps does not rise (balance run at tt, the cycle nearest the
balance).

These were tried on copies of the balance deck and the locked pump bench
and not kept:

| change | share up / down at tt | static phase error |
|---|---|---|
| turning-off drive strong (2, 3, 6 and 6 um) without the interlock, 3.9 pF on dump | 0.98 / 0.90 (0.90 / 0.73 at ff_cold) | -32.8 ps at tt, -58.5 ps at ss_hot |
| the same without the dump capacitor | 0.91 / 0.58 | |
| the same with a reset pulse of 208 or 233 ps | 0.88 / 0.83 and 0.85 / 0.81 | |
| the same with cascodes on ideal bias between the mirrors and the switches | 1.12 / 0.85 | |
| two-stage drivers (skewed gate and a balanced inverter) | 0.81 / 0.85 | |
| the interlock with the reset pulse left at 170 ps | 0.94 / 1.15 (1.19 / 1.20 at ss_hot, 0.84 / 0.91 at ff_cold) | +3.1 ps at tt, -2.3 ps at ss_hot, +2.6 ps at ff_cold |
| the same with 0.9 pF or 7.8 pF on dump | 0.73 / 0.94 and 0.81 / 0.98 at ff_cold | +2.9 ps at tt with 0.9 pF |

The shares at ff_cold stay about 15% short. The balance run's longer pulses
move vctrl by up to 0.4 V at ff_cold, because vctrl has no capacitor of its
own and 760 uA flows into R1 and the gate nodes, and there the pump's
switches leave saturation and its common nodes follow vctrl. With half the
output mirror (the pump_half_mirror fault, model bench on a patched copy)
the excursion halves and the shares rise to 0.92 to 1.27. Near the
balance the pump gives more than its DC current: the locked pump bench's
slope is 0.88 fC a cycle per ps at tt, where it was 0.44.

With the logic's pump codes set from these shares (2 to 5 by band), the
model's bandwidth is 1.69 to 2.70 MHz with at least 62.4 degrees of phase
margin over the three corners (model bench). The loop bench at tt (pump
code 2 in band 14) settles from its step in 16 cycles, a lock time of
0.075 us, to -4.1 ps, and the model follows it within 14.4% of the step
(`signoff sim signoff/naplo.toml loop --corner tt`, schematic). The model
takes the fitted shares, which lie below the pump's slope near lock; how
much of the 14.4% that explains was not separated.
