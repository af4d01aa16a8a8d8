v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacdrv.sch    DAC switch drives gated by phase 2} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=P2}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=D}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=DB}
C {opin.sym} -200 -200 0 0 {name=p6 lab=DP}
C {opin.sym} -200 -180 0 0 {name=p7 lab=DPB}
C {opin.sym} -200 -160 0 0 {name=p8 lab=DN}
C {opin.sym} -200 -140 0 0 {name=p9 lab=DNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MGATEPPA l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 fF plus buffer, edge in 0.25 ns} 140 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=DPB}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MGATEPPB l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 fF plus buffer, edge in 0.25 ns} 560 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -170 0 1 {name=l5 lab=DPB}
C {lab_pin.sym} 600 -200 0 0 {name=l6 lab=D}
C {lab_pin.sym} 640 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MGATEPNA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack, 150 fF edge in 0.25 ns} 980 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -230 0 1 {name=l9 lab=DPB}
C {lab_pin.sym} 1020 -200 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 1060 -170 0 1 {name=l11 lab=gatep_stack}
C {lab_pin.sym} 1060 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -200 0 0 {name=MGATEPNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack, 150 fF edge in 0.25 ns} 1400 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -230 0 1 {name=l13 lab=gatep_stack}
C {lab_pin.sym} 1440 -200 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1480 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -200 0 0 {name=MBUFPP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 1820 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -170 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 1860 -200 0 0 {name=l18 lab=DPB}
C {lab_pin.sym} 1900 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1900 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MBUFPN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 fF edge in 0.25 ns} 2240 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -230 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 2280 -200 0 0 {name=l22 lab=DPB}
C {lab_pin.sym} 2320 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MGATENPA l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 fF plus buffer, edge in 0.25 ns} 140 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 1 {name=l25 lab=DNB}
C {lab_pin.sym} 180 60 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MGATENPB l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 fF plus buffer, edge in 0.25 ns} 560 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 90 0 1 {name=l29 lab=DNB}
C {lab_pin.sym} 600 60 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 640 30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 640 60 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MGATENNA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack, 150 fF edge in 0.25 ns} 980 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 1 {name=l33 lab=DNB}
C {lab_pin.sym} 1020 60 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 1060 90 0 1 {name=l35 lab=gaten_stack}
C {lab_pin.sym} 1060 60 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MGATENNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack, 150 fF edge in 0.25 ns} 1400 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 30 0 1 {name=l37 lab=gaten_stack}
C {lab_pin.sym} 1440 60 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 1480 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1480 60 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 60 0 0 {name=MBUFNP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for equal edges} 1820 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 90 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 1860 60 0 0 {name=l42 lab=DNB}
C {lab_pin.sym} 1900 30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=MBUFNN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 fF edge in 0.25 ns} 2240 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 30 0 1 {name=l45 lab=DN}
C {lab_pin.sym} 2280 60 0 0 {name=l46 lab=DNB}
C {lab_pin.sym} 2320 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2320 60 0 1 {name=l48 lab=VSS}
