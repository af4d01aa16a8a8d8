v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_boot.sch    clock-bootstrapped NMOS sampling switch} -300 -620 0 0 0.4 0.4 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=ENE}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=VSS}
N -100 -440 700 -440 {lab=VDD}
C {lab_pin.sym} -100 -440 0 0 {name=l1 lab=VDD}
N -100 440 700 440 {lab=VSS}
C {lab_pin.sym} -100 440 0 0 {name=l2 lab=VSS}
T {boost capacitor, charged to VDD while off} -140 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=MT l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 um: G's first charge comes from VDD, not from the plates} -330 -410 0 0 0.15 0.15 {}
N 20 -400 20 -440 {lab=VDD}
N 20 -340 20 -300 {lab=CT}
N 20 -370 50 -370 {lab=CT}
N 50 -370 50 -300 {lab=CT}
N -20 -370 -60 -370 {lab=G}
C {lab_pin.sym} -60 -370 0 0 {name=l3 lab=G}
N 20 -300 50 -300 {lab=CT}
N 50 -300 220 -300 {lab=CT}
N 220 -300 250 -300 {lab=CT}
N 250 -300 420 -300 {lab=CT}
C {lab_pin.sym} 330 -300 0 0 {name=l20 lab=CT}
N 420 -300 450 -300 {lab=CT}
C {sg13g2_pr/cap_cmim.sym} 20 -230 0 0 {name=CB model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
T {665 fF: G carries 115 fF extracted, so Vgs stays over 0.8 V at ss -40 C} -200 -240 0 0 0.15 0.15 {}
N 20 -260 20 -300 {lab=CT}
N 20 -200 20 0 {lab=CB}
N 20 0 20 70 {lab=CB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {resets CB in phase 2} -160 120 0 0 0.15 0.15 {}
N 20 130 20 440 {lab=VSS}
N -20 100 -60 100 {lab=ENB}
C {lab_pin.sym} -60 100 0 0 {name=l4 lab=ENB}
N 20 100 50 100 {lab=VSS}
C {lab_pin.sym} 50 100 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts N to CT as G falls} 90 -270 0 0 0.15 0.15 {}
N 220 -250 220 -300 {lab=CT}
N 220 -220 250 -220 {lab=CT}
N 250 -220 250 -300 {lab=CT}
N 180 -220 140 -220 {lab=G}
C {lab_pin.sym} 140 -220 0 0 {name=l6 lab=G}
N 220 -190 220 -150 {lab=N}
N 220 -150 300 -150 {lab=N}
C {lab_pin.sym} 260 -150 0 0 {name=l22 lab=N}
N 300 -150 300 -220 {lab=N}
N 300 -220 380 -220 {lab=N}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early phase: N falls while MB holds CB} 60 -130 0 0 0.15 0.15 {}
N 220 -110 220 -150 {lab=N}
N 180 -80 140 -80 {lab=ENE}
C {lab_pin.sym} 140 -80 0 0 {name=l7 lab=ENE}
N 220 -80 250 -80 {lab=VSS}
C {lab_pin.sym} 250 -80 0 1 {name=l8 lab=VSS}
N 220 -50 220 0 {lab=CB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds N at CB until G falls} 330 -120 0 0 0.15 0.15 {}
N 320 -110 320 -150 {lab=N}
N 300 -150 320 -150 {lab=N}
C {lab_pin.sym} 280 -80 0 0 {name=l24 lab=G}
N 320 -80 350 -80 {lab=VSS}
C {lab_pin.sym} 350 -80 0 1 {name=l25 lab=VSS}
N 320 -50 320 0 {lab=CB}
N 220 0 320 0 {lab=CB}
N 220 0 20 0 {lab=CB}
C {lab_pin.sym} 120 0 0 0 {name=l21 lab=CB}
N 220 0 220 70 {lab=CB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds CB at A while G rises} 240 140 0 0 0.15 0.15 {}
N 180 100 140 100 {lab=G}
C {lab_pin.sym} 140 100 0 0 {name=l9 lab=G}
N 220 100 250 100 {lab=VSS}
C {lab_pin.sym} 250 100 0 1 {name=l10 lab=VSS}
N 220 130 220 180 {lab=A}
C {lab_pin.sym} 220 180 0 0 {name=l11 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow: G charges slower than MI clamps CB, so CB dips under 0.1 V} 460 -270 0 0 0.15 0.15 {}
N 420 -250 420 -300 {lab=CT}
N 420 -220 450 -220 {lab=CT}
N 450 -220 450 -300 {lab=CT}
N 420 -190 420 -130 {lab=G}
N 420 -130 420 -70 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=MC l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 16 um: X stays up until G has fallen} 460 -60 0 0 0.15 0.15 {}
N 380 -40 340 -40 {lab=VDD}
C {lab_pin.sym} 340 -40 0 0 {name=l12 lab=VDD}
N 420 -40 450 -40 {lab=VSS}
C {lab_pin.sym} 450 -40 0 1 {name=l13 lab=VSS}
N 420 -10 420 30 {lab=X}
C {lab_pin.sym} 420 10 0 1 {name=l23 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MOF l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the switch in 50 ps} 460 80 0 0 0.15 0.15 {}
N 380 60 340 60 {lab=ENB}
C {lab_pin.sym} 340 60 0 0 {name=l14 lab=ENB}
N 420 60 450 60 {lab=VSS}
C {lab_pin.sym} 450 60 0 1 {name=l15 lab=VSS}
N 420 90 420 440 {lab=VSS}
N 420 -130 580 -130 {lab=G}
C {lab_pin.sym} 500 -130 0 0 {name=l19 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -130 0 0 {name=MS l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.1 kohm at VCM + 0.25 V, ss -40 C, 1.08 V} 640 -190 0 0 0.15 0.15 {}
N 620 -160 620 -200 {lab=B}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=B}
N 620 -100 620 -60 {lab=A}
C {lab_pin.sym} 620 -60 0 1 {name=l17 lab=A}
N 620 -130 650 -130 {lab=VSS}
C {lab_pin.sym} 650 -130 0 1 {name=l18 lab=VSS}
