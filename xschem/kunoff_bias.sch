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
C {opin.sym} -600 -240 0 0 {name=p5 lab=VBN}
C {opin.sym} -600 -200 0 0 {name=p6 lab=VBP}
C {opin.sym} -600 -160 0 0 {name=p7 lab=IDAC}
C {opin.sym} -600 -120 0 0 {name=p8 lab=ICMP}
T {BETA MULTIPLIER} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=core}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=core}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {moderate inversion, the density of stage1's pair} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=n2d}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=rsource}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=core}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {K = 8} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN2C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=pcore}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=n2d}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vcn}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {holds MN2's drain off VDD} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RB w=1u l=158u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=rsource}
C {lab_pin.sym} 960 30 0 1 {name=l14 lab=rlow}
T {1.6 uA, same rppd as the loads} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=rlow}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VSS}
T {MN2 leaks microamps asleep without it} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 340 290 0 1 {name=l20 lab=core}
C {lab_pin.sym} 300 260 0 0 {name=l21 lab=pcore}
C {lab_pin.sym} 340 260 0 1 {name=l22 lab=VDD}
T {PMOS unit, L = 2 um so VDD moves it little} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 660 290 0 1 {name=l24 lab=pcore}
C {lab_pin.sym} 620 260 0 0 {name=l25 lab=pcore}
C {lab_pin.sym} 660 260 0 1 {name=l26 lab=VDD}
T {PMOS unit diode} 580 310 0 0 0.2 0.2 {}
T {CASCODE BIAS} -60 520 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPC l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l28 lab=vcn}
C {lab_pin.sym} -20 640 0 0 {name=l29 lab=pcore}
C {lab_pin.sym} 20 640 0 1 {name=l30 lab=VDD}
T {one PMOS unit} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=MCN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} 340 670 0 1 {name=l32 lab=rcas}
C {lab_pin.sym} 300 640 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 340 640 0 1 {name=l34 lab=VSS}
T {cascode density, so cascoded drains sit near rcas} 260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 640 0 0 {name=RC w=0.5u l=250u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 610 0 1 {name=l35 lab=rcas}
C {lab_pin.sym} 640 670 0 1 {name=l36 lab=VSS}
T {0.15 V cold to 0.3 V hot} 580 690 0 0 0.2 0.2 {}
T {GATE LINES} -60 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MP3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 1050 0 1 {name=l38 lab=VBN}
C {lab_pin.sym} -20 1020 0 0 {name=l39 lab=pcore}
C {lab_pin.sym} 20 1020 0 1 {name=l40 lab=VDD}
T {one PMOS unit into the tail diode} -60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1020 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 340 1050 0 1 {name=l42 lab=nbmid}
C {lab_pin.sym} 300 1020 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 340 1020 0 1 {name=l44 lab=VSS}
T {stacked like every VBN mirror} 260 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1020 0 0 {name=MNBB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 990 0 1 {name=l45 lab=nbmid}
C {lab_pin.sym} 660 1050 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 1020 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 660 1020 0 1 {name=l48 lab=VSS}
T {tail unit density, moderate inversion} 580 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1020 0 0 {name=MNP l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 980 1050 0 1 {name=l50 lab=npmid}
C {lab_pin.sym} 940 1020 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 980 1020 0 1 {name=l52 lab=VSS}
T {PTAT half of the bleed line} 900 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNPB l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l53 lab=npmid}
C {lab_pin.sym} 20 1310 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -20 1280 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 20 1280 0 1 {name=l56 lab=VSS}
T {lower half of MNP} -60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=MNS l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1250 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 340 1310 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 300 1280 0 0 {name=l59 lab=vbleed}
C {lab_pin.sym} 340 1280 0 1 {name=l60 lab=VSS}
T {steeper half, flattens the load drops} 260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1280 0 0 {name=MPV l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1250 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 660 1310 0 1 {name=l62 lab=vbleed}
C {lab_pin.sym} 620 1280 0 0 {name=l63 lab=pcore}
C {lab_pin.sym} 660 1280 0 1 {name=l64 lab=VDD}
T {one PMOS unit} 580 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1280 0 0 {name=MNV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l65 lab=vbleed}
C {lab_pin.sym} 980 1310 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 940 1280 0 0 {name=l67 lab=vbleed}
C {lab_pin.sym} 980 1280 0 1 {name=l68 lab=VSS}
T {sets VGS across RV} 900 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RV w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 1 {name=l69 lab=vbleed}
C {lab_pin.sym} 0 1570 0 1 {name=l70 lab=VSS}
T {leaves the MNV current to MNS} -60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1540 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 340 1570 0 1 {name=l72 lab=VBP}
C {lab_pin.sym} 300 1540 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 340 1540 0 1 {name=l74 lab=VDD}
T {bleed diode, unit density} 260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1540 0 0 {name=MICMP l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1510 0 1 {name=l75 lab=ICMP}
C {lab_pin.sym} 660 1570 0 1 {name=l76 lab=icmid}
C {lab_pin.sym} 620 1540 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 660 1540 0 1 {name=l78 lab=VSS}
T {10 uA sink, six units} 580 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=MICMPB l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l79 lab=icmid}
C {lab_pin.sym} 980 1570 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 940 1540 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 980 1540 0 1 {name=l82 lab=VSS}
T {lower half of MICMP} 900 1590 0 0 0.2 0.2 {}
T {DAC REFERENCE CURRENT} -60 1800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPG l=2u w=21.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1950 0 1 {name=l84 lab=vgs}
C {lab_pin.sym} -20 1920 0 0 {name=l85 lab=pcore}
C {lab_pin.sym} 20 1920 0 1 {name=l86 lab=VDD}
T {1.34 units, keeps MNX on at ss, -40 C} -60 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1920 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=l87 lab=vgs}
C {lab_pin.sym} 340 1950 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 300 1920 0 0 {name=l89 lab=vgs}
C {lab_pin.sym} 340 1920 0 1 {name=l90 lab=VSS}
T {sets VGS across R2} 260 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1920 0 0 {name=R2 w=0.5u l=391u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1890 0 1 {name=l91 lab=vgs}
C {lab_pin.sym} 640 1950 0 1 {name=l92 lab=VSS}
T {VGS/R2, the falling share of Idac} 580 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1920 0 0 {name=MNZ l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l93 lab=vdac}
C {lab_pin.sym} 980 1950 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 940 1920 0 0 {name=l95 lab=vgs}
C {lab_pin.sym} 980 1920 0 1 {name=l96 lab=VSS}
T {removes the MNX current} 900 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2180 0 0 {name=MPD l=2u w=24.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 2210 0 1 {name=l98 lab=vdac}
C {lab_pin.sym} -20 2180 0 0 {name=l99 lab=pcore}
C {lab_pin.sym} 20 2180 0 1 {name=l100 lab=VDD}
T {sets the PTAT share, which centres the bow of Idac/gm1 in -40 to 85 C} -60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2180 0 0 {name=MND l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2150 0 1 {name=l101 lab=dref}
C {lab_pin.sym} 340 2210 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 300 2180 0 0 {name=l103 lab=vdac}
C {lab_pin.sym} 340 2180 0 1 {name=l104 lab=VSS}
T {carries VGS/R2 and the PTAT share} 260 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2180 0 0 {name=MNDC l=1.6u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2150 0 1 {name=l105 lab=vdac}
C {lab_pin.sym} 660 2210 0 1 {name=l106 lab=dref}
C {lab_pin.sym} 620 2180 0 0 {name=l107 lab=vcn}
C {lab_pin.sym} 660 2180 0 1 {name=l108 lab=VSS}
T {holds MND at the VDS of MIDAC} 580 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2180 0 0 {name=MIDAC l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2150 0 1 {name=l109 lab=dout}
C {lab_pin.sym} 980 2210 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 940 2180 0 0 {name=l111 lab=vdac}
C {lab_pin.sym} 980 2180 0 1 {name=l112 lab=VSS}
T {15 uA sink, 10 times MND} 900 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MIDACC l=1.6u w=32u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l113 lab=IDAC}
C {lab_pin.sym} 20 2470 0 1 {name=l114 lab=dout}
C {lab_pin.sym} -20 2440 0 0 {name=l115 lab=vcn}
C {lab_pin.sym} 20 2440 0 1 {name=l116 lab=VSS}
T {keeps the gate line off MIDAC's drain; L = 1.6 um, so Idac follows VDD as gm1 does} -60 2490 0 0 0.2 0.2 {}
T {START-UP AND POWER-DOWN} -60 2700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2820 0 0 {name=MSU0 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2790 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 20 2850 0 1 {name=l118 lab=kick}
C {lab_pin.sym} -20 2820 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 20 2820 0 1 {name=l120 lab=VDD}
T {weak pull-up, 0.3 uA awake} -60 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2820 0 0 {name=MSU1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2790 0 1 {name=l121 lab=kick}
C {lab_pin.sym} 340 2850 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 300 2820 0 0 {name=l123 lab=VBN}
C {lab_pin.sym} 340 2820 0 1 {name=l124 lab=VSS}
T {releases the kick once VBN is up} 260 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2820 0 0 {name=MSU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2790 0 1 {name=l125 lab=kick}
C {lab_pin.sym} 660 2850 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 620 2820 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 660 2820 0 1 {name=l128 lab=VSS}
T {holds the kick off asleep} 580 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2820 0 0 {name=MSU3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2790 0 1 {name=l129 lab=pcore}
C {lab_pin.sym} 980 2850 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 940 2820 0 0 {name=l131 lab=kick}
C {lab_pin.sym} 980 2820 0 1 {name=l132 lab=VSS}
T {pulls pcore down at EN} 900 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=MOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 20 3110 0 1 {name=l134 lab=pcore}
C {lab_pin.sym} -20 3080 0 0 {name=l135 lab=EN}
C {lab_pin.sym} 20 3080 0 1 {name=l136 lab=VDD}
T {minimum switch} -60 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3080 0 0 {name=MOFF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3050 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 340 3110 0 1 {name=l138 lab=VBP}
C {lab_pin.sym} 300 3080 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 340 3080 0 1 {name=l140 lab=VDD}
T {minimum switch} 260 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3080 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3050 0 1 {name=l141 lab=VBN}
C {lab_pin.sym} 660 3110 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 620 3080 0 0 {name=l143 lab=ENB}
C {lab_pin.sym} 660 3080 0 1 {name=l144 lab=VSS}
T {minimum switch} 580 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3080 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3050 0 1 {name=l145 lab=core}
C {lab_pin.sym} 980 3110 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 940 3080 0 0 {name=l147 lab=ENB}
C {lab_pin.sym} 980 3080 0 1 {name=l148 lab=VSS}
T {minimum switch} 900 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3340 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l149 lab=vgs}
C {lab_pin.sym} 20 3370 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} -20 3340 0 0 {name=l151 lab=ENB}
C {lab_pin.sym} 20 3340 0 1 {name=l152 lab=VSS}
T {minimum switch} -60 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3340 0 0 {name=MOFF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3310 0 1 {name=l153 lab=vdac}
C {lab_pin.sym} 340 3370 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 300 3340 0 0 {name=l155 lab=ENB}
C {lab_pin.sym} 340 3340 0 1 {name=l156 lab=VSS}
T {minimum switch} 260 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3340 0 0 {name=MOFF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3310 0 1 {name=l157 lab=vcn}
C {lab_pin.sym} 660 3370 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 620 3340 0 0 {name=l159 lab=ENB}
C {lab_pin.sym} 660 3340 0 1 {name=l160 lab=VSS}
T {minimum switch} 580 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3340 0 0 {name=MOFF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3310 0 1 {name=l161 lab=vbleed}
C {lab_pin.sym} 980 3370 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 940 3340 0 0 {name=l163 lab=ENB}
C {lab_pin.sym} 980 3340 0 1 {name=l164 lab=VSS}
T {minimum switch} 900 3390 0 0 0.2 0.2 {}
