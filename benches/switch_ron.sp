* =============================================================================
* switch_ron.sp             on-resistance of the first integrator's input switches
* =============================================================================

.param vcm={vdd/2}

* ----------------------------------------------------------------- supplies
vdd   vdd 0 {vdd}
vmid  mid 0 {vcm}
vsw   in  mid 0

* ----------------------------------------------------------------- sampling gate, phase 1
* gates at the rails as the clock generator drives them
xsmp  in bs vdd 0 0 sw_tgw
isb   bs 0 1u

* ----------------------------------------------------------------- input short switches, inputs passed
* two in parallel, as int1 places them on each side
xsi1  in vs vdd 0 0 sw_tgw
xsi2  in vs vdd 0 0 sw_tgw
isv   vs 0 1u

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

* capacitance from the bottom-plate current at 1 MHz
ac lin 1 1meg 1meg
let cs = abs(imag(i(vcb))) / (2 * pi * 1meg)

* resistance over VCM - 0.25 V to VCM + 0.25 V, 1 uA forced through each switch
* The drop is 0.1 to 5 mV, so the sweep runs at a tight reltol to resolve it.
option reltol=1e-6
dc vsw -0.25 0.25 5m
let rsample = (v(in) - v(bs)) / 1u
let rshort  = (v(in) - v(vs)) / 1u
let rpath   = rsample + rshort
let rsample_max = vecmax(rsample)
let rshort_max  = vecmax(rshort)
let rpath_max   = vecmax(rpath)
let rsample_min = vecmin(rsample)
let rc_sample = rsample_max * ac1.cs * 1e9
let rc_path   = rpath_max * ac1.cs * 1e9
let cs_pf     = ac1.cs * 1e12

echo "cs_pf = $&cs_pf"
echo "r_sample_max_ohm = $&rsample_max"
echo "r_sample_min_ohm = $&rsample_min"
echo "r_short_max_ohm = $&rshort_max"
echo "r_path_max_ohm = $&rpath_max"
echo "rc_sample_ns = $&rc_sample"
echo "rc_path_ns = $&rc_path"
.endc
.end
