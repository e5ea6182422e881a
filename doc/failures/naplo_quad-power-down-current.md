# naplo_quad: the quadrature path draws 21 uA in power-down

With pd high the quadrature path draws 21.3 uA at tt, 26.9 uA at ss_hot and 24.3 uA at ff_cold (quad bench, wake run, mean over the 10 ns before pd falls), where it should draw nothing. The biases, the buffers and the converter copy draw under 0.1 uA. Each naplo_gate draws 10.5 uA at tt in its clock bias divider (XR3 and XR4, 230 um of 0.5 um rppd from vdd to vss), which pd does not switch. The main output's gate draws the same.

Fix (open, in naplo_gate): a PMOS switch driven by pd in series with the divider, as naplo_div2cml does with its own bias divider (M5), removes it. The quadrature path adds no other current in power-down.
