v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch    non-overlapping two-phase clock with early phases} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -580 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -560 0 0 {name=p4 lab=P1}
C {opin.sym} -300 -540 0 0 {name=p5 lab=P1B}
C {opin.sym} -300 -520 0 0 {name=p6 lab=P1E}
C {opin.sym} -300 -500 0 0 {name=p7 lab=P2}
C {opin.sym} -300 -480 0 0 {name=p8 lab=P2B}
C {opin.sym} -300 -460 0 0 {name=p9 lab=P2E}
T {clock complement} -100 -260 0 0 0.25 0.25 {}
N -120 -320 100 -320 {lab=VDD}
N -120 -80 100 -80 {lab=VSS}
C {lab_pin.sym} -120 -320 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -80 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MCLKBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MCLKBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -260 -20 -140 {lab=CLK}
N 20 -230 20 -170 {lab=clkb}
N 20 -290 20 -320 {lab=VDD}
N 20 -110 20 -80 {lab=VSS}
N 20 -260 40 -260 {lab=VDD}
C {lab_pin.sym} 40 -260 0 1 {name=l3 lab=VDD}
N 20 -140 40 -140 {lab=VSS}
C {lab_pin.sym} 40 -140 0 1 {name=l4 lab=VSS}
N -20 -200 -60 -200 {lab=CLK}
C {lab_pin.sym} -60 -200 0 0 {name=l5 lab=CLK}
N 20 -200 80 -200 {lab=clkb}
C {lab_pin.sym} 80 -200 0 1 {name=l6 lab=clkb}
N 180 -120 1500 -120 {lab=VDD}
N 180 260 1500 260 {lab=VSS}
C {lab_pin.sym} 180 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 260 0 0 {name=l8 lab=VSS}
T {phase 1: starts once P2 has fallen} 180 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -30 0 0 {name=MNOR1PA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 340 -22 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 30 0 0 {name=MNOR1PB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MNOR1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MNOR1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -60 320 -120 {lab=VDD}
N 320 0 320 0 {lab=go1_stack}
N 320 60 320 150 {lab=go1}
N 320 150 420 150 {lab=go1}
N 320 210 320 260 {lab=VSS}
N 420 210 420 260 {lab=VSS}
N 320 -30 340 -30 {lab=VDD}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=VDD}
N 320 30 340 30 {lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l10 lab=VDD}
N 320 180 340 180 {lab=VSS}
C {lab_pin.sym} 340 180 0 1 {name=l11 lab=VSS}
N 420 180 440 180 {lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=l12 lab=VSS}
N 280 -30 240 -30 {lab=clkb}
N 240 -30 240 180 {lab=clkb}
N 240 180 280 180 {lab=clkb}
N 280 30 250 30 {lab=P2}
C {lab_pin.sym} 250 30 0 0 {name=l13 lab=P2}
N 380 180 360 180 {lab=P2}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=P2}
N 240 120 200 120 {lab=clkb}
C {lab_pin.sym} 200 120 0 0 {name=l15 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MBUF1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MBUF1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 60 540 180 {lab=go1}
N 580 90 580 150 {lab=pre1}
N 580 30 580 -120 {lab=VDD}
N 580 210 580 260 {lab=VSS}
N 580 60 600 60 {lab=VDD}
C {lab_pin.sym} 600 60 0 1 {name=l16 lab=VDD}
N 580 180 600 180 {lab=VSS}
C {lab_pin.sym} 600 180 0 1 {name=l17 lab=VSS}
N 320 120 420 120 {lab=go1}
N 420 120 480 120 {lab=go1}
N 480 120 540 120 {lab=go1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 60 0 0 {name=ME1P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the top-plate switches} 800 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 180 0 0 {name=ME1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 60 740 180 {lab=pre1}
N 780 90 780 150 {lab=P1E}
N 780 30 780 -120 {lab=VDD}
N 780 210 780 260 {lab=VSS}
N 780 60 800 60 {lab=VDD}
C {lab_pin.sym} 800 60 0 1 {name=l18 lab=VDD}
N 780 180 800 180 {lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l19 lab=VSS}
N 580 120 740 120 {lab=pre1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=MB1P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one stage after the early phase} 1040 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MB1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 60 980 180 {lab=P1E}
N 1020 90 1020 150 {lab=P1B}
N 1020 30 1020 -120 {lab=VDD}
N 1020 210 1020 260 {lab=VSS}
N 1020 60 1040 60 {lab=VDD}
C {lab_pin.sym} 1040 60 0 1 {name=l20 lab=VDD}
N 1020 180 1040 180 {lab=VSS}
C {lab_pin.sym} 1040 180 0 1 {name=l21 lab=VSS}
N 780 120 980 120 {lab=P1E}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 60 0 0 {name=ML1P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {late phase, two stages after the early one} 1280 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 180 0 0 {name=ML1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 60 1220 180 {lab=P1B}
N 1260 90 1260 150 {lab=P1}
N 1260 30 1260 -120 {lab=VDD}
N 1260 210 1260 260 {lab=VSS}
N 1260 60 1280 60 {lab=VDD}
C {lab_pin.sym} 1280 60 0 1 {name=l22 lab=VDD}
N 1260 180 1280 180 {lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=l23 lab=VSS}
N 1020 120 1220 120 {lab=P1B}
N 880 120 900 80 {lab=P1E}
C {lab_pin.sym} 900 80 0 1 {name=l24 lab=P1E}
N 1120 120 1140 80 {lab=P1B}
C {lab_pin.sym} 1140 80 0 1 {name=l25 lab=P1B}
N 1260 120 1320 120 {lab=P1}
C {lab_pin.sym} 1320 120 0 1 {name=l26 lab=P1}
C {lab_pin.sym} 430 120 0 1 {name=l27 lab=go1}
C {lab_pin.sym} 680 120 0 1 {name=l28 lab=pre1}
N 180 380 1500 380 {lab=VDD}
N 180 760 1500 760 {lab=VSS}
C {lab_pin.sym} 180 380 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 760 0 0 {name=l30 lab=VSS}
T {phase 2: starts once P1 has fallen} 180 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 470 0 0 {name=MNOR2PA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 340 478 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=MNOR2PB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=MNOR2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MNOR2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 440 320 380 {lab=VDD}
N 320 500 320 500 {lab=go2_stack}
N 320 560 320 650 {lab=go2}
N 320 650 420 650 {lab=go2}
N 320 710 320 760 {lab=VSS}
N 420 710 420 760 {lab=VSS}
N 320 470 340 470 {lab=VDD}
C {lab_pin.sym} 340 470 0 1 {name=l31 lab=VDD}
N 320 530 340 530 {lab=VDD}
C {lab_pin.sym} 340 530 0 1 {name=l32 lab=VDD}
N 320 680 340 680 {lab=VSS}
C {lab_pin.sym} 340 680 0 1 {name=l33 lab=VSS}
N 420 680 440 680 {lab=VSS}
C {lab_pin.sym} 440 680 0 1 {name=l34 lab=VSS}
N 280 470 240 470 {lab=CLK}
N 240 470 240 680 {lab=CLK}
N 240 680 280 680 {lab=CLK}
N 280 530 250 530 {lab=P1}
C {lab_pin.sym} 250 530 0 0 {name=l35 lab=P1}
N 380 680 360 680 {lab=P1}
C {lab_pin.sym} 360 680 0 0 {name=l36 lab=P1}
N 240 620 200 620 {lab=CLK}
C {lab_pin.sym} 200 620 0 0 {name=l37 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 560 0 0 {name=MBUF2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 680 0 0 {name=MBUF2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 560 540 680 {lab=go2}
N 580 590 580 650 {lab=pre2}
N 580 530 580 380 {lab=VDD}
N 580 710 580 760 {lab=VSS}
N 580 560 600 560 {lab=VDD}
C {lab_pin.sym} 600 560 0 1 {name=l38 lab=VDD}
N 580 680 600 680 {lab=VSS}
C {lab_pin.sym} 600 680 0 1 {name=l39 lab=VSS}
N 320 620 420 620 {lab=go2}
N 420 620 480 620 {lab=go2}
N 480 620 540 620 {lab=go2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 560 0 0 {name=ME2P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the top-plate switches} 800 568 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 680 0 0 {name=ME2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 560 740 680 {lab=pre2}
N 780 590 780 650 {lab=P2E}
N 780 530 780 380 {lab=VDD}
N 780 710 780 760 {lab=VSS}
N 780 560 800 560 {lab=VDD}
C {lab_pin.sym} 800 560 0 1 {name=l40 lab=VDD}
N 780 680 800 680 {lab=VSS}
C {lab_pin.sym} 800 680 0 1 {name=l41 lab=VSS}
N 580 620 740 620 {lab=pre2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 560 0 0 {name=MB2P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one stage after the early phase} 1040 568 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=MB2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 560 980 680 {lab=P2E}
N 1020 590 1020 650 {lab=P2B}
N 1020 530 1020 380 {lab=VDD}
N 1020 710 1020 760 {lab=VSS}
N 1020 560 1040 560 {lab=VDD}
C {lab_pin.sym} 1040 560 0 1 {name=l42 lab=VDD}
N 1020 680 1040 680 {lab=VSS}
C {lab_pin.sym} 1040 680 0 1 {name=l43 lab=VSS}
N 780 620 980 620 {lab=P2E}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 560 0 0 {name=ML2P l=0.13u w=16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {late phase, two stages after the early one} 1280 568 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 680 0 0 {name=ML2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 560 1220 680 {lab=P2B}
N 1260 590 1260 650 {lab=P2}
N 1260 530 1260 380 {lab=VDD}
N 1260 710 1260 760 {lab=VSS}
N 1260 560 1280 560 {lab=VDD}
C {lab_pin.sym} 1280 560 0 1 {name=l44 lab=VDD}
N 1260 680 1280 680 {lab=VSS}
C {lab_pin.sym} 1280 680 0 1 {name=l45 lab=VSS}
N 1020 620 1220 620 {lab=P2B}
N 880 620 900 580 {lab=P2E}
C {lab_pin.sym} 900 580 0 1 {name=l46 lab=P2E}
N 1120 620 1140 580 {lab=P2B}
C {lab_pin.sym} 1140 580 0 1 {name=l47 lab=P2B}
N 1260 620 1320 620 {lab=P2}
C {lab_pin.sym} 1320 620 0 1 {name=l48 lab=P2}
C {lab_pin.sym} 430 620 0 1 {name=l49 lab=go2}
C {lab_pin.sym} 680 620 0 1 {name=l50 lab=pre2}
