v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=HEADER_OFF}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD_SW}
C {opin.sym} -600 -240 0 0 {name=p5 lab=RAIL_UP}
T {GATE DRIVER} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=off_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=HEADER_OFF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {input stage} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=off_n}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=HEADER_OFF}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MDP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=off_n}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
T {0.4 pF of header gate in about 1.5 ns} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 340 190 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l15 lab=off_n}
C {lab_pin.sym} 340 160 0 1 {name=l16 lab=VSS}
T {} 260 210 0 0 0.2 0.2 {}
T {HEADER} -60 320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MH l=0.3u w=150u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l18 lab=VDD_SW}
C {lab_pin.sym} -20 440 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=VDD}
T {L = 0.3 um leaks 0.47 nA/um off at ff, 1.32 V, 85 C, an eighth of L = 0.13 um, so 150 um stays at 70 nA} -60 490 0 0 0.2 0.2 {}
T {31 Ohm on at ss, 1.08 V, -40 C: 1.3 mV at 40 uA, rail up in 3 ns into 10 pF, 0.12 V dip for 4 pC at a clock edge} -60 510 0 0 0.2 0.2 {}
T {RAIL SENSE} -60 640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 790 0 1 {name=l22 lab=rail_low}
C {lab_pin.sym} -20 760 0 0 {name=l23 lab=VDD_SW}
C {lab_pin.sym} 20 760 0 1 {name=l24 lab=VDD}
T {strong pull-up against a long NMOS, so it trips near VDD - |VTP|} -60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l25 lab=rail_low}
C {lab_pin.sym} 20 950 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 920 0 0 {name=l27 lab=VDD_SW}
C {lab_pin.sym} 20 920 0 1 {name=l28 lab=VSS}
T {} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 760 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 730 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 340 790 0 1 {name=l30 lab=RAIL_UP}
C {lab_pin.sym} 300 760 0 0 {name=l31 lab=rail_low}
C {lab_pin.sym} 340 760 0 1 {name=l32 lab=VDD}
T {output stage} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 920 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 890 0 1 {name=l33 lab=RAIL_UP}
C {lab_pin.sym} 340 950 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 300 920 0 0 {name=l35 lab=rail_low}
C {lab_pin.sym} 340 920 0 1 {name=l36 lab=VSS}
T {} 260 970 0 0 0.2 0.2 {}
