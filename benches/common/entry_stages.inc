* ============================================================================
* entry_stages.inc  Whole-macro transient, staged on the entry's own events
* ============================================================================
* Needs tstop, tran_step and tran_max (let), the .csparam values vsup (VDD)
* and entry_level (the level that deep selects), and v(xdut.vdda),
* v(xdut.trip) and v(xdut.psw_n) saved. The stimulus gives the entry cycles
* their own clock (Vclkentry) and edge train (Vedgeentry), and the entry a
* window train (Vwin), with tentry, tentry_clock, tclock_edge and tperiod.
*
* As written by the generator these sources run in full: 49 entry cycles and
* a breakpoint every nanosecond from 80 to 600 ns after the edge that samples
* ret. The transient stops at three events and shortens them, as the rail
* bench does (design notes, sections 3.20 and 4.24):
*   VDDA 100 mV above the level   the window train starts there
*   trip high                     the window train ends 10 ns later
*   psw_n high (RETAIN)           the entry clock and its edge train end on
*                                 the next clock edge, because in RETAIN the
*                                 always-on clock gate holds the sequencer's
*                                 clock already
* An event that never comes leaves its sources as written. A bench that sets
* the variable entry_clock_kept keeps every entry cycle, as a host that
* clocks them all does.

.control
let vopen  = entry_level + 0.1
let vhalf  = vsup/2
let tnow   = 0
let twin   = -1
let ttrip  = -1
let tretain = -1
let tclock_end = -1
stop when v(xdut.vdda) < $&vopen
tran $&tran_step $&tstop 0 $&tran_max

let tnow = time[length(time)-1]
if tnow < tstop
  let twin = tnow
  alter @vwin[pulse] = [ 0 1m $&twin 1n 1n 1n 3n 174 ]
  delete all
  stop when v(xdut.trip) > $&vhalf
  resume
end

let tnow = time[length(time)-1]
if tnow < tstop
  let ttrip = tnow
  let nwin = ceil((ttrip + 10n - twin)/3n)
  alter @vwin[pulse] = [ 0 1m $&twin 1n 1n 1n 3n $&nwin ]
  delete all
  stop when v(xdut.psw_n) > $&vhalf
  resume
end

let tnow = time[length(time)-1]
if tnow < tstop
  let tretain = tnow
  let nclock = nentry
  if $?entry_clock_kept = 0
    let nclock = ceil((tretain - tentry_clock)/tperiod) + 1
    let clock_high = tperiod/2 - tclock_edge
    let tedge = tentry_clock + 0.25n
    alter @vclkentry[pulse] = [ 0 $&vsup $&tentry_clock $&tclock_edge $&tclock_edge $&clock_high $&tperiod $&nclock ]
    alter @vedgeentry[pulse] = [ 0 1m $&tedge 0.25n 0.25n 0.25n $&tperiod $&nclock ]
  end
  let tclock_end = tentry_clock + (nclock - 1)*tperiod
  delete all
  resume
end

let tnow = time[length(time)-1]
if tnow < tstop - 1n
  echo entry_stages: ERROR transient did not run to its end
  quit 1
end
* event times after the edge that samples ret; -1 where the event did not come
let window_ns = -1
let trip_ns = -1
let retain_ns = -1
let entry_cycles = nentry
if twin > 0
  let window_ns = (twin - tentry)*1e9
end
if ttrip > 0
  let trip_ns = (ttrip - tentry)*1e9
end
if tretain > 0
  let retain_ns = (tretain - tentry)*1e9
  let entry_cycles = nclock
end
echo entry_window_ns = $&window_ns
echo entry_trip_ns = $&trip_ns
echo entry_retain_ns = $&retain_ns
echo entry_clock_cycles = $&entry_cycles
.endc
