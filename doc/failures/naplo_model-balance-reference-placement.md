# naplo_model: the balance run counted its divider's edges from the chain run

The balance run clocks the real divide-by-8 with a d4 source whose first edge comes 0.2 ns after div_rst's
release, and placed its reference from the chain run's count of d4 edges between the release and the edge
that launches fb. With the divider's wider tails, the chain run at ss_hot had a d4 edge 32 ps before div_rst
crossed mid-swing, which the divide-by-8's reset synchroniser took, so the chain run counted 6 edges where
the balance run's divider counts 7. The balance run's reference then sat a d4 period off, its feedback delays
ran from 462 to 953 ps instead of 280 to -210 ps, and the model, loop and wake benches stopped with "the net
charge does not change sign" (wake bench, ss_hot, schematic, commit 5007da8).

Fix: a short run of the balance run's own divide-by-8, clock and reset (feedback_start) counts the edges, and
the chain run gives only the delay from d4 to fb. Where the two counts agreed, as at tt and ff_cold, the
reference lands where it did before.

Placing the reference from the first fb edge of that short run instead moved the balance that the model
takes from -13.6 to +6.1 ps at tt (wake bench, development run), because the balance run then samples the
charge at other delays and the charge bends at the balance; that form was not kept.
