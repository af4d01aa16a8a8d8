v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_pw.sch    wide PMOS switch for the first integrator} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice sw_nw: same on-resistance at VCM + 0.25 V} 50 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=ENB}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VDD}
