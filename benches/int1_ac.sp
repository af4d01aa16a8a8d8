* int1_ac: first integrator loop gain, gain table and noise in both phases
*
* ==============================================================================
* int1_ac.sp                  deck template of the int1_ac command bench
* ==============================================================================
* benches/int1_ac.py fills in the @NAME@ fields: the corner's header and
* cells, the integrator with its loop broken at the OTA gates and at CMC
* (int1_open), the second integrator with DC paths added (int2_held), the
* sampling capacitor of int1 alone (int1_cs), and the two instance lines.

.include @HEADER@
.include @NETLIST@

@SUBCIRCUITS@

* ------------------------------------------------------------ one frozen copy
* int1 as drawn, biased by its own bias cell and loaded by int2, which samples
* its output in phase 1. The switches are held by static clock levels.
.subckt int1_ac_copy vdd vss vcm vcmi vin vrefp vrefn vtrimp vtrimn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb injd inji injc injci dx
xbias vdd vss ibias vbp vbpc vbnc vbn bias
ibias vdd ibias 10u
@INT1@
@INT2@
.ends

* ------------------------------------------------------------ bench levels
vdd   vdd    0 {vdd}
vcm   vcm    0 {vdd/2}
vcmi  vcmi   0 0.3
rin   vcm    vin 50
vrp   vrefp  0 dc {vdd/2 + 0.25} ac 0
vrn   vrefn  0 {vdd/2 - 0.25}
vtp   vtrimp 0 {vdd/2 + 0.03125}
vtn   vtrimn 0 {vdd/2 - 0.03125}
vinjd injd   0 dc 0 ac 0
vinji inji   0 dc 0 ac 0
vinjc injc   0 dc 0 ac 0
vinjci injci 0 dc 0 ac 0
vdx   dx     0 0

* phase 1 copy (xa): P1, P1E high, DAC switches open
xa vdd 0 vcm vcmi vin vrefp vrefn vtrimp vtrimn
+ vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd injd inji injc injci dx int1_ac_copy
* phase 2 copy (xb): P2, P2E high, D = 1 so BPP takes VREFP
xb vdd 0 vcm vcmi vin vrefp vrefn vtrimp vtrimn
+ 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd injd inji injc injci dx int1_ac_copy

* sampling capacitor of one side, for kT/C
vct ct 0 dc 0 ac 1
xct ct 0 int1_cs

.control
set num_threads=1
op
let out_cm_v = (v(xb.outp) + v(xb.outn))/2
echo "out_cm_v = $&out_cm_v"
let cmc_v = v(xb.xint1.cmc)
echo "cmc_v = $&cmc_v"

* ------------------------------------------------------------ noise, phase 2
* Noise of every device on the top plates of Cs, whose voltage at the end of
* phase 2 sets the charge that they keep. Over the gain from a source in
* series with the OTA gates it is referred to the gates. The sweep reaches
* 100 GHz, past the top-plate switch's corner, so that the white part is
* whole. Noise runs right after the operating point.
alter vinjd acmag=1
noise v(xb.xint1.tpp, xb.xint1.tpn) vinjd dec 20 100 100G 1
setplot noise1
write noise.raw

* ------------------------------------------------------------ summing-node transfers
* gate injection: output and summing node of both copies
ac lin 1 100k 100k
write transfer.raw v(xb.outp) v(xb.outn) v(xb.xint1.sump) v(xb.xint1.sumn) v(xa.outp) v(xa.outn) v(xa.xint1.sump) v(xa.xint1.sumn)
alter vinjd acmag=0
* DAC drive on the P-side sampling capacitor, phase 2
alter vrp acmag=1
ac lin 1 100k 100k
write dac.raw v(xb.outp) v(xb.outn) v(xb.xint1.sump) v(xb.xint1.sumn) v(vrefp)
alter vrp acmag=0

* ------------------------------------------------------------ differential loop, both phases
* voltage injection, then current injection, combined after Middlebrook
alter vinjd acmag=1
ac dec 40 1k 10G
let tva = -(v(xa.xint1.sump) - v(xa.xint1.sumn))/(v(xa.xint1.gatep) - v(xa.xint1.gaten))
let tvb = -(v(xb.xint1.sump) - v(xb.xint1.sumn))/(v(xb.xint1.gatep) - v(xb.xint1.gaten))
let ga = (v(xa.outp) - v(xa.outn))/(v(xa.xint1.gatep) - v(xa.xint1.gaten))
let gb = (v(xb.outp) - v(xb.outn))/(v(xb.xint1.gatep) - v(xb.xint1.gaten))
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
let tia = (e.xa.xint1.einjp#branch - e.xa.xint1.einjn#branch)/(v.xa.xint1.vgatep#branch - v.xa.xint1.vgaten#branch)
let tib = (e.xb.xint1.einjp#branch - e.xb.xint1.einjn#branch)/(v.xb.xint1.vgatep#branch - v.xb.xint1.vgaten#branch)
let tva = {$plotv}.tva
let tvb = {$plotv}.tvb
let ta = (tva*tia - 1)/(tva + tia + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
write loop.raw ta tb
let ma = db(ta)
let mb = db(tb)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
* A loop whose gain is below unity at 1 kHz has no unity-gain frequency and
* no phase margin; its low-frequency gain is printed and the crossing is not
* sought, so that the script can say so instead of failing on a measure.
meas ac lf_a find ma at=1k
meas ac lf_b find mb at=1k
echo "loop_lf_p1_db = $&lf_a"
echo "loop_lf_p2_db = $&lf_b"
let lf_min = min(lf_a, lf_b)
if lf_min > 0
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
end
alter vinji acmag=0

* ------------------------------------------------------------ common-mode loop, both phases
alter vinjc acmag=1
ac dec 40 1k 10G
let cva = -v(xa.xint1.cmc)/v(xa.xint1.gatec)
let cvb = -v(xb.xint1.cmc)/v(xb.xint1.gatec)
set plotc = $curplot
alter vinjc acmag=0
alter vinjci acmag=1
ac dec 40 1k 10G
let cia = e.xa.xint1.einjc#branch/v.xa.xint1.vgatec#branch
let cib = e.xb.xint1.einjc#branch/v.xb.xint1.vgatec#branch
let cva = {$plotc}.cva
let cvb = {$plotc}.cvb
let ca = (cva*cia - 1)/(cva + cia + 2)
let cb = (cvb*cib - 1)/(cvb + cib + 2)
let cma = db(ca)
let cmb = db(cb)
let cpa = 180/pi*cph(ca)
let cpb = 180/pi*cph(cb)
* as for the differential loop
meas ac clf_a find cma at=1k
meas ac clf_b find cmb at=1k
echo "cm_lf_p1_db = $&clf_a"
echo "cm_lf_p2_db = $&clf_b"
let clf_min = min(clf_a, clf_b)
if clf_min > 0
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
end
alter vinjci acmag=0

* ------------------------------------------------------------ sampling capacitor
ac lin 1 1meg 1meg
let cs_pf = abs(imag(i(vct)))/(2*pi*1e6)*1e12
echo "cs_pf = $&cs_pf"

* ------------------------------------------------------------ gain against output level, phase 2
dc vdx -0.6 0.6 0.005
write level.raw v(xb.outp) v(xb.outn) v(xb.xint1.gatep) v(xb.xint1.gaten)
.endc
.end
