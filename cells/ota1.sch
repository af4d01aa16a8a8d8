v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch    folded-cascode OTA of the first integrator} -600 -640 0 0 0.4 0.4 {}
N -1000 -480 -740 -480 {lab=VDD}
N -740 -480 -630 -480 {}
N -630 -480 0 -480 {}
N 0 -480 630 -480 {}
N 630 -480 740 -480 {}
N 740 -480 1000 -480 {}
N -1000 200 -740 200 {lab=VSS}
N -740 200 -630 200 {}
N -630 200 630 200 {}
N 630 200 740 200 {}
N 740 200 1000 200 {}
N 0 -480 0 -430 {lab=VDD}
N 0 -430 0 -400 {lab=VDD}
N -40 -400 -100 -400 {lab=VBP}
N 0 -370 0 -335 {lab=TAIL}
N 0 -335 0 -300 {lab=TAIL}
N -200 -300 0 -300 {}
N 0 -300 60 -300 {lab=TAIL}
N 60 -300 200 -300 {lab=TAIL}
N -200 -300 -200 -270 {lab=TAIL}
N -200 -270 -200 -240 {lab=TAIL}
N 200 -300 200 -270 {lab=TAIL}
N 200 -270 200 -240 {lab=TAIL}
N -320 -240 -240 -240 {lab=INN}
N 320 -240 240 -240 {lab=INP}
N -200 -210 -200 -10 {lab=FP}
N -200 -10 -330 -10 {lab=FP}
N -330 -10 -500 -10 {lab=FP}
N -500 -10 -740 -10 {lab=FP}
N 200 -210 200 -10 {lab=FN}
N 200 -10 330 -10 {lab=FN}
N 330 -10 500 -10 {lab=FN}
N 500 -10 740 -10 {lab=FN}
N -740 -480 -740 -430 {lab=VDD}
N -740 -430 -740 -400 {lab=VDD}
N -740 -370 -740 -350 {lab=TP}
N -740 -350 -740 -330 {lab=TP}
N -740 -270 -740 -200 {lab=OUTP}
N -740 -200 -740 -150 {lab=OUTP}
N -740 -90 -740 -10 {lab=FP}
N -740 -10 -740 70 {lab=FP}
N -740 100 -740 130 {lab=VSS}
N -740 130 -740 200 {lab=VSS}
N -740 -300 -630 -300 {lab=VDD}
N -630 -300 -630 -480 {}
N -740 -120 -630 -120 {lab=VSS}
N -630 -120 -630 200 {}
N -780 -400 -920 -400 {lab=VBP}
N -780 -300 -920 -300 {lab=VBPC}
N -780 -120 -920 -120 {lab=VBNC}
N -780 100 -920 100 {lab=CMC}
N -740 -200 -540 -200 {lab=OUTP}
N -540 -200 -420 -200 {lab=OUTP}
N 740 -480 740 -430 {lab=VDD}
N 740 -430 740 -400 {lab=VDD}
N 740 -370 740 -350 {lab=TN}
N 740 -350 740 -330 {lab=TN}
N 740 -270 740 -200 {lab=OUTN}
N 740 -200 740 -150 {lab=OUTN}
N 740 -90 740 -10 {lab=FN}
N 740 -10 740 70 {lab=FN}
N 740 100 740 130 {lab=VSS}
N 740 130 740 200 {lab=VSS}
N 740 -300 630 -300 {lab=VDD}
N 630 -300 630 -480 {}
N 740 -120 630 -120 {lab=VSS}
N 630 -120 630 200 {}
N 780 -400 840 -400 {lab=VBP}
N 780 -300 840 -300 {lab=VBPC}
N 780 -120 840 -120 {lab=VBNC}
N 780 100 840 100 {lab=CMC}
N 740 -200 540 -200 {lab=OUTN}
N 540 -200 420 -200 {lab=OUTN}
C {iopin.sym} -1000 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 200 0 0 {name=p2 lab=VSS}
C {ipin.sym} 320 -240 0 1 {name=p3 lab=INP}
C {ipin.sym} -320 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -420 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} 420 -200 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -920 100 0 0 {name=p7 lab=CMC}
C {ipin.sym} -920 -400 0 0 {name=p8 lab=VBP}
C {ipin.sym} -920 -300 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -920 -120 0 0 {name=p10 lab=VBNC}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -400 0 0 {name=M0 l=0.4u w=336u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -240 0 1 {name=M1 l=0.6u w=960u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -240 0 0 {name=M2 l=0.6u w=960u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 100 0 0 {name=M3 l=2u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 1 {name=M4 l=2u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -120 0 0 {name=M5 l=1.1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 1 {name=M6 l=1.1u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -300 0 0 {name=M7 l=0.7u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 1 {name=M8 l=0.7u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -400 0 0 {name=M9 l=0.8u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 1 {name=M10 l=0.8u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -400 0 0 {name=l1 lab=VBP}
C {lab_wire.sym} 0 -335 0 0 {name=l2 lab=TAIL}
C {lab_wire.sym} -330 -10 0 0 {name=l4 lab=FP}
C {lab_wire.sym} 330 -10 0 1 {name=l5 lab=FN}
C {lab_wire.sym} -740 -350 0 0 {name=l8 lab=TP}
C {lab_wire.sym} 740 -350 0 1 {name=l10 lab=TN}
C {lab_pin.sym} 840 -400 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 840 -300 0 1 {name=l12 lab=VBPC}
C {lab_pin.sym} 840 -120 0 1 {name=l13 lab=VBNC}
C {lab_pin.sym} 840 100 0 1 {name=l14 lab=CMC}
T {M0: tail, 583 uA at typ} 100 -420 0 0 0.2 0.2 {}
T {M1, M2: input pair, 4.8 mS at ss 85C; 576 um2 each} -200 -140 0 0 0.2 0.2 {}
T {keeps 1/f noise low, and L 0.6 adds gain} -200 -120 0 0 0.2 0.2 {}
T {M9: top source, L 0.8, 0.38 of the tail:} -610 -455 0 0 0.2 0.2 {}
T {near-equal slew, large-swing gain kept} -610 -437 0 0 0.2 0.2 {}
T {M7: PMOS cascode, narrow: its Vgs lifts the} -610 -355 0 0 0.2 0.2 {}
T {top node for swing, with little capacitance} -610 -337 0 0 0.2 0.2 {}
T {M5: NMOS cascode, L 1.1 for gain} -610 -80 0 0 0.2 0.2 {}
T {W in step with the top source} -610 -62 0 0 0.2 0.2 {}
T {M3: folding sink, L 2 in 10 um fingers} -610 140 0 0 0.2 0.2 {}
T {at the current of the VBN replica's finger} -610 158 0 0 0.2 0.2 {}
T {M10: top source, L 0.8, 0.38 of the tail:} 282 -455 0 0 0.2 0.2 {}
T {near-equal slew, large-swing gain kept} 282 -437 0 0 0.2 0.2 {}
T {M8: PMOS cascode, narrow: its Vgs lifts the} 426 -355 0 0 0.2 0.2 {}
T {top node for swing, with little capacitance} 426 -337 0 0 0.2 0.2 {}
T {M6: NMOS cascode, L 1.1 for gain} 354 -80 0 0 0.2 0.2 {}
T {W in step with the top source} 354 -62 0 0 0.2 0.2 {}
T {M4: folding sink, L 2 in 10 um fingers} 306 140 0 0 0.2 0.2 {}
T {at the current of the VBN replica's finger} 306 158 0 0 0.2 0.2 {}
