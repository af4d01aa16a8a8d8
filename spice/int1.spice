* =============================================================================
* int1.spice                      first integrator with trim and input short
* =============================================================================
* Sampling caps take the input in phase 1 and the DAC level in phase 2, with
* the top plates moved by the early phases, so the top-plate switches open
* first. The OTA's OUTN pin drives the integrator's OUTP, so that OUTP - OUTN
* follows VINP - VINN: v1[n+1] = v1[n] + 0.5 (u[n] - y[n]).

.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM VCMI VTRIMP VTRIMN VBP VBPC VBNC VBN
+ P1 P1B P1E P2 P2B P2E DP DPB DN DNB SHORT SHORTB T5 T4 T3 T2 T1 T0
+ OUTP OUTN

* ---------------------------------------------------------------- input short
* Static gates, two in parallel in series with sampling, so the path settles
* in phase 1 at ss, -40 C, where each wide gate is 1.25 kohm at mid-rail.
xsip1 VINP VIP SHORTB SHORT VSS sw_tgw
xsip2 VINP VIP SHORTB SHORT VSS sw_tgw
xsin1 VINN VIN SHORTB SHORT VSS sw_tgw
xsin2 VINN VIN SHORTB SHORT VSS sw_tgw
* With the inputs shorted Cs settles through these, so they match the input
* pair: one sw_tg (4 kohm there) left 10 % of the last DAC level on Cs.
xscp1 VCM  VIP SHORT SHORTB VSS sw_tgw
xscp2 VCM  VIP SHORT SHORTB VSS sw_tgw
xscn1 VCM  VIN SHORT SHORTB VSS sw_tgw
xscn2 VCM  VIN SHORT SHORTB VSS sw_tgw

* ---------------------------------------------------------------- sampling, bottom plates
* Bootstrapped gates: a static gate at mid-rail was 1.4 kohm at ss, -40 C,
* 1.08 V. They open on P1B, after the top plates have opened on P1E.
xsmp VIP BPP P1E P1B VDD VSS sw_boot
xsmn VIN BPN P1E P1B VDD VSS sw_boot

* ---------------------------------------------------------------- DAC, bottom plates
* VREFP sits 0.25 V above mid-rail and VREFN below, so one device type each
xdpp BPP VREFP DPB VDD sw_pw
xdpn BPP VREFN DN  VSS sw_nw
xdnp BPN VREFP DNB VDD sw_pw
xdnn BPN VREFN DP  VSS sw_nw

* ---------------------------------------------------------------- top plates
xtcp TPP VCMI P1E VSS sw_nw
xtcn TPN VCMI P1E VSS sw_nw
xtsp TPP SUMP P2E VSS sw_nw
xtsn TPN SUMN P2E VSS sw_nw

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
xtrim VDD VSS SUMP SUMN VTRIMP VTRIMN VCM VCMI P1 P1B P1E P2 P2B P2E
+ T5 T4 T3 T2 T1 T0 trim_dac

.ends int1
