* =============================================================================
* comp.sp                  comparator decision time, sign and output overlap
* =============================================================================

.param vcm={vdd/2}

* ----------------------------------------------------------------- supplies
vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   vcm 0 {vcm}

* ----------------------------------------------------------------- input
* Every 1 mV test cycle follows a 0.5 V decision of the opposite sign, so every
* test decision must flip D and DB, which leaves a falling edge to time.
* First half: +1 mV after -0.5 V; second half: -1 mV after +0.5 V.
vdiff diff 0 PWL(
+    0.0000n -0.500    33.4375n -0.500    33.5375n  0.001    64.6875n  0.001
+   64.7875n -0.500    95.9375n -0.500    96.0375n  0.001   127.1875n  0.001
+  127.2875n -0.500   158.4375n -0.500   158.5375n  0.001   189.6875n  0.001
+  189.7875n -0.500   220.9375n -0.500   221.0375n  0.001   252.1875n  0.001
+  252.2875n -0.500   283.4375n -0.500   283.5375n  0.001   314.6875n  0.001
+  314.7875n -0.500   345.9375n -0.500   346.0375n  0.001   377.1875n  0.001
+  377.2875n -0.500   408.4375n -0.500   408.5375n  0.001   439.6875n  0.001
+  439.7875n -0.500   470.9375n -0.500   471.0375n  0.001   502.1875n  0.001
+  502.2875n  0.500   533.4375n  0.500   533.5375n -0.001   564.6875n -0.001
+  564.7875n  0.500   595.9375n  0.500   596.0375n -0.001   627.1875n -0.001
+  627.2875n  0.500   658.4375n  0.500   658.5375n -0.001   689.6875n -0.001
+  689.7875n  0.500   720.9375n  0.500   721.0375n -0.001   752.1875n -0.001
+  752.2875n  0.500   783.4375n  0.500   783.5375n -0.001   814.6875n -0.001
+  814.7875n  0.500   845.9375n  0.500   846.0375n -0.001   877.1875n -0.001
+  877.2875n  0.500   908.4375n  0.500   908.5375n -0.001   939.6875n -0.001
+  939.7875n  0.500   970.9375n  0.500   971.0375n -0.001 )
ep    srcp vcm diff 0  0.5
en    srcn vcm diff 0 -0.5

* INT2 output: series resistance and its integrating capacitance
rsrcp srcp inp 1k
rsrcn srcn inn 1k
cintp inp  0   0.5p
cintn inn  0   0.5p

* ----------------------------------------------------------------- phases
* P1 and P2 of a 32 MHz clock, 0.6 ns non-overlap, 100 ps edges
vp1   p1src 0 PULSE(0 {vdd} 10n   100p 100p 14.9n  31.25n)
vp2   p2src 0 PULSE(0 {vdd} 25.7n 100p 100p 14.75n 31.25n)
rp1   p1src p1 100
rp2   p2src p2 100

* ----------------------------------------------------------------- device
xdut  vdd vss inp inn p1 d db comp

* ----------------------------------------------------------------- load
* DAC switch drives plus about 20 fF of wire on each output
xdrv  vdd vss p2 d db dp dpb dn dnb dacdrv
cwd   d   0 20f
cwdb  db  0 20f
cdp   dp  0 150f
cdpb  dpb 0 150f
cdn   dn  0 150f
cdnb  dnb 0 150f

* ----------------------------------------------------------------- analysis
.control
set num_threads=1
save v(vdd) v(p1) v(d) v(db) v(diff)
tran 10p 1010n

linearize v(vdd) v(p1) v(d) v(db) v(diff)
let half    = v(vdd)[0]/2
let period  = 31.25n
let first   = 10n
let ncycle  = 32
let dt      = 10p
let p1v     = v(p1)
let dv      = v(d)
let dbv     = v(db)
let diffv   = v(diff)
let window  = floor(14.5n/dt)

* decision per cycle
let worst   = 0
let wrong   = 0
let previous = 0
let k = 0
while k < ncycle
  let nominal = first + k*period
  let i0      = floor((nominal - 0.5n)/dt)
  let rising  = i0 + mean(p1v[i0,i0+150] lt half)*151
  let j1      = rising + window
  let dwin    = dv[rising,j1]
  let dbwin   = dbv[rising,j1]
  let last    = length(dwin) - 1
  let delay   = 0
  let edge    = 0
  if (dwin[0] gt half) & (dwin[last] lt half)
    let delay = mean(dwin gt half)*length(dwin)*dt
    let edge  = 1
  end
  if (dbwin[0] gt half) & (dbwin[last] lt half)
    let delay = mean(dbwin gt half)*length(dbwin)*dt
    let edge  = 1
  end

* a sign change with no edge failed to decide
  let expect  = diffv[floor((nominal + 5n)/dt)] gt 0
  let settled = dv[floor((nominal + 20n)/dt)] gt half
  let lowd    = dv[floor((nominal + 20n)/dt)] lt half
  let lowdb   = dbv[floor((nominal + 20n)/dt)] lt half
  let change  = (k gt 0) & (expect ne previous)
  if (settled ne expect) | (lowd eq lowdb) | (change & (edge eq 0))
    let wrong = wrong + 1
  end
  let previous = expect
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end

* overlap check
* The count starts after the first decision because the latch powers up undefined.
let start  = floor((first + 15n)/dt)
let stop   = length(dv) - 1
let dhigh  = dv[start,stop] gt half
let dbhigh = dbv[start,stop] gt half
let both   = mean(dhigh*dbhigh)*length(dhigh)

let decision = worst*1e9
echo "decision_ns = $&decision"
echo "wrong_decisions = $&wrong"
echo "both_high = $&both"
.endc

.end
