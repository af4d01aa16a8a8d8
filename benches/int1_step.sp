* int1_step: first integrator settling after a full-scale step
* From the centre of its range, v1 steps out by 0.5 V differential and back,
* three times towards +0.5 V and three times towards -0.5 V. Phase 1 lasts
* 15.625 ns as at 32 MHz, and phase 2 is stretched to 50 ns so that the end
* of each step is a settled final value.
* clock period ns = 65.625
* step cycles = 16 to 27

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

.param tp1=15.625n tp2=50n tck={tp1+tp2}
.param hi={vdd/2+0.25} lo={vdd/2-0.25}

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

* ---------------------------------------------------------------- input and DAC sequence
* Cycle k integrates v1 += 0.5 (u - y), with u sampled at the end of phase 1
* and y the DAC level of phase 2 (D high is +0.5 V):
*   cycles  0 to 15   u = y, alternating        v1 held at the centre
*   cycles 16 to 21   u - y = +1, -1, ...       0 to +0.5 V and back, 3 times
*   cycles 22 to 27   u - y = -1, +1, ...       0 to -0.5 V and back, 3 times
* The common mode starts far from VCM (the operating point leaves the CMFB
* charge undefined) and takes up to 12 cycles to come back, hence the long
* hold.
* The input moves 2 ns into phase 2, once Cs has let go of it, with 1 ns
* ramps: a 100 ps edge in mid phase 2 kicked the settling output by 1 mV
* through the open sampling gate, which a band-limited input never does.
* D changes 8 ns into phase 1, after the comparator would have decided.
vip   vinp_s 0 pwl(0 {hi}
+ 17.625n {hi} 18.625n {lo}
+ 83.25n {lo} 84.25n {hi}
+ 148.875n {hi} 149.875n {lo}
+ 214.5n {lo} 215.5n {hi}
+ 280.125n {hi} 281.125n {lo}
+ 345.75n {lo} 346.75n {hi}
+ 411.375n {hi} 412.375n {lo}
+ 477n {lo} 478n {hi}
+ 542.625n {hi} 543.625n {lo}
+ 608.25n {lo} 609.25n {hi}
+ 673.875n {hi} 674.875n {lo}
+ 739.5n {lo} 740.5n {hi}
+ 805.125n {hi} 806.125n {lo}
+ 870.75n {lo} 871.75n {hi}
+ 936.375n {hi} 937.375n {lo}
+ 1002n {lo} 1003n {hi}
+ 1067.625n {hi} 1068.625n {lo}
+ 1133.25n {lo} 1134.25n {hi}
+ 1198.875n {hi} 1199.875n {lo}
+ 1264.5n {lo} 1265.5n {hi}
+ 1330.125n {hi} 1331.125n {lo}
+ 1461.375n {lo} 1462.375n {hi}
+ 1527n {hi} 1528n {lo}
+ 1592.625n {lo} 1593.625n {hi}
+ 1658.25n {hi} 1659.25n {lo}
+ 1723.875n {lo} 1724.875n {hi})
vin   vinn_s 0 pwl(0 {lo}
+ 17.625n {lo} 18.625n {hi}
+ 83.25n {hi} 84.25n {lo}
+ 148.875n {lo} 149.875n {hi}
+ 214.5n {hi} 215.5n {lo}
+ 280.125n {lo} 281.125n {hi}
+ 345.75n {hi} 346.75n {lo}
+ 411.375n {lo} 412.375n {hi}
+ 477n {hi} 478n {lo}
+ 542.625n {lo} 543.625n {hi}
+ 608.25n {hi} 609.25n {lo}
+ 673.875n {lo} 674.875n {hi}
+ 739.5n {hi} 740.5n {lo}
+ 805.125n {lo} 806.125n {hi}
+ 870.75n {hi} 871.75n {lo}
+ 936.375n {lo} 937.375n {hi}
+ 1002n {hi} 1003n {lo}
+ 1067.625n {lo} 1068.625n {hi}
+ 1133.25n {hi} 1134.25n {lo}
+ 1198.875n {lo} 1199.875n {hi}
+ 1264.5n {hi} 1265.5n {lo}
+ 1330.125n {lo} 1331.125n {hi}
+ 1461.375n {hi} 1462.375n {lo}
+ 1527n {lo} 1528n {hi}
+ 1592.625n {hi} 1593.625n {lo}
+ 1658.25n {lo} 1659.25n {hi}
+ 1723.875n {hi} 1724.875n {lo})
vd    dd_s   0 pwl(0 {vdd}
+ 73.625n {vdd} 73.725n 0
+ 139.25n 0 139.35n {vdd}
+ 204.875n {vdd} 204.975n 0
+ 270.5n 0 270.6n {vdd}
+ 336.125n {vdd} 336.225n 0
+ 401.75n 0 401.85n {vdd}
+ 467.375n {vdd} 467.475n 0
+ 533n 0 533.1n {vdd}
+ 598.625n {vdd} 598.725n 0
+ 664.25n 0 664.35n {vdd}
+ 729.875n {vdd} 729.975n 0
+ 795.5n 0 795.6n {vdd}
+ 861.125n {vdd} 861.225n 0
+ 926.75n 0 926.85n {vdd}
+ 992.375n {vdd} 992.475n 0
+ 1123.625n 0 1123.725n {vdd}
+ 1189.25n {vdd} 1189.35n 0
+ 1254.875n 0 1254.975n {vdd}
+ 1320.5n {vdd} 1320.6n 0
+ 1386.125n 0 1386.225n {vdd}
+ 1517.375n {vdd} 1517.475n 0
+ 1583n 0 1583.1n {vdd}
+ 1648.625n {vdd} 1648.725n 0
+ 1714.25n 0 1714.35n {vdd}
+ 1779.875n {vdd} 1779.975n 0)
vdb   ddb_s  0 pwl(0 0
+ 73.625n 0 73.725n {vdd}
+ 139.25n {vdd} 139.35n 0
+ 204.875n 0 204.975n {vdd}
+ 270.5n {vdd} 270.6n 0
+ 336.125n 0 336.225n {vdd}
+ 401.75n {vdd} 401.85n 0
+ 467.375n 0 467.475n {vdd}
+ 533n {vdd} 533.1n 0
+ 598.625n 0 598.725n {vdd}
+ 664.25n {vdd} 664.35n 0
+ 729.875n 0 729.975n {vdd}
+ 795.5n {vdd} 795.6n 0
+ 861.125n 0 861.225n {vdd}
+ 926.75n {vdd} 926.85n 0
+ 992.375n 0 992.475n {vdd}
+ 1123.625n {vdd} 1123.725n 0
+ 1189.25n 0 1189.35n {vdd}
+ 1254.875n {vdd} 1254.975n 0
+ 1320.5n 0 1320.6n {vdd}
+ 1386.125n {vdd} 1386.225n 0
+ 1517.375n 0 1517.475n {vdd}
+ 1583n {vdd} 1583.1n 0
+ 1648.625n 0 1648.725n {vdd}
+ 1714.25n {vdd} 1714.35n 0
+ 1779.875n 0 1779.975n {vdd})
rip   vinp_s vinp 50
rin   vinn_s vinn 50
rd    dd_s   dd 50
rdb   ddb_s  ddb 50
vclk  clk_s  0 pulse(0 {vdd} 0 100p 100p {tp1-100p} {tck})
rclk  clk_s  clk 50
cclk  clk    0   1p

