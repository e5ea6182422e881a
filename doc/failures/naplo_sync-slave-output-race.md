# naplo_sync: the slave's output raced its own feedback at ss_hot

In the first flop design the slave's NOR drove the flop's output wire and the next stage directly, and the
slave's feedback inverter took the same node. At ss_hot the 0.5 um pull-down of the NOR could not pull 15 fF
below the feedback inverter's threshold within the slave's half period, so the feedback gate restored the old
level as the clock fell, and s stayed high with the enable low (development run on netlist copies, ss_hot).

Fix: the NOR drives only the feedback inverter, and the flop's output comes from a separate inverter on the
feedback node (2 um / 1 um), so the slave's loop carries no output load.
