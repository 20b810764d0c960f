Niptide wake bench
* ============================================================================
* wake.sp  Retention exit at 0.60 V to the first correct read
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/wake.inc
Vdeep deep_drive 0 {vdd}
Rdeep deep_drive deep 500

.control
set num_threads=1
save v(vdd) v(ret) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.vdda) v(ready)
tran 1e-9 $&tstop

* word 5 (0xFF) is read after wake, word 6 (0x00) was the last read before entry
meas tran supply find v(vdd) at=10e-9
let half = supply / 2
let failed = 0
let bit_errors = 0
let latest = 0
let sample = tstop - 1e-9
foreach bit 0 1 2 3 4 5 6 7
  let up = -1
  let level = -1
  meas tran up when v(dout$bit)=$&half rise=last
  meas tran level find v(dout$bit) at=$&sample
  let failed = failed + (up lt 0) + (level lt -0.5)
  let bit_errors = bit_errors + (level lt half)
  if up gt latest
    let latest = up
  end
end
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=last
let wake_to_read_ns = (latest - twake) * 1e9
let wake_to_ready_ns = (ready_at - twake) * 1e9
let vdda_before = -1
meas tran vdda_before find v(xdut.vdda) at=$&twake
let failed = failed + (ready_at lt 0) + (vdda_before lt 0)
if failed gt 0
  echo "wake: $&failed measurements did not run"
else
  echo "wake_to_read_ns = $&wake_to_read_ns"
  echo "wake_to_ready_ns = $&wake_to_ready_ns"
  echo "bit_errors = $&bit_errors"
  echo "vdda_before_wake_v = $&vdda_before"
end
rusage all
.endc
.end
