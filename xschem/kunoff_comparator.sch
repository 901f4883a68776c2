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
C {ipin.sym} -600 -240 0 0 {name=p5 lab=CLK}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=CMP_EN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=EN}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=ICMP}
C {opin.sym} -600 -80 0 0 {name=p9 lab=CMP}
T {BIAS FROM ICMP} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ICMP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ICMP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, 5 units of 2 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=ICMP}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {1 unit feeds the NMOS diode} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MB2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {NMOS diode, 1 uA a unit} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=vcn}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=ICMP}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {1 unit feeds the cascode diode} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MB4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vcn}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {long L lifts vcn above the sinks} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB5 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {2 uA for the PMOS cascode bias} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 340 290 0 1 {name=l26 lab=vcp}
C {lab_pin.sym} 300 260 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 340 260 0 1 {name=l28 lab=VDD}
T {long L drops vcp below the folds} 260 310 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MD0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 590 0 1 {name=l32 lab=enb}
C {lab_pin.sym} -20 560 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 20 560 0 1 {name=l34 lab=VDD}
T {local EN inverter} -60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=MD0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 340 590 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 300 560 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 340 560 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 660 590 0 1 {name=l40 lab=ICMP}
C {lab_pin.sym} 620 560 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 660 560 0 1 {name=l42 lab=VDD}
T {shuts every PMOS mirror} 580 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 980 590 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 940 560 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 980 560 0 1 {name=l46 lab=VSS}
T {shuts every NMOS mirror} 900 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 560 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l47 lab=vcn}
C {lab_pin.sym} 1300 590 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1260 560 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1300 560 0 1 {name=l50 lab=VSS}
T {parks the NMOS cascodes} 1220 610 0 0 0.2 0.2 {}
T {PREAMP} -60 740 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MN1 l=2u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=ftn}
C {lab_pin.sym} 20 890 0 1 {name=l52 lab=tailn}
C {lab_pin.sym} -20 860 0 0 {name=l53 lab=INP}
C {lab_pin.sym} 20 860 0 1 {name=l54 lab=VSS}
T {48 um2 each, 0.8 mV pair sigma} -60 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 860 0 0 {name=MN2 l=2u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 830 0 1 {name=l55 lab=ftp}
C {lab_pin.sym} 340 890 0 1 {name=l56 lab=tailn}
C {lab_pin.sym} 300 860 0 0 {name=l57 lab=INN}
C {lab_pin.sym} 340 860 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 860 0 0 {name=MN3 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l59 lab=tailn}
C {lab_pin.sym} 660 890 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 620 860 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 660 860 0 1 {name=l62 lab=VSS}
T {tail, 12 units} 580 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 860 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l63 lab=tailp}
C {lab_pin.sym} 980 890 0 1 {name=l64 lab=fbn}
C {lab_pin.sym} 940 860 0 0 {name=l65 lab=INP}
C {lab_pin.sym} 980 860 0 1 {name=l66 lab=VDD}
T {off at the normal common mode} 900 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 860 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 1 {name=l67 lab=tailp}
C {lab_pin.sym} 1300 890 0 1 {name=l68 lab=fbp}
C {lab_pin.sym} 1260 860 0 0 {name=l69 lab=INN}
C {lab_pin.sym} 1300 860 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 860 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1620 890 0 1 {name=l72 lab=tailp}
C {lab_pin.sym} 1580 860 0 0 {name=l73 lab=ICMP}
C {lab_pin.sym} 1620 860 0 1 {name=l74 lab=VDD}
T {PMOS tail, 1 unit, below the fold sinks} 1540 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP4 l=2u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1150 0 1 {name=l76 lab=ftp}
C {lab_pin.sym} -20 1120 0 0 {name=l77 lab=ICMP}
C {lab_pin.sym} 20 1120 0 1 {name=l78 lab=VDD}
T {fold source, 7 units, large for matching} -60 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1120 0 0 {name=MP5 l=2u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1090 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 340 1150 0 1 {name=l80 lab=ftn}
C {lab_pin.sym} 300 1120 0 0 {name=l81 lab=ICMP}
C {lab_pin.sym} 340 1120 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1120 0 0 {name=MP6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1090 0 1 {name=l83 lab=ftp}
C {lab_pin.sym} 660 1150 0 1 {name=l84 lab=outp}
C {lab_pin.sym} 620 1120 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 660 1120 0 1 {name=l86 lab=VDD}
T {PMOS cascode} 580 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1120 0 0 {name=MP7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l87 lab=ftn}
C {lab_pin.sym} 980 1150 0 1 {name=l88 lab=outn}
C {lab_pin.sym} 940 1120 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 980 1120 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1120 0 0 {name=MN4 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l91 lab=fbp}
C {lab_pin.sym} 1300 1150 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1260 1120 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1300 1120 0 1 {name=l94 lab=VSS}
T {fold sink, 2 units, low for offset} 1220 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=MN5 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l95 lab=fbn}
C {lab_pin.sym} 1620 1150 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1580 1120 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1620 1120 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MN6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 20 1410 0 1 {name=l100 lab=fbp}
C {lab_pin.sym} -20 1380 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 20 1380 0 1 {name=l102 lab=VSS}
T {NMOS cascode} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1380 0 0 {name=MN7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1350 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 340 1410 0 1 {name=l104 lab=fbn}
C {lab_pin.sym} 300 1380 0 0 {name=l105 lab=vcn}
C {lab_pin.sym} 340 1380 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 1380 0 0 {name=R1 w=0.5e-6 l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1350 0 1 {name=l107 lab=outp}
C {lab_pin.sym} 640 1410 0 1 {name=l108 lab=VSS}
T {67k, gain 9 and 0.4 V output level} 580 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1380 0 0 {name=R2 w=0.5e-6 l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1350 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 960 1410 0 1 {name=l110 lab=VSS}
T {STROBE GATE} -60 1560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1710 0 1 {name=l116 lab=clkb}
C {lab_pin.sym} -20 1680 0 0 {name=l117 lab=CLK}
C {lab_pin.sym} 20 1680 0 1 {name=l118 lab=VDD}
T {CLK inverter} -60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=MS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l119 lab=clkb}
C {lab_pin.sym} 340 1710 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 300 1680 0 0 {name=l121 lab=CLK}
C {lab_pin.sym} 340 1680 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1680 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 660 1710 0 1 {name=l124 lab=strobeb}
C {lab_pin.sym} 620 1680 0 0 {name=l125 lab=CMP_EN}
C {lab_pin.sym} 660 1680 0 1 {name=l126 lab=VDD}
T {NAND3, low only while CLK is low} 580 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 980 1710 0 1 {name=l128 lab=strobeb}
C {lab_pin.sym} 940 1680 0 0 {name=l129 lab=EN}
C {lab_pin.sym} 980 1680 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1680 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1300 1710 0 1 {name=l132 lab=strobeb}
C {lab_pin.sym} 1260 1680 0 0 {name=l133 lab=clkb}
C {lab_pin.sym} 1300 1680 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1680 0 0 {name=MS4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=l135 lab=strobeb}
C {lab_pin.sym} 1620 1710 0 1 {name=l136 lab=s_mid1}
C {lab_pin.sym} 1580 1680 0 0 {name=l137 lab=clkb}
C {lab_pin.sym} 1620 1680 0 1 {name=l138 lab=VSS}
T {clkb last to settle, so on top} 1540 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MS5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l139 lab=s_mid1}
C {lab_pin.sym} 20 1970 0 1 {name=l140 lab=s_mid2}
C {lab_pin.sym} -20 1940 0 0 {name=l141 lab=CMP_EN}
C {lab_pin.sym} 20 1940 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1940 0 0 {name=MS6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1910 0 1 {name=l143 lab=s_mid2}
C {lab_pin.sym} 340 1970 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 300 1940 0 0 {name=l145 lab=EN}
C {lab_pin.sym} 340 1940 0 1 {name=l146 lab=VSS}
T {STRONGARM LATCH} -60 2120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=ML0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 20 2270 0 1 {name=l150 lab=lt}
C {lab_pin.sym} -20 2240 0 0 {name=l151 lab=strobeb}
C {lab_pin.sym} 20 2240 0 1 {name=l152 lab=VDD}
T {tail switch} -60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2240 0 0 {name=ML1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2210 0 1 {name=l153 lab=lt}
C {lab_pin.sym} 340 2270 0 1 {name=l154 lab=xa}
C {lab_pin.sym} 300 2240 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 340 2240 0 1 {name=l156 lab=VDD}
T {input pair, offset over gain is small} 260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2240 0 0 {name=ML2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2210 0 1 {name=l157 lab=lt}
C {lab_pin.sym} 660 2270 0 1 {name=l158 lab=xb}
C {lab_pin.sym} 620 2240 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 660 2240 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2240 0 0 {name=ML3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2210 0 1 {name=l161 lab=xa}
C {lab_pin.sym} 980 2270 0 1 {name=l162 lab=la}
C {lab_pin.sym} 940 2240 0 0 {name=l163 lab=lb}
C {lab_pin.sym} 980 2240 0 1 {name=l164 lab=VDD}
T {PMOS cross pair} 900 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2240 0 0 {name=ML4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2210 0 1 {name=l165 lab=xb}
C {lab_pin.sym} 1300 2270 0 1 {name=l166 lab=lb}
C {lab_pin.sym} 1260 2240 0 0 {name=l167 lab=la}
C {lab_pin.sym} 1300 2240 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2240 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 1 {name=l169 lab=la}
C {lab_pin.sym} 1620 2270 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1580 2240 0 0 {name=l171 lab=lb}
C {lab_pin.sym} 1620 2240 0 1 {name=l172 lab=VSS}
T {NMOS cross pair} 1540 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l173 lab=lb}
C {lab_pin.sym} 20 2530 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} -20 2500 0 0 {name=l175 lab=la}
C {lab_pin.sym} 20 2500 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2500 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2470 0 1 {name=l177 lab=xa}
C {lab_pin.sym} 340 2530 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 300 2500 0 0 {name=l179 lab=strobeb}
C {lab_pin.sym} 340 2500 0 1 {name=l180 lab=VSS}
T {reset to VSS} 260 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2500 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2470 0 1 {name=l181 lab=xb}
C {lab_pin.sym} 660 2530 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 620 2500 0 0 {name=l183 lab=strobeb}
C {lab_pin.sym} 660 2500 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2500 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2470 0 1 {name=l185 lab=la}
C {lab_pin.sym} 980 2530 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 940 2500 0 0 {name=l187 lab=strobeb}
C {lab_pin.sym} 980 2500 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2500 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2470 0 1 {name=l189 lab=lb}
C {lab_pin.sym} 1300 2530 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1260 2500 0 0 {name=l191 lab=strobeb}
C {lab_pin.sym} 1300 2500 0 1 {name=l192 lab=VSS}
T {SR LATCH AND OUTPUT} -60 2680 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MH0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 20 2830 0 1 {name=l194 lab=lab}
C {lab_pin.sym} -20 2800 0 0 {name=l195 lab=la}
C {lab_pin.sym} 20 2800 0 1 {name=l196 lab=VDD}
T {equal loads on both latch outputs} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2800 0 0 {name=MH0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2770 0 1 {name=l197 lab=lab}
C {lab_pin.sym} 340 2830 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 300 2800 0 0 {name=l199 lab=la}
C {lab_pin.sym} 340 2800 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2800 0 0 {name=MH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2770 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 660 2830 0 1 {name=l202 lab=lbb}
C {lab_pin.sym} 620 2800 0 0 {name=l203 lab=lb}
C {lab_pin.sym} 660 2800 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MH1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=l205 lab=lbb}
C {lab_pin.sym} 980 2830 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 940 2800 0 0 {name=l207 lab=lb}
C {lab_pin.sym} 980 2800 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2800 0 0 {name=MH2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1300 2830 0 1 {name=l210 lab=holdp}
C {lab_pin.sym} 1260 2800 0 0 {name=l211 lab=lbb}
C {lab_pin.sym} 1300 2800 0 1 {name=l212 lab=VDD}
T {NAND SR latch holds CMP through reset} 1220 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2800 0 0 {name=MH2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1620 2830 0 1 {name=l214 lab=holdp}
C {lab_pin.sym} 1580 2800 0 0 {name=l215 lab=holdn}
C {lab_pin.sym} 1620 2800 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MH2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l217 lab=holdp}
C {lab_pin.sym} 20 3090 0 1 {name=l218 lab=h2_mid}
C {lab_pin.sym} -20 3060 0 0 {name=l219 lab=lbb}
C {lab_pin.sym} 20 3060 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3060 0 0 {name=MH2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3030 0 1 {name=l221 lab=h2_mid}
C {lab_pin.sym} 340 3090 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 300 3060 0 0 {name=l223 lab=holdn}
C {lab_pin.sym} 340 3060 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3060 0 0 {name=MH3PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3030 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 660 3090 0 1 {name=l226 lab=holdn}
C {lab_pin.sym} 620 3060 0 0 {name=l227 lab=lab}
C {lab_pin.sym} 660 3060 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3060 0 0 {name=MH3PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3030 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 980 3090 0 1 {name=l230 lab=holdn}
C {lab_pin.sym} 940 3060 0 0 {name=l231 lab=holdp}
C {lab_pin.sym} 980 3060 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3060 0 0 {name=MH3NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3030 0 1 {name=l233 lab=holdn}
C {lab_pin.sym} 1300 3090 0 1 {name=l234 lab=h3_mid}
C {lab_pin.sym} 1260 3060 0 0 {name=l235 lab=lab}
C {lab_pin.sym} 1300 3060 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3060 0 0 {name=MH3NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3030 0 1 {name=l237 lab=h3_mid}
C {lab_pin.sym} 1620 3090 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1580 3060 0 0 {name=l239 lab=holdp}
C {lab_pin.sym} 1620 3060 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3320 0 0 {name=MH4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 20 3350 0 1 {name=l242 lab=CMP}
C {lab_pin.sym} -20 3320 0 0 {name=l243 lab=holdn}
C {lab_pin.sym} 20 3320 0 1 {name=l244 lab=VDD}
T {output driver} -60 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3320 0 0 {name=MH4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3290 0 1 {name=l245 lab=CMP}
C {lab_pin.sym} 340 3350 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 300 3320 0 0 {name=l247 lab=holdn}
C {lab_pin.sym} 340 3320 0 1 {name=l248 lab=VSS}
