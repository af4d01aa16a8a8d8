* =============================================================================
* trim_step.sp              trim step and range of the first integrator
* =============================================================================
* With the inputs shorted and D alternating, v1 read at the same phase moves
* by 0.5 (offset + trim) each cycle.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

.param tck=31.25n

* ---------------------------------------------------------------- circuit under test and its load
xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xclk  vdd 0 clk p1 p1b p1e p2 p2b p2e clkgen
xdac  vdd 0 p2 dd ddb dp dpb dn dnb dacdrv
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi vtrimp vtrimn vbp vbpc vbnc vbn
+ p1 p1b p1e p2 p2b p2e dp dpb dn dnb short shortb t5 t4 t3 t2 t1 t0
+ o1p o1n int1
xint2 vdd 0 o1p o1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p2 p2b p2e dp dpb dn dnb o2p o2n int2

* ---------------------------------------------------------------- supply and references
vdd   vdd_s    0 {vdd}
rdd   vdd_s    vdd 0.2
vcm   vcm_s    0 {vdd/2}
rcm   vcm_s    vcm 10
vcmi  vcmi_s   0 0.30
rcmi  vcmi_s   vcmi 10
vrp   vrefp_s  0 {vdd/2+0.25}
rrp   vrefp_s  vrefp 10
vrn   vrefn_s  0 {vdd/2-0.25}
rrn   vrefn_s  vrefn 10
vtp   vtrimp_s 0 {vdd/2+0.03125}
rtp   vtrimp_s vtrimp 10
vtn   vtrimn_s 0 {vdd/2-0.03125}
rtn   vtrimn_s vtrimn 10
ib    vdd ibias 10u
rib   vdd ibias 10meg
cib   ibias 0 10p

* ---------------------------------------------------------------- clock and DAC pattern
* D changes in mid phase 1 and is high for the phase 2 of every even cycle
vclk  clk_s  0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
rclk  clk_s  clk 50
cclk  clk    0   1p
vd    dd_s   0 pulse(0 {vdd} {0.25*tck} 100p 100p {tck-100p} {2*tck})
rd    dd_s   dd 50
vdb   ddb_s  0 pulse({vdd} 0 {0.25*tck} 100p 100p {tck-100p} {2*tck})
rdb   ddb_s  ddb 50

* ---------------------------------------------------------------- input, passed in cycle 0 only
* Cycle 0 integrates u - y = 0.25 - 0.5 V, half a step, so that v1 then
* alternates about zero and the finite-gain leak cancels over each pair of cycles.
vip   vinp_s 0 {vdd/2+0.125}
rip   vinp_s vinp 50
vin   vinn_s 0 {vdd/2-0.125}
rin   vinn_s vinn 50
vsh   short_s  0 pwl(0 0 {0.75*tck} 0 {0.75*tck+100p} {vdd})
rsh   short_s  short 1k
vshb  shortb_s 0 pwl(0 {vdd} {0.75*tck} {vdd} {0.75*tck+100p} 0)
rshb  shortb_s shortb 1k

* ---------------------------------------------------------------- trim code
* Output common mode starts at the supply and takes up to 20 cycles to settle
* at the slow cold corners, so 24 warm-up cycles come first. Then each code
* holds for seven cycles, set in mid phase 1 of its first. -16 comes before
* +31 and +16 after -31, so that v1 stays near zero on average at +31 and -31.
* code       0     +1     -1    -16    +31    -31    +16      0
* cycle    24     31     38     45     52     59     66     73
vt5   t5_s 0 pwl(0 0  1195.3125n 0 1195.4125n {vdd}  1632.8125n {vdd} 1632.9125n 0
+               1851.5625n 0 1851.6625n {vdd}  2070.3125n {vdd} 2070.4125n 0)
vt4   t4_s 0 pwl(0 0  1414.0625n 0 1414.1625n {vdd}  2289.0625n {vdd} 2289.1625n 0)
vt3   t3_s 0 pwl(0 0  1632.8125n 0 1632.9125n {vdd}  2070.3125n {vdd} 2070.4125n 0)
vt2   t2_s 0 pwl(0 0  1632.8125n 0 1632.9125n {vdd}  2070.3125n {vdd} 2070.4125n 0)
vt1   t1_s 0 pwl(0 0  1632.8125n 0 1632.9125n {vdd}  2070.3125n {vdd} 2070.4125n 0)
vt0   t0_s 0 pwl(0 0   976.5625n 0  976.6625n {vdd}  1414.0625n {vdd} 1414.1625n 0
+               1632.8125n 0 1632.9125n {vdd}  2070.3125n {vdd} 2070.4125n 0)
rt5   t5_s t5 1k
rt4   t4_s t4 1k
rt3   t3_s t3 1k
rt2   t2_s t2 1k
rt1   t1_s t1 1k
rt0   t0_s t0 1k

.control
set num_threads=1
save o1p o1n p1 dd t5 t4 t3 t2 t1 t0
tran 50p 2518n 0 1n
wrdata trim.txt v(o1p) v(o1n) v(p1) v(dd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
