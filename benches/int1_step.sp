* int1_step: first integrator settling after a full-scale step
* The input and the DAC level alternate every cycle between +0.5 V and -0.5 V
* of u - y, so the output steps by 0.5 V differential in phase 2, up and down.
* The clock runs at half rate here, so the end of phase 2 is a settled final
* value: 62.5 ns period, phase 2 about 30 ns.
* clock period ns = 62.5
* step cycles = 20 21

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* Surroundings on their schematics: the drawn block's own configuration lists
* only the first integrator and its leaf cells.
.include $ROOT/build/bias.spice
.include $ROOT/build/clkgen.spice
.include $ROOT/build/dacdrv.spice
.include $ROOT/build/ota2.spice
.include $ROOT/build/cmfb_sc2.spice
.include $ROOT/build/sw_n.spice
.include $ROOT/build/sw_p.spice
.include $ROOT/build/sw_tg.spice

.param tck=62.5n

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

* ---------------------------------------------------------------- full-scale input and DAC pattern
* The input moves 2 ns into phase 2, once Cs has let go of it, with 1 ns
* ramps: a 100 ps edge in mid phase 2 kicked the settling output by 1 mV
* through the open sampling gate, which a band-limited input never does.
* D changes in mid phase 1, as the comparator's does.
vip   vinp_s 0 pulse({vdd/2+0.25} {vdd/2-0.25} {0.5*tck+2n} 1n 1n {tck-1n} {2*tck})
rip   vinp_s vinp 50
vin   vinn_s 0 pulse({vdd/2-0.25} {vdd/2+0.25} {0.5*tck+2n} 1n 1n {tck-1n} {2*tck})
rin   vinn_s vinn 50
vd    dd_s   0 pulse(0 {vdd} {1.25*tck} 100p 100p {tck-100p} {2*tck})
rd    dd_s   dd 50
vdb   ddb_s  0 pulse({vdd} 0 {1.25*tck} 100p 100p {tck-100p} {2*tck})
rdb   ddb_s  ddb 50
vclk  clk_s  0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
rclk  clk_s  clk 50
cclk  clk    0   1p

* ---------------------------------------------------------------- time grid of the timed windows
* Breakpoints every 100 ps through phase-2 windows 20 and 21 hold the step
* there, while the warm-up before them runs at the 1 ns limit.
vgrid grid   0   pulse(0 1 1270n 100p 100p 100p 400p)
rgrid grid   0   1k

* ---------------------------------------------------------------- control levels, trim code 0
vlow  low_s 0 0
vhigh high_s 0 {vdd}
rsh   low_s  short 1k
rshb  high_s shortb 1k
rt5   low_s t5 1k
rt4   low_s t4 1k
rt3   low_s t3 1k
rt2   low_s t2 1k
rt1   low_s t1 1k
rt0   low_s t0 1k

.control
set num_threads=1
save o1p o1n p2
tran 20p 1.38u 0 1n
wrdata step.txt v(o1p) v(o1n) v(p2)
.endc
.end
