* =============================================================================
* int1_flat_stub.spice            integrator flattened as an extraction is
* =============================================================================
.subckt int1 VDD VSS VCM VCMI VBP VBPC VBNC VBN P2E OUTP OUTN
X0 xota_FN SUMP xota_TAIL xota_TAIL sg13_lv_pmos w=20u l=0.6u ng=2
X1 xota_FP SUMN xota_TAIL xota_TAIL sg13_lv_pmos w=20u l=0.6u ng=2
X2 xota_FP CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=1
X3 xota_FN CMC VSS VSS sg13_lv_nmos
+ w=10u l=2u ng=1
X4 xota_TAIL VBP VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1
X5 OUTP VBPC xota_TP VDD sg13_lv_pmos w=10u l=0.7u ng=1
X6 OUTP VBNC xota_FP VSS sg13_lv_nmos w=10u l=1u ng=1
X7 xota_TP VBP VDD VDD sg13_lv_pmos w=10u l=0.8u ng=1
X8 TPP P2E SUMP VSS sg13_lv_nmos w=20u l=0.13u ng=8
X9 CMC P1 xcmfb_RBP VSS sg13_lv_nmos w=1u l=0.13u ng=1
X10 TPP BPP cap_cmim w=25.7u l=25.7u
C11 TPP BPP 2.5f
C12 TPP VSS 4f
X13 SUMP OUTP cap_cmim w=36u l=36u
.ends int1
