* int1_ac.sp   first integrator loop gain
*
* ==============================================================================
* int1_ac.sp                  first integrator loop gain, both phases
* ==============================================================================

* ------------------------------------------------------------ integrator loop
* The switches are held in one phase by static gate levels. The loop is broken
* at the OTA gates (series injection, gate impedance is capacitive only) and at
* the CMFB gate. CMC gets its DC level through a 1 TH inductor. The summing
* nodes get theirs through noiseless 1 Gohm resistors instead: an inductor
* there resonates with Ci below 1 Hz and lets the input pair's gate-current
* noise integrate on the node, which swamps .noise. With about 3.5 pF on the
* node the resistor's corner lies near 50 Hz, far below the band, and it is
* open against Ci at every AC frequency used below.
.subckt int1_ac_loop vdd vss vcm vcmi vin dacp dacn ph1 ph1b ph2 ph2b injd injc inji injci dx
xbias vdd vss ibias vbp vbpc vbnc vbn bias
ibias vdd ibias 10u

* sampling caps, bottom plate to input in phase 1 and to the DAC level in phase 2
xcsp tsp bsp cap_cmim w=25.78u l=25.78u
xcsn tsn bsn cap_cmim w=25.78u l=25.78u
xs1pn vin ph1 bsp vss sg13_lv_nmos w=10u l=0.13u ng=1
xs1pp vin ph1b bsp vdd sg13_lv_pmos w=20u l=0.13u ng=1
xs1nn vin ph1 bsn vss sg13_lv_nmos w=10u l=0.13u ng=1
xs1np vin ph1b bsn vdd sg13_lv_pmos w=20u l=0.13u ng=1
xs2pn dacp ph2 bsp vss sg13_lv_nmos w=10u l=0.13u ng=1
xs2pp dacp ph2b bsp vdd sg13_lv_pmos w=20u l=0.13u ng=1
xs2nn dacn ph2 bsn vss sg13_lv_nmos w=10u l=0.13u ng=1
xs2np dacn ph2b bsn vdd sg13_lv_pmos w=20u l=0.13u ng=1
xs3p vcmi ph1 tsp vss sg13_lv_nmos w=10u l=0.13u ng=1
xs3n vcmi ph1 tsn vss sg13_lv_nmos w=10u l=0.13u ng=1
xs4p sump ph2 tsp vss sg13_lv_nmos w=10u l=0.13u ng=1
xs4n sumn ph2 tsn vss sg13_lv_nmos w=10u l=0.13u ng=1

* integrating caps
xcip sump outn cap_cmim w=36.45u l=36.45u
xcin sumn outp cap_cmim w=36.45u l=36.45u

* OTA with differential injection at its gates and CM injection at CMC.
* The gates are capacitive and comparable to the Ci path at the crossover, so
* voltage injection alone overstates the loop gain: each break also takes a
* current injection, and the two are combined after Middlebrook.
einjp xp sump injd 0 0.5
einjn xn sumn injd 0 -0.5
vmp xp gp 0
vmn xn gn 0
ginjp 0 xp inji 0 0.5
ginjn 0 xn inji 0 -0.5
einjc xc cmcf injc 0 1
vmc xc cmcg 0
ginjc 0 xc injci 0 1
xota vdd vss gp gn outp outn cmcg vbp vbpc vbnc ota1
xcmfb vdd vss outp outn cmcf vcm vbn ph1 ph1b ph2 ph2b cmfb_sc

* DC paths: VCM - VCMI across each Ci, plus the swept output offset dx
vcip outn m0p {vdd/2 - 0.3}
exp m1p m0p dx 0 1
rp m1p sump 1G noisy=0
vcin outp m0n {vdd/2 - 0.3}
exn m1n m0n dx 0 -1
rn m1n sumn 1G noisy=0
ecm cmdc 0 value={v(vbn) + (v(outp) + v(outn))/2 - v(vcm)}
lcm cmdc cmcf 1T

* next stage sampling, 0.25 pF per side, on the output in phase 1 only
xc2p t2p b2p cap_cmim w=12.88u l=12.88u
xc2n t2n b2n cap_cmim w=12.88u l=12.88u
xl1pn outp ph1 b2p vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl1pp outp ph1b b2p vdd sg13_lv_pmos w=5u l=0.13u ng=1
xl1nn outn ph1 b2n vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl1np outn ph1b b2n vdd sg13_lv_pmos w=5u l=0.13u ng=1
xl2pn dacp ph2 b2p vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl2pp dacp ph2b b2p vdd sg13_lv_pmos w=5u l=0.13u ng=1
xl2nn dacn ph2 b2n vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl2np dacn ph2b b2n vdd sg13_lv_pmos w=5u l=0.13u ng=1
xl3p vcmi ph1 t2p vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl3n vcmi ph1 t2n vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl4p vcmi ph2 t2p vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xl4n vcmi ph2 t2n vss sg13_lv_nmos w=2.5u l=0.13u ng=1
.ends

