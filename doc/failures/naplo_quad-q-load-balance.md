# naplo_quad: Q out of quadrature with only its gate to drive

With a naplo_gate on each divider output and nothing else on Q, the Q output crossed 1.42 degrees (1.53 ps) late against its place 90 degrees ahead of I. The I side also drives the feedback divider's converter (naplo_div2tspc), and a load on either latch's output changes both latches' timing: a converter copy added on Q moved I's divider crossings by 1.7 to 2.7 ps and Q's by less than 0.1 ps. Two cheaper loads on Q made it worse. A copy of the converter held in power-down gave 2.58 degrees, and a cap_cmim to ground of 3 um or 4 um square gave 4.99 and 6.68 degrees, so neither stands in for the running converter's input. These are copies of the quad bench's main run at tt (band 11, vctrl at vdd/2, extracted tank) with only the Q load changed, run in plain ngspice with the bench's header.

Fix: Q carries a running copy of the converter with its output unused. Both divider outputs then see the same gate, the same converter and the same wires, and the error at the outputs fell to 0.49 degrees (0.53 ps) at tt for 0.33 mA (quad bench, tt). The divider's own outputs still show up to 1.27 degrees, rising and falling edges of opposite sign, from the divider's duty cycles of 50.3% on I and 49.7% on Q; the gates and buffers take most of it out.