* ---------------------------------------------------------------- time grid of the timed windows
* Breakpoints every 100 ps over the first 20 ns of each phase 2 from cycle 16
* on (the waveform repeats every clock period, r=0), where each step settles
* and its settling time is read. The hold before the timed windows and the
* rest of each cycle run at the 1 ns limit; the final value is read 0.5 ns
* before the end of phase 2, where the output has long been still.
vgrid grid   0   pwl(
+ 0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0 700p 1 800p 0 900p 1
+ 1000p 0 1100p 1 1200p 0 1300p 1 1400p 0 1500p 1 1600p 0 1700p 1 1800p 0 1900p 1
+ 2000p 0 2100p 1 2200p 0 2300p 1 2400p 0 2500p 1 2600p 0 2700p 1 2800p 0 2900p 1
+ 3000p 0 3100p 1 3200p 0 3300p 1 3400p 0 3500p 1 3600p 0 3700p 1 3800p 0 3900p 1
+ 4000p 0 4100p 1 4200p 0 4300p 1 4400p 0 4500p 1 4600p 0 4700p 1 4800p 0 4900p 1
+ 5000p 0 5100p 1 5200p 0 5300p 1 5400p 0 5500p 1 5600p 0 5700p 1 5800p 0 5900p 1
+ 6000p 0 6100p 1 6200p 0 6300p 1 6400p 0 6500p 1 6600p 0 6700p 1 6800p 0 6900p 1
+ 7000p 0 7100p 1 7200p 0 7300p 1 7400p 0 7500p 1 7600p 0 7700p 1 7800p 0 7900p 1
+ 8000p 0 8100p 1 8200p 0 8300p 1 8400p 0 8500p 1 8600p 0 8700p 1 8800p 0 8900p 1
+ 9000p 0 9100p 1 9200p 0 9300p 1 9400p 0 9500p 1 9600p 0 9700p 1 9800p 0 9900p 1
+ 10000p 0 10100p 1 10200p 0 10300p 1 10400p 0 10500p 1 10600p 0 10700p 1 10800p 0 10900p 1
+ 11000p 0 11100p 1 11200p 0 11300p 1 11400p 0 11500p 1 11600p 0 11700p 1 11800p 0 11900p 1
+ 12000p 0 12100p 1 12200p 0 12300p 1 12400p 0 12500p 1 12600p 0 12700p 1 12800p 0 12900p 1
+ 13000p 0 13100p 1 13200p 0 13300p 1 13400p 0 13500p 1 13600p 0 13700p 1 13800p 0 13900p 1
+ 14000p 0 14100p 1 14200p 0 14300p 1 14400p 0 14500p 1 14600p 0 14700p 1 14800p 0 14900p 1
+ 15000p 0 15100p 1 15200p 0 15300p 1 15400p 0 15500p 1 15600p 0 15700p 1 15800p 0 15900p 1
+ 16000p 0 16100p 1 16200p 0 16300p 1 16400p 0 16500p 1 16600p 0 16700p 1 16800p 0 16900p 1
+ 17000p 0 17100p 1 17200p 0 17300p 1 17400p 0 17500p 1 17600p 0 17700p 1 17800p 0 17900p 1
+ 18000p 0 18100p 1 18200p 0 18300p 1 18400p 0 18500p 1 18600p 0 18700p 1 18800p 0 18900p 1
+ 19000p 0 19100p 1 19200p 0 19300p 1 19400p 0 19500p 1 19600p 0 19700p 1 19800p 0 19900p 1
+ 20000p 0 65.625n 0
+ ) r=0 td=1065n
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
tran 20p 1840.5n 0 1n
wrdata step.txt v(o1p) v(o1n) v(p2)
.endc
.end
