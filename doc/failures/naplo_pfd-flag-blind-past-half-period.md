# naplo_pfd: phase-error flag blind to a lag past half a period

The flag's sample window was started by a NOR of ref and fb, so it opened
about 480 ps after the first rising edge of the two that followed a time when
both were low. With both inputs at 50% duty, a lag of more than half a
reference period keeps the later input high over the earlier one's edge, the
window then opens on the later edge after the reset, and the flag reads
clean. The logic bench's railed case (loop held about 450 ppm off, RTL with
the real-number model) declared lock twice and raised ready while the lag ran
from 2.9 to 4.0 ns. A PFD deck at tt (schematic, fb lagging by -3.5 to
+3.5 ns, flag read after 60 ns) showed the flag low at +-3 and +-3.5 ns.

The window is now started by a NOR of the PFD's two states (qu, qd), so it
opens after every up or dn pulse, and the flag sets when that pulse outlasts
the window's delay. The same deck after the change, flag set (x) or clean (.):

| lag (ns) | -3.5 | -3 | -1 | -0.4 | -0.2 | 0 | 0.08 | 0.2 | 0.4 | 1 | 3 | 3.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | x | x | x | x | . | . | . | . | x | x | x | x |
| ss_hot | x | x | x | . | . | . | . | . | . | x | x | x |
| ff_cold | x | x | x | x | . | . | . | . | x | x | x | x |

The deck is benches/pfd_flag.sp (`signoff sim signoff/naplo.toml pfd_flag
--corner CORNER`).
