* startup: supply ramp with the clock running, integrator common-mode recovery
* The supply and every bench level rise together in 1 us, and the clock runs
* 128 cycles more, twice the 64 cycles of the startup row. The clock reaches
* clkgen through two inverters on the ramping supply, as an on-chip driver would.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/sdm_core.spice

* Common-mode levels are read here, so the charge tolerance stays at its
* default: at 3e-13 C the floating CMFB nodes of the second integrator read
* about 10 mV low at typical.

.param tclk=31.25n tramp=1u tstop=5u

xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi vtrimp vtrimn ibias clk
+ short t5 t4 t3 t2 t1 t0 d db sdm_core

* ---------------------------------------------------------------- ramped supply and levels
vdd   vdd_s    0 pwl(0 0 {tramp} {vdd})
rdd   vdd_s    vdd 0.2
vcm   vcm_s    0 pwl(0 0 {tramp} {vdd/2})
rcm   vcm_s    vcm 10
vcmi  vcmi_s   0 pwl(0 0 {tramp} 0.30)
rcmi  vcmi_s   vcmi 10
vrp   vrefp_s  0 pwl(0 0 {tramp} {vdd/2+0.25})
rrp   vrefp_s  vrefp 10
vrn   vrefn_s  0 pwl(0 0 {tramp} {vdd/2-0.25})
rrn   vrefn_s  vrefn 10
vtp   vtrimp_s 0 pwl(0 0 {tramp} {vdd/2+0.03125})
rtp   vtrimp_s vtrimp 10
vtn   vtrimn_s 0 pwl(0 0 {tramp} {vdd/2-0.03125})
rtn   vtrimn_s vtrimn 10
rip   vcm      vinp 50
rin   vcm      vinn 50
ib    vdd ibias 10u
rib   vdd ibias 10meg
cib   ibias 0 10p

* ---------------------------------------------------------------- clock through a driver on the same supply
vck   ck_s 0 pulse(0 {vdd} 0 300p 300p {tclk/2-300p} {tclk})
rck   ck_s ck_in 50
cck   ck_in 0 1p
xck1  ck_in ck_mid vdd 0 inv
xck2  ck_mid clk  vdd 0 inv

* ---------------------------------------------------------------- control levels, trim code 0
vlow  low_s 0 0
rsh   low_s short 1k
rt5   low_s t5 1k
rt4   low_s t4 1k
rt3   low_s t3 1k
rt2   low_s t2 1k
rt1   low_s t1 1k
rt0   low_s t0 1k
cd    d  0 10f
cdb   db 0 10f

.control
set num_threads=1
save xcore.o1p xcore.o1n xcore.o2p xcore.o2n vcm
tran 0.2n 5u 0 1n
wrdata startup.txt v(xcore.o1p) v(xcore.o1n) v(xcore.o2p) v(xcore.o2n) v(vcm)
.endc
.end
