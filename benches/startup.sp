Niptide regulator bias start-up from iref = 0
* ============================================================================
* startup.sp  Regulator bias start-up from iref = 0
* ============================================================================

.include ../spice/rail.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* iref is stepped from 0 at t = 0 with the rail active, and each bias node
* is timed against its value at tbias.
.param tedge = 100p
.param tbias = 1m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  pwl(0 0 {tedge} {iref})
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k

* ----------------------------------------------------------------------------
* Sequencer state
* ----------------------------------------------------------------------------
Vhdr   hdr_s  0     0
Vdrop  drop_s 0     0
Vlvl   lvl_s  0     {deep*vdd}
Rhdr   hdr_s  hdr_n 1k
Rdrop  drop_s drop  1k
Rlvl   lvl_s  lvl   1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------
Xrail  vddr 0 vdda vref iref hdr_n drop lvl trip rail
Xtrip  trip_y trip vdd 0 sg13g2_inv_1
Rload  vdda   0     1e12

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(iref) v(xrail.tail) v(xrail.gate)

.csparam tbias = {tbias}

.control
set num_threads=1
tran 20n $&tbias 0 20n
if length(time) < 100
  echo startup: ERROR transient did not run
  quit 1
end

* settling times
* A node is settled from its last crossing of either edge of a 1 mV band
* about its value at tbias. On iref 1 mV is about 3 % of the subthreshold
* tail current. A band edge that is never crossed leaves its time at 0.
let tol = 1m
let last = length(time) - 1
let settle = vector(3)
let k = 0
foreach node iref xrail.tail xrail.gate
  let wave = v($node)
  let upper = wave[last] + tol
  let lower = wave[last] - tol
  let tup = 0
  let tlow = 0
  meas tran tup  when v($node)=$&upper cross=last
  meas tran tlow when v($node)=$&lower cross=last
  let settle[k] = tup
  if tlow > tup
    let settle[k] = tlow
  end
  let k = k + 1
end

* figures
let iref_us = settle[0]*1e6
let tail_us = settle[1]*1e6
let gate_us = settle[2]*1e6
let bias_us = vecmax(settle)*1e6
let limit_us = 0.9*tbias*1e6
if bias_us >= limit_us
  echo startup: ERROR a bias node has not settled by tbias
  quit 1
end
let viref = v(iref)[last]
let vtail = v(xrail.tail)[last]
let vgate = v(xrail.gate)[last]
echo bias_settle_us = $&bias_us
echo iref_settle_us = $&iref_us
echo tail_settle_us = $&tail_us
echo gate_settle_us = $&gate_us
echo iref_final_v = $&viref
echo tail_final_v = $&vtail
echo gate_final_v = $&vgate
.endc

.end
