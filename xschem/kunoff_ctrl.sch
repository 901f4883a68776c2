v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CLK_PAD}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN_PAD}
C {opin.sym} -600 -240 0 0 {name=p5 lab=CLK}
C {opin.sym} -600 -200 0 0 {name=p6 lab=EN}
C {opin.sym} -600 -160 0 0 {name=p7 lab=ENB}
T {ENABLE RECEIVER} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ME0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=en_padb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN_PAD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small input stage} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=ME0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=en_padb}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=EN_PAD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=ME1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=en_int}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=en_padb}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {gates the clock} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=ME1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=en_int}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=en_padb}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=ME2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=EN}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=en_padb}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {drives a few hundred fF} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=ME2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=EN}
C {lab_pin.sym} 340 290 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 300 260 0 0 {name=l23 lab=en_padb}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=ME3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 660 290 0 1 {name=l26 lab=ENB}
C {lab_pin.sym} 620 260 0 0 {name=l27 lab=en_int}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=VDD}
T {drives a few hundred fF} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=ME3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 980 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 940 260 0 0 {name=l31 lab=en_int}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=EN}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=VSS}
T {line to bias, DAC and comparator} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 520 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l35 lab=ENB}
C {lab_pin.sym} 320 550 0 1 {name=l36 lab=VSS}
T {line to bias and DAC} 260 570 0 0 0.2 0.2 {}
T {GATED CLOCK RECEIVER} -60 700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 850 0 1 {name=l38 lab=clk_gate}
C {lab_pin.sym} -20 820 0 0 {name=l39 lab=CLK_PAD}
C {lab_pin.sym} 20 820 0 1 {name=l40 lab=VDD}
T {NAND2 holds clk_gate high asleep} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 820 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 790 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 340 850 0 1 {name=l42 lab=clk_gate}
C {lab_pin.sym} 300 820 0 0 {name=l43 lab=en_int}
C {lab_pin.sym} 340 820 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 820 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 790 0 1 {name=l45 lab=clk_gate}
C {lab_pin.sym} 660 850 0 1 {name=l46 lab=c_mid}
C {lab_pin.sym} 620 820 0 0 {name=l47 lab=CLK_PAD}
C {lab_pin.sym} 660 820 0 1 {name=l48 lab=VSS}
T {pad device on top, so c_mid stays put asleep} 580 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 820 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 790 0 1 {name=l49 lab=c_mid}
C {lab_pin.sym} 980 850 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 940 820 0 0 {name=l51 lab=en_int}
C {lab_pin.sym} 980 820 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MC4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 20 1110 0 1 {name=l54 lab=CLK}
C {lab_pin.sym} -20 1080 0 0 {name=l55 lab=clk_gate}
C {lab_pin.sym} 20 1080 0 1 {name=l56 lab=VDD}
T {drives strobe gate and wire} -60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1080 0 0 {name=MC4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1050 0 1 {name=l57 lab=CLK}
C {lab_pin.sym} 340 1110 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 300 1080 0 0 {name=l59 lab=clk_gate}
C {lab_pin.sym} 340 1080 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1080 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 1050 0 1 {name=l61 lab=CLK}
C {lab_pin.sym} 640 1110 0 1 {name=l62 lab=VSS}
T {line to the comparator} 580 1130 0 0 0.2 0.2 {}
