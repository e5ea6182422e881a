# naplo_sync: a weak output left the quadrature gates a slow enable at ss_hot

The synchroniser's outputs were inverters of 3 um and 1.5 um. Shared by the two quadrature gates, s drives two
CML masters' input pairs and about 20 fF of wire, and at ss_hot it fell over about 300 ps. The I gate's master
then took a moving input, its slave handed a half level on, and the I output's last pulse was 37.2% of a period
(quad bench, ss_hot, rerun with the gates' nodes saved; the flip-flops' buffer at 500 uA). A flip-flops' buffer
of 1 mA alone left 38.5%.

Fix: the output inverters are 6 um and 3 um. The quad bench's last pulse then came to 47.8% at ss_hot, and the
flip-flops' buffer stays at 1 mA because it carries three flip-flops' clock pairs.
