* int2_ac.sp   second integrator loop gain
*
* ==============================================================================
* int2_ac.sp                  second integrator loop gain, gain table, capacitances
* ==============================================================================

* ------------------------------------------------------------ integrator loop
* The switches are held in one phase by static gate levels. The loop is broken
* at the OTA gates (series injection, gate impedance is capacitive only) and at
* the CMFB gate. The summing nodes and CMC get their DC levels through 1 GH
* inductors, which are open at every analysis frequency used below.
.subckt int2_ac_loop vdd vss vcm vcmi vin dacp dacn ph1 ph1b ph2 ph2b injd injc inji injci dx
xbias vdd vss ibias vbp vbpc vbnc vbn bias
ibias vdd ibias 10u

* sampling caps, bottom plate to input in phase 1 and to the DAC level in phase 2
xcsp tsp bsp cap_cmim w=12.88u l=12.88u
xcsn tsn bsn cap_cmim w=12.88u l=12.88u
xs1pn vin ph1 bsp vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs1pp vin ph1b bsp vdd sg13_lv_pmos w=5u l=0.13u ng=1
xs1nn vin ph1 bsn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs1np vin ph1b bsn vdd sg13_lv_pmos w=5u l=0.13u ng=1
xs2pn dacp ph2 bsp vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs2pp dacp ph2b bsp vdd sg13_lv_pmos w=5u l=0.13u ng=1
xs2nn dacn ph2 bsn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs2np dacn ph2b bsn vdd sg13_lv_pmos w=5u l=0.13u ng=1
xs3p vcmi ph1 tsp vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs3n vcmi ph1 tsn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs4p sump ph2 tsp vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xs4n sumn ph2 tsn vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* integrating caps
xcip sump outn cap_cmim w=18.2u l=18.2u
xcin sumn outp cap_cmim w=18.2u l=18.2u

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
xota vdd vss gp gn outp outn cmcg vbp vbpc vbnc ota2
xcmfb vdd vss outp outn cmcf vcm vbn ph1 ph1b ph1 ph2 ph2b cmfb_sc2

* DC paths: VCM - VCMI across each Ci, plus the swept output offset dx
vcip outn m0p {vdd/2 - 0.3}
exp m1p m0p dx 0 1
lp m1p sump 1T
vcin outp m0n {vdd/2 - 0.3}
exn m1n m0n dx 0 -1
ln m1n sumn 1T
ecm cmdc 0 value={v(vbn) + (v(outp) + v(outn))/2 - v(vcm)}
lcm cmdc cmcf 1T

* comparator input and wire, about 20 fF per side
xcmpp outp vss cap_cmim w=3.6u l=3.6u
xcmpn outn vss cap_cmim w=3.6u l=3.6u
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
xa vdd 0 vcm vcmi vin dacp1 dacn1 vdd 0 0 vdd injd injc inji injci dx int2_ac_loop
xb vdd 0 vcm vcmi vin dacp2 dacn2 0 vdd vdd 0 injd injc inji injci dx int2_ac_loop


.control
set num_threads=1
op
let out_cm_v = (v(xb.outp) + v(xb.outn))/2
echo "out_cm_v = $&out_cm_v"
let cmc_v = v(xb.cmcg)
echo "cmc_v = $&cmc_v"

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

* ------------------------------------------------------------ summing-node transfers
* Read by benches/int2_post.py for the capacitance ratios. Gate injection
* gives output and summing node of both copies, the DAC drive on the P-side
* sampling capacitor in phase 2 adds Cs/Ci.
alter vinjd acmag=1
ac lin 1 100k 100k
write transfer.raw v(xb.outp) v(xb.outn) v(xb.sump) v(xb.sumn) v(xa.outp) v(xa.outn) v(xa.sump) v(xa.sumn)
alter vinjd acmag=0
alter vrp2 acmag=1
ac lin 1 100k 100k
write dac.raw v(xb.outp) v(xb.outn) v(xb.sump) v(xb.sumn) v(dacp2)
alter vrp2 acmag=0

* ------------------------------------------------------------ gain against output level, phase 2
dc vdx -0.6 0.6 0.005
write level.raw v(xb.outp) v(xb.outn) v(xb.gp) v(xb.gn)
.endc
.end
