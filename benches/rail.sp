Niptide retention rail entry testbench
* ============================================================================
* rail.sp  Retention rail through entry, with or without the array
* ============================================================================

.include ../spice/rail.spice
.include ../spice/array.spice
.include ../spice/periphery.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param t0   = 100n
.param tedge = 100p

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  {iref}
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k

* ----------------------------------------------------------------------------
* Sequencer stimulus
* ----------------------------------------------------------------------------
* Drop ends at the entry time-out plus synchronisation, the latest case, and
* VDDP is switched off 17 cycles after that, at the end of settle.
Vhdr   hdr_s  0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
Vdrop  drop_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+660n} {vdd} {t0+660n+tedge} 0)
Vlvl   lvl_s  0 pwl(0 0 {t0} 0 {t0+tedge} {deep*vdd})
Vpsw   psw_s  0 pwl(0 0 {t0+1000n} 0 {t0+1000n+tedge} {vdd})
Viso   iso_s  0 {vdd}
Rhdr   hdr_s  hdr_n  1k
Rdrop  drop_s drop   1k
Rlvl   lvl_s  lvl    1k
Rpsw   psw_s  psw_n  1k
Riso   iso_s  iso    1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------
Xrail  vddr 0 vdda vref iref hdr_n drop lvl trip rail
Xtrip  trip_y trip vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Retention load
* ----------------------------------------------------------------------------
.include common/retention_load.inc

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The 5 ns step limit keeps the comparator decision resolved during the ramp.
* Vguard was meant to hold the step to 1 ns through entry, but its pulse
* width of 0 makes ngspice hold it high from entry to the end of the run, so
* it adds one breakpoint at entry and limits no step (design notes, section
* 4.14). It stays until the rail runs are repeated without it.
Vguard guard  0     pulse(0 1m {t0} 0.5n 0.5n 0 1n 1500)
Rguard guard  0     1k
.save v(vdda) v(trip) v(xrail.gate) i(vrail)

.csparam deep = {deep}
.csparam vsup = {vdd}
.csparam t0   = {t0}
.csparam load = {load}

.control
set num_threads=1
if load > 0.5
  save v(vddp) v(state_margin)
end
tran 5n 50.2u 0 5n
rusage all
if length(time) < 100
  echo rail: ERROR transient did not run
  quit 1
end

* measures
* A failed measure keeps whatever value its name held, so every name starts
* at a sentinel and is checked before it is printed.
let level   = 0.8 - 0.2*deep
let vmid    = vsup/2
let tsettle = t0 + 1u
let tend    = t0 + 50u
let tavg    = tend - 2u
let ttrip = -1
let vlow  = -1
let vhigh = -1
let vmin  = -1
let vfin  = -1
let vtrip = -1
let irail = -1
meas tran ttrip when v(trip)=$&vmid rise=1
meas tran vlow  min v(vdda) from=$&t0 to=$&tsettle
meas tran vhigh max v(vdda) from=$&tsettle to=$&tend
meas tran vmin  min v(vdda) from=$&tsettle to=$&tend
meas tran vfin  find v(vdda) at=$&tend
meas tran irail avg i(vrail) from=$&tavg to=$&tend
if ttrip > 0
  meas tran vtrip find v(vdda) at=$&ttrip
end
if ttrip < 0 | vlow < 0 | vhigh < 0 | vmin < 0 | vfin < 0 | vtrip < 0 | irail < 0
  echo rail: ERROR a measure failed
  quit 1
end

* figures
let trip_ns = (ttrip - t0)*1e9
let settle_error_mv = 1e3*(vhigh - level)
if level - vmin > vhigh - level
  let settle_error_mv = 1e3*(level - vmin)
end
let idd_na = irail*1e9
let level_error_mv = 1e3*(vfin - level)
echo settle_error_mv = $&settle_error_mv
echo vdda_min_v = $&vlow
echo vdda_trip_v = $&vtrip
echo trip_ns = $&trip_ns
echo vdda_final_v = $&vfin
echo level_error_mv = $&level_error_mv
echo idd_na = $&idd_na

* periphery rail and stored state
if load > 0.5
  let vddp_fin = -1
  let margin_min = -1
  meas tran vddp_fin   find v(vddp) at=$&tend
  meas tran margin_min min v(state_margin) from=0 to=$&tend
  echo vddp_final_v = $&vddp_fin
  echo state_margin_min_v = $&margin_min
  if margin_min < 0
    echo rail: ERROR a cell flipped
    quit 1
  end
end
.endc

.end
