* =============================================================================
* int1_hierarchical_stub.spice    integrator with its OTA as an instance
* =============================================================================
.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC
XM0 TAIL VBP VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1 m=1
XM1 FN INP TAIL TAIL sg13_lv_pmos w=20u l=0.6u ng=2 m=1
XM2 FP INN TAIL TAIL sg13_lv_pmos w=20u l=0.6u ng=2 m=1
XM3 FP CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=1
XM4 FN CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=1
XM5 OUTP VBNC FP VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM6 OUTN VBNC FN VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM7 OUTP VBPC TP VDD sg13_lv_pmos w=10u l=0.7u ng=1 m=1
XM8 OUTN VBPC TN VDD sg13_lv_pmos w=10u l=0.7u ng=1 m=1
XM9 TP VBP VDD VDD sg13_lv_pmos w=10u l=0.8u ng=1 m=1
XM10 TN VBP VDD VDD sg13_lv_pmos w=10u l=0.8u ng=1 m=1
XC1 OUTP VSS cparasitic C=5f
.ends

.subckt int1 VDD VSS VCM VCMI VBP VBPC VBNC VBN P2E
+ OUTP OUTN
xtsp TPP SUMP P2E VSS sw_nw
xcsp1 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsp2 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsn1 TPN BPN cap_cmim w=12.86u l=12.86u m=1
xcip SUMP OUTP cap_cmim w=18u l=18u m=1
xcin SUMN OUTN cap_cmim w=18u l=18u m=1
xota  VDD VSS SUMP SUMN OUTN OUTP CMC VBP VBPC VBNC ota1
xcmfb VDD VSS OUTP OUTN CMC VCM VBN cmfb_sc
.ends int1
