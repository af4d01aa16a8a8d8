* =============================================================================
* fingers_garbled.spice           finger with a garbled area
* =============================================================================
.subckt pair VDD VSS INP INN OUTP OUTN TAIL VB
X0 OUTP INP TAIL VDD sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u pre_layout=0
X1 TAIL INP OUTP VDD sg13_lv_pmos ad=5#p pd=16u as=7p ps=32u w=2u l=0.5u pre_layout=0
X2 OUTP INP TAIL VDD sg13_lv_pmos
+ ad=11p pd=64u as=13p ps=128u w=2u l=0.5u pre_layout=0
X3 OUTN INN TAIL VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 OUTP VSS 2.5f
X4 TAIL VB VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.4u pre_layout=0
X5 TAIL VB VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.8u pre_layout=0
X6 OUTN OUTN cap_cmim l=2.53u w=2.53u
X7 VDD VB VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.4u pre_layout=0
X8 VDD VB VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.4u pre_layout=0
X9 TAIL VB VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1.5u l=0.4u pre_layout=0
C1 OUTP OUTN 0.75f
X10 OUTN INN TAIL VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
.ends pair
