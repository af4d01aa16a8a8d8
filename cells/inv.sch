v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch    static inverter for control levels} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives static switch gates only} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=A}
C {opin.sym} -300 -100 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
