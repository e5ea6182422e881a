# naplo_tank layout: notches where ptap strips butt

The vss ring is built from ptap1 strips that butt end to end. The PCell stops its Metal1 about 0.1 um short of the ends of its active area, so every joint left a Metal1 notch of 0.14 um, and the kit's deck reported 28 M1.b errors at the corners of the bank's ring and of the varactor rings (`signoff run signoff/naplo_tank.toml --only drc` on the first GDS of `layout/naplo_tank/naplo_tank.py`).

The script now draws a Metal1 bar along each strip that runs 0.2 um past both ends, which closes every joint. The same run also found one M2.c1 error: the series switch's plate bar for bit 4 stopped at its last strip, so the Via1 at the end of the drain bus had no Metal2 end cap. The bar now runs to the end of the bus. DRC then reported no errors.
