Niptide whole-macro rail entry bench
* ============================================================================
* rail_macro.sp  Retention rail on the whole macro, clock to E+49
* ============================================================================

.include common/macro.inc
.include stimulus/checkerboard_ic.inc
.include stimulus/rail_macro.inc

* deep from a kit buffer, as every other input
Vdeep deep_drive 0 {deep*vdd}
Xdeep deep deep_drive vdd 0 sg13g2_buf_2

* next stage on each output, beside the 10 fF of macro.inc
xnext0 next0 dout0 vdd 0 sg13g2_inv_1
xnext1 next1 dout1 vdd 0 sg13g2_inv_1
xnext2 next2 dout2 vdd 0 sg13g2_inv_1
xnext3 next3 dout3 vdd 0 sg13g2_inv_1
xnext4 next4 dout4 vdd 0 sg13g2_inv_1
xnext5 next5 dout5 vdd 0 sg13g2_inv_1
xnext6 next6 dout6 vdd 0 sg13g2_inv_1
xnext7 next7 dout7 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(xdut.vdda) v(xdut.vddp) v(xdut.drop) v(xdut.trip) v(xdut.psw_n)
* the host clocks all 49 entry cycles
set entry_clock_kept
let tran_step = 5e-9
let tran_max = 200e-9
let tstop = tentry + 60e-6
.endc

.csparam vsup = {vdd}
.csparam entry_level = {0.8 - 0.2*deep}
.include common/entry_stages.inc

.control
rusage all

* measures, each from a sentinel
let level = entry_level
let vmid  = vsup/2
let t0    = -1
let ttrip = -1
let tret  = -1
meas tran t0    when v(xdut.drop)=$&vmid rise=1
meas tran ttrip when v(xdut.trip)=$&vmid rise=1
meas tran tret  when v(xdut.psw_n)=$&vmid rise=1
if t0 < 0 | ttrip < 0 | tret < 0
  echo rail_macro: ERROR the entry did not run its course
  quit 1
end
if tret > tclock_end
  echo rail_macro: ERROR retention reached after the clock stopped
  quit 1
end

let tsettle = t0 + 1u
let tend    = tstop - 1n
let vhigh = -1
let vmin  = -1
let vfin  = -1
let vddp_settle = -1
meas tran vhigh max v(xdut.vdda) from=$&tsettle to=$&tend
meas tran vmin  min v(xdut.vdda) from=$&tsettle to=$&tend
meas tran vfin  find v(xdut.vdda) at=$&tend
meas tran vddp_settle find v(xdut.vddp) at=$&tsettle
if vhigh < 0 | vmin < 0 | vfin < 0 | vddp_settle < 0
  echo rail_macro: ERROR a measure failed
  quit 1
end

* worst error, and when VDDA first comes within 0.1 mV of it
let tworst = -1
let vworst = vhigh
let vnear  = vhigh - 0.1m
if level - vmin > vhigh - level
  let vworst = vmin
  let vnear  = vmin + 0.1m
end
meas tran tworst when v(xdut.vdda)=$&vnear cross=1 from=$&tsettle to=$&tend
if tworst < 0
  echo rail_macro: ERROR the worst error has no time
  quit 1
end

let settle_error_mv = 1e3*abs(vworst - level)
let worst_us = (tworst - t0)*1e6
let level_error_mv = 1e3*(vfin - level)
let trip_ns = (ttrip - t0)*1e9
let retain_ns = (tret - t0)*1e9
let clock_stop_ns = (tclock_end - t0)*1e9
echo settle_error_mv = $&settle_error_mv
echo worst_us = $&worst_us
echo level_error_mv = $&level_error_mv
echo trip_ns = $&trip_ns
echo retain_ns = $&retain_ns
echo clock_stop_ns = $&clock_stop_ns
echo vddp_settle_v = $&vddp_settle
.endc
.end
