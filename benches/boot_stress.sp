* =============================================================================
* boot_stress.sp           edge stress on the bootstrapped sampling gate
* =============================================================================

.param vcm={vdd/2}
.param tck=31.25n

* ----------------------------------------------------------------- one input level
* Each level has its own clock generator, driven as in switch_ron, so every
* sampling gate sees the same phase edges. The input reaches A through the
* two static short gates of int1, and B carries Cs with the DAC switches,
* whose level alternates between VREFP and VREFN every cycle.
.subckt boot_level vdd vin=0.6
* rails copied inside, so that every node of a pair is named in the level
vdd_copy dd  vdd 0
vss_copy ss  0   0

vclk  clk_s 0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
rclk  clk_s clk 50
cclk  clk   0   1p
xclk  dd ss clk p1 enb ene p2 p2b p2e clkgen

* D moves in phase 1. At a quarter period the transient stopped at both
* slow corners with a timestep of 6e-24 s on its falling edge, so it moves
* at 0.3 of the period instead.
vd    d_s   0 pulse(0 {vdd} {0.3*tck} 100p 100p {tck-100p} {2*tck})
rd    d_s   d 50
vdb   db_s  0 pulse({vdd} 0 {0.3*tck} 100p 100p {tck-100p} {2*tck})
rdb   db_s  db 50
xdac  dd ss p2 d db dp dpb dn dnb dacdrv

vrp   vrefp_s 0 {vcm+0.25}
rrp   vrefp_s vrefp 10
vrn   vrefn_s 0 {vcm-0.25}
rrn   vrefn_s vrefn 10
vtop  top_s 0 0.30
rtop  top_s top 10
vin   in_s  0 {vin}
rin   in_s  in 50

xsi1  in a dd ss ss sw_tgw
xsi2  in a dd ss ss sw_tgw
xdut  a b ene enb dd ss sw_boot
xdp   b vrefp dpb dd sw_pw
xdn   b vrefn dn  ss sw_nw
xcs1  top b cap_cmim w=12.86u l=12.86u m=1
xcs2  top b cap_cmim w=12.86u l=12.86u m=1
xcs3  top b cap_cmim w=12.86u l=12.86u m=1
xcs4  top b cap_cmim w=12.86u l=12.86u m=1
.ends

vdd   vdd 0 {vdd}
xlo   vdd boot_level vin={vcm-0.25}
xmid  vdd boot_level vin={vcm}
xhi   vdd boot_level vin={vcm+0.25}

* ----------------------------------------------------------------- analysis
.control
set num_threads=1

* every gate, drain and source pair of sw_boot: device, pair, plus node, minus node
set pairs = ( MT gs xdut.g dd MT gd xdut.g xdut.ct MT ds xdut.ct dd
+ MNP gd xdut.g xdut.n MNP gs xdut.g xdut.ct MNP ds xdut.n xdut.ct
+ MP gd xdut.n xdut.g MP gs xdut.n xdut.ct MP ds xdut.g xdut.ct
+ MND gd ene xdut.n MND gs ene xdut.cb MND ds xdut.n xdut.cb
+ MNH gd xdut.g xdut.n MNH gs xdut.g xdut.cb MNH ds xdut.n xdut.cb
+ MI gd xdut.g xdut.cb MI gs xdut.g a MI ds xdut.cb a
+ MC gd dd xdut.g MC gs dd xdut.x MC ds xdut.g xdut.x
+ MOF gd enb xdut.x MOF gs enb ss MOF ds xdut.x ss
+ MS gd xdut.g b MS gs xdut.g a MS ds b a
+ MB gd enb xdut.cb MB gs enb ss MB ds xdut.cb ss )

* NMOS whose source is not the substrate: device, gate, drain, source
* Gate to bulk counts only while the gate is below both source and drain.
* Above them a channel or depletion layer takes up the rest, and the oxide
* sees the gate to source or drain, which are counted above. The PMOS bulks
* are their sources.
set bulks = ( MND ene xdut.n xdut.cb MNH xdut.g xdut.n xdut.cb
+ MI xdut.g xdut.cb a MC dd xdut.g xdut.x MS xdut.g b a )

set levels = ( lo mid hi )
set offsets = ( -0.25 0 0.25 )

save vdd
foreach level lo mid hi
  foreach node a b ene enb dd ss xdut.g xdut.ct xdut.cb xdut.n xdut.x
    save x{$level}.{$node}
  end
end

* The first cycle starts from zero (uic) and charges the boost capacitor, so
* its edges are left out: the window opens in mid phase 2 of that cycle,
* and four turn-on and four turn-off edges follow.
let period = 31.25e-9
let stop = 4.75 * period
option reltol=1e-4
tran 5p $&stop uic
let window = time ge 0.75 * period
let vdd = v(vdd)[0]

* largest pair at each level, then over the levels
* Vector names read through $& are kept free of underscores, which end a
* variable's name there.
let worst = 0
set worstname = none
let rank = 1
while rank le 3
  set level = $levels[$&rank]
  set offset = $offsets[$&rank]
  let levelworst = 0
  set levelname = none
  echo "input VCM $offset V"
  let entry = 0
  while entry lt $#pairs
    let first = entry + 1
    let second = entry + 2
    let third = entry + 3
    let fourth = entry + 4
    set device = $pairs[$&first]
    set pair = $pairs[$&second]
    set plus = $pairs[$&third]
    set minus = $pairs[$&fourth]
    let stress = vecmax(abs(v(x{$level}.{$plus}) - v(x{$level}.{$minus})) * window)
    if stress > vdd
      echo "  over VDD: $device $pair $&stress V"
    end
    if stress > levelworst
      let levelworst = stress
      set levelname = "$device $pair"
    end
    let entry = entry + 4
  end
  let entry = 0
  while entry lt $#bulks
    let first = entry + 1
    let second = entry + 2
    let third = entry + 3
    let fourth = entry + 4
    set device = $bulks[$&first]
    set gate = $bulks[$&second]
    set drain = $bulks[$&third]
    set source = $bulks[$&fourth]
    let vg = v(x{$level}.{$gate})
    let off = (vg le v(x{$level}.{$drain})) * (vg le v(x{$level}.{$source}))
    let stress = vecmax(abs(vg - v(x{$level}.ss)) * off * window)
    if stress > vdd
      echo "  over VDD: $device gb $&stress V"
    end
    if stress > levelworst
      let levelworst = stress
      set levelname = "$device gb"
    end
    let entry = entry + 4
  end
  echo "  worst pair $levelname, $&levelworst V"
  if levelworst > worst
    let worst = levelworst
    set worstname = "$levelname at VCM $offset V"
  end
  let rank = rank + 1
end

echo "worst pair: $worstname"
echo "max_oxide_v = $&worst"
.endc
.end
