v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch    non-overlapping two-phase clock with early phases} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -240 0 0 {name=p4 lab=P1}
C {opin.sym} -200 -220 0 0 {name=p5 lab=P1B}
C {opin.sym} -200 -200 0 0 {name=p6 lab=P1E}
C {opin.sym} -200 -180 0 0 {name=p7 lab=P1EB}
C {opin.sym} -200 -160 0 0 {name=p8 lab=P2}
C {opin.sym} -200 -140 0 0 {name=p9 lab=P2B}
C {opin.sym} -200 -120 0 0 {name=p10 lab=P2E}
C {opin.sym} -200 -100 0 0 {name=p11 lab=P2EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MCLKBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock complement} 140 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MCLKBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock complement} 560 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -230 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 600 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 640 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MCORE1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 980 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -170 0 1 {name=l9 lab=core1_stack}
C {lab_pin.sym} 1020 -200 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1060 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -200 0 0 {name=MCORE1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 1400 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -170 0 1 {name=l13 lab=core1}
C {lab_pin.sym} 1440 -200 0 0 {name=l14 lab=back2}
C {lab_pin.sym} 1480 -230 0 1 {name=l15 lab=core1_stack}
C {lab_pin.sym} 1480 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=MCORE1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 1820 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -230 0 1 {name=l17 lab=core1}
C {lab_pin.sym} 1860 -200 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1900 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1900 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MCORE1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 2240 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -230 0 1 {name=l21 lab=core1}
C {lab_pin.sym} 2280 -200 0 0 {name=l22 lab=back2}
C {lab_pin.sym} 2320 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -200 0 0 {name=MDLA1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 2660 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 -170 0 1 {name=l25 lab=dla1}
C {lab_pin.sym} 2700 -200 0 0 {name=l26 lab=core1}
C {lab_pin.sym} 2740 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2740 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -200 0 0 {name=MDLA1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 3080 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 -230 0 1 {name=l29 lab=dla1}
C {lab_pin.sym} 3120 -200 0 0 {name=l30 lab=core1}
C {lab_pin.sym} 3160 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 3160 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MDLB1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 140 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 1 {name=l33 lab=dlb1}
C {lab_pin.sym} 180 60 0 0 {name=l34 lab=dla1}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MDLB1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 560 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 30 0 1 {name=l37 lab=dlb1}
C {lab_pin.sym} 600 60 0 0 {name=l38 lab=dla1}
C {lab_pin.sym} 640 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 60 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MDLC1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 980 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 90 0 1 {name=l41 lab=dlc1}
C {lab_pin.sym} 1020 60 0 0 {name=l42 lab=dlb1}
C {lab_pin.sym} 1060 30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 60 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MDLC1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 1400 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 30 0 1 {name=l45 lab=dlc1}
C {lab_pin.sym} 1440 60 0 0 {name=l46 lab=dlb1}
C {lab_pin.sym} 1480 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1480 60 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 60 0 0 {name=MDLD1P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 1820 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 90 0 1 {name=l49 lab=late1}
C {lab_pin.sym} 1860 60 0 0 {name=l50 lab=dlc1}
C {lab_pin.sym} 1900 30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=MDLD1N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 2240 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 30 0 1 {name=l53 lab=late1}
C {lab_pin.sym} 2280 60 0 0 {name=l54 lab=dlc1}
C {lab_pin.sym} 2320 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2320 60 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 60 0 0 {name=MLATE1PA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 2660 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 90 0 1 {name=l57 lab=late1_stack}
C {lab_pin.sym} 2700 60 0 0 {name=l58 lab=core1}
C {lab_pin.sym} 2740 30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2740 60 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 60 0 0 {name=MLATE1PB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 3080 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 90 0 1 {name=l61 lab=lten1}
C {lab_pin.sym} 3120 60 0 0 {name=l62 lab=late1}
C {lab_pin.sym} 3160 30 0 1 {name=l63 lab=late1_stack}
C {lab_pin.sym} 3160 60 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MLATE1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {late phase, falls last} 140 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 290 0 1 {name=l65 lab=lten1}
C {lab_pin.sym} 180 320 0 0 {name=l66 lab=core1}
C {lab_pin.sym} 220 350 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MLATE1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {late phase, falls last} 560 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 290 0 1 {name=l69 lab=lten1}
C {lab_pin.sym} 600 320 0 0 {name=l70 lab=late1}
C {lab_pin.sym} 640 350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 640 320 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MEARLY1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {early phase} 980 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 350 0 1 {name=l73 lab=erln1}
C {lab_pin.sym} 1020 320 0 0 {name=l74 lab=core1}
C {lab_pin.sym} 1060 290 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 320 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=MEARLY1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {early phase} 1400 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 350 0 1 {name=l77 lab=erln1}
C {lab_pin.sym} 1440 320 0 0 {name=l78 lab=late1}
C {lab_pin.sym} 1480 290 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1480 320 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 320 0 0 {name=MEARLY1NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early phase, falls first} 1820 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 290 0 1 {name=l81 lab=erln1}
C {lab_pin.sym} 1860 320 0 0 {name=l82 lab=core1}
C {lab_pin.sym} 1900 350 0 1 {name=l83 lab=early1_stack}
C {lab_pin.sym} 1900 320 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=MEARLY1NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early phase, falls first} 2240 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 290 0 1 {name=l85 lab=early1_stack}
C {lab_pin.sym} 2280 320 0 0 {name=l86 lab=late1}
C {lab_pin.sym} 2320 350 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 320 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 320 0 0 {name=MP1MP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 2660 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 350 0 1 {name=l89 lab=p1buf}
C {lab_pin.sym} 2700 320 0 0 {name=l90 lab=lten1}
C {lab_pin.sym} 2740 290 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2740 320 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 320 0 0 {name=MP1MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 3080 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 290 0 1 {name=l93 lab=p1buf}
C {lab_pin.sym} 3120 320 0 0 {name=l94 lab=lten1}
C {lab_pin.sym} 3160 350 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3160 320 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=MP1BDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 140 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 610 0 1 {name=l97 lab=P1B}
C {lab_pin.sym} 180 580 0 0 {name=l98 lab=p1buf}
C {lab_pin.sym} 220 550 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 580 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 580 0 0 {name=MP1BDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 560 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 550 0 1 {name=l101 lab=P1B}
C {lab_pin.sym} 600 580 0 0 {name=l102 lab=p1buf}
C {lab_pin.sym} 640 610 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 640 580 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MP1KP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 980 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 610 0 1 {name=l105 lab=p1pre}
C {lab_pin.sym} 1020 580 0 0 {name=l106 lab=p1buf}
C {lab_pin.sym} 1060 550 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1060 580 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 580 0 0 {name=MP1KN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 1400 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 550 0 1 {name=l109 lab=p1pre}
C {lab_pin.sym} 1440 580 0 0 {name=l110 lab=p1buf}
C {lab_pin.sym} 1480 610 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1480 580 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 580 0 0 {name=MP1DP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 1820 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 610 0 1 {name=l113 lab=P1}
C {lab_pin.sym} 1860 580 0 0 {name=l114 lab=p1pre}
C {lab_pin.sym} 1900 550 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1900 580 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 580 0 0 {name=MP1DN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 2240 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 550 0 1 {name=l117 lab=P1}
C {lab_pin.sym} 2280 580 0 0 {name=l118 lab=p1pre}
C {lab_pin.sym} 2320 610 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2320 580 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 580 0 0 {name=MP1EMP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 2660 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 610 0 1 {name=l121 lab=p1ebuf}
C {lab_pin.sym} 2700 580 0 0 {name=l122 lab=erln1}
C {lab_pin.sym} 2740 550 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2740 580 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 580 0 0 {name=MP1EMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 3080 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 550 0 1 {name=l125 lab=p1ebuf}
C {lab_pin.sym} 3120 580 0 0 {name=l126 lab=erln1}
C {lab_pin.sym} 3160 610 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3160 580 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MP1EBDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 140 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 1 {name=l129 lab=P1EB}
C {lab_pin.sym} 180 840 0 0 {name=l130 lab=p1ebuf}
C {lab_pin.sym} 220 810 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 220 840 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MP1EBDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 560 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 810 0 1 {name=l133 lab=P1EB}
C {lab_pin.sym} 600 840 0 0 {name=l134 lab=p1ebuf}
C {lab_pin.sym} 640 870 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 640 840 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 840 0 0 {name=MP1EKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 980 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 870 0 1 {name=l137 lab=p1epre}
C {lab_pin.sym} 1020 840 0 0 {name=l138 lab=p1ebuf}
C {lab_pin.sym} 1060 810 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1060 840 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 840 0 0 {name=MP1EKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 1400 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 810 0 1 {name=l141 lab=p1epre}
C {lab_pin.sym} 1440 840 0 0 {name=l142 lab=p1ebuf}
C {lab_pin.sym} 1480 870 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1480 840 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 840 0 0 {name=MP1EDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 1820 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 870 0 1 {name=l145 lab=P1E}
C {lab_pin.sym} 1860 840 0 0 {name=l146 lab=p1epre}
C {lab_pin.sym} 1900 810 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1900 840 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=MP1EDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 2240 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 810 0 1 {name=l149 lab=P1E}
C {lab_pin.sym} 2280 840 0 0 {name=l150 lab=p1epre}
C {lab_pin.sym} 2320 870 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2320 840 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 840 0 0 {name=MFBA1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 2660 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 870 0 1 {name=l153 lab=fb1}
C {lab_pin.sym} 2700 840 0 0 {name=l154 lab=P1}
C {lab_pin.sym} 2740 810 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2740 840 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 840 0 0 {name=MFBA1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 3080 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 810 0 1 {name=l157 lab=fb1}
C {lab_pin.sym} 3120 840 0 0 {name=l158 lab=P1}
C {lab_pin.sym} 3160 870 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3160 840 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MFBB1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 140 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1130 0 1 {name=l161 lab=back1}
C {lab_pin.sym} 180 1100 0 0 {name=l162 lab=fb1}
C {lab_pin.sym} 220 1070 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 220 1100 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1100 0 0 {name=MFBB1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 560 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1070 0 1 {name=l165 lab=back1}
C {lab_pin.sym} 600 1100 0 0 {name=l166 lab=fb1}
C {lab_pin.sym} 640 1130 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 640 1100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MCORE2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 980 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1130 0 1 {name=l169 lab=core2_stack}
C {lab_pin.sym} 1020 1100 0 0 {name=l170 lab=CLK}
C {lab_pin.sym} 1060 1070 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1060 1100 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1100 0 0 {name=MCORE2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 1400 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1130 0 1 {name=l173 lab=core2}
C {lab_pin.sym} 1440 1100 0 0 {name=l174 lab=back1}
C {lab_pin.sym} 1480 1070 0 1 {name=l175 lab=core2_stack}
C {lab_pin.sym} 1480 1100 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1100 0 0 {name=MCORE2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 1820 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1070 0 1 {name=l177 lab=core2}
C {lab_pin.sym} 1860 1100 0 0 {name=l178 lab=CLK}
C {lab_pin.sym} 1900 1130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1900 1100 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MCORE2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 2240 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1070 0 1 {name=l181 lab=core2}
C {lab_pin.sym} 2280 1100 0 0 {name=l182 lab=back1}
C {lab_pin.sym} 2320 1130 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1100 0 0 {name=MDLA2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 2660 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1130 0 1 {name=l185 lab=dla2}
C {lab_pin.sym} 2700 1100 0 0 {name=l186 lab=core2}
C {lab_pin.sym} 2740 1070 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2740 1100 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1100 0 0 {name=MDLA2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 3080 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 1070 0 1 {name=l189 lab=dla2}
C {lab_pin.sym} 3120 1100 0 0 {name=l190 lab=core2}
C {lab_pin.sym} 3160 1130 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3160 1100 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=MDLB2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 140 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1390 0 1 {name=l193 lab=dlb2}
C {lab_pin.sym} 180 1360 0 0 {name=l194 lab=dla2}
C {lab_pin.sym} 220 1330 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 220 1360 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1360 0 0 {name=MDLB2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 560 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1330 0 1 {name=l197 lab=dlb2}
C {lab_pin.sym} 600 1360 0 0 {name=l198 lab=dla2}
C {lab_pin.sym} 640 1390 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 640 1360 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1360 0 0 {name=MDLC2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 980 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1390 0 1 {name=l201 lab=dlc2}
C {lab_pin.sym} 1020 1360 0 0 {name=l202 lab=dlb2}
C {lab_pin.sym} 1060 1330 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1060 1360 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1360 0 0 {name=MDLC2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 1400 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1330 0 1 {name=l205 lab=dlc2}
C {lab_pin.sym} 1440 1360 0 0 {name=l206 lab=dlb2}
C {lab_pin.sym} 1480 1390 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1480 1360 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=MDLD2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, 75 ps per stage} 1820 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1390 0 1 {name=l209 lab=late2}
C {lab_pin.sym} 1860 1360 0 0 {name=l210 lab=dlc2}
C {lab_pin.sym} 1900 1330 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1900 1360 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1360 0 0 {name=MDLD2N l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, 75 ps per stage} 2240 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1330 0 1 {name=l213 lab=late2}
C {lab_pin.sym} 2280 1360 0 0 {name=l214 lab=dlc2}
C {lab_pin.sym} 2320 1390 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2320 1360 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1360 0 0 {name=MLATE2PA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 2660 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1390 0 1 {name=l217 lab=late2_stack}
C {lab_pin.sym} 2700 1360 0 0 {name=l218 lab=core2}
C {lab_pin.sym} 2740 1330 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 2740 1360 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1360 0 0 {name=MLATE2PB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 3080 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 1390 0 1 {name=l221 lab=lten2}
C {lab_pin.sym} 3120 1360 0 0 {name=l222 lab=late2}
C {lab_pin.sym} 3160 1330 0 1 {name=l223 lab=late2_stack}
C {lab_pin.sym} 3160 1360 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1620 0 0 {name=MLATE2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {late phase, falls last} 140 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1590 0 1 {name=l225 lab=lten2}
C {lab_pin.sym} 180 1620 0 0 {name=l226 lab=core2}
C {lab_pin.sym} 220 1650 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 220 1620 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1620 0 0 {name=MLATE2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {late phase, falls last} 560 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1590 0 1 {name=l229 lab=lten2}
C {lab_pin.sym} 600 1620 0 0 {name=l230 lab=late2}
C {lab_pin.sym} 640 1650 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 640 1620 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1620 0 0 {name=MEARLY2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {early phase} 980 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1650 0 1 {name=l233 lab=erln2}
C {lab_pin.sym} 1020 1620 0 0 {name=l234 lab=core2}
C {lab_pin.sym} 1060 1590 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1060 1620 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1620 0 0 {name=MEARLY2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {early phase} 1400 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1650 0 1 {name=l237 lab=erln2}
C {lab_pin.sym} 1440 1620 0 0 {name=l238 lab=late2}
C {lab_pin.sym} 1480 1590 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1480 1620 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1620 0 0 {name=MEARLY2NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early phase, falls first} 1820 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1590 0 1 {name=l241 lab=erln2}
C {lab_pin.sym} 1860 1620 0 0 {name=l242 lab=core2}
C {lab_pin.sym} 1900 1650 0 1 {name=l243 lab=early2_stack}
C {lab_pin.sym} 1900 1620 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1620 0 0 {name=MEARLY2NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early phase, falls first} 2240 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1590 0 1 {name=l245 lab=early2_stack}
C {lab_pin.sym} 2280 1620 0 0 {name=l246 lab=late2}
C {lab_pin.sym} 2320 1650 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2320 1620 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1620 0 0 {name=MP2MP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 2660 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1650 0 1 {name=l249 lab=p2buf}
C {lab_pin.sym} 2700 1620 0 0 {name=l250 lab=lten2}
C {lab_pin.sym} 2740 1590 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2740 1620 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1620 0 0 {name=MP2MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 3080 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 1590 0 1 {name=l253 lab=p2buf}
C {lab_pin.sym} 3120 1620 0 0 {name=l254 lab=lten2}
C {lab_pin.sym} 3160 1650 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 3160 1620 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=MP2BDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 140 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1910 0 1 {name=l257 lab=P2B}
C {lab_pin.sym} 180 1880 0 0 {name=l258 lab=p2buf}
C {lab_pin.sym} 220 1850 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 220 1880 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1880 0 0 {name=MP2BDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 560 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1850 0 1 {name=l261 lab=P2B}
C {lab_pin.sym} 600 1880 0 0 {name=l262 lab=p2buf}
C {lab_pin.sym} 640 1910 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 640 1880 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1880 0 0 {name=MP2KP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 980 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1910 0 1 {name=l265 lab=p2pre}
C {lab_pin.sym} 1020 1880 0 0 {name=l266 lab=p2buf}
C {lab_pin.sym} 1060 1850 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 1060 1880 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1880 0 0 {name=MP2KN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 1400 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1850 0 1 {name=l269 lab=p2pre}
C {lab_pin.sym} 1440 1880 0 0 {name=l270 lab=p2buf}
C {lab_pin.sym} 1480 1910 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1480 1880 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1880 0 0 {name=MP2DP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 1820 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1910 0 1 {name=l273 lab=P2}
C {lab_pin.sym} 1860 1880 0 0 {name=l274 lab=p2pre}
C {lab_pin.sym} 1900 1850 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 1900 1880 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1880 0 0 {name=MP2DN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 2240 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1850 0 1 {name=l277 lab=P2}
C {lab_pin.sym} 2280 1880 0 0 {name=l278 lab=p2pre}
C {lab_pin.sym} 2320 1910 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2320 1880 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1880 0 0 {name=MP2EMP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 2660 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1910 0 1 {name=l281 lab=p2ebuf}
C {lab_pin.sym} 2700 1880 0 0 {name=l282 lab=erln2}
C {lab_pin.sym} 2740 1850 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 2740 1880 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1880 0 0 {name=MP2EMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 3080 1925 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 1850 0 1 {name=l285 lab=p2ebuf}
C {lab_pin.sym} 3120 1880 0 0 {name=l286 lab=erln2}
C {lab_pin.sym} 3160 1910 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 3160 1880 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2140 0 0 {name=MP2EBDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 140 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2170 0 1 {name=l289 lab=P2EB}
C {lab_pin.sym} 180 2140 0 0 {name=l290 lab=p2ebuf}
C {lab_pin.sym} 220 2110 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 220 2140 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2140 0 0 {name=MP2EBDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 560 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 2110 0 1 {name=l293 lab=P2EB}
C {lab_pin.sym} 600 2140 0 0 {name=l294 lab=p2ebuf}
C {lab_pin.sym} 640 2170 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 640 2140 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2140 0 0 {name=MP2EKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 980 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 2170 0 1 {name=l297 lab=p2epre}
C {lab_pin.sym} 1020 2140 0 0 {name=l298 lab=p2ebuf}
C {lab_pin.sym} 1060 2110 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 1060 2140 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2140 0 0 {name=MP2EKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into driver} 1400 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2110 0 1 {name=l301 lab=p2epre}
C {lab_pin.sym} 1440 2140 0 0 {name=l302 lab=p2ebuf}
C {lab_pin.sym} 1480 2170 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1480 2140 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2140 0 0 {name=MP2EDP l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {300 fF, edge under 200 ps} 1820 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 2170 0 1 {name=l305 lab=P2E}
C {lab_pin.sym} 1860 2140 0 0 {name=l306 lab=p2epre}
C {lab_pin.sym} 1900 2110 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1900 2140 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2140 0 0 {name=MP2EDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 fF, edge under 200 ps} 2240 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 2110 0 1 {name=l309 lab=P2E}
C {lab_pin.sym} 2280 2140 0 0 {name=l310 lab=p2epre}
C {lab_pin.sym} 2320 2170 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2320 2140 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2140 0 0 {name=MFBA2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 2660 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 2170 0 1 {name=l313 lab=fb2}
C {lab_pin.sym} 2700 2140 0 0 {name=l314 lab=P2}
C {lab_pin.sym} 2740 2110 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 2740 2140 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2140 0 0 {name=MFBA2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 3080 2185 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 2110 0 1 {name=l317 lab=fb2}
C {lab_pin.sym} 3120 2140 0 0 {name=l318 lab=P2}
C {lab_pin.sym} 3160 2170 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 3160 2140 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MFBB2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 140 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2430 0 1 {name=l321 lab=back2}
C {lab_pin.sym} 180 2400 0 0 {name=l322 lab=fb2}
C {lab_pin.sym} 220 2370 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 220 2400 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=MFBB2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 560 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 2370 0 1 {name=l325 lab=back2}
C {lab_pin.sym} 600 2400 0 0 {name=l326 lab=fb2}
C {lab_pin.sym} 640 2430 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 640 2400 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 2400 0 0 {name=CWCORE1 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 980 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 2370 0 0 {name=l329 lab=core1}
C {lab_pin.sym} 1040 2430 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 2400 0 0 {name=CWCORE2 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 1400 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2370 0 0 {name=l331 lab=core2}
C {lab_pin.sym} 1460 2430 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 2400 0 0 {name=CWLATE1 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 1820 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 2370 0 0 {name=l333 lab=late1}
C {lab_pin.sym} 1880 2430 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 2400 0 0 {name=CWLATE2 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 2240 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 2370 0 0 {name=l335 lab=late2}
C {lab_pin.sym} 2300 2430 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2720 2400 0 0 {name=CWBACK1 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 2660 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 2370 0 0 {name=l337 lab=back1}
C {lab_pin.sym} 2720 2430 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3140 2400 0 0 {name=CWBACK2 model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 3080 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 2370 0 0 {name=l339 lab=back2}
C {lab_pin.sym} 3140 2430 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2660 0 0 {name=CWP1BUF model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 140 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 2630 0 0 {name=l341 lab=p1buf}
C {lab_pin.sym} 200 2690 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 2660 0 0 {name=CWP2BUF model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 560 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2630 0 0 {name=l343 lab=p2buf}
C {lab_pin.sym} 620 2690 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 2660 0 0 {name=CWP1EBUF model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 980 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 2630 0 0 {name=l345 lab=p1ebuf}
C {lab_pin.sym} 1040 2690 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 2660 0 0 {name=CWP2EBUF model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 1400 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2630 0 0 {name=l347 lab=p2ebuf}
C {lab_pin.sym} 1460 2690 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 2660 0 0 {name=CWP1PRE model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 1820 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 2630 0 0 {name=l349 lab=p1pre}
C {lab_pin.sym} 1880 2690 0 0 {name=l350 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 2660 0 0 {name=CWP2PRE model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 2240 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 2630 0 0 {name=l351 lab=p2pre}
C {lab_pin.sym} 2300 2690 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2720 2660 0 0 {name=CWP1EPRE model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 2660 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 2630 0 0 {name=l353 lab=p1epre}
C {lab_pin.sym} 2720 2690 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3140 2660 0 0 {name=CWP2EPRE model=cparasitic C=3f spiceprefix=X}
T {wire-load estimate} 3080 2705 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 2630 0 0 {name=l355 lab=p2epre}
C {lab_pin.sym} 3140 2690 0 0 {name=l356 lab=VSS}
