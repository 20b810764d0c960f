Niptide standby bench
* ============================================================================
* standby.sp  Deep-retention current with the clock stopped
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/standby.inc
Vdeep deep_drive 0 {vdd}
Rdeep deep_drive deep 500

.control
set num_threads=1
save v(xdut.vdda) i(vdd) v(xdut.trip) v(xdut.psw_n)
* The limit binds only in the 30 us clock-stopped hold: 200 ns gave
* 0.116351 uA at tt against 0.116361 uA with 50 ns, with 455 fewer time
* points (design notes, section 4.26).
let tran_step = 5e-9
let tran_max = 200e-9
.endc

.csparam vsup = {vdd}
.csparam entry_level = 0.6
.include common/entry_stages.inc

.control

* average over the last 10 us, once VDDA has stopped moving
let from = tstop - 10e-6
let to = tstop - 1e-9
let current = -1
let start_level = -1
let end_level = -1
meas tran current avg i(vdd) from=$&from to=$&to
meas tran start_level find v(xdut.vdda) at=$&from
meas tran end_level find v(xdut.vdda) at=$&to
let failed = (start_level lt 0) + (end_level lt 0)
let idd_deep_ua = -current * 1e6
let vdda_drift_mv = abs(end_level - start_level) * 1000
if failed gt 0
  echo "standby: $&failed measurements did not run"
else
  echo "idd_deep_ua = $&idd_deep_ua"
  echo "vdda_v = $&end_level"
  echo "vdda_drift_mv = $&vdda_drift_mv"
end
rusage all
.endc
.end
