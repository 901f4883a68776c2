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
T {input inverter, minimum length for the wake edge} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=off_n}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=HEADER_OFF}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {half the PMOS width, the sleep edge has time} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MDP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 30 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=off_n}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDD}
T {0.4 pF of header gate up in about 1.5 ns} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MDN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 580 230 0 1 {name=l14 lab=gate_foot}
C {lab_pin.sym} 540 200 0 0 {name=l15 lab=clamp_n}
C {lab_pin.sym} 580 200 0 1 {name=l16 lab=VSS}
T {series pair at twice the width of one 2 um pull-down} 500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MDN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l17 lab=gate_foot}
C {lab_pin.sym} 580 430 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l19 lab=off_n}
C {lab_pin.sym} 580 400 0 1 {name=l20 lab=VSS}
T {off_n arrives first, so it drives the lower one} 500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MDP3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1140 30 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 1100 0 0 0 {name=l23 lab=clamp_n}
C {lab_pin.sym} 1140 0 0 1 {name=l24 lab=VDD}
T {keeps the gate high while the clamp is on, no speed needed} 1060 45 0 0 0.2 0.2 {}
T {CLAMP DRIVER} -60 680 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MGP l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=gate_n}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=VDD}
T {strong against the NMOS pair: gate_n falls only once the header is off} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 20 1030 0 1 {name=l30 lab=gate_n_foot}
C {lab_pin.sym} -20 1000 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 20 1000 0 1 {name=l32 lab=VSS}
T {series pair with MGN2 for a high trip point} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=gate_n_foot}
C {lab_pin.sym} 20 1230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=VSS}
T {L = 0.13 um: a longer lv NMOS leaks and tunnels more at 85 C} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=MCP1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 830 0 1 {name=l38 lab=clamp_mid}
C {lab_pin.sym} 540 800 0 0 {name=l39 lab=off_n}
C {lab_pin.sym} 580 800 0 1 {name=l40 lab=VDD}
T {weak, the clamp's gate rises over a few ns} 500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=MCP2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l41 lab=clamp_mid}
C {lab_pin.sym} 580 1030 0 1 {name=l42 lab=clamp}
C {lab_pin.sym} 540 1000 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 580 1000 0 1 {name=l44 lab=VDD}
T {as MCP1, in series} 500 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l45 lab=clamp}
C {lab_pin.sym} 580 1230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l47 lab=off_n}
C {lab_pin.sym} 580 1200 0 1 {name=l48 lab=VSS}
T {clamp's gate down in about 0.1 ns at the wake edge} 500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MCN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l49 lab=clamp}
C {lab_pin.sym} 580 1430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 540 1400 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 580 1400 0 1 {name=l52 lab=VSS}
T {off asleep, least leakage at L = 0.13 um} 500 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=MKP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1140 830 0 1 {name=l54 lab=clamp_n}
C {lab_pin.sym} 1100 800 0 0 {name=l55 lab=clamp}
C {lab_pin.sym} 1140 800 0 1 {name=l56 lab=VDD}
T {weak pull-up: clamp_n rises only with the clamp's gate low} 1060 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=MKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l57 lab=clamp_n}
C {lab_pin.sym} 1140 1030 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l59 lab=clamp}
C {lab_pin.sym} 1140 1000 0 1 {name=l60 lab=VSS}
T {strong against MKP for a low trip point} 1060 1045 0 0 0.2 0.2 {}
T {HEADER AND CLAMP} -60 1680 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MH l=0.3u w=150u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l62 lab=VDD_SW}
C {lab_pin.sym} -20 1800 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 20 1800 0 1 {name=l64 lab=VDD}
T {L = 0.3 um leaks 0.47 nA/um off at ff, 1.32 V, 85 C, an eighth of L = 0.13 um, so 150 um stays at 70 nA} -60 1845 0 0 0.2 0.2 {}
T {31 Ohm on at ss, 1.08 V, -40 C: 1.3 mV at 40 uA, rail up in 3.6 ns into 10 pF, 0.12 V dip for 4 pC at a clock edge} -60 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1800 0 0 {name=MC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 1 {name=l65 lab=VDD_SW}
C {lab_pin.sym} 1140 1830 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1100 1800 0 0 {name=l67 lab=clamp}
C {lab_pin.sym} 1140 1800 0 1 {name=l68 lab=VSS}
T {10 pF under 5 mV in at most 49 ns (ss, 1.08 V, 85 C)} 1060 1845 0 0 0.2 0.2 {}
T {the header's 70 nA off current leaves the rail under 0.1 mV} 1060 1865 0 0 0.2 0.2 {}
T {RAIL SENSE} -60 2080 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=l70 lab=rail_low}
C {lab_pin.sym} -20 2200 0 0 {name=l71 lab=VDD_SW}
C {lab_pin.sym} 20 2200 0 1 {name=l72 lab=VDD}
T {strong pull-up against a long NMOS, so it trips near VDD - |VTP|} -60 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l73 lab=rail_low}
C {lab_pin.sym} 20 2430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l75 lab=VDD_SW}
C {lab_pin.sym} 20 2400 0 1 {name=l76 lab=VSS}
T {long and narrow, the weak side} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2200 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 580 2230 0 1 {name=l78 lab=RAIL_UP}
C {lab_pin.sym} 540 2200 0 0 {name=l79 lab=rail_low}
C {lab_pin.sym} 580 2200 0 1 {name=l80 lab=VDD}
T {output inverter, small load} 500 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2370 0 1 {name=l81 lab=RAIL_UP}
C {lab_pin.sym} 580 2430 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 540 2400 0 0 {name=l83 lab=rail_low}
C {lab_pin.sym} 580 2400 0 1 {name=l84 lab=VSS}
T {half the PMOS width} 500 2445 0 0 0.2 0.2 {}
