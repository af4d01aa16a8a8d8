v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp.sch    StrongARM comparator with NAND SR latch} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=CLK}
C {opin.sym} -200 -200 0 0 {name=p6 lab=D}
C {opin.sym} -200 -180 0 0 {name=p7 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 1 mV decided in 3.2 ns at ss -40C} 140 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MINP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gm at VCM 0.54 V} 560 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -230 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 600 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 640 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MINN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gm at VCM 0.54 V} 980 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -230 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 1020 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 1060 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -200 0 0 {name=MLATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration, NMOS half} 1400 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -230 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1440 -200 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1480 -170 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 1480 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=MLATP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration, NMOS half} 1820 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1860 -200 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1900 -170 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 1900 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MREGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration, PMOS half} 2240 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 2280 -200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 2320 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2320 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MREGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration, PMOS half} 140 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 180 60 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MRSTON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge high well within P2} 560 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 90 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 600 60 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 640 30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 640 60 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MRSTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge high well within P2} 980 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 90 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1020 60 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1060 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1060 60 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 60 0 0 {name=MRSTXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears memory of last decision} 1400 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 90 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 1440 60 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1480 30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1480 60 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 60 0 0 {name=MRSTXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears memory of last decision} 1820 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 90 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 1860 60 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1900 30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=MISONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small fixed load on outn} 2240 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 90 0 1 {name=l45 lab=isn}
C {lab_pin.sym} 2280 60 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 2320 30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2320 60 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MISONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small fixed load on outn} 140 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 290 0 1 {name=l49 lab=isn}
C {lab_pin.sym} 180 320 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 220 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MISOPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small fixed load on outp} 560 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 350 0 1 {name=l53 lab=isp}
C {lab_pin.sym} 600 320 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 640 290 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 640 320 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MISOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small fixed load on outp} 980 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 290 0 1 {name=l57 lab=isp}
C {lab_pin.sym} 1020 320 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1060 350 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=MSETNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives latch input} 1400 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 350 0 1 {name=l61 lab=setn}
C {lab_pin.sym} 1440 320 0 0 {name=l62 lab=isn}
C {lab_pin.sym} 1480 290 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1480 320 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 320 0 0 {name=MSETNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives latch input} 1820 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 290 0 1 {name=l65 lab=setn}
C {lab_pin.sym} 1860 320 0 0 {name=l66 lab=isn}
C {lab_pin.sym} 1900 350 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1900 320 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 320 0 0 {name=MSETPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives latch input} 2240 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 350 0 1 {name=l69 lab=setp}
C {lab_pin.sym} 2280 320 0 0 {name=l70 lab=isp}
C {lab_pin.sym} 2320 290 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2320 320 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MSETPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives latch input} 140 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 550 0 1 {name=l73 lab=setp}
C {lab_pin.sym} 180 580 0 0 {name=l74 lab=isp}
C {lab_pin.sym} 220 610 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 580 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 580 0 0 {name=MSETQPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, 1 fF nodes} 560 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 610 0 1 {name=l77 lab=q}
C {lab_pin.sym} 600 580 0 0 {name=l78 lab=setn}
C {lab_pin.sym} 640 550 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 640 580 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MSETQPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, 1 fF nodes} 980 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 610 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1020 580 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1060 550 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1060 580 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 580 0 0 {name=MSETQNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, 1 fF nodes} 1400 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 550 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1440 580 0 0 {name=l86 lab=setn}
C {lab_pin.sym} 1480 610 0 1 {name=l87 lab=setq_stack}
C {lab_pin.sym} 1480 580 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 580 0 0 {name=MSETQNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, 1 fF nodes} 1820 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 550 0 1 {name=l89 lab=setq_stack}
C {lab_pin.sym} 1860 580 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1900 610 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1900 580 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 580 0 0 {name=MSETQBPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, 1 fF nodes} 2240 625 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 610 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 2280 580 0 0 {name=l94 lab=setp}
C {lab_pin.sym} 2320 550 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2320 580 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MSETQBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, 1 fF nodes} 140 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 180 840 0 0 {name=l98 lab=q}
C {lab_pin.sym} 220 810 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 840 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MSETQBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, 1 fF nodes} 560 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 810 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 600 840 0 0 {name=l102 lab=setp}
C {lab_pin.sym} 640 870 0 1 {name=l103 lab=setqb_stack}
C {lab_pin.sym} 640 840 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 840 0 0 {name=MSETQBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, 1 fF nodes} 980 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 810 0 1 {name=l105 lab=setqb_stack}
C {lab_pin.sym} 1020 840 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1060 870 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1060 840 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 840 0 0 {name=MINVQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay for break-before-make} 1400 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 870 0 1 {name=l109 lab=qi}
C {lab_pin.sym} 1440 840 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1480 810 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1480 840 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 840 0 0 {name=MINVQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay for break-before-make} 1820 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 810 0 1 {name=l113 lab=qi}
C {lab_pin.sym} 1860 840 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1900 870 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1900 840 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 840 0 0 {name=MINVQBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay for break-before-make} 2240 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 870 0 1 {name=l117 lab=qbi}
C {lab_pin.sym} 2280 840 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 2320 810 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2320 840 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MINVQBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay for break-before-make} 140 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 1 {name=l121 lab=qbi}
C {lab_pin.sym} 180 1100 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 220 1130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1100 0 0 {name=MOUTDPA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, edge under 0.3 ns} 560 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1130 0 1 {name=l125 lab=outd_stack}
C {lab_pin.sym} 600 1100 0 0 {name=l126 lab=qi}
C {lab_pin.sym} 640 1070 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 640 1100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MOUTDPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, edge under 0.3 ns} 980 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1130 0 1 {name=l129 lab=D}
C {lab_pin.sym} 1020 1100 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 1060 1070 0 1 {name=l131 lab=outd_stack}
C {lab_pin.sym} 1060 1100 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=MOUTDNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 fF plus dacdrv gate} 1400 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1070 0 1 {name=l133 lab=D}
C {lab_pin.sym} 1440 1100 0 0 {name=l134 lab=qi}
C {lab_pin.sym} 1480 1130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1480 1100 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1100 0 0 {name=MOUTDNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 fF plus dacdrv gate} 1820 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1070 0 1 {name=l137 lab=D}
C {lab_pin.sym} 1860 1100 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 1900 1130 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1900 1100 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1100 0 0 {name=MOUTDBPA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, edge under 0.3 ns} 2240 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1130 0 1 {name=l141 lab=outdb_stack}
C {lab_pin.sym} 2280 1100 0 0 {name=l142 lab=qbi}
C {lab_pin.sym} 2320 1070 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2320 1100 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=MOUTDBPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, edge under 0.3 ns} 140 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1390 0 1 {name=l145 lab=DB}
C {lab_pin.sym} 180 1360 0 0 {name=l146 lab=q}
C {lab_pin.sym} 220 1330 0 1 {name=l147 lab=outdb_stack}
C {lab_pin.sym} 220 1360 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1360 0 0 {name=MOUTDBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 fF plus dacdrv gate} 560 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1330 0 1 {name=l149 lab=DB}
C {lab_pin.sym} 600 1360 0 0 {name=l150 lab=qbi}
C {lab_pin.sym} 640 1390 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 640 1360 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1360 0 0 {name=MOUTDBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 fF plus dacdrv gate} 980 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1330 0 1 {name=l153 lab=DB}
C {lab_pin.sym} 1020 1360 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1060 1390 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1060 1360 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 1360 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 1400 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1330 0 0 {name=l157 lab=tail}
C {lab_pin.sym} 1460 1390 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 1360 0 0 {name=CWXN model=cparasitic C=5f spiceprefix=X}
T {wire and buffer-gate estimate; also tames the regeneration for ngspice} 1820 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 1330 0 0 {name=l159 lab=xn}
C {lab_pin.sym} 1880 1390 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 1360 0 0 {name=CWXP model=cparasitic C=5f spiceprefix=X}
T {wire and buffer-gate estimate; also tames the regeneration for ngspice} 2240 1405 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1330 0 0 {name=l161 lab=xp}
C {lab_pin.sym} 2300 1390 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1620 0 0 {name=CWOUTN model=cparasitic C=10f spiceprefix=X}
T {wire and buffer-gate estimate; also tames the regeneration for ngspice} 140 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1590 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 200 1650 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 1620 0 0 {name=CWOUTP model=cparasitic C=10f spiceprefix=X}
T {wire and buffer-gate estimate; also tames the regeneration for ngspice} 560 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1590 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 620 1650 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1620 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 980 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1590 0 0 {name=l167 lab=q}
C {lab_pin.sym} 1040 1650 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 1620 0 0 {name=CWQB model=cparasitic C=2f spiceprefix=X}
T {wire-load estimate} 1400 1665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1590 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 1460 1650 0 0 {name=l170 lab=VSS}
