v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    bias voltages for both OTAs} -600 -640 0 0 0.4 0.4 {}
N -560 -300 200 -300 {lab=VDD}
N 200 -300 400 -300 {}
N 400 -300 600 -300 {}
N 600 -300 800 -300 {}
N 800 -300 1100 -300 {}
N -560 300 0 300 {lab=VSS}
N 0 300 200 300 {}
N 200 300 400 300 {}
N 400 300 600 300 {}
N 600 300 800 300 {}
N 800 300 850 300 {}
N 850 300 1100 300 {}
N -120 100 0 100 {lab=IBIAS}
N 0 100 0 140 {}
N 0 140 0 170 {lab=IBIAS}
N -40 200 -40 140 {lab=IBIAS}
N -40 140 0 140 {}
N 0 200 0 230 {lab=VSS}
N 0 230 0 300 {lab=VSS}
N 0 140 160 140 {}
N 160 140 360 140 {}
N 160 140 160 200 {lab=IBIAS}
N 360 140 360 200 {lab=IBIAS}
N 200 -300 200 -230 {lab=VDD}
N 200 -230 200 -200 {lab=VDD}
N 160 -200 160 -170 {lab=VBP}
N 160 -170 200 -170 {lab=VBP}
N 200 -170 200 -140 {lab=VBP}
N 200 -140 200 170 {lab=VBP}
N 200 200 200 230 {lab=VSS}
N 200 230 200 300 {lab=VSS}
N 400 -300 400 -230 {lab=VDD}
N 400 -230 400 -200 {lab=VDD}
N 360 -200 360 -170 {lab=VBPC}
N 360 -170 400 -170 {lab=VBPC}
N 400 -170 400 110 {lab=VBPC}
N 400 110 400 170 {lab=VBPC}
N 400 200 400 230 {lab=VSS}
N 400 230 400 300 {lab=VSS}
N 400 110 470 110 {lab=VBPC}
N 600 -300 600 -230 {lab=VDD}
N 600 -230 600 -200 {lab=VDD}
N 600 -170 600 60 {lab=VBNC}
N 600 60 600 110 {}
N 600 110 600 170 {lab=VBNC}
N 560 200 560 170 {lab=VBNC}
N 560 170 600 170 {lab=VBNC}
N 600 200 600 230 {lab=VSS}
N 600 230 600 300 {lab=VSS}
N 600 110 670 110 {lab=VBNC}
N 200 -140 560 -140 {}
N 560 -140 760 -140 {}
N 760 -140 1100 -140 {lab=VBP}
N 560 -140 560 -200 {lab=VBP}
N 760 -140 760 -200 {lab=VBP}
N 800 -300 800 -230 {lab=VDD}
N 800 -230 800 -200 {lab=VDD}
N 800 -170 800 -60 {lab=VBN}
N 800 -60 800 30 {lab=VBN}
N 600 60 760 60 {lab=VBNC}
N 800 90 800 130 {lab=RS}
N 800 130 800 170 {lab=RS}
N 800 200 800 230 {lab=VSS}
N 800 230 800 300 {lab=VSS}
N 800 60 850 60 {lab=VSS}
N 850 60 850 300 {}
N 840 200 900 200 {lab=VBN}
N 900 200 900 -60 {}
N 800 -60 900 -60 {}
N 900 -60 1040 -60 {lab=VBN}
N 1040 -60 1100 -60 {lab=VBN}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 100 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 1100 -140 0 0 {name=p4 lab=VBP}
C {opin.sym} 470 110 0 0 {name=p5 lab=VBPC}
C {opin.sym} 670 110 0 0 {name=p6 lab=VBNC}
C {opin.sym} 1100 -60 0 0 {name=p7 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=M2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=M5 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M6 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=M7 l=0.4u w=9.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M8 l=0.6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 1 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 -30 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 -200 0 0 {name=C10 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 -80 0 0 {name=C11 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 40 0 0 {name=C12 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 160 0 0 {name=C13 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_wire.sym} 800 130 0 0 {name=l1 lab=RS}
C {lab_pin.sym} 1040 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -460 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -460 -170 0 0 {name=l4 lab=VBP}
C {lab_pin.sym} -460 -110 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -460 -50 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} -460 10 0 0 {name=l7 lab=VBNC}
C {lab_pin.sym} -460 70 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -460 130 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -460 190 0 0 {name=l10 lab=VSS}
T {M0: input diode at 10 uA} -160 240 0 0 0.2 0.2 {}
T {M2: tail and top source} 210 -280 0 0 0.2 0.2 {}
T {reference, 10 uA} 210 -264 0 0 0.2 0.2 {}
T {M1: 10 uA into M2} 210 240 0 0 0.2 0.2 {}
T {M4: weak diode, top} 410 -280 0 0 0.2 0.2 {}
T {source Vds 0.23 V} 410 -264 0 0 0.2 0.2 {}
T {M3: 10 uA into M4} 410 240 0 0 0.2 0.2 {}
T {M5: 10 uA into M6} 610 -280 0 0 0.2 0.2 {}
T {M6: weak diode, L 2 tracks} 610 240 0 0 0.2 0.2 {}
T {the cascodes; sinks at} 610 256 0 0 0.2 0.2 {}
T {Vds 0.20 to 0.29 V} 610 272 0 0 0.2 0.2 {}
T {M7: trimmed so that OTA1 output} 810 -280 0 0 0.2 0.2 {}
T {common mode is within 5 mV of VCM} 810 -264 0 0 0.2 0.2 {}
T {M8: cascode replica, wide} 870 20 0 0 0.2 0.2 {}
T {to offset triode Vgs} 870 36 0 0 0.2 0.2 {}
T {M9: one 10 um sink finger,} 920 170 0 0 0.2 0.2 {}
T {Vds set by VBNC as in OTA1} 920 186 0 0 0.2 0.2 {}
T {C1: VBN wire} 1050 0 0 0 0.2 0.2 {}
T {estimate} 1050 16 0 0 0.2 0.2 {}
T {C10: 1 pF holds VBP} -300 -225 0 0 0.2 0.2 {}
T {against switching kicks} -300 -209 0 0 0.2 0.2 {}
T {C11: 1 pF holds VBPC} -300 -105 0 0 0.2 0.2 {}
T {against output swing} -300 -89 0 0 0.2 0.2 {}
T {C12: 1 pF holds VBNC} -300 15 0 0 0.2 0.2 {}
T {against folding-node swing} -300 31 0 0 0.2 0.2 {}
T {C13: 1 pF, steady} -300 135 0 0 0.2 0.2 {}
T {CMFB refresh level} -300 151 0 0 0.2 0.2 {}
