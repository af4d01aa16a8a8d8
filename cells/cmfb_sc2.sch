v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc2.sch    switched-capacitor CMFB of the second OTA} -500 -880 0 0 0.4 0.4 {}
N -1200 -600 -700 -600 {}
N -1200 -160 -1020 -160 {}
N -1200 100 -700 100 {}
N -1100 -260 -1060 -260 {}
N -1020 -380 -1020 -290 {}
N -1020 -380 -840 -380 {}
N -1020 -260 -990 -260 {}
N -1020 -230 -1020 -160 {}
N -1020 -160 -840 -160 {}
N -870 -260 -840 -260 {}
N -840 -380 -840 -290 {}
N -840 -380 -700 -380 {}
N -840 -230 -840 -160 {}
N -800 -260 -760 -260 {}
N -780 -480 -740 -480 {}
N -780 0 -740 0 {}
N -700 -600 -700 -510 {}
N -700 -600 -520 -600 {}
N -700 -480 -670 -480 {}
N -700 -450 -700 -380 {}
N -700 -380 -640 -380 {}
N -700 -120 -700 -30 {}
N -700 -120 -640 -120 {}
N -700 0 -670 0 {}
N -700 30 -700 100 {}
N -640 -380 -640 -270 {}
N -640 -380 -520 -380 {}
N -640 -210 -640 -120 {}
N -640 -120 -460 -120 {}
N -550 -480 -520 -480 {}
N -540 0 -500 0 {}
N -520 -600 -520 -510 {}
N -520 -600 -300 -600 {}
N -520 -450 -520 -380 {}
N -480 -480 -440 -480 {}
N -460 -120 -460 -30 {}
N -460 0 -430 0 {}
N -460 30 -460 160 {}
N -460 160 -300 160 {}
N -300 -600 -300 -370 {}
N -300 -310 -300 160 {}
N -300 160 0 160 {}
N 0 160 0 260 {}
N 0 160 100 160 {}
N 100 160 100 200 {}
N 100 160 300 160 {}
N 300 -600 300 -370 {}
N 300 -600 520 -600 {}
N 300 -310 300 160 {}
N 300 160 460 160 {}
N 430 0 460 0 {}
N 440 -480 480 -480 {}
N 460 -120 460 -30 {}
N 460 -120 640 -120 {}
N 460 30 460 160 {}
N 500 0 540 0 {}
N 520 -600 520 -510 {}
N 520 -600 700 -600 {}
N 520 -480 550 -480 {}
N 520 -450 520 -380 {}
N 520 -380 640 -380 {}
N 640 -380 640 -270 {}
N 640 -380 700 -380 {}
N 640 -210 640 -120 {}
N 640 -120 700 -120 {}
N 670 -480 700 -480 {}
N 670 0 700 0 {}
N 700 -600 700 -510 {}
N 700 -600 1200 -600 {}
N 700 -450 700 -380 {}
N 700 -380 840 -380 {}
N 700 -120 700 -30 {}
N 700 30 700 100 {}
N 700 100 1200 100 {}
N 740 -480 780 -480 {}
N 740 0 780 0 {}
N 760 -260 800 -260 {}
N 840 -380 840 -290 {}
N 840 -380 1020 -380 {}
N 840 -260 870 -260 {}
N 840 -230 840 -160 {}
N 840 -160 1020 -160 {}
N 990 -260 1020 -260 {}
N 1020 -380 1020 -290 {}
N 1020 -230 1020 -160 {}
N 1020 -160 1200 -160 {}
N 1060 -260 1100 -260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -480 0 0 {name=M0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -480 0 1 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -260 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -260 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -640 -240 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -340 0 0 {name=C0 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -670 -480 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -780 -480 0 0 {name=l2 lab=P1}
C {lab_pin.sym} -550 -480 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -440 -480 0 1 {name=l4 lab=P1B}
C {lab_pin.sym} -990 -260 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -1100 -260 0 0 {name=l6 lab=P2}
C {lab_pin.sym} -870 -260 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -760 -260 0 1 {name=l8 lab=P2B}
C {lab_pin.sym} -670 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -780 0 0 0 {name=l10 lab=P2}
C {lab_pin.sym} -430 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -540 0 0 0 {name=l12 lab=P1E}
C {lab_wire.sym} -740 -380 0 0 {name=l13 lab=RTP}
C {lab_wire.sym} -600 -120 0 0 {name=l14 lab=RBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 1 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -260 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -240 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=C2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -480 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 780 -480 0 1 {name=l16 lab=P1}
C {lab_pin.sym} 550 -480 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 440 -480 0 0 {name=l18 lab=P1B}
C {lab_pin.sym} 990 -260 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1100 -260 0 1 {name=l20 lab=P2}
C {lab_pin.sym} 870 -260 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 760 -260 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 670 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l24 lab=P2}
C {lab_pin.sym} 430 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l26 lab=P1E}
C {lab_wire.sym} 740 -380 0 1 {name=l27 lab=RTN}
C {lab_wire.sym} 600 -120 0 1 {name=l28 lab=RBN}
C {iopin.sym} -1200 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -600 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 1200 -600 0 1 {name=p4 lab=OUTN}
C {opin.sym} 0 260 1 0 {name=p5 lab=CMC}
C {ipin.sym} -1200 -160 0 0 {name=p6 lab=VCM}
C {ipin.sym} -1200 100 0 0 {name=p7 lab=VBN}
C {ipin.sym} -1200 -680 0 0 {name=p8 lab=P1}
C {ipin.sym} -1200 -640 0 0 {name=p9 lab=P1B}
C {ipin.sym} -1000 -760 0 0 {name=p12 lab=P1E}
C {ipin.sym} -1000 -720 0 0 {name=p10 lab=P2}
C {ipin.sym} -1000 -680 0 0 {name=p11 lab=P2B}
C {lab_pin.sym} 1200 -160 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1200 100 0 1 {name=l30 lab=VBN}
C {sg13g2_pr/cap_cpara.sym} 100 230 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 260 0 0 {name=l31 lab=VSS}
T {output TG, 0.5/1 um: small,} -660 -560 0 0 0.2 0.2 {}
T {for little charge injection} -660 -544 0 0 0.2 0.2 {}
T {VCM TG, as the output TG} -1140 -340 0 0 0.2 0.2 {}
T {refresh 100 fF, twice Cs:} -610 -290 0 0 0.2 0.2 {}
T {a charge error per period} -610 -274 0 0 0.2 0.2 {}
T {shifts the CM level by q/Cr} -610 -258 0 0 0.2 0.2 {}
T {sense 50 fF, Ci/10} -280 -300 0 0 0.2 0.2 {}
T {to VBN, gate side} -920 40 0 0 0.2 0.2 {}
T {near 0.35 V: NMOS} -920 56 0 0 0.2 0.2 {}
T {opens on P1E, ahead} -430 40 0 0 0.2 0.2 {}
T {of the comparator reset} -430 56 0 0 0.2 0.2 {}
T {output TG, 0.5/1 um: small,} 450 -560 0 0 0.2 0.2 {}
T {for little charge injection} 450 -544 0 0 0.2 0.2 {}
T {VCM TG, as the output TG} 920 -340 0 0 0.2 0.2 {}
T {refresh 100 fF, twice Cs:} 440 -290 0 0 0.2 0.2 {}
T {a charge error per period} 440 -274 0 0 0.2 0.2 {}
T {shifts the CM level by q/Cr} 440 -258 0 0 0.2 0.2 {}
T {sense 50 fF, Ci/10} 160 -300 0 0 0.2 0.2 {}
T {to VBN, gate side} 770 40 0 0 0.2 0.2 {}
T {near 0.35 V: NMOS} 770 56 0 0 0.2 0.2 {}
T {opens on P1E, ahead} 280 40 0 0 0.2 0.2 {}
T {of the comparator reset} 280 56 0 0 0.2 0.2 {}
T {CMC wire estimate} 130 250 0 0 0.2 0.2 {}
