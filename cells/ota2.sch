v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch    folded-cascode OTA of the second integrator} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=VBNC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=0.4u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 tail} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.4u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 input pair} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.4u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 input pair} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=2u w=42u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3x ota1 sink} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=FP}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CMC}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4 l=2u w=42u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3x ota1 sink} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=FN}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=CMC}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.6u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3x ota1 n cascode} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=FP}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=VBNC}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.6u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3x ota1 n cascode} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=FN}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 p cascode} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=TP}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 p cascode} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=TN}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=VBPC}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=0.4u w=10.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 top source} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=TP}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10 l=0.4u w=10.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3x ota1 top source} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l42 lab=TN}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {output wire estimate} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {output wire estimate} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {folding node wire estimate} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l49 lab=FP}
C {lab_pin.sym} 400 630 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {folding node wire estimate} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 0 {name=l51 lab=FN}
C {lab_pin.sym} 800 630 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
T {tail wire estimate} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=VSS}
