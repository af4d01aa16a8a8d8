* =============================================================================
* switch_stub.spice               stand-in switch and capacitor cells
* =============================================================================
* The switch conducts only with EN above ENB, through 200 ohm plus 400 ohm
* for every volt of A above 0.6 V.
.subckt sw_tgw A B EN ENB VSS
bsw A B i = v(A,B) * (v(EN,ENB) > 0 ? 1 : 1e-9) / (200 + 400 * (v(A) - 0.6))
.ends

* 1.5 fF/um2
.subckt cap_cmim PLUS MINUS w=1u l=1u
c1 PLUS MINUS {w*l*1.5e-3}
.ends
