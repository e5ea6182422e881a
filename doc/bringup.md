# Loop bring-up

The loop was first closed on behavioural stand-ins and the stand-ins were
then swapped for transistor blocks one stage at a time, at typical (tt,
1.2 V, 27 °C). The stand-ins live only in `benches/bringup.py`, which
`make bringup` runs. Every stage starts with the first feedback edge 200 ps
behind the reference and judges lock as the loop bench does: the last 20
reference cycles within 20 ps of their mean phase error and within 100 ppm of
5.12 GHz. Lock time is measured from the first reference edge to the first
cycle after which the phase error stays within 20 ps of the settled value.

| stage | transistor blocks | stand-ins | locked | lock time | settled phase error | CPU |
|---|---|---|---|---|---|---|
BRINGUP_ROWS

## What each stage showed

STAGE_NOTES
