v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VBN}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=VBP}
T {INPUT PAIR AND TAIL} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small, keeps the stage1 pole near 15 ns} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MINN l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {small, keeps the stage1 pole near 15 ns} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MTAIL l=2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=tailmid}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {18 units of the bias} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MTAILB l=2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tailmid}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {stacked, cuts the leakage asleep} 900 50 0 0 0.2 0.2 {}
T {LOADS} -60 200 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RP w=1u l=215u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 0 350 0 1 {name=l18 lab=OUTP}
T {gain 10, 40 ns with 1 pF} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RN w=1u l=215u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 290 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 350 0 1 {name=l20 lab=OUTN}
T {gain 10, 40 ns with 1 pF} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=MBP l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 660 350 0 1 {name=l22 lab=OUTP}
C {lab_pin.sym} 620 320 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 660 320 0 1 {name=l24 lab=VDD}
T {VBP share of the bleed} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=MBN l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 350 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 940 320 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 980 320 0 1 {name=l28 lab=VDD}
T {VBP share of the bleed} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MBLP l=1u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 610 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} -20 580 0 0 {name=l31 lab=vbleed}
C {lab_pin.sym} 20 580 0 1 {name=l32 lab=VDD}
T {VBN share, keeps the drop flat} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 580 0 0 {name=MBLN l=1u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 340 610 0 1 {name=l34 lab=OUTN}
C {lab_pin.sym} 300 580 0 0 {name=l35 lab=vbleed}
C {lab_pin.sym} 340 580 0 1 {name=l36 lab=VDD}
T {VBN share, keeps the drop flat} 260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=MNL l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l37 lab=vbleed}
C {lab_pin.sym} 660 610 0 1 {name=l38 lab=nlmid}
C {lab_pin.sym} 620 580 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 660 580 0 1 {name=l40 lab=VSS}
T {0.6 tail unit, sets the hot drop} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=MNLB l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l41 lab=nlmid}
C {lab_pin.sym} 980 610 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 940 580 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 980 580 0 1 {name=l44 lab=VSS}
T {lower half of MNL} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l46 lab=vbleed}
C {lab_pin.sym} -20 840 0 0 {name=l47 lab=vbleed}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=VDD}
T {bleed diode, unit density} -60 890 0 0 0.2 0.2 {}
