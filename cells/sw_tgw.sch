v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_tgw.sch    wide transmission gate for the first integrator} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7 kohm at 0.54 V, ss 85C, 1.08 V: 20 tau on 1 pF in phase 1} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 to balance the NMOS at mid-rail} 50 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p6 lab=VSS}