* ------------------------------------------------------------ bench levels
vdd   vdd   0 {vdd}
vcm   vcm   0 {vdd/2}
vcmi  vcmi  0 0.3
rin   vcm   vin 50
vrp   dacp1 0 {vdd/2 + 0.25}
vrn   dacn1 0 {vdd/2 - 0.25}
vrp2  dacp2 0 dc {vdd/2 + 0.25} ac 0
vrn2  dacn2 0 {vdd/2 - 0.25}
vinjd injd  0 dc 0 ac 0
vinjc injc  0 dc 0 ac 0
vinji inji  0 dc 0 ac 0
vinjci injci 0 dc 0 ac 0
vdx   dx    0 0

* phase 1 copy (xa) and phase 2 copy (xb)
xa vdd 0 vcm vcmi vin dacp1 dacn1 vdd 0 0 vdd injd injc inji injci dx int1_ac_loop
xb vdd 0 vcm vcmi vin dacp2 dacn2 0 vdd vdd 0 injd injc inji injci dx int1_ac_loop

vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=25.78u l=25.78u
btk tkel 0 v=temper+273.15
.control
set num_threads=1
op
let out_cm_v = (v(xb.outp) + v(xb.outn))/2
echo "out_cm_v = $&out_cm_v"
let cmc_v = v(xb.cmcg)
echo "cmc_v = $&cmc_v"

* OTA noise in phase 2, a .noise estimate
* Output noise of OTA1 and the bias cell, channel and flicker, 1 Hz to
* 250 kHz, referred to the modulator input by the mid-band gain Cs/Ci from
* the P-side DAC level. Switch noise is the kT/C term and is left out, and so
* is gate-current shot noise, which the modulator loop refers through
* 1/(fs Cs), about 31 kohm, where it is negligible. Noise folded by sampling
* is not included.
alter vrp2 acmag=1
ac lin 1 100k 100k
let cs_ci = abs(v(xb.outp) - v(xb.outn))
noise v(xb.outp, xb.outn) vrp2 dec 20 1 250k 1
setplot noise2
let thermal_sq = 0
let flicker_sq = 0
let terms = 0
foreach dev xota.xm0 xota.xm1 xota.xm2 xota.xm7 xota.xm8 xota.xm9 xota.xm10 xbias.xm2 xbias.xm4 xbias.xm5 xbias.xm7
  foreach gen idid ididedge igig rgate rsource rdrain rbulk rwell rjund rjuns
    unlet part
    let part = onoise_total_n.xb.{$dev}.nsg13_lv_pmos_{$gen}
    let thermal_sq = thermal_sq + part^2
    let terms = terms + 1 + 0*part
  end
  unlet part
  let part = onoise_total_n.xb.{$dev}.nsg13_lv_pmos_flicker
  let flicker_sq = flicker_sq + part^2
  let terms = terms + 1 + 0*part
end
foreach dev xota.xm3 xota.xm4 xota.xm5 xota.xm6 xbias.xm0 xbias.xm1 xbias.xm3 xbias.xm6 xbias.xm8 xbias.xm9
  foreach gen idid ididedge igig rgate rsource rdrain rbulk rwell rjund rjuns
    unlet part
    let part = onoise_total_n.xb.{$dev}.nsg13_lv_nmos_{$gen}
    let thermal_sq = thermal_sq + part^2
    let terms = terms + 1 + 0*part
  end
  unlet part
  let part = onoise_total_n.xb.{$dev}.nsg13_lv_nmos_flicker
  let flicker_sq = flicker_sq + part^2
  let terms = terms + 1 + 0*part
end
let noise_thermal_uv = sqrt(thermal_sq)*1e6/ac1.cs_ci
let noise_inband_uv = sqrt(thermal_sq + flicker_sq)*1e6/ac1.cs_ci
let gain_cs_ci = ac1.cs_ci
echo "gain_cs_ci = $&gain_cs_ci"
echo "noise_thermal_uv = $&noise_thermal_uv"
* every generator must have been found, or no figure is printed
if terms = 231
  echo "noise_inband_uv = $&noise_inband_uv"
