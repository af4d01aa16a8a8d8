v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_tgw.sch    wide transmission gate for the first integrator} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 1 {name=M2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.25 kohm at 0.54 V, ss -40 C, 1.08 V} -120 60 0 0 0.2 0.2 {}
T {well on A: no body effect at mid-rail} 190 40 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=A}
N 20 -60 140 -60 {lab=A}
N 140 -60 140 -30 {lab=A}
N 20 30 20 60 {lab=B}
N 20 60 140 60 {lab=B}
N 140 60 140 30 {lab=B}
N 80 -60 100 -90 {lab=A}
C {lab_pin.sym} 100 -90 0 1 {name=l1 lab=A}
N 80 60 100 90 {lab=B}
C {lab_pin.sym} 100 90 0 1 {name=l2 lab=B}
N -20 0 -60 0 {lab=EN}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=EN}
N 180 0 220 0 {lab=ENB}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=ENB}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l5 lab=VSS}
N 140 0 100 0 {lab=A}
N 100 0 100 -60 {lab=A}
