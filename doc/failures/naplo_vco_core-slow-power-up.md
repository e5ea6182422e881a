# Tail took tens of nanoseconds to come back after power-down

The first core turned the tail off by pulling its gate to vdd and opening the gate from the diode. A copy of the vco deck at tt (schematic) with pd released at 3 ns showed only 1 mA of tail current 37 ns later and no oscillation, because the 100 uA from ib had to discharge several pF of tail gate (45 units of 20 um by 0.5 um) through a small pass device.

The tail gate now stays on the diode at all times, and pd opens a PMOS switch in the tail's source (45 x 5 um, about 50 mV at 4.5 mA), with one always-on unit of the same switch under the diode so the mirror still sees matched drops. The tail was also shortened to 0.3 um (12 um units). In the same deck at code 31, the differential amplitude passes 0.35 V 10.5 ns after pd falls at tt, 14.7 ns at ss_hot and 8.5 ns at ff_cold.
