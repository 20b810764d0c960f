* ============================================================================
* rail_measure.inc  Entry transient on the sequencer, and the rail figures
* ============================================================================
* The transient below runs the entry as the sequencer drives it;
* rail_figures.inc then measures it.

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
.endc

.include rail_figures.inc
