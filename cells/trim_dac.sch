v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch    6-bit trim array, static code switches} -300 -900 0 0 0.4 0.4 {}
C {iopin.sym} -300 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -800 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -780 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -300 -760 0 0 {name=p4 lab=SUMN}
C {ipin.sym} -300 -740 0 0 {name=p5 lab=VTRIMP}
C {ipin.sym} -300 -720 0 0 {name=p6 lab=VTRIMN}
C {ipin.sym} -300 -700 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 -680 0 0 {name=p8 lab=VCMI}
C {ipin.sym} -300 -660 0 0 {name=p9 lab=P1}
C {ipin.sym} -300 -640 0 0 {name=p10 lab=P1B}
C {ipin.sym} -300 -620 0 0 {name=p11 lab=P1E}
C {ipin.sym} -300 -600 0 0 {name=p12 lab=P2}
C {ipin.sym} -300 -580 0 0 {name=p13 lab=P2B}
C {ipin.sym} -300 -560 0 0 {name=p14 lab=P2E}
C {ipin.sym} -300 -540 0 0 {name=p15 lab=T5}
C {ipin.sym} -300 -520 0 0 {name=p16 lab=T4}
C {ipin.sym} -300 -500 0 0 {name=p17 lab=T3}
C {ipin.sym} -300 -480 0 0 {name=p18 lab=T2}
C {ipin.sym} -300 -460 0 0 {name=p19 lab=T1}
C {ipin.sym} -300 -440 0 0 {name=p20 lab=T0}
T {code complements, static} 100 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -720 0 0 {name=MINV0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 200 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -600 0 0 {name=MINV0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -720 140 -600 {lab=T0}
N 140 -660 100 -660 {lab=T0}
C {lab_pin.sym} 100 -660 0 0 {name=l1 lab=T0}
N 180 -690 180 -630 {lab=t0b}
N 180 -660 240 -660 {lab=t0b}
C {lab_pin.sym} 240 -660 0 1 {name=l2 lab=t0b}
N 180 -750 180 -780 {lab=VDD}
N 180 -570 180 -540 {lab=VSS}
N 180 -720 210 -720 {lab=VDD}
C {lab_pin.sym} 210 -720 0 1 {name=l3 lab=VDD}
N 180 -600 210 -600 {lab=VSS}
C {lab_pin.sym} 210 -600 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -720 0 0 {name=MINV1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 420 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -600 0 0 {name=MINV1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -720 360 -600 {lab=T1}
N 360 -660 320 -660 {lab=T1}
C {lab_pin.sym} 320 -660 0 0 {name=l5 lab=T1}
N 400 -690 400 -630 {lab=t1b}
N 400 -660 460 -660 {lab=t1b}
C {lab_pin.sym} 460 -660 0 1 {name=l6 lab=t1b}
N 400 -750 400 -780 {lab=VDD}
N 400 -570 400 -540 {lab=VSS}
N 400 -720 430 -720 {lab=VDD}
C {lab_pin.sym} 430 -720 0 1 {name=l7 lab=VDD}
N 400 -600 430 -600 {lab=VSS}
C {lab_pin.sym} 430 -600 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -720 0 0 {name=MINV2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 640 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MINV2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -720 580 -600 {lab=T2}
N 580 -660 540 -660 {lab=T2}
C {lab_pin.sym} 540 -660 0 0 {name=l9 lab=T2}
N 620 -690 620 -630 {lab=t2b}
N 620 -660 680 -660 {lab=t2b}
C {lab_pin.sym} 680 -660 0 1 {name=l10 lab=t2b}
N 620 -750 620 -780 {lab=VDD}
N 620 -570 620 -540 {lab=VSS}
N 620 -720 650 -720 {lab=VDD}
C {lab_pin.sym} 650 -720 0 1 {name=l11 lab=VDD}
N 620 -600 650 -600 {lab=VSS}
C {lab_pin.sym} 650 -600 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -720 0 0 {name=MINV3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 860 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -600 0 0 {name=MINV3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -720 800 -600 {lab=T3}
N 800 -660 760 -660 {lab=T3}
C {lab_pin.sym} 760 -660 0 0 {name=l13 lab=T3}
N 840 -690 840 -630 {lab=t3b}
N 840 -660 900 -660 {lab=t3b}
C {lab_pin.sym} 900 -660 0 1 {name=l14 lab=t3b}
N 840 -750 840 -780 {lab=VDD}
N 840 -570 840 -540 {lab=VSS}
N 840 -720 870 -720 {lab=VDD}
C {lab_pin.sym} 870 -720 0 1 {name=l15 lab=VDD}
N 840 -600 870 -600 {lab=VSS}
C {lab_pin.sym} 870 -600 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -720 0 0 {name=MINV4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 1080 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MINV4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -720 1020 -600 {lab=T4}
N 1020 -660 980 -660 {lab=T4}
C {lab_pin.sym} 980 -660 0 0 {name=l17 lab=T4}
N 1060 -690 1060 -630 {lab=t4b}
N 1060 -660 1120 -660 {lab=t4b}
C {lab_pin.sym} 1120 -660 0 1 {name=l18 lab=t4b}
N 1060 -750 1060 -780 {lab=VDD}
N 1060 -570 1060 -540 {lab=VSS}
N 1060 -720 1090 -720 {lab=VDD}
C {lab_pin.sym} 1090 -720 0 1 {name=l19 lab=VDD}
N 1060 -600 1090 -600 {lab=VSS}
C {lab_pin.sym} 1090 -600 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -720 0 0 {name=MINV5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static} 1300 -712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -600 0 0 {name=MINV5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -720 1240 -600 {lab=T5}
N 1240 -660 1200 -660 {lab=T5}
C {lab_pin.sym} 1200 -660 0 0 {name=l21 lab=T5}
N 1280 -690 1280 -630 {lab=t5b}
N 1280 -660 1340 -660 {lab=t5b}
C {lab_pin.sym} 1340 -660 0 1 {name=l22 lab=t5b}
N 1280 -750 1280 -780 {lab=VDD}
N 1280 -570 1280 -540 {lab=VSS}
N 1280 -720 1310 -720 {lab=VDD}
C {lab_pin.sym} 1310 -720 0 1 {name=l23 lab=VDD}
N 1280 -600 1310 -600 {lab=VSS}
C {lab_pin.sym} 1310 -600 0 1 {name=l24 lab=VSS}
N 180 -780 1280 -780 {lab=VDD}
N 180 -540 1280 -540 {lab=VSS}
C {lab_pin.sym} 180 -780 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 -540 0 0 {name=l26 lab=VSS}
T {P side} -200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSPAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 1 {name=MSPAP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 100 -30 {lab=VTRIMP}
N 20 30 100 30 {lab=selp}
N -20 0 -50 0 {lab=t5b}
C {lab_pin.sym} -50 0 0 0 {name=l27 lab=t5b}
N 140 0 170 0 {lab=T5}
C {lab_pin.sym} 170 0 0 1 {name=l28 lab=T5}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l29 lab=VSS}
N 100 0 80 0 {lab=VTRIMP}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=VTRIMP}
T {VTRIMP for a positive code} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MSPBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 1 {name=MSPBP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -30 360 -30 {lab=VTRIMN}
N 280 30 360 30 {lab=selp}
N 240 0 210 0 {lab=T5}
C {lab_pin.sym} 210 0 0 0 {name=l31 lab=T5}
N 400 0 430 0 {lab=t5b}
C {lab_pin.sym} 430 0 0 1 {name=l32 lab=t5b}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l33 lab=VSS}
N 360 0 340 0 {lab=VTRIMN}
C {lab_pin.sym} 340 0 0 0 {name=l34 lab=VTRIMN}
T {VTRIMN for a negative code} 240 45 0 0 0.15 0.15 {}
N 60 -30 80 -60 {lab=VTRIMP}
C {lab_pin.sym} 80 -60 0 1 {name=l35 lab=VTRIMP}
N 320 -30 340 -60 {lab=VTRIMN}
C {lab_pin.sym} 340 -60 0 1 {name=l36 lab=VTRIMN}
N 60 30 60 70 {lab=selp}
N 60 70 320 70 {lab=selp}
N 320 70 320 30 {lab=selp}
C {lab_pin.sym} 190 70 0 1 {name=l37 lab=selp}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MBPRN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 160 0 1 {name=MBPRP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 130 660 130 {lab=selp}
N 580 190 660 190 {lab=botp}
N 540 160 510 160 {lab=P1}
C {lab_pin.sym} 510 160 0 0 {name=l38 lab=P1}
N 700 160 730 160 {lab=P1B}
C {lab_pin.sym} 730 160 0 1 {name=l39 lab=P1B}
N 580 160 600 160 {lab=VSS}
C {lab_pin.sym} 600 160 0 1 {name=l40 lab=VSS}
N 660 160 640 160 {lab=selp}
C {lab_pin.sym} 640 160 0 0 {name=l41 lab=selp}
T {4u/12u: 0.3 % charge error at ss -40 C} 540 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MBPCN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 160 0 1 {name=MBPCP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 130 920 130 {lab=VCM}
N 840 190 920 190 {lab=botp}
N 800 160 770 160 {lab=P2}
C {lab_pin.sym} 770 160 0 0 {name=l42 lab=P2}
N 960 160 990 160 {lab=P2B}
C {lab_pin.sym} 990 160 0 1 {name=l43 lab=P2B}
N 840 160 860 160 {lab=VSS}
C {lab_pin.sym} 860 160 0 1 {name=l44 lab=VSS}
N 920 160 900 160 {lab=VCM}
C {lab_pin.sym} 900 160 0 0 {name=l45 lab=VCM}
T {} 800 205 0 0 0.15 0.15 {}
N 320 70 620 70 {lab=selp}
N 620 70 620 130 {lab=selp}
N 880 130 900 100 {lab=VCM}
C {lab_pin.sym} 900 100 0 1 {name=l46 lab=VCM}
N 620 190 620 480 {lab=botp}
N 880 190 880 480 {lab=botp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MTPC l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {310 fF at most} 1140 108 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MTPS l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 100 1050 100 {lab=P1E}
C {lab_pin.sym} 1050 100 0 0 {name=l47 lab=P1E}
N 1240 100 1210 100 {lab=P2E}
C {lab_pin.sym} 1210 100 0 0 {name=l48 lab=P2E}
N 1120 100 1140 100 {lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l49 lab=VSS}
N 1280 100 1300 100 {lab=VSS}
C {lab_pin.sym} 1300 100 0 1 {name=l50 lab=VSS}
N 1120 70 1140 40 {lab=VCMI}
C {lab_pin.sym} 1140 40 0 1 {name=l51 lab=VCMI}
N 1280 70 1300 40 {lab=SUMP}
C {lab_pin.sym} 1300 40 0 1 {name=l52 lab=SUMP}
N 1120 130 1120 230 {lab=topp}
N 1280 130 1280 230 {lab=topp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=MUP0S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T0, static} 1500 308 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MUP0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 300 1410 300 {lab=T0}
C {lab_pin.sym} 1410 300 0 0 {name=l53 lab=T0}
N 1540 300 1510 300 {lab=t0b}
C {lab_pin.sym} 1510 300 0 0 {name=l54 lab=t0b}
N 1480 300 1500 300 {lab=VSS}
C {lab_pin.sym} 1500 300 0 1 {name=l55 lab=VSS}
N 1580 300 1600 300 {lab=VSS}
C {lab_pin.sym} 1600 300 0 1 {name=l56 lab=VSS}
N 1480 270 1480 230 {lab=topp}
N 1580 270 1600 240 {lab=VCMI}
C {lab_pin.sym} 1600 240 0 1 {name=l57 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1480 420 0 0 {name=CUP0_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1480 450 1480 480 {lab=botp}
N 1480 330 1480 360 {lab=topp0}
N 1580 330 1580 360 {lab=topp0}
N 1480 360 1580 360 {lab=topp0}
N 1480 360 1480 390 {lab=topp0}
C {lab_pin.sym} 1530 360 0 1 {name=l58 lab=topp0}
T {1 x 10 fF} 1480 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 300 0 0 {name=MUP1S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T1} 1700 308 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=MUP1H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 300 1610 300 {lab=T1}
C {lab_pin.sym} 1610 300 0 0 {name=l59 lab=T1}
N 1740 300 1710 300 {lab=t1b}
C {lab_pin.sym} 1710 300 0 0 {name=l60 lab=t1b}
N 1680 300 1700 300 {lab=VSS}
C {lab_pin.sym} 1700 300 0 1 {name=l61 lab=VSS}
N 1780 300 1800 300 {lab=VSS}
C {lab_pin.sym} 1800 300 0 1 {name=l62 lab=VSS}
N 1680 270 1680 230 {lab=topp}
N 1780 270 1800 240 {lab=VCMI}
C {lab_pin.sym} 1800 240 0 1 {name=l63 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CUP1_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1680 450 1680 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1740 420 0 0 {name=CUP1_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1740 450 1740 480 {lab=botp}
N 1680 330 1680 360 {lab=topp1}
N 1780 330 1780 360 {lab=topp1}
N 1680 360 1780 360 {lab=topp1}
N 1680 360 1680 390 {lab=topp1}
N 1740 360 1740 390 {lab=topp1}
C {lab_pin.sym} 1730 360 0 1 {name=l64 lab=topp1}
T {2 x 10 fF} 1680 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 300 0 0 {name=MUP2S l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T2} 1900 308 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 300 0 0 {name=MUP2H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 300 1810 300 {lab=T2}
C {lab_pin.sym} 1810 300 0 0 {name=l65 lab=T2}
N 1940 300 1910 300 {lab=t2b}
C {lab_pin.sym} 1910 300 0 0 {name=l66 lab=t2b}
N 1880 300 1900 300 {lab=VSS}
C {lab_pin.sym} 1900 300 0 1 {name=l67 lab=VSS}
N 1980 300 2000 300 {lab=VSS}
C {lab_pin.sym} 2000 300 0 1 {name=l68 lab=VSS}
N 1880 270 1880 230 {lab=topp}
N 1980 270 2000 240 {lab=VCMI}
C {lab_pin.sym} 2000 240 0 1 {name=l69 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1880 420 0 0 {name=CUP2_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1880 450 1880 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1940 420 0 0 {name=CUP2_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1940 450 1940 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2000 420 0 0 {name=CUP2_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2000 450 2000 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2060 420 0 0 {name=CUP2_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2060 450 2060 480 {lab=botp}
N 1880 330 1880 360 {lab=topp2}
N 1980 330 1980 360 {lab=topp2}
N 1880 360 2060 360 {lab=topp2}
N 1880 360 1880 390 {lab=topp2}
N 1940 360 1940 390 {lab=topp2}
N 2000 360 2000 390 {lab=topp2}
N 2060 360 2060 390 {lab=topp2}
C {lab_pin.sym} 1930 360 0 1 {name=l70 lab=topp2}
T {4 x 10 fF} 1880 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=MUP3S l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T3} 2200 308 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 300 0 0 {name=MUP3H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 300 2110 300 {lab=T3}
C {lab_pin.sym} 2110 300 0 0 {name=l71 lab=T3}
N 2240 300 2210 300 {lab=t3b}
C {lab_pin.sym} 2210 300 0 0 {name=l72 lab=t3b}
N 2180 300 2200 300 {lab=VSS}
C {lab_pin.sym} 2200 300 0 1 {name=l73 lab=VSS}
N 2280 300 2300 300 {lab=VSS}
C {lab_pin.sym} 2300 300 0 1 {name=l74 lab=VSS}
N 2180 270 2180 230 {lab=topp}
N 2280 270 2300 240 {lab=VCMI}
C {lab_pin.sym} 2300 240 0 1 {name=l75 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 2180 420 0 0 {name=CUP3_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2180 450 2180 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2240 420 0 0 {name=CUP3_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2240 450 2240 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2300 420 0 0 {name=CUP3_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2300 450 2300 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2360 420 0 0 {name=CUP3_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2360 450 2360 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2420 420 0 0 {name=CUP3_4 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2420 450 2420 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2480 420 0 0 {name=CUP3_5 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2480 450 2480 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2540 420 0 0 {name=CUP3_6 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2540 450 2540 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2600 420 0 0 {name=CUP3_7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2600 450 2600 480 {lab=botp}
N 2180 330 2180 360 {lab=topp3}
N 2280 330 2280 360 {lab=topp3}
N 2180 360 2600 360 {lab=topp3}
N 2180 360 2180 390 {lab=topp3}
N 2240 360 2240 390 {lab=topp3}
N 2300 360 2300 390 {lab=topp3}
N 2360 360 2360 390 {lab=topp3}
N 2420 360 2420 390 {lab=topp3}
N 2480 360 2480 390 {lab=topp3}
N 2540 360 2540 390 {lab=topp3}
N 2600 360 2600 390 {lab=topp3}
C {lab_pin.sym} 2230 360 0 1 {name=l76 lab=topp3}
T {8 x 10 fF} 2180 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MUP4S l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T4} 2740 308 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MUP4H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 300 2650 300 {lab=T4}
C {lab_pin.sym} 2650 300 0 0 {name=l77 lab=T4}
N 2780 300 2750 300 {lab=t4b}
C {lab_pin.sym} 2750 300 0 0 {name=l78 lab=t4b}
N 2720 300 2740 300 {lab=VSS}
C {lab_pin.sym} 2740 300 0 1 {name=l79 lab=VSS}
N 2820 300 2840 300 {lab=VSS}
C {lab_pin.sym} 2840 300 0 1 {name=l80 lab=VSS}
N 2720 270 2720 230 {lab=topp}
N 2820 270 2840 240 {lab=VCMI}
C {lab_pin.sym} 2840 240 0 1 {name=l81 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 2720 420 0 0 {name=CUP4_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2720 450 2720 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2780 420 0 0 {name=CUP4_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2780 450 2780 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2840 420 0 0 {name=CUP4_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2840 450 2840 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2900 420 0 0 {name=CUP4_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2900 450 2900 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 2960 420 0 0 {name=CUP4_4 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2960 450 2960 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3020 420 0 0 {name=CUP4_5 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3020 450 3020 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3080 420 0 0 {name=CUP4_6 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3080 450 3080 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3140 420 0 0 {name=CUP4_7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3140 450 3140 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3200 420 0 0 {name=CUP4_8 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3200 450 3200 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3260 420 0 0 {name=CUP4_9 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3260 450 3260 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3320 420 0 0 {name=CUP4_10 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3320 450 3320 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3380 420 0 0 {name=CUP4_11 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3380 450 3380 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3440 420 0 0 {name=CUP4_12 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3440 450 3440 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3500 420 0 0 {name=CUP4_13 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3500 450 3500 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3560 420 0 0 {name=CUP4_14 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3560 450 3560 480 {lab=botp}
C {sg13g2_pr/cap_cmim.sym} 3620 420 0 0 {name=CUP4_15 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3620 450 3620 480 {lab=botp}
N 2720 330 2720 360 {lab=topp4}
N 2820 330 2820 360 {lab=topp4}
N 2720 360 3620 360 {lab=topp4}
N 2720 360 2720 390 {lab=topp4}
N 2780 360 2780 390 {lab=topp4}
N 2840 360 2840 390 {lab=topp4}
N 2900 360 2900 390 {lab=topp4}
N 2960 360 2960 390 {lab=topp4}
N 3020 360 3020 390 {lab=topp4}
N 3080 360 3080 390 {lab=topp4}
N 3140 360 3140 390 {lab=topp4}
N 3200 360 3200 390 {lab=topp4}
N 3260 360 3260 390 {lab=topp4}
N 3320 360 3320 390 {lab=topp4}
N 3380 360 3380 390 {lab=topp4}
N 3440 360 3440 390 {lab=topp4}
N 3500 360 3500 390 {lab=topp4}
N 3560 360 3560 390 {lab=topp4}
N 3620 360 3620 390 {lab=topp4}
C {lab_pin.sym} 2770 360 0 1 {name=l82 lab=topp4}
T {16 x 10 fF} 2720 470 0 0 0.15 0.15 {}
N 1120 230 2720 230 {lab=topp}
C {lab_pin.sym} 1200 230 0 1 {name=l83 lab=topp}
N 620 480 3620 480 {lab=botp}
C {lab_pin.sym} 750 480 0 1 {name=l84 lab=botp}
T {N side} -200 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSNAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 900 0 1 {name=MSNAP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 870 100 870 {lab=VTRIMN}
N 20 930 100 930 {lab=seln}
N -20 900 -50 900 {lab=t5b}
C {lab_pin.sym} -50 900 0 0 {name=l85 lab=t5b}
N 140 900 170 900 {lab=T5}
C {lab_pin.sym} 170 900 0 1 {name=l86 lab=T5}
N 20 900 40 900 {lab=VSS}
C {lab_pin.sym} 40 900 0 1 {name=l87 lab=VSS}
N 100 900 80 900 {lab=VTRIMN}
C {lab_pin.sym} 80 900 0 0 {name=l88 lab=VTRIMN}
T {VTRIMN for a positive code} -20 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MSNBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 900 0 1 {name=MSNBP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 870 360 870 {lab=VTRIMP}
N 280 930 360 930 {lab=seln}
N 240 900 210 900 {lab=T5}
C {lab_pin.sym} 210 900 0 0 {name=l89 lab=T5}
N 400 900 430 900 {lab=t5b}
C {lab_pin.sym} 430 900 0 1 {name=l90 lab=t5b}
N 280 900 300 900 {lab=VSS}
C {lab_pin.sym} 300 900 0 1 {name=l91 lab=VSS}
N 360 900 340 900 {lab=VTRIMP}
C {lab_pin.sym} 340 900 0 0 {name=l92 lab=VTRIMP}
T {VTRIMP for a negative code} 240 945 0 0 0.15 0.15 {}
N 60 870 80 840 {lab=VTRIMN}
C {lab_pin.sym} 80 840 0 1 {name=l93 lab=VTRIMN}
N 320 870 340 840 {lab=VTRIMP}
C {lab_pin.sym} 340 840 0 1 {name=l94 lab=VTRIMP}
N 60 930 60 970 {lab=seln}
N 60 970 320 970 {lab=seln}
N 320 970 320 930 {lab=seln}
C {lab_pin.sym} 190 970 0 1 {name=l95 lab=seln}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1060 0 0 {name=MBNRN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1060 0 1 {name=MBNRP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 1030 660 1030 {lab=seln}
N 580 1090 660 1090 {lab=botn}
N 540 1060 510 1060 {lab=P1}
C {lab_pin.sym} 510 1060 0 0 {name=l96 lab=P1}
N 700 1060 730 1060 {lab=P1B}
C {lab_pin.sym} 730 1060 0 1 {name=l97 lab=P1B}
N 580 1060 600 1060 {lab=VSS}
C {lab_pin.sym} 600 1060 0 1 {name=l98 lab=VSS}
N 660 1060 640 1060 {lab=seln}
C {lab_pin.sym} 640 1060 0 0 {name=l99 lab=seln}
T {4u/12u: 0.3 % charge error at ss -40 C} 540 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1060 0 0 {name=MBNCN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1060 0 1 {name=MBNCP l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 1030 920 1030 {lab=VCM}
N 840 1090 920 1090 {lab=botn}
N 800 1060 770 1060 {lab=P2}
C {lab_pin.sym} 770 1060 0 0 {name=l100 lab=P2}
N 960 1060 990 1060 {lab=P2B}
C {lab_pin.sym} 990 1060 0 1 {name=l101 lab=P2B}
N 840 1060 860 1060 {lab=VSS}
C {lab_pin.sym} 860 1060 0 1 {name=l102 lab=VSS}
N 920 1060 900 1060 {lab=VCM}
C {lab_pin.sym} 900 1060 0 0 {name=l103 lab=VCM}
T {} 800 1105 0 0 0.15 0.15 {}
N 320 970 620 970 {lab=seln}
N 620 970 620 1030 {lab=seln}
N 880 1030 900 1000 {lab=VCM}
C {lab_pin.sym} 900 1000 0 1 {name=l104 lab=VCM}
N 620 1090 620 1380 {lab=botn}
N 880 1090 880 1380 {lab=botn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MTNC l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {310 fF at most} 1140 1008 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MTNS l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 1000 1050 1000 {lab=P1E}
C {lab_pin.sym} 1050 1000 0 0 {name=l105 lab=P1E}
N 1240 1000 1210 1000 {lab=P2E}
C {lab_pin.sym} 1210 1000 0 0 {name=l106 lab=P2E}
N 1120 1000 1140 1000 {lab=VSS}
C {lab_pin.sym} 1140 1000 0 1 {name=l107 lab=VSS}
N 1280 1000 1300 1000 {lab=VSS}
C {lab_pin.sym} 1300 1000 0 1 {name=l108 lab=VSS}
N 1120 970 1140 940 {lab=VCMI}
C {lab_pin.sym} 1140 940 0 1 {name=l109 lab=VCMI}
N 1280 970 1300 940 {lab=SUMN}
C {lab_pin.sym} 1300 940 0 1 {name=l110 lab=SUMN}
N 1120 1030 1120 1130 {lab=topn}
N 1280 1030 1280 1130 {lab=topn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MUN0S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T0, static} 1500 1208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MUN0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 1200 1410 1200 {lab=T0}
C {lab_pin.sym} 1410 1200 0 0 {name=l111 lab=T0}
N 1540 1200 1510 1200 {lab=t0b}
C {lab_pin.sym} 1510 1200 0 0 {name=l112 lab=t0b}
N 1480 1200 1500 1200 {lab=VSS}
C {lab_pin.sym} 1500 1200 0 1 {name=l113 lab=VSS}
N 1580 1200 1600 1200 {lab=VSS}
C {lab_pin.sym} 1600 1200 0 1 {name=l114 lab=VSS}
N 1480 1170 1480 1130 {lab=topn}
N 1580 1170 1600 1140 {lab=VCMI}
C {lab_pin.sym} 1600 1140 0 1 {name=l115 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1480 1320 0 0 {name=CUN0_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1480 1350 1480 1380 {lab=botn}
N 1480 1230 1480 1260 {lab=topn0}
N 1580 1230 1580 1260 {lab=topn0}
N 1480 1260 1580 1260 {lab=topn0}
N 1480 1260 1480 1290 {lab=topn0}
C {lab_pin.sym} 1530 1260 0 1 {name=l116 lab=topn0}
T {1 x 10 fF} 1480 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1200 0 0 {name=MUN1S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T1} 1700 1208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MUN1H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 1200 1610 1200 {lab=T1}
C {lab_pin.sym} 1610 1200 0 0 {name=l117 lab=T1}
N 1740 1200 1710 1200 {lab=t1b}
C {lab_pin.sym} 1710 1200 0 0 {name=l118 lab=t1b}
N 1680 1200 1700 1200 {lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l119 lab=VSS}
N 1780 1200 1800 1200 {lab=VSS}
C {lab_pin.sym} 1800 1200 0 1 {name=l120 lab=VSS}
N 1680 1170 1680 1130 {lab=topn}
N 1780 1170 1800 1140 {lab=VCMI}
C {lab_pin.sym} 1800 1140 0 1 {name=l121 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1680 1320 0 0 {name=CUN1_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1680 1350 1680 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1740 1320 0 0 {name=CUN1_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1740 1350 1740 1380 {lab=botn}
N 1680 1230 1680 1260 {lab=topn1}
N 1780 1230 1780 1260 {lab=topn1}
N 1680 1260 1780 1260 {lab=topn1}
N 1680 1260 1680 1290 {lab=topn1}
N 1740 1260 1740 1290 {lab=topn1}
C {lab_pin.sym} 1730 1260 0 1 {name=l122 lab=topn1}
T {2 x 10 fF} 1680 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1200 0 0 {name=MUN2S l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T2} 1900 1208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1200 0 0 {name=MUN2H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 1200 1810 1200 {lab=T2}
C {lab_pin.sym} 1810 1200 0 0 {name=l123 lab=T2}
N 1940 1200 1910 1200 {lab=t2b}
C {lab_pin.sym} 1910 1200 0 0 {name=l124 lab=t2b}
N 1880 1200 1900 1200 {lab=VSS}
C {lab_pin.sym} 1900 1200 0 1 {name=l125 lab=VSS}
N 1980 1200 2000 1200 {lab=VSS}
C {lab_pin.sym} 2000 1200 0 1 {name=l126 lab=VSS}
N 1880 1170 1880 1130 {lab=topn}
N 1980 1170 2000 1140 {lab=VCMI}
C {lab_pin.sym} 2000 1140 0 1 {name=l127 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 1880 1320 0 0 {name=CUN2_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1880 1350 1880 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1940 1320 0 0 {name=CUN2_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1940 1350 1940 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2000 1320 0 0 {name=CUN2_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2000 1350 2000 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2060 1320 0 0 {name=CUN2_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2060 1350 2060 1380 {lab=botn}
N 1880 1230 1880 1260 {lab=topn2}
N 1980 1230 1980 1260 {lab=topn2}
N 1880 1260 2060 1260 {lab=topn2}
N 1880 1260 1880 1290 {lab=topn2}
N 1940 1260 1940 1290 {lab=topn2}
N 2000 1260 2000 1290 {lab=topn2}
N 2060 1260 2060 1290 {lab=topn2}
C {lab_pin.sym} 1930 1260 0 1 {name=l128 lab=topn2}
T {4 x 10 fF} 1880 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=MUN3S l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T3} 2200 1208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1200 0 0 {name=MUN3H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 1200 2110 1200 {lab=T3}
C {lab_pin.sym} 2110 1200 0 0 {name=l129 lab=T3}
N 2240 1200 2210 1200 {lab=t3b}
C {lab_pin.sym} 2210 1200 0 0 {name=l130 lab=t3b}
N 2180 1200 2200 1200 {lab=VSS}
C {lab_pin.sym} 2200 1200 0 1 {name=l131 lab=VSS}
N 2280 1200 2300 1200 {lab=VSS}
C {lab_pin.sym} 2300 1200 0 1 {name=l132 lab=VSS}
N 2180 1170 2180 1130 {lab=topn}
N 2280 1170 2300 1140 {lab=VCMI}
C {lab_pin.sym} 2300 1140 0 1 {name=l133 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 2180 1320 0 0 {name=CUN3_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2180 1350 2180 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2240 1320 0 0 {name=CUN3_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2240 1350 2240 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2300 1320 0 0 {name=CUN3_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2300 1350 2300 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2360 1320 0 0 {name=CUN3_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2360 1350 2360 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2420 1320 0 0 {name=CUN3_4 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2420 1350 2420 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2480 1320 0 0 {name=CUN3_5 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2480 1350 2480 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2540 1320 0 0 {name=CUN3_6 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2540 1350 2540 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2600 1320 0 0 {name=CUN3_7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2600 1350 2600 1380 {lab=botn}
N 2180 1230 2180 1260 {lab=topn3}
N 2280 1230 2280 1260 {lab=topn3}
N 2180 1260 2600 1260 {lab=topn3}
N 2180 1260 2180 1290 {lab=topn3}
N 2240 1260 2240 1290 {lab=topn3}
N 2300 1260 2300 1290 {lab=topn3}
N 2360 1260 2360 1290 {lab=topn3}
N 2420 1260 2420 1290 {lab=topn3}
N 2480 1260 2480 1290 {lab=topn3}
N 2540 1260 2540 1290 {lab=topn3}
N 2600 1260 2600 1290 {lab=topn3}
C {lab_pin.sym} 2230 1260 0 1 {name=l134 lab=topn3}
T {8 x 10 fF} 2180 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=MUN4S l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T4} 2740 1208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MUN4H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 1200 2650 1200 {lab=T4}
C {lab_pin.sym} 2650 1200 0 0 {name=l135 lab=T4}
N 2780 1200 2750 1200 {lab=t4b}
C {lab_pin.sym} 2750 1200 0 0 {name=l136 lab=t4b}
N 2720 1200 2740 1200 {lab=VSS}
C {lab_pin.sym} 2740 1200 0 1 {name=l137 lab=VSS}
N 2820 1200 2840 1200 {lab=VSS}
C {lab_pin.sym} 2840 1200 0 1 {name=l138 lab=VSS}
N 2720 1170 2720 1130 {lab=topn}
N 2820 1170 2840 1140 {lab=VCMI}
C {lab_pin.sym} 2840 1140 0 1 {name=l139 lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 2720 1320 0 0 {name=CUN4_0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2720 1350 2720 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2780 1320 0 0 {name=CUN4_1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2780 1350 2780 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2840 1320 0 0 {name=CUN4_2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2840 1350 2840 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2900 1320 0 0 {name=CUN4_3 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2900 1350 2900 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 2960 1320 0 0 {name=CUN4_4 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 2960 1350 2960 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3020 1320 0 0 {name=CUN4_5 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3020 1350 3020 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3080 1320 0 0 {name=CUN4_6 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3080 1350 3080 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3140 1320 0 0 {name=CUN4_7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3140 1350 3140 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3200 1320 0 0 {name=CUN4_8 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3200 1350 3200 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3260 1320 0 0 {name=CUN4_9 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3260 1350 3260 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3320 1320 0 0 {name=CUN4_10 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3320 1350 3320 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3380 1320 0 0 {name=CUN4_11 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3380 1350 3380 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3440 1320 0 0 {name=CUN4_12 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3440 1350 3440 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3500 1320 0 0 {name=CUN4_13 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3500 1350 3500 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3560 1320 0 0 {name=CUN4_14 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3560 1350 3560 1380 {lab=botn}
C {sg13g2_pr/cap_cmim.sym} 3620 1320 0 0 {name=CUN4_15 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 3620 1350 3620 1380 {lab=botn}
N 2720 1230 2720 1260 {lab=topn4}
N 2820 1230 2820 1260 {lab=topn4}
N 2720 1260 3620 1260 {lab=topn4}
N 2720 1260 2720 1290 {lab=topn4}
N 2780 1260 2780 1290 {lab=topn4}
N 2840 1260 2840 1290 {lab=topn4}
N 2900 1260 2900 1290 {lab=topn4}
N 2960 1260 2960 1290 {lab=topn4}
N 3020 1260 3020 1290 {lab=topn4}
N 3080 1260 3080 1290 {lab=topn4}
N 3140 1260 3140 1290 {lab=topn4}
N 3200 1260 3200 1290 {lab=topn4}
N 3260 1260 3260 1290 {lab=topn4}
N 3320 1260 3320 1290 {lab=topn4}
N 3380 1260 3380 1290 {lab=topn4}
N 3440 1260 3440 1290 {lab=topn4}
N 3500 1260 3500 1290 {lab=topn4}
N 3560 1260 3560 1290 {lab=topn4}
N 3620 1260 3620 1290 {lab=topn4}
C {lab_pin.sym} 2770 1260 0 1 {name=l140 lab=topn4}
T {16 x 10 fF} 2720 1370 0 0 0.15 0.15 {}
N 1120 1130 2720 1130 {lab=topn}
C {lab_pin.sym} 1200 1130 0 1 {name=l141 lab=topn}
N 620 1380 3620 1380 {lab=botn}
C {lab_pin.sym} 750 1380 0 1 {name=l142 lab=botn}
