v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ENB}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=IDAC}
C {opin.sym} -600 -200 0 0 {name=p6 lab=GATE}
T {REFERENCE DIODE} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=2.8u w=38.7u ng=258 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=GATE}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {cell fingers at L = 2.8 um: its drift per corner offsets that of gm1} -60 50 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} 20 470 0 1 {name=l6 lab=IDAC}
C {lab_pin.sym} -20 440 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 440 0 1 {name=l8 lab=VSS}
T {cuts the diode path asleep} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 340 470 0 1 {name=l10 lab=IDAC}
C {lab_pin.sym} 300 440 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 340 440 0 1 {name=l12 lab=VDD}
T {helps MCN at low VDD} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 660 470 0 1 {name=l14 lab=GATE}
C {lab_pin.sym} 620 440 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 660 440 0 1 {name=l16 lab=VDD}
T {parks GATE at VDD, cells off} 580 490 0 0 0.2 0.2 {}
