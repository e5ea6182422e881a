# naplo_gate: one latch on Q decided on a moving input

The first hand-over from the CMOS synchroniser to the 5.12 GHz gating latch was one CML latch clocked by the
divide-by-two's Q. The synchroniser's output arrives a fixed time after a Q crossing at each corner, but that time
is the converter's delay and a flop's clock-to-output, which spread over the corners. At tt the rising enable
reached the latch 171 ps after Q's rise and the latch closed 24 ps later, on Q's fall, so the latch took its input
while it moved (development run on netlist copies, tt). A latch is open for half of Q's period, so it leaves only
195 ps in which the input may arrive, less than the spread.

Fix: a CML flip-flop on Q. Its master closes on Q's rise and tolerates an input that arrives anywhere except close
to that instant, which leaves 390 ps less the latch's setup and hold. The enable arrives after Q's rise at these
times (development runs on netlist copies, 5.12 GHz sine through 200 ohm):

| corner | rising enable | falling enable |
|---|---|---|
| tt | 144 ps | 182 ps |
| ss_hot | 259 ps | 307 ps |
| ff_cold | 74 ps | 99 ps |
| ff_hot_low | 138 ps | 151 ps |
| ss_cold | 265 ps | 53 ps |

The slave opens on Q's rise, and its output moves 50 to 75 ps after the gate's own clock rises, while the gating
latch holds, so the gating latch never sees its input move near its decision. The ss_cold crossing has the
least room, 53 ps after the master closes. The figures are those of the final cells, with the synchroniser's
keeper (naplo_sync-floating-tspc-node.md).
