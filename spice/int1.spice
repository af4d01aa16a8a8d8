* =============================================================================
* int1.spice                      first integrator with trim and input short
* =============================================================================
* Sampling caps take the input in phase 1 and the DAC level in phase 2, with
* the top plates moved by the early phases, so the top-plate switches open
* first. The OTA's OUTN pin drives the integrator's OUTP, so that OUTP - OUTN
* follows VINP - VINN: v1[n+1] = v1[n] + 0.5 (u[n] - y[n]).

.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM VCMI VTRIMP VTRIMN VBP VBPC VBNC VBN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB SHORT SHORTB T5 T4 T3 T2 T1 T0
+ OUTP OUTN

* ---------------------------------------------------------------- input short
* static gates, so four gates in parallel cost no clock power
xsip1 VINP VIP SHORTB SHORT VDD VSS sw_tg
xsip2 VINP VIP SHORTB SHORT VDD VSS sw_tg
xsip3 VINP VIP SHORTB SHORT VDD VSS sw_tg
xsip4 VINP VIP SHORTB SHORT VDD VSS sw_tg
xsin1 VINN VIN SHORTB SHORT VDD VSS sw_tg
xsin2 VINN VIN SHORTB SHORT VDD VSS sw_tg
xsin3 VINN VIN SHORTB SHORT VDD VSS sw_tg
xsin4 VINN VIN SHORTB SHORT VDD VSS sw_tg
xscp  VCM VIP SHORT SHORTB VDD VSS sw_tg
xscn  VCM VIN SHORT SHORTB VDD VSS sw_tg

* ---------------------------------------------------------------- sampling, bottom plates
* two gates: 0.7 kohm x 1 pF at ss 85C leaves 20 tau in phase 1
xsmp1 VIP BPP P1 P1B VDD VSS sw_tg
xsmp2 VIP BPP P1 P1B VDD VSS sw_tg
xsmn1 VIN BPN P1 P1B VDD VSS sw_tg
xsmn2 VIN BPN P1 P1B VDD VSS sw_tg

* ---------------------------------------------------------------- DAC, bottom plates
* VREFP sits 0.25 V above mid-rail and VREFN below, so one device type each
xdpp1 BPP VREFP DPB VDD sw_p
xdpp2 BPP VREFP DPB VDD sw_p
xdpp3 BPP VREFP DPB VDD sw_p
xdpp4 BPP VREFP DPB VDD sw_p
xdpn1 BPP VREFN DN VSS sw_n
xdpn2 BPP VREFN DN VSS sw_n
xdpn3 BPP VREFN DN VSS sw_n
xdpn4 BPP VREFN DN VSS sw_n
xdnp1 BPN VREFP DNB VDD sw_p
xdnp2 BPN VREFP DNB VDD sw_p
xdnp3 BPN VREFP DNB VDD sw_p
xdnp4 BPN VREFP DNB VDD sw_p
xdnn1 BPN VREFN DP VSS sw_n
xdnn2 BPN VREFN DP VSS sw_n
xdnn3 BPN VREFN DP VSS sw_n
xdnn4 BPN VREFN DP VSS sw_n

* ---------------------------------------------------------------- top plates
* 4 x 5 um NMOS near 0.3 V: 0.12 kohm x 1 pF
xtcp1 TPP VCMI P1E VSS sw_n
xtcp2 TPP VCMI P1E VSS sw_n
xtcp3 TPP VCMI P1E VSS sw_n
xtcp4 TPP VCMI P1E VSS sw_n
xtcn1 TPN VCMI P1E VSS sw_n
xtcn2 TPN VCMI P1E VSS sw_n
xtcn3 TPN VCMI P1E VSS sw_n
xtcn4 TPN VCMI P1E VSS sw_n
xtsp1 TPP SUMP P2E VSS sw_n
xtsp2 TPP SUMP P2E VSS sw_n
xtsp3 TPP SUMP P2E VSS sw_n
xtsp4 TPP SUMP P2E VSS sw_n
xtsn1 TPN SUMN P2E VSS sw_n
xtsn2 TPN SUMN P2E VSS sw_n
xtsn3 TPN SUMN P2E VSS sw_n
xtsn4 TPN SUMN P2E VSS sw_n

* ---------------------------------------------------------------- capacitors
* 250 fF units (12.86 um square): Cs 4 units, Ci 8 units per side
xcsp1 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsp2 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsp3 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsp4 TPP BPP cap_cmim w=12.86u l=12.86u m=1
xcsn1 TPN BPN cap_cmim w=12.86u l=12.86u m=1
xcsn2 TPN BPN cap_cmim w=12.86u l=12.86u m=1
xcsn3 TPN BPN cap_cmim w=12.86u l=12.86u m=1
xcsn4 TPN BPN cap_cmim w=12.86u l=12.86u m=1
xcip1 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip2 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip3 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip4 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip5 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip6 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip7 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcip8 SUMP OUTP cap_cmim w=12.86u l=12.86u m=1
xcin1 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin2 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin3 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin4 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin5 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin6 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin7 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1
xcin8 SUMN OUTN cap_cmim w=12.86u l=12.86u m=1

* ---------------------------------------------------------------- amplifier, CMFB, trim
xota  VDD VSS SUMP SUMN OUTN OUTP CMC VBP VBPC VBNC ota1
xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B cmfb_sc
xtrim VDD VSS SUMP SUMN VTRIMP VTRIMN VCM VCMI P1 P1B P1E P1EB P2 P2B P2E P2EB
+ T5 T4 T3 T2 T1 T0 trim_dac

* ---------------------------------------------------------------- wire loads, estimated
xwsp SUMP VSS cparasitic c=15f
xwsn SUMN VSS cparasitic c=15f
xwtp TPP  VSS cparasitic c=10f
xwtn TPN  VSS cparasitic c=10f
xwbp BPP  VSS cparasitic c=10f
xwbn BPN  VSS cparasitic c=10f
xwop OUTP VSS cparasitic c=20f
xwon OUTN VSS cparasitic c=20f
.ends int1
