v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=GATE}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUTA}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUTB}
T {CURRENT SOURCE} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1 finger, 8 units} -60 50 0 0 0.2 0.2 {}
T {STEERING SWITCHES} -60 320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MSA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 20 470 0 1 {name=l6 lab=OUTA}
C {lab_pin.sym} -20 440 0 0 {name=l7 lab=d_p}
C {lab_pin.sym} 20 440 0 1 {name=l8 lab=VDD}
T {on while D is low} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=MSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 340 470 0 1 {name=l10 lab=OUTB}
C {lab_pin.sym} 300 440 0 0 {name=l11 lab=d_n}
C {lab_pin.sym} 340 440 0 1 {name=l12 lab=VDD}
T {on while D is high} 260 490 0 0 0.2 0.2 {}
T {CHARGE CANCELLING DUMMIES} 580 320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l29 lab=OUTA}
C {lab_pin.sym} 660 470 0 1 {name=l30 lab=OUTA}
C {lab_pin.sym} 620 440 0 0 {name=l31 lab=d_n}
C {lab_pin.sym} 660 440 0 1 {name=l32 lab=VDD}
T {half of MSA, takes back its gate charge} 580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 980 470 0 1 {name=l34 lab=OUTB}
C {lab_pin.sym} 940 440 0 0 {name=l35 lab=d_p}
C {lab_pin.sym} 980 440 0 1 {name=l36 lab=VDD}
T {half of MSB, takes back its gate charge} 900 490 0 0 0.2 0.2 {}
T {LINE RECEIVER} -60 760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MI0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l14 lab=d_n}
C {lab_pin.sym} -20 880 0 0 {name=l15 lab=D}
C {lab_pin.sym} 20 880 0 1 {name=l16 lab=VDD}
T {the only load on D} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=MI0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l17 lab=d_n}
C {lab_pin.sym} 340 910 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 300 880 0 0 {name=l19 lab=D}
C {lab_pin.sym} 340 880 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 660 910 0 1 {name=l22 lab=d_p}
C {lab_pin.sym} 620 880 0 0 {name=l23 lab=d_n}
C {lab_pin.sym} 660 880 0 1 {name=l24 lab=VDD}
T {second phase for switch A} 580 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l25 lab=d_p}
C {lab_pin.sym} 980 910 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 940 880 0 0 {name=l27 lab=d_n}
C {lab_pin.sym} 980 880 0 1 {name=l28 lab=VSS}
