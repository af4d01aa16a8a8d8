* =============================================================================
* int2.spice                      second integrator, quarter-size capacitors
* =============================================================================
* Same switching as int1 at a quarter of the capacitance. It samples the
* first integrator's output in phase 1, while that output holds.

.subckt int2 VDD VSS VINP VINN VREFP VREFN VCM VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P2 P2B P2E DP DPB DN DNB OUTP OUTN

* ---------------------------------------------------------------- sampling, bottom plates
xsmp VINP BPP P1 P1B VDD VSS sw_tg
xsmn VINN BPN P1 P1B VDD VSS sw_tg

* ---------------------------------------------------------------- DAC, bottom plates
xdpp BPP VREFP DPB VDD sw_p
xdpn BPP VREFN DN  VSS sw_n
xdnp BPN VREFP DNB VDD sw_p
xdnn BPN VREFN DP  VSS sw_n

* ---------------------------------------------------------------- top plates
xtcp TPP VCMI P1E VSS sw_n
xtcn TPN VCMI P1E VSS sw_n
xtsp TPP SUMP P2E VSS sw_n
xtsn TPN SUMN P2E VSS sw_n

* ---------------------------------------------------------------- capacitors
* the 250 fF unit of int1: Cs one unit, Ci two units per side
xcsp  TPP  BPP  cap_cmim w=12.86u l=12.86u m=1
xcsn  TPN  BPN  cap_cmim w=12.86u l=12.86u m=1
xcip1 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip2 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcin1 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin2 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1

* ---------------------------------------------------------------- amplifier, CMFB
xota  VDD VSS SUMP SUMN OUTN OUTP CMC VBP VBPC VBNC ota2
xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P1E P2 P2B cmfb_sc2

* ---------------------------------------------------------------- wire loads, estimated
xwsp SUMP VSS cparasitic c=8f
xwsn SUMN VSS cparasitic c=8f
xwtp TPP  VSS cparasitic c=5f
xwtn TPN  VSS cparasitic c=5f
xwbp BPP  VSS cparasitic c=5f
xwbn BPN  VSS cparasitic c=5f
xwop OUTP VSS cparasitic c=15f
xwon OUTN VSS cparasitic c=15f
.ends int2
