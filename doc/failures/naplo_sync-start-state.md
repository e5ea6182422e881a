# naplo_sync: the flops came up holding a one

With only the slaves cleared by pd, a flop's master could come out of the operating point holding a one, and the
first clock edge after pd fell passed it on, so the output ran for a few nanoseconds with the enable low
(development run on netlist copies, tt, pd released at 0.5 ns).

Fix: the masters' feedback gates are NOR gates with pd as well, so every stage holds zero when pd falls.
