* =============================================================================
* sdm_core.spice                  modulator analog top, two integrators
* =============================================================================
* Every whole-circuit testbench instantiates this subcircuit first, so that
* mismatch draws land on the same devices in every deck.

.subckt sdm_core VDD VSS VINP VINN VREFP VREFN VCM VCMI VTRIMP VTRIMN IBIAS CLK
+ SHORT T5 T4 T3 T2 T1 T0 D DB

* ---------------------------------------------------------------- bias and clocks
xbias VDD VSS IBIAS VBP VBPC VBNC VBN bias
xclk  VDD VSS CLK P1 P1B P1E P2 P2B P2E clkgen
xshb  SHORT SHORTB VDD VSS inv

* ---------------------------------------------------------------- loop filter
xint1 VDD VSS VINP VINN VREFP VREFN VCM VCMI VTRIMP VTRIMN VBP VBPC VBNC VBN
+ P1 P1B P1E P2 P2B P2E DP DPB DN DNB SHORT SHORTB T5 T4 T3 T2 T1 T0
+ O1P O1N int1
xint2 VDD VSS O1P O1N VREFP VREFN VCM VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P2 P2B P2E DP DPB DN DNB O2P O2N int2

* ---------------------------------------------------------------- quantizer and DAC drive
* the comparator evaluates through phase 1, while v2 holds
xcomp VDD VSS O2P O2N P1 D DB comp
xdac  VDD VSS P2 D DB DP DPB DN DNB dacdrv

* ---------------------------------------------------------------- wire loads, estimated
xwp1  P1   VSS cparasitic c=40f
xwp1b P1B  VSS cparasitic c=40f
xwp1e P1E  VSS cparasitic c=40f
xwp2  P2   VSS cparasitic c=40f
xwp2b P2B  VSS cparasitic c=40f
xwp2e P2E  VSS cparasitic c=40f
xwdp  DP   VSS cparasitic c=30f
xwdpb DPB  VSS cparasitic c=30f
xwdn  DN   VSS cparasitic c=30f
xwdnb DNB  VSS cparasitic c=30f
xwd   D    VSS cparasitic c=10f
xwdb  DB   VSS cparasitic c=10f
.ends sdm_core
