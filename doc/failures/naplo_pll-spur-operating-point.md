# naplo_pll: the spur bench's operating point sat at the dividers' symmetric DC point

In the CI run on a03edb8 the spur bench stopped at tt in its second oscillator run, tune_0 ("Transient op
failed, timestep too small", after gmin and source stepping failed), with every node NaN in the log. The run
holds the whole top with the tank started at its measured mean level of 0.4977 V and a 0.3 V kick. In runs of the
same deck that converged, the CML divide-by-two sat with both outputs at 0.861 V and the TSPC divide-by-two's
internal nodes at 0.606 V: a divider is a loop with an inversion, so at DC its only solution is the symmetric
one, and the synchroniser behind it then sees both clocks at mid-level, with its transmission gates half on
(development runs on a copy of the deck, build/dev/opdbg). The keeper on the TSPC stage's output
(naplo_sync-floating-tspc-node.md) does not reach this, because it is the dividers' own DC point.

The deck converged with any of: the synchroniser's pd high, the tank's start at 0.5 V instead of 0.4977 V, a
nodeset of the synchroniser's flops enabled (but not one of them cleared), or 1 Gohm from every node to ground.

Fix: the spur bench's oscillator runs add `rshunt=1e9`. That is 1.2 nA at most from any node, three orders
below every bias current, and over a 5 ns run it moves the held tuning line (C1 about 160 pF) by well under a
microvolt, so the frequencies that the runs read are unchanged. The spur bench then passed at tt (development
run, -82.63 dBc). The divider reset does not help, because it clears the divide-by-8 and the PFD, not the two
divide-by-two stages. No other top-level deck showed it in the runs made; if one does, the same option is the
remedy, not a change of the design.
