* =============================================================================
* int1_no_gate_stub.spice         integrator whose OTA gates are not on SUMN
* =============================================================================
.subckt int1 VDD VSS VCM VCMI VBP VBPC VBNC VBN P2E OUTP OUTN
X0 xota_FN SUMP xota_TAIL xota_TAIL sg13_lv_pmos w=20u l=0.6u ng=2
X1 xota_FP xota_INN xota_TAIL xota_TAIL sg13_lv_pmos w=20u l=0.6u ng=2
X2 xota_FP CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=1
X8 TPP P2E SUMN VSS sg13_lv_nmos w=20u l=0.13u ng=8
X10 TPP BPP cap_cmim w=25.7u l=25.7u
.ends int1
