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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {80 um2 for 0.6 mV sigma, moderate inversion} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MINN l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {80 um2 for 0.6 mV sigma, moderate inversion} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MTAIL l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=tailmid}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {9 units of the bias} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MTAILB l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tailmid}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {stacked, cuts the leakage asleep} 900 50 0 0 0.2 0.2 {}
T {LOADS} -60 200 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RP w=1u l=365u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 0 350 0 1 {name=l18 lab=OUTP}
T {gain 10 with the pair gm and ro} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RN w=1u l=365u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 290 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 350 0 1 {name=l20 lab=OUTN}
T {gain 10 with the pair gm and ro} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=MBP l=1u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 660 350 0 1 {name=l22 lab=OUTP}
C {lab_pin.sym} 620 320 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 660 320 0 1 {name=l24 lab=VDD}
T {sets the drop, 0.25 to 0.45 V} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=MBN l=1u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 350 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 940 320 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 980 320 0 1 {name=l28 lab=VDD}
T {sets the drop, 0.25 to 0.45 V} 900 370 0 0 0.2 0.2 {}
