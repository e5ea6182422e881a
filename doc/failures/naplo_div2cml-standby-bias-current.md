# naplo_div2cml: the bias kept its 50 uA flowing in standby

The first standby measurement on the whole transistor deck (wake bench, tt,
schematic with the extracted tank) showed the divide-by-2 drawing 0.9 nA from
its own supply with pd high, but the bias drawing 339 uA. The divider turned
its tails off by shorting its mirror's diode to vss, and the bias's PMOS
source behind ib_cml kept driving its 50 uA into that short. The output gate
and the output buffer power down the same way, so 150 uA of the bias's
standby current went into three shorts.

The divider's pd now opens its bias input as well: an NMOS switch (4 um)
between the ib port and the diode, driven by pd through an inverter, and the
clamp stays on the diode side so the tails stay off. The port then rises to
vdd and the bias's source stops. In operation the switch drops about 0.1 V at
50 uA, inside the source's headroom. The divider bench at tt moved by less
than 0.1 ps in every stage delay and by 0.16% in the divider's current
(`signoff sim signoff/naplo.toml divider --corner tt`, against the same deck
with the divider's netlist before the change).

The gate and the buffer (naplo_gate, naplo_obuf) still short their ib inputs
in standby, 50 uA each from the bias.
