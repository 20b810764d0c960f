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
save v(vdd) v(clk) v(ret) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.vdda) v(ready) v(xdut.xper.sae)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
+ v(xdut.trip) v(xdut.psw_n)
* The sense windows and breakpoint trains set the step where the macro
* switches, so the limit binds only in the clock-stopped hold: 50 ns there
* gave the same figures as 1 ns at tt with 1,041 fewer time points
* (design notes, section 4.26).
let tran_step = 1e-9
let tran_max = 50e-9
.endc

.csparam vsup = {vdd}
.csparam entry_level = 0.6
.include common/entry_stages.inc

* every read, before entry and after wake, against the stimulus
.include common/check_reads.inc

.control
* The wake request is ret falling at the pin, 0.5 ns after a clock edge.
let tclk_before = twake - 2e-9
let tclk = -1
let tret = -1
meas tran tclk when v(clk)=$&half rise=1 td=$&tclk_before
meas tran tret when v(ret)=$&half fall=1 td=$&tclk_before
let failed = failed + (tclk lt 0) + (tret lt 0)
let ret_after_clk_ns = (tret - tclk) * 1e9

* The first read after the request sets which bits must rise (the generator
* makes it 0xFF after iso's 0x00). The wake ends when the last of them first
* crosses half VDD after the request; one that never rises fails the bench.
let first = -1
let k = length(tread) - 1
while k ge 0
  if tread[k] gt twake
    let first = k
  end
  let k = k - 1
end
let failed = failed + (first lt 0)
let latest = -1
let rising = 0
if first ge 0
  foreach bit 0 1 2 3 4 5 6 7
    let ev = expect$bit
    if ev[first] gt 0.5
      let rising = rising + 1
      let up = -1
      meas tran up when v(dout$bit)=$&half rise=1 td=$&tret
      let failed = failed + (up lt 0)
      if up gt latest
        let latest = up
      end
    end
  end
end
let failed = failed + (rising lt 1)
let wake_to_read_ns = (latest - tret) * 1e9

let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1 td=$&tret
let wake_to_ready_ns = (ready_at - tret) * 1e9
let vdda_before = -1
meas tran vdda_before find v(xdut.vdda) at=$&twake
let failed = failed + (ready_at lt 0) + (vdda_before lt 0)
if failed gt 0
  echo "wake: $&failed measurements did not run"
else
  echo "wake_to_read_ns = $&wake_to_read_ns"
  echo "wake_to_ready_ns = $&wake_to_ready_ns"
  echo "ret_after_clk_ns = $&ret_after_clk_ns"
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
  echo "vdda_before_wake_v = $&vdda_before"
end
rusage all
.endc
.end
