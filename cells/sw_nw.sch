v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_nw.sch    wide NMOS switch for the first integrator} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.12 kohm at 0.3 V, ss 85C: 0.12 ns on 1 pF} 50 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
