* =============================================================================
* switch_ron.sp             on-resistance of the first integrator's input switches
* =============================================================================

.param vcm={vdd/2}
.param tck=31.25n

* ----------------------------------------------------------------- supplies
vdd   vdd 0 {vdd}
vmid  mid 0 {vcm}
vsw   in  mid 0

* ----------------------------------------------------------------- clock
* The clock generator drives the sampling gate's phases from the bench clock,
* so the boost capacitor charges as it does in the integrator.
vclk  clk_s 0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
rclk  clk_s clk 50
cclk  clk   0   1p
xclk  vdd 0 clk p1 p1b p1e p2 p2b p2e clkgen

* ----------------------------------------------------------------- sampling gate, phase 1
* The input steps by 50 mV from VCM - 0.25 V to VCM + 0.25 V, one level a
* cycle, with each step in mid phase 2 while the gate is open. B is held 1 mV
* above A, and the current is read 12.5 ns into phase 1. The first cycle
* charges the boost capacitor.
vsa   sa 0 pwl(0 {vcm-0.25}
+ {1.75*tck} {vcm-0.25} {1.75*tck+1n} {vcm-0.20}
+ {2.75*tck} {vcm-0.20} {2.75*tck+1n} {vcm-0.15}
+ {3.75*tck} {vcm-0.15} {3.75*tck+1n} {vcm-0.10}
+ {4.75*tck} {vcm-0.10} {4.75*tck+1n} {vcm-0.05}
+ {5.75*tck} {vcm-0.05} {5.75*tck+1n} {vcm}
+ {6.75*tck} {vcm}      {6.75*tck+1n} {vcm+0.05}
+ {7.75*tck} {vcm+0.05} {7.75*tck+1n} {vcm+0.10}
+ {8.75*tck} {vcm+0.10} {8.75*tck+1n} {vcm+0.15}
+ {9.75*tck} {vcm+0.15} {9.75*tck+1n} {vcm+0.20}
+ {10.75*tck} {vcm+0.20} {10.75*tck+1n} {vcm+0.25})
vfb   sb sa 1m
vam   sb sbm 0
xsmp  sa sbm p1e p1b vdd 0 sw_boot

* ----------------------------------------------------------------- input short switches, inputs passed
* two in parallel, as int1 places them on each side, with 1 mV across them
xsi1  in vsm vdd 0 0 sw_tgw
xsi2  in vsm vdd 0 0 sw_tgw
vsf   vs in 1m
vsam  vs vsm 0

* ----------------------------------------------------------------- Cs at this corner
* four 250 fF units, measured through the plate that is not grounded
vcs   ctop 0 dc 0 ac 1
vcb   cbot 0 0
xcs1  ctop cbot cap_cmim w=12.86u l=12.86u m=1
xcs2  ctop cbot cap_cmim w=12.86u l=12.86u m=1
xcs3  ctop cbot cap_cmim w=12.86u l=12.86u m=1
xcs4  ctop cbot cap_cmim w=12.86u l=12.86u m=1

* ----------------------------------------------------------------- analysis
.control
set num_threads=1
save sa vam#branch vsam#branch vcb#branch xsmp.g

* sampling gate at the eleven input levels, boosted by its own clock
* The turn-off edge at ss, -40 C stalled a transient at reltol = 1e-3, and
* the operating point fails at 1e-4, so the run starts from zero (uic) and
* the first cycle settles the clock generator and the boost capacitor.
let period = 31.25e-9
let stop = 11.5 * period
option reltol=1e-4
tran 20p $&stop uic
option reltol=1e-3
let r = 1m / i(vam)
let vgs = v(xsmp.g) - v(sa)
let rsample_max = 0
let rsample_min = 1e9
let vgs_min = 10
let level = 0
while level < 11
  let when = (level + 1.4) * period
  meas tran rread find r at=$&when
  meas tran vgsread find vgs at=$&when
  if rread > rsample_max
    let rsample_max = rread
  end
  if rread < rsample_min
    let rsample_min = rread
  end
  if vgsread < vgs_min
    let vgs_min = vgsread
  end
  let level = level + 1
end

* capacitance from the bottom-plate current at 1 MHz
ac lin 1 1meg 1meg
let cs = abs(imag(i(vcb))) / (2 * pi * 1meg)

* short switches over VCM - 0.25 V to VCM + 0.25 V
dc vsw -0.25 0.25 5m
let rshort = 1m / i(vsam)
let rshort_max = vecmax(rshort)

* figures
let rpath_max = tran1.rsample_max + dc1.rshort_max
let rc_sample = tran1.rsample_max * ac1.cs * 1e9
let rc_path   = rpath_max * ac1.cs * 1e9
let cs_pf     = ac1.cs * 1e12
let short_max = dc1.rshort_max
let sample_max = tran1.rsample_max
let sample_min = tran1.rsample_min
let vgs_min = tran1.vgs_min

echo "cs_pf = $&cs_pf"
echo "r_sample_max_ohm = $&sample_max"
echo "r_sample_min_ohm = $&sample_min"
echo "boost_vgs_min_v = $&vgs_min"
echo "r_short_max_ohm = $&short_max"
echo "r_path_max_ohm = $&rpath_max"
echo "rc_sample_ns = $&rc_sample"
echo "rc_path_ns = $&rc_path"
.endc
.end
