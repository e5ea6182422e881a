# naplo_div8: keeper stronger than the driver behind a pass gate

The first custom flip-flops had keepers of 0.15/0.5 um and 0.45 um series PMOS in the NOR gates. When the second synchroniser stage's master opened, its keeper held the master node at 0.45 V against the first stage's output, which sagged to 0.91 V through the pass gate, so run never rose and the counter never left reset (plain ngspice run of the block alone, tt, 1.28 GHz pulse into in).

The keepers were lengthened to 0.15/1.0 um and the series PMOS of the NOR gates and the a21oi were widened to 1.0 um and more, so every driver now overrides the keeper behind a pass gate at every corner.
