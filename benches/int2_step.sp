* int2_step: second integrator settling after a full-scale step
*
* ==============================================================================
* int2_step.sp                second integrator settling, 0.1 %
* ==============================================================================
* The input and the DAC level alternate every cycle between +0.5 V and -0.5 V
* of u - y, so the output steps by 0.5 V differential in phase 2, up and down.
* The clock runs at half rate, so the end of phase 2 is a settled final value.
* clock period ns = 62.5
* step cycles = 20 21

.include $ROOT/spice/int2.spice

.param tck=62.5n

* ---------------------------------------------------------------- circuit under test and its load
xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xclk  vdd 0 clk p1 p1b p1e p2 p2b p2e clkgen
xdac  vdd 0 p2 dd ddb dp dpb dn dnb dacdrv
xint2 vdd 0 vinp vinn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p2 p2b p2e dp dpb dn dnb o2p o2n int2
xcomp vdd 0 o2p o2n p1 dcmp dcmpb comp

* ---------------------------------------------------------------- wire loads, estimated
* The first integrator is left out, so the phase and DAC lines carry the
* wire loads of sdm_core in its place.
xwp1  p1  0 cparasitic c=40f
xwp1b p1b 0 cparasitic c=40f
xwp1e p1e 0 cparasitic c=40f
xwp2  p2  0 cparasitic c=40f
xwp2b p2b 0 cparasitic c=40f
xwp2e p2e 0 cparasitic c=40f
xwdp  dp  0 cparasitic c=30f
xwdpb dpb 0 cparasitic c=30f
xwdn  dn  0 cparasitic c=30f
xwdnb dnb 0 cparasitic c=30f
xwd   dcmp  0 cparasitic c=10f
xwdb  dcmpb 0 cparasitic c=10f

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
ib    vdd ibias 10u
rib   vdd ibias 10meg
cib   ibias 0 10p

* ---------------------------------------------------------------- full-scale input and DAC pattern
* The input moves 2 ns into phase 2, once Cs has let go of it, with 1 ns
* ramps, as the first integrator's output would. D changes in mid phase 1,
* as the comparator's does.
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

.control
set num_threads=1
save o2p o2n p2
tran 20p 1.38u 0 1n
wrdata step.txt v(o2p) v(o2n) v(p2)
.endc
.end