else
  echo "noise terms found: $&terms of 231"
end
alter vrp2 acmag=0

* differential loop in both phases: voltage, then current injection
alter vinjd acmag=1
ac dec 40 1k 10G
let tva = -(v(xa.sump) - v(xa.sumn))/(v(xa.gp) - v(xa.gn))
let tvb = -(v(xb.sump) - v(xb.sumn))/(v(xb.gp) - v(xb.gn))
let ga = (v(xa.outp) - v(xa.outn))/(v(xa.gp) - v(xa.gn))
let gb = (v(xb.outp) - v(xb.outn))/(v(xb.gp) - v(xb.gn))
let gadb = db(ga)
let gbdb = db(gb)
meas ac gain_a find gadb at=1k
meas ac gain_b find gbdb at=1k
let dc_gain_db = min(gain_a, gain_b)
echo "dc_gain_db = $&dc_gain_db"
set plotv = $curplot
alter vinjd acmag=0
alter vinji acmag=1
ac dec 40 1k 10G
let tia = (e.xa.einjp#branch - e.xa.einjn#branch)/(v.xa.vmp#branch - v.xa.vmn#branch)
let tib = (e.xb.einjp#branch - e.xb.einjn#branch)/(v.xb.vmp#branch - v.xb.vmn#branch)
let tva = {$plotv}.tva
let tvb = {$plotv}.tvb
let ta = (tva*tia - 1)/(tva + tia + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let ma = db(ta)
let mb = db(tb)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
meas ac ugf_a when ma=0
meas ac ugf_b when mb=0
meas ac ph_a find pa when ma=0
meas ac ph_b find pb when mb=0
let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let pm_deg = min(pm_a, pm_b)
let ugf_mhz = ugf_b/1e6
let ugf_p1_mhz = ugf_a/1e6
echo "pm_p1_deg = $&pm_a"
echo "pm_p2_deg = $&pm_b"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_p1_mhz = $&ugf_p1_mhz"

* common-mode loop in both phases: voltage, then current injection
alter vinji acmag=0
alter vinjc acmag=1
ac dec 40 1k 10G
let cva = -v(xa.cmcf)/v(xa.cmcg)
let cvb = -v(xb.cmcf)/v(xb.cmcg)
set plotc = $curplot
alter vinjc acmag=0
alter vinjci acmag=1
ac dec 40 1k 10G
let cia = e.xa.einjc#branch/v.xa.vmc#branch
let cib = e.xb.einjc#branch/v.xb.vmc#branch
let cva = {$plotc}.cva
let cvb = {$plotc}.cvb
let ca = (cva*cia - 1)/(cva + cia + 2)
let cb = (cvb*cib - 1)/(cvb + cib + 2)
let cma = db(ca)
let cmb = db(cb)
let cpa = 180/pi*cph(ca)
let cpb = 180/pi*cph(cb)
meas ac cugf_a when cma=0
meas ac cugf_b when cmb=0
meas ac cph_a find cpa when cma=0
meas ac cph_b find cpb when cmb=0
let cm_pm_a = 180 + cph_a
let cm_pm_b = 180 + cph_b
let cm_pm_deg = min(cm_pm_a, cm_pm_b)
let cm_ugf_mhz = min(cugf_a, cugf_b)/1e6
echo "cm_pm_p1_deg = $&cm_pm_a"
echo "cm_pm_p2_deg = $&cm_pm_b"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
alter vinjci acmag=0

* gain against output level, phase 2 copy
dc vdx -0.40 0.40 0.005
let vod = v(xb.outp) - v(xb.outn)
let vid = v(xb.gp) - v(xb.gn)
let adc = deriv(vod)/deriv(vid)
let adcdb = db(adc)
meas dc gain_p034_db find adcdb when vod=0.68
meas dc gain_m034_db find adcdb when vod=-0.68
echo "gain_p034_db = $&gain_p034_db"
echo "gain_m034_db = $&gain_m034_db"

* measured Cs and temperature at this corner, for kT/C
let tkv = v(tkel)[0]
set tks = $&tkv
ac lin 1 1meg 1meg
let cs_val = abs(imag(i(vct)))/(2*pi*1e6)
let cs_pf = cs_val*1e12
echo "cs_pf = $&cs_pf"

* kT/C of both sides and both phases, in band: sqrt(4kT/(Cs OSR))
let ktc_uv = sqrt(4*1.380649e-23*$tks/(cs_val*64))*1e6
echo "ktc_uv = $&ktc_uv"


.endc
.end
