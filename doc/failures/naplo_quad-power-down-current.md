# naplo_quad: the quadrature path draws 21 uA in power-down

With pd high the quadrature path draws 21.3 uA at tt, 26.9 uA at ss_hot and 24.3 uA at ff_cold (quad bench, wake run, mean over the 10 ns before pd falls), where it should draw nothing. The biases, the buffers and the converter copy draw under 0.1 uA. Each naplo_gate draws 10.5 uA at tt in its clock bias divider (XR3 and XR4, 230 um of 0.5 um rppd from vdd to vss), which pd does not switch. The main output's gate draws the same.

Fix (naplo_gate): a 4 um PMOS switch driven by pd (M68) in series with the divider, as naplo_div2cml does with its own bias divider (M5), with R3 1 um shorter for the switch's 0.6 kohm, so that vb stays at 0.8994 V at tt (DC run of the divider alone). With it the quadrature path draws 0.85 uA at tt, 10.3 uA at ss_hot and 0.11 uA at ff_cold with pd high (quad bench, development runs); the ss_hot figure is not itemized by block. The gate bench gave the same shortest pulses as before (46.42, 45.24 and 46.81% at tt, ss_hot and ff_cold, development runs without samples), and the quad bench's rows were unchanged.
