v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p4 lab=fb}
C {opin.sym} -400 200 0 0 {name=p5 lab=up}
C {opin.sym} -400 240 0 0 {name=p6 lab=upb}
C {opin.sym} -400 280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 320 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 360 0 0 {name=p9 lab=pe}
C {ipin.sym} -400 400 0 0 {name=p10 lab=pe_clr}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_
* up state}
C {lab_pin.sym} -90 280 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 280 0 0 {name=l4 lab=qu}
C {lab_pin.sym} 90 300 0 0 {name=l5 lab=qub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_
* down state}
C {lab_pin.sym} 310 280 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 310 300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 310 320 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 490 280 0 0 {name=l9 lab=qd}
C {lab_pin.sym} 490 300 0 0 {name=l10 lab=qdb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_
* both high}
C {lab_pin.sym} 740 280 0 0 {name=l11 lab=qu}
C {lab_pin.sym} 740 320 0 0 {name=l12 lab=qd}
C {lab_pin.sym} 860 300 0 0 {name=l13 lab=rst0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_
* reset delay}
C {lab_pin.sym} 1160 300 0 0 {name=l14 lab=rst0}
C {lab_pin.sym} 1240 300 0 0 {name=l15 lab=rd0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_
* reset delay}
C {lab_pin.sym} 1560 300 0 0 {name=l16 lab=rd0}
C {lab_pin.sym} 1640 300 0 0 {name=l17 lab=rstb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2000 300 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_
* drives the pump switch logic}
C {lab_pin.sym} 1960 300 0 0 {name=l18 lab=qu}
C {lab_pin.sym} 2040 300 0 0 {name=l19 lab=up}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 300 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_
* drives the pump switch logic}
C {lab_pin.sym} 2360 300 0 0 {name=l20 lab=qub}
C {lab_pin.sym} 2440 300 0 0 {name=l21 lab=upb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2800 300 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_
* drives the pump switch logic}
C {lab_pin.sym} 2760 300 0 0 {name=l22 lab=qd}
C {lab_pin.sym} 2840 300 0 0 {name=l23 lab=dn}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 600 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_
* drives the pump switch logic}
C {lab_pin.sym} -40 600 0 0 {name=l24 lab=qdb}
C {lab_pin.sym} 40 600 0 0 {name=l25 lab=dnb}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 600 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_
* first of the two edges}
C {lab_pin.sym} 340 580 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 340 620 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 460 600 0 0 {name=l28 lab=ck0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 600 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_
* sample about 400 ps after the edge}
C {lab_pin.sym} 760 600 0 0 {name=l29 lab=ck0}
C {lab_pin.sym} 840 600 0 0 {name=l30 lab=cd0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 600 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_
* sample about 400 ps after the edge}
C {lab_pin.sym} 1160 600 0 0 {name=l31 lab=cd0}
C {lab_pin.sym} 1240 600 0 0 {name=l32 lab=cd1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 600 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_
* sample about 400 ps after the edge}
C {lab_pin.sym} 1560 600 0 0 {name=l33 lab=cd1}
C {lab_pin.sym} 1640 600 0 0 {name=l34 lab=ckpe}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2000 600 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_
* one of up and down still high}
C {lab_pin.sym} 1940 580 0 0 {name=l35 lab=qu}
C {lab_pin.sym} 1940 620 0 0 {name=l36 lab=qd}
C {lab_pin.sym} 2060 600 0 0 {name=l37 lab=err}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2400 600 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_
* error seen or already flagged}
C {lab_pin.sym} 2340 580 0 0 {name=l38 lab=err}
C {lab_pin.sym} 2340 620 0 0 {name=l39 lab=pe}
C {lab_pin.sym} 2460 600 0 0 {name=l40 lab=dpe}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 600 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_
* sticky flag}
C {lab_pin.sym} 2710 580 0 0 {name=l41 lab=ckpe}
C {lab_pin.sym} 2710 600 0 0 {name=l42 lab=dpe}
C {lab_pin.sym} 2710 620 0 0 {name=l43 lab=clrb}
C {lab_pin.sym} 2890 580 0 0 {name=l44 lab=pe}
C {lab_pin.sym} 2890 600 0 0 {name=l45 lab=peb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l46 lab=pe_clr}
C {lab_pin.sym} 40 900 0 0 {name=l47 lab=clrb}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C_up model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 400 870 0 0 {name=l48 lab=up}
C {lab_pin.sym} 400 930 0 0 {name=l49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C_upb model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 800 870 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 800 930 0 0 {name=l51 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C_dn model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 1200 870 0 0 {name=l52 lab=dn}
C {lab_pin.sym} 1200 930 0 0 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C_dnb model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 1600 870 0 0 {name=l54 lab=dnb}
C {lab_pin.sym} 1600 930 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=C_rstb model=cparasitic C=2f spiceprefix=X
* reset line to both flip-flops}
C {lab_pin.sym} 2000 870 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 2000 930 0 0 {name=l57 lab=vss}
