v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc.sch    switched-capacitor CMFB of the first OTA} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=P2}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=P2B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
T {sense 200 fF, Ci/10} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {refresh 100 fF, half the sense cap} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=RTP}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=RBP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
T {sense 200 fF, Ci/10} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {refresh 100 fF, half the sense cap} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=RTN}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=RBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output switch, TG for the OTA1 swing} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 1620 30 0 0 {name=l10 lab=RTP}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the TG} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=RTP}
C {lab_pin.sym} 2020 30 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l15 lab=P1B}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate side near 0.35 V, NMOS suffices} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=CMC}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=RBP}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=P1}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {refresh from VCM} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 420 330 0 0 {name=l22 lab=RTP}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the TG} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=RTP}
C {lab_pin.sym} 820 330 0 0 {name=l26 lab=VCM}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=P2B}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {refresh from VBN} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 1220 330 0 0 {name=l30 lab=RBP}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=P2}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output switch, TG for the OTA1 swing} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=RTN}
C {lab_pin.sym} 1580 300 0 0 {name=l35 lab=P1}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the TG} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=RTN}
C {lab_pin.sym} 2020 330 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 1980 300 0 0 {name=l39 lab=P1B}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate side near 0.35 V, NMOS suffices} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=CMC}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=RBN}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=P1}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {refresh from VCM} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 420 630 0 0 {name=l46 lab=RTN}
C {lab_pin.sym} 380 600 0 0 {name=l47 lab=P2}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the TG} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=RTN}
C {lab_pin.sym} 820 630 0 0 {name=l50 lab=VCM}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=P2B}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {refresh from VBN} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 1220 630 0 0 {name=l54 lab=RBN}
C {lab_pin.sym} 1180 600 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
