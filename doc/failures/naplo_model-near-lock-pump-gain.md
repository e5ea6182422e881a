# naplo_model: the bandwidth rows took the pump's gain for large errors

The model bench took the pump's charge in the PFD's pulses from the balance
run alone, whose feedback delay steps by 70 ps a cycle: a straight line on
each side through the run's zero, fitted over 70 to 210 ps, where the long
pulses move vctrl by up to 0.4 V. Those shares (0.95 and 1.02 at tt, 1.13 and
1.08 at ss_hot, 0.81 and 0.89 at ff_cold) set the loop equations, and from
them the logic's ICP_BY_BAND. The locked loop runs on the pump's gain for
small errors, which is higher.

The fault shown first (commit a9112b0, model bench at each corner,
schematic, development runs): runs of the balance run's circuit at a held
feedback delay, 20 ps either side of the zero near lock, gave 916 uA at code
4 at tt, 822 uA at ss_hot and 961 uA at ff_cold, 1.44, 1.55 and 1.26 times
code 4's DC current. With that gain in the loop equations and the pump
codes as they were, bandwidth_high was missed at every corner: 3.993 MHz at
tt, 3.568 at ss_hot and 3.864 at ff_cold, against 2.854, 2.660 and 2.683
with the shares.

Two more things came out of the held runs. The charge a cycle bends at a
knee on each side, 27 to 70 ps from the zero, so the balance run's zero,
extrapolated from its cycles 70 ps either side, lay 13 ps from the zero near
lock at tt (-13.6 against -0.7 ps), 2 ps at ss_hot and 9 ps at ff_cold; the
model settled there, which is the disagreement that design review finding
RV-10 describes. And the gain is not proportional to the code's DC current:
at tt, held runs at codes 0, 1, 2, 4 and 7 gave 1.51, 1.51, 1.49, 1.45 and
1.38 times it (development runs of the held deck), so a share measured at
code 4 understates the low codes that the loop uses.

Fix: the model bench runs a pair of held runs 25 ps either side of the
balance run's zero to find the zero near lock, then pairs 20 ps either side
of it at codes 4 and 1; the gain is taken as a straight line in the DC
current through the two codes (at tt within 2% of the held runs at codes 2
and 7, and 5.5% above the one at code 0). The model's pump gives a current that runs alone its near-lock
table up to the knee and its table for large errors after it; each side's
line for large errors is fitted to the balance run's cycles more than 40 ps
from the zero, and meets the near-lock gain at the knee. The model's balance
is the zero near lock. ICP_BY_BAND is set again from the loop equations with
the near-lock gain at every band and locked tuning voltage that the search
picks over 156 to 164 MHz at tt, ss_hot and ff_cold: code 1 or 2 where it
was 2 to 5.

| corner | zero near lock / balance run's | gain at code 4 / code 1 | share at code 1 | knee up / dn | bandwidth | phase margin | model_agreement before / now |
|---|---|---|---|---|---|---|---|
| tt | -0.7 / -13.6 ps | 916 / 584 uA | 1.53 | 57.5 / 37.0 ps | 2.102 to 2.683 MHz | 62.9 deg | 13.16 / 2.67% |
| ss_hot | -4.5 / -6.6 ps | 822 / 507 uA | 1.57 | 65.8 / 69.6 ps | 2.043 to 2.474 MHz | 62.1 deg | 10.58 / 7.35% |
| ff_cold | +3.4 / -5.9 ps | 961 / 595 uA | 1.31 | 52.6 / 26.9 ps | 1.752 to 2.822 MHz | 63.7 deg | 7.62 / 3.23% |

Figures from development runs of the loop bench on commit 4eb1dc0 (model
bench part and transistor loop, schematic, tank extracted); model_agreement
before is the CI run on 663e558. The wake bench gave 7.5%, 6.8% and 8.2% for
wake_model_difference (18.8, 6.8 and 5.6% before).

Tried and not kept:

- The near-lock gain at code 4 alone, scaled by each code's DC current. The
  first table was picked with it; at code 1 it is 6% short of the held runs
  at tt, 2% at ss_hot and 3% at ff_cold, so the second code was added. The table did not
  change.
- The loop bench at tt stopped in its band sweep: with the pump at code 2
  (band 31's new code) the operating point, which finds the dividers' and the
  gate's latches at their balance, had no solution under KLU's default
  relative pivot threshold; codes 1 and 4 solved. Initial conditions on the
  divide-by-two's outputs moved the singular node to the divide-by-4's clock
  and the gate; a 1 Tohm shunt on every node solved it but adds resistors
  that are not the kit's; a pivot threshold of 1e-2 solved it and is kept for
  the runs with the line held.

Not traced here: why the pump gives more than its DC current near lock.
