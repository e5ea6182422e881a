# naplo_gate: a lighter CML flip-flop left runts at ss_hot and 5.25 GHz

To take load off the divide-by-two's Q, the gate's CML flip-flop was tried at 300 uA a latch with 3 um clock
switches, 4 um hold pairs and 1u x 4.67u loads, for the same swing. At ss_hot and 5.25 GHz every falling enable
then left a last pulse of 21.7 to 23.8%, and one of the ten mismatch samples at ss_hot gave 39.1% at 5.12 GHz
(gate bench, every corner and both sets of samples, development run on the tree). The slower slave moved the
gating latch's input too close to its decision at the shorter period.

Fix: the flip-flop stays at 500 uA with 6 um switches. The quadrature path's gates, whose flip-flops had made Q's
load a problem, take their clocks from naplo_qbuf instead of the divider
(naplo_quad-divider-load-ss-hot.md).
