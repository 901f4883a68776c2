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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=core}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=core}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {weak inversion, so I follows n UT ln(K) / RB} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pcore}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=rsource}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=core}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {K = 8} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RB w=1u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=rsource}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=rlow}
T {1.6 uA, same rppd as the loads} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=rlow}
C {lab_pin.sym} 980 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=VSS}
T {MN2 leaks microamps asleep without it} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=core}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=pcore}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VDD}
T {PMOS unit, moderate inversion} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 340 290 0 1 {name=l20 lab=pcore}
C {lab_pin.sym} 300 260 0 0 {name=l21 lab=pcore}
C {lab_pin.sym} 340 260 0 1 {name=l22 lab=VDD}
T {PMOS unit diode} 260 310 0 0 0.2 0.2 {}
T {GATE LINES} -60 460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 610 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} -20 580 0 0 {name=l25 lab=pcore}
C {lab_pin.sym} 20 580 0 1 {name=l26 lab=VDD}
T {one PMOS unit into the tail diode} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 340 610 0 1 {name=l28 lab=nbmid}
C {lab_pin.sym} 300 580 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 340 580 0 1 {name=l30 lab=VSS}
T {stacked like every VBN mirror} 260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=MNBB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l31 lab=nbmid}
C {lab_pin.sym} 660 610 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 620 580 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 660 580 0 1 {name=l34 lab=VSS}
T {tail unit density, moderate inversion} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=MNP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l35 lab=VBP}
C {lab_pin.sym} 980 610 0 1 {name=l36 lab=npmid}
C {lab_pin.sym} 940 580 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 980 580 0 1 {name=l38 lab=VSS}
T {PTAT half of the bleed line} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNPB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=npmid}
C {lab_pin.sym} 20 870 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 20 840 0 1 {name=l42 lab=VSS}
T {lower half of MNP} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 340 870 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 300 840 0 0 {name=l45 lab=vgs}
C {lab_pin.sym} 340 840 0 1 {name=l46 lab=VSS}
T {steeper half, flattens the load drops} 260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 660 870 0 1 {name=l48 lab=VBP}
C {lab_pin.sym} 620 840 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 660 840 0 1 {name=l50 lab=VDD}
T {bleed diode, unit density} 580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=MICMP l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l51 lab=ICMP}
C {lab_pin.sym} 980 870 0 1 {name=l52 lab=icmid}
C {lab_pin.sym} 940 840 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 980 840 0 1 {name=l54 lab=VSS}
T {10 uA sink, six units} 900 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MICMPB l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=icmid}
C {lab_pin.sym} 20 1130 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 20 1100 0 1 {name=l58 lab=VSS}
T {lower half of MICMP} -60 1150 0 0 0.2 0.2 {}
T {DAC REFERENCE CURRENT} -60 1300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MPG l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 1450 0 1 {name=l60 lab=vgs}
C {lab_pin.sym} -20 1420 0 0 {name=l61 lab=pcore}
C {lab_pin.sym} 20 1420 0 1 {name=l62 lab=VDD}
T {one PMOS unit} -60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1420 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1390 0 1 {name=l63 lab=vgs}
C {lab_pin.sym} 340 1450 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 300 1420 0 0 {name=l65 lab=vgs}
C {lab_pin.sym} 340 1420 0 1 {name=l66 lab=VSS}
T {sets VGS across R2} 260 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1420 0 0 {name=R2 w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1390 0 1 {name=l67 lab=vgs}
C {lab_pin.sym} 640 1450 0 1 {name=l68 lab=VSS}
T {same rppd as RB, so Idac/gm1 stays flat} 580 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1420 0 0 {name=MNZ l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1390 0 1 {name=l69 lab=vdac}
C {lab_pin.sym} 980 1450 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 940 1420 0 0 {name=l71 lab=vgs}
C {lab_pin.sym} 980 1420 0 1 {name=l72 lab=VSS}
T {removes the MNX current} 900 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 1710 0 1 {name=l74 lab=vdac}
C {lab_pin.sym} -20 1680 0 0 {name=l75 lab=pcore}
C {lab_pin.sym} 20 1680 0 1 {name=l76 lab=VDD}
T {equal to MPG, leaves VGS/R2 in MND} -60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l77 lab=vdac}
C {lab_pin.sym} 340 1710 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 300 1680 0 0 {name=l79 lab=vdac}
C {lab_pin.sym} 340 1680 0 1 {name=l80 lab=VSS}
T {carries VGS/R2, about 1 uA} 260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MIDAC l=2u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l81 lab=IDAC}
C {lab_pin.sym} 660 1710 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 620 1680 0 0 {name=l83 lab=vdac}
C {lab_pin.sym} 660 1680 0 1 {name=l84 lab=VSS}
T {15 uA sink, 14 times MND} 580 1730 0 0 0.2 0.2 {}
T {START-UP AND POWER-DOWN} -60 1880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MSU0 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l86 lab=kick}
C {lab_pin.sym} -20 2000 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 20 2000 0 1 {name=l88 lab=VDD}
T {weak pull-up, 0.3 uA awake} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2000 0 0 {name=MSU1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l89 lab=kick}
C {lab_pin.sym} 340 2030 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 300 2000 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 340 2000 0 1 {name=l92 lab=VSS}
T {releases the kick once VBN is up} 260 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2000 0 0 {name=MSU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l93 lab=kick}
C {lab_pin.sym} 660 2030 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 620 2000 0 0 {name=l95 lab=ENB}
C {lab_pin.sym} 660 2000 0 1 {name=l96 lab=VSS}
T {holds the kick off asleep} 580 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MSU3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l97 lab=pcore}
C {lab_pin.sym} 980 2030 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 940 2000 0 0 {name=l99 lab=kick}
C {lab_pin.sym} 980 2000 0 1 {name=l100 lab=VSS}
T {pulls pcore down at EN} 900 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 20 2290 0 1 {name=l102 lab=pcore}
C {lab_pin.sym} -20 2260 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 20 2260 0 1 {name=l104 lab=VDD}
T {minimum switch} -60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2260 0 0 {name=MOFF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 340 2290 0 1 {name=l106 lab=VBP}
C {lab_pin.sym} 300 2260 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 340 2260 0 1 {name=l108 lab=VDD}
T {minimum switch} 260 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2260 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2230 0 1 {name=l109 lab=VBN}
C {lab_pin.sym} 660 2290 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 620 2260 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 660 2260 0 1 {name=l112 lab=VSS}
T {minimum switch} 580 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2260 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2230 0 1 {name=l113 lab=core}
C {lab_pin.sym} 980 2290 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 940 2260 0 0 {name=l115 lab=ENB}
C {lab_pin.sym} 980 2260 0 1 {name=l116 lab=VSS}
T {minimum switch} 900 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l117 lab=vgs}
C {lab_pin.sym} 20 2550 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} -20 2520 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 20 2520 0 1 {name=l120 lab=VSS}
T {minimum switch} -60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2520 0 0 {name=MOFF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2490 0 1 {name=l121 lab=vdac}
C {lab_pin.sym} 340 2550 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 300 2520 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 340 2520 0 1 {name=l124 lab=VSS}
T {minimum switch} 260 2570 0 0 0.2 0.2 {}
