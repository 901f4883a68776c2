v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 170 0 1 {name=p2 lab=VSS}
C {ipin.sym} -120 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} 280 -120 0 0 {name=p4 lab=INN}
C {opin.sym} 600 -240 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 -240 0 1 {name=p5 lab=OUTN}
C {ipin.sym} -200 10 0 0 {name=p7 lab=VBN}
C {ipin.sym} -200 -440 0 0 {name=p8 lab=VBP}
T {LOADS AND BLEEDS} -200 -480 0 0 0.5 0.5 {}
N -200 -400 -100 -400 {lab=VDD}
N -100 -400 0 -400 {lab=VDD}
N 0 -400 400 -400 {lab=VDD}
N 400 -400 500 -400 {lab=VDD}
N -100 -400 -100 -330 {lab=VDD}
N 0 -400 0 -330 {lab=VDD}
N 400 -400 400 -330 {lab=VDD}
N 500 -400 500 -330 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -300 0 0 {name=MBN l=1u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -100 -300 0 1 {name=l2 lab=VDD}
T {VBP bleed, takes the part of the pair current
that the load must not drop} -330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RN w=1u l=400u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {104 kOhm: 0.25 V drop cold,
0.43 V hot, gain near 40 dB} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RP w=1u l=400u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MBP l=1u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 500 -300 0 1 {name=l4 lab=VDD}
T {as MBN} 530 -260 0 0 0.2 0.2 {}
N -100 -270 -100 -240 {lab=OUTN}
N 0 -270 0 -240 {lab=OUTN}
N -200 -240 -100 -240 {lab=OUTN}
N -100 -240 0 -240 {lab=OUTN}
N 0 -240 0 -150 {lab=OUTN}
N 400 -270 400 -240 {lab=OUTP}
N 500 -270 500 -240 {lab=OUTP}
N 400 -240 500 -240 {lab=OUTP}
N 500 -240 600 -240 {lab=OUTP}
N 400 -240 400 -150 {lab=OUTP}
T {INPUT PAIR AND TAIL} -200 -200 0 0 0.5 0.5 {}
N -120 -120 -40 -120 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=MINP l=4u w=68u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -120 0 1 {name=l5 lab=VSS}
T {272 um2 for 0.24 mV sigma. L = 4 um for the output
resistance that the gain loses hot, W for 40 dB} -330 -80 0 0 0.2 0.2 {}
N 280 -120 360 -120 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -120 0 0 {name=MINN l=4u w=68u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -120 0 1 {name=l6 lab=VSS}
T {as MINP} 430 -80 0 0 0.2 0.2 {}
N 0 -90 0 -40 {lab=tail}
N 400 -90 400 -40 {lab=tail}
N 0 -40 200 -40 {lab=tail}
N 200 -40 400 -40 {lab=tail}
N 200 -40 200 -20 {lab=tail}
C {lab_pin.sym} 0 -40 0 0 {name=l10 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 10 0 0 {name=MTAIL l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 10 0 1 {name=l7 lab=VSS}
T {9 bias units, 14 uA at typ} 230 0 0 0 0.2 0.2 {}
N 200 40 200 70 {lab=tailmid}
C {lab_pin.sym} 200 55 0 0 {name=l11 lab=tailmid}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MTAILB l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 100 0 1 {name=l8 lab=VSS}
T {stacked, halves the off-state drain
voltage and the leakage asleep} 230 90 0 0 0.2 0.2 {}
N 200 130 200 170 {lab=VSS}
N 200 170 -200 170 {lab=VSS}
N 160 10 120 10 {lab=VBN}
N 160 100 120 100 {lab=VBN}
N 120 10 120 100 {lab=VBN}
N -200 10 120 10 {lab=VBN}
C {lab_pin.sym} -160 -440 0 1 {name=l9 lab=VBP}
N -200 -440 -160 -440 {lab=VBP}
