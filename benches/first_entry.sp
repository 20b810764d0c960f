Niptide first retention entry after regulator start-up
* ============================================================================
* first_entry.sp  First retention entry after iref is applied
* ============================================================================

.include ../spice/rail.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* iref is stepped from 0 at t = 0, and the entry of the rail bench starts
* tentry later.
.param tedge = 100p
.param t0    = {tentry}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  pwl(0 0 {tedge} {iref})
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k

* ----------------------------------------------------------------------------
* Sequencer stimulus
* ----------------------------------------------------------------------------
* as in the rail bench, drop at the latest entry time-out
Vhdr   hdr_s  0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
Vdrop  drop_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+660n} {vdd} {t0+660n+tedge} 0)
Vlvl   lvl_s  0 pwl(0 0 {t0} 0 {t0+tedge} {deep*vdd})
Rhdr   hdr_s  hdr_n  1k
Rdrop  drop_s drop   1k
Rlvl   lvl_s  lvl    1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------
Xrail  vddr 0 vdda vref iref hdr_n drop lvl trip rail
Xtrip  trip_y trip vdd 0 sg13g2_inv_1
Rload  vdda   0     1e12

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A breakpoint every nanosecond from 60 ns after entry to the entry time-out
* keeps the time steps through the comparator's decision under 0.4 ns, as
* in the rail benches.
Vwin   win    0     pulse(0 1m {t0+60n} 1n 1n 1n 3n 214)
Rwin   win    0     1k
.save v(vdda) v(trip) v(iref)

.csparam deep = {deep}
.csparam vsup = {vdd}
.csparam t0   = {t0}

.control
set num_threads=1
let tstop = t0 + 50.2u
tran 5n $&tstop 0 5n
if length(time) < 100
  echo first_entry: ERROR transient did not run
  quit 1
end

* measures
let level   = 0.8 - 0.2*deep
let vmid    = vsup/2
let tsettle = t0 + 1u
let tend    = t0 + 50u
let ttrip = -1
let vhigh = -1
let vmin  = -1
let vfin  = -1
let vbias = -1
meas tran ttrip when v(trip)=$&vmid rise=1
meas tran vhigh max v(vdda) from=$&tsettle to=$&tend
meas tran vmin  min v(vdda) from=$&tsettle to=$&tend
meas tran vfin  find v(vdda) at=$&tend
meas tran vbias find v(iref) at=$&t0
if ttrip < 0 | vhigh < 0 | vmin < 0 | vfin < 0 | vbias < 0
  echo first_entry: ERROR a measure failed
  quit 1
end

* figures
let entry_us = t0*1e6
let trip_ns = (ttrip - t0)*1e9
let settle_error_mv = 1e3*(vhigh - level)
if level - vmin > vhigh - level
  let settle_error_mv = 1e3*(level - vmin)
end
let level_error_mv = 1e3*(vfin - level)
echo entry_us = $&entry_us
echo iref_at_entry_v = $&vbias
echo trip_ns = $&trip_ns
echo settle_error_mv = $&settle_error_mv
echo level_error_mv = $&level_error_mv
.endc

.end
