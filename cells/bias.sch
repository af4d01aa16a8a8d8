v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    bias voltages for both OTAs} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -240 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VBPC}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VBNC}
C {opin.sym} -400 -180 0 0 {name=p7 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input diode at 10 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA into the PMOS diode} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail and top source reference} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA into the PMOS cascode diode} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VBPC}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak diode, top source Vds 0.25 V} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=VBPC}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into the NMOS cascode diode} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak diode, sink Vds 0.27 to 0.30 V} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VBNC}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7 l=0.4u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/14 of half tail plus top source} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 l=0.6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode replica, wide to offset triode Vgs} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=RS}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one sink finger, Vds set by VBNC as in the OTA} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=RS}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {VBN wire estimate} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 1600 330 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C10 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF: holds VBP against switching kicks} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 0 530 0 0 {name=l101 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C11 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF: holds VBPC against output swing} 440 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 400 530 0 0 {name=l103 lab=VBPC}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C12 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF: holds VBNC against folding-node swing} 840 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 0 {name=l104 lab=VBNC}
C {lab_pin.sym} 800 530 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C13 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {1 pF: steady CMFB refresh level} 1240 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 470 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1200 530 0 0 {name=l107 lab=VSS}
