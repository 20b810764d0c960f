* ============================================================================
* rail_figures.inc  Rail figures of an entry transient
* ============================================================================
* Included after the transient of rail_measure.inc or rail_mismatch.sp. Needs
* tstop, tclock (the end of the host's clock) and the .csparam values deep,
* load and vsup.

.save v(vdda) v(trip) v(drop) v(psw_n) v(xrail.gate) i(vrail)

.control
rusage all

let tnow = time[length(time)-1]
if length(time) < 100 | tnow < tstop - 1n
  echo rail: ERROR transient did not run to its end
  quit 1
end

* measures
* A failed measure keeps whatever value its name held, so every name starts
* at a sentinel and is checked before it is printed.
let level = 0.8 - 0.2*deep
let vmid  = vsup/2
let t0    = -1
let ttrip = -1
let tfree = -1
let tret  = -1
meas tran t0    when v(drop)=$&vmid rise=1
meas tran ttrip when v(trip)=$&vmid rise=1
meas tran tfree when v(drop)=$&vmid fall=1
meas tran tret  when v(psw_n)=$&vmid rise=1
if t0 < 0 | ttrip < 0 | tfree < 0 | tret < 0
  echo rail: ERROR the entry did not run its course
  quit 1
end
if tret > tclock
  echo rail: ERROR retention reached after the clock stopped
  quit 1
end

let tsettle = t0 + 1u
let tend    = t0 + 50u
let tavg    = tend - 2u
let vlow  = -1
let vhigh = -1
let vmin  = -1
let vfin  = -1
let vtrip = -1
let irail = -1
meas tran vlow  min v(vdda) from=$&t0 to=$&tsettle
meas tran vhigh max v(vdda) from=$&tsettle to=$&tend
meas tran vmin  min v(vdda) from=$&tsettle to=$&tend
meas tran vfin  find v(vdda) at=$&tend
meas tran vtrip find v(vdda) at=$&ttrip
meas tran irail avg i(vrail) from=$&tavg to=$&tend
if vlow < 0 | vhigh < 0 | vmin < 0 | vfin < 0 | vtrip < 0 | irail < 0
  echo rail: ERROR a measure failed
  quit 1
end

* figures
let trip_ns = (ttrip - t0)*1e9
let release_ns = (tfree - ttrip)*1e9
let retain_ns = (tret - t0)*1e9
let settle_error_mv = 1e3*(vhigh - level)
if level - vmin > vhigh - level
  let settle_error_mv = 1e3*(level - vmin)
end
let idd_na = irail*1e9
let level_error_mv = 1e3*(vfin - level)
let trip_error_mv = 1e3*(vtrip - level)
echo settle_error_mv = $&settle_error_mv
echo vdda_min_v = $&vlow
echo vdda_trip_v = $&vtrip
echo trip_error_mv = $&trip_error_mv
echo trip_ns = $&trip_ns
echo release_ns = $&release_ns
echo retain_ns = $&retain_ns
echo vdda_final_v = $&vfin
echo level_error_mv = $&level_error_mv
echo idd_na = $&idd_na

.endc

.include state_margin.inc

.control
* periphery rail and stored state
if load > 0.5
  let vddp_fin = -1
  meas tran vddp_fin   find v(vddp) at=$&tend
  echo vddp_final_v = $&vddp_fin
  echo state_margin_min_v = $&margin_min
  if margin_min < 0
    echo rail: ERROR a cell flipped
    quit 1
  end
end
.endc
