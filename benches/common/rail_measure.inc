* ============================================================================
* rail_measure.inc  Entry transient and rail figures
* ============================================================================
* Included by the rail bench, the time-out case and the mismatch samples;
* with derived = 1 the deck drives the rail from sources in place of the
* sequencer (rail_mismatch.sp), which the trip stage sets.

.save v(vdda) v(trip) v(drop) v(psw_n) v(xrail.gate) i(vrail)

.control
set num_threads=1
* With the array a pivot threshold of 1e-5 in place of 1e-3 lets Sparse
* order for less fill-in: 47,511 non-zeroes against 111,307 at tt deep 0,
* with the same figures at half the CPU. Without it the runs keep 1e-3:
* there the threshold only moved the step history, and one of 60 mismatch
* runs stopped at the trip (design notes, section 4.25).
if load > 0.5
  save v(vddp)
  option pivrel=1e-5
end
* entry in stages
* The transient stops at three events to move the breakpoint trains. The
* window train starts once VDDA is 100 mV above the level, well before the
* comparator's 12 to 18 ns decision, and ends 10 ns after the trip. One
* cycle after psw_n rises the clock and the edge train end, because in
* RETAIN the always-on clock gate already holds the sequencer's clock. Past
* that point nothing switches, and tmax sets the step.
let tstop  = 50.3u
let vopen  = 0.9 - 0.2*deep
let vhalf  = vsup/2
let tnow   = 0
let twin   = 0
let tclock = 0
stop when v(vdda) < $&vopen
tran 5n $&tstop 0 $&tmax

let tnow = time[length(time)-1]
if tnow < tstop
  let twin = tnow
  alter @vwin[pulse] = [ 0 1m $&twin 1n 1n 1n 3n 0 ]
  delete all
  stop when v(trip) > $&vhalf
  resume
end

let tnow = time[length(time)-1]
if tnow < tstop
  let nwin = ceil((tnow + 10n - twin)/3n)
  alter @vwin[pulse] = [ 0 1m $&twin 1n 1n 1n 3n $&nwin ]
  if derived > 0.5
    * sources in place of the sequencer (rail_mismatch.sp): drop falls 0.32 ns
    * after the third clock edge (half VDD, 10 ns and every 20 ns after) that
    * follows the trip, and psw_n rises 0.87 ns after the 16th edge after that
    let ttrip_at = -1
    meas tran ttrip_at when v(trip)=$&vhalf rise=1
    if ttrip_at < 0
      echo rail: ERROR no trip crossing at the trip stop
      quit 1
    end
    let tedge3 = 10n + 20n*(ceil((ttrip_at - 10n)/20n) + 2)
    let dropw = tedge3 + 0.27n - 70.70n - 100p
    let tpsw = tedge3 + 320n + 0.82n
    alter @vdrop[pulse] = [ 0 $&vsup 70.70n 100p 100p $&dropw 2 1 ]
    alter @vpsw[pulse] = [ 0 $&vsup $&tpsw 100p 100p 1 2 1 ]
  end
  delete all
  stop when v(psw_n) > $&vhalf
  resume
end

let tnow = time[length(time)-1]
if tnow < tstop
  let nclock = ceil((tnow - 9.95n)/20n) + 1
  let tclock = 9.95n + 20n*nclock - 10n
  let nedge  = 2*nclock
  alter @vclk[pulse] = [ 0 $&vsup 9.95n 100p 100p 9.9n 20n $&nclock ]
  alter @vstep[pulse] = [ 0 1m 10.05n 0.3n 0.4n 0.3n 10n $&nedge ]
  delete all
  resume
end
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
