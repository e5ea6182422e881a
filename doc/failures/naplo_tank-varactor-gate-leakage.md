# naplo_tank: the lv varactors leak out of the tuning line at the window's top

The standby leakage deck of the wake bench (pump on hold with the PFD idle,
and separately the filter with the tank, each over the tuning window, DC)
showed the filter and tank drawing current out of the tuning line that rises
steeply with the voltage: 1.4 nA at 0.9 V at tt, 0.32 nA at 0.8 V at ss_hot
and 4.3 nA at 0.95 V at ff_cold (wake bench, schematic with the extracted
tank). A deck with one lv and one hv varactor alone at the same voltages gave
exactly half of it from the lv varactor and nothing from the hv varactor, so it
is the gate tunnelling current of the two thin-oxide slices (14 um by
0.5 um each), largest at the fast, cold corner.

It is not a failure of a binding row. In lock it moves 29 aC a reference cycle
at worst, far under the static phase error budget. In standby it pulls C1 and
the gate nodes down by up to 32 mV in 1 ms at the window's top at ff_cold
(4.7 nA with the pump's own leakage), and by 1.9 mV at tt and 4.3 mV at
ff_cold in 1 ms at the voltages where the kept band locks 160 MHz (wake bench,
hold_leak_lock_na). The model's hold_leak already includes it, because the
pump run of the model bench sweeps the pump, filter and tank together, so the
relock row sees it. The architecture's 1 nA leakage budget counted the pump
alone.
