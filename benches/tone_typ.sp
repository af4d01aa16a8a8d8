* tone_typ: whole modulator, -6 dBFS tone, short-record SNDR and power
* tone bin = 3
* record cycles = 1024
* warm-up cycles = 24
* tone amplitude mv = 125
* CLK rises at n x 31.25 ns and falls 15.625 ns later; D is read 2 ns after each fall.
* The tone is coherent with the 1024-cycle record: 3 x 32 MHz / 1024 = 93.75 kHz.
* Every bench source is metered for power, the input pair included; tone_post
* averages it over the record after the warm-up.
* A transient that stalls continues from a restart point before the stall
* (core_bench.run_core), with the clock and the tone shifted to that point.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/sdm_core.spice

* densities and spectra only, so a looser charge tolerance than the block benches
.option chgtol=1e-13

.param tclk=31.25n fin=93.75k ain=0.125

xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi vtrimp vtrimn ibias clk
+ short t5 t4 t3 t2 t1 t0 d db sdm_core

* ---------------------------------------------------------------- supply and references
vdd   vdd_s   0 {vdd}
rdd   vdd_s   vdd 0.2
vcm   vcm_s   0 {vdd/2}
rcm   vcm_s   vcm 10
vcmi  vcmi_s  0 0.30
rcmi  vcmi_s  vcmi 10
vrp   vrefp_s 0 {vdd/2+0.25}
rrp   vrefp_s vrefp 10
vrn   vrefn_s 0 {vdd/2-0.25}
rrn   vrefn_s vrefn 10
vtp   vtrimp_s 0 {vdd/2+0.03125}
rtp   vtrimp_s vtrimp 10
vtn   vtrimn_s 0 {vdd/2-0.03125}
rtn   vtrimn_s vtrimn 10
ib    vdd ibias 10u
rib   vdd ibias 10meg
cib   ibias 0 10p

* ---------------------------------------------------------------- tone and clock
vip   vinp_s  0 sin({vdd/2} {ain} {fin})
rip   vinp_s  vinp 50
vin   vinn_s  0 sin({vdd/2} {-ain} {fin})
rin   vinn_s  vinn 50
vclk  clk_s   0 pulse(0 {vdd} 0 300p 300p {tclk/2-300p} {tclk})
rclk  clk_s   clk 50
cclk  clk     0   1p

* ---------------------------------------------------------------- control levels, trim code 0
vlow  low_s   0 0
rsh   low_s   short 1k
rt5   low_s   t5 1k
rt4   low_s   t4 1k
rt3   low_s   t3 1k
rt2   low_s   t2 1k
rt1   low_s   t1 1k
rt0   low_s   t0 1k

* ---------------------------------------------------------------- calibration logic input load
cd    d   0 10f
cdb   db  0 10f

.control
set num_threads=1
save v(d) v(db) vdd_s vcm_s vcmi_s vrefp_s vrefn_s vtrimp_s vtrimn_s vinp_s vinn_s
+ i(vdd) i(vcm) i(vcmi) i(vrp) i(vrn) i(vtp) i(vtn) i(vip) i(vin)
tran 0.1n 32.8125u 0 1n
let psrc = -(v(vdd_s)*i(vdd) + v(vcm_s)*i(vcm) + v(vcmi_s)*i(vcmi) + v(vrefp_s)*i(vrp) + v(vrefn_s)*i(vrn))
let psig = -(v(vtrimp_s)*i(vtp) + v(vtrimn_s)*i(vtn) + v(vinp_s)*i(vip) + v(vinn_s)*i(vin))
let ptotal = psrc + psig
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(d) v(db) ptotal
.endc
.end
