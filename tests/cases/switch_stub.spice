* =============================================================================
* switch_stub.spice               stand-in switch, clock and capacitor cells
* =============================================================================
* The switches conduct through 200 ohm plus 400 ohm for every volt of A above
* 0.6 V: the transmission gate with EN above ENB, the bootstrapped gate with
* ENB low, its gate node G then at A + VDD.
.subckt sw_tgw A B EN ENB VSS
bsw A B i = v(A,B) * (v(EN,ENB) > 0 ? 1 : 1e-9) / (200 + 400 * (v(A) - 0.6))
.ends

.subckt sw_boot A B ENE ENB VDD VSS
bsw A B i = v(A,B) * (v(ENB,VSS) < 0.5 * v(VDD,VSS) ? 1 : 1e-9) / (200 + 400 * (v(A) - 0.6))
bg  G VSS v = v(ENB,VSS) < 0.5 * v(VDD,VSS) ? v(A,VSS) + v(VDD,VSS) : 0
.ends

* phase 1 follows CLK, phase 2 its complement
.subckt clkgen VDD VSS CLK P1 P1B P1E P2 P2B P2E
bp1  P1  VSS v = v(CLK,VSS)
bp1e P1E VSS v = v(CLK,VSS)
bp1b P1B VSS v = v(VDD,CLK)
bp2  P2  VSS v = v(VDD,CLK)
bp2e P2E VSS v = v(VDD,CLK)
bp2b P2B VSS v = v(CLK,VSS)
.ends

* 1.5 fF/um2
.subckt cap_cmim PLUS MINUS w=1u l=1u
c1 PLUS MINUS {w*l*1.5e-3}
.ends
