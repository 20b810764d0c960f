Niptide active current bench
* ============================================================================
* active.sp  Supply current, alternating write and read at 50 MHz
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/active.inc
Vdeep deep 0 0

.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xper.sae)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
+ i(vdd)
tran 1e-9 $&tstop
.endc

.include common/check_reads.inc

.control
* four whole cycles of each pattern
let window = 4 * tperiod
let mild_to = tmild + window
let toggle_to = ttoggle + window
let flip_to = tflip + window
let mild = 1
let toggle = 1
let flip = 1
meas tran mild avg i(vdd) from=$&tmild to=$&mild_to
meas tran toggle avg i(vdd) from=$&ttoggle to=$&toggle_to
meas tran flip avg i(vdd) from=$&tflip to=$&flip_to
let failed = failed + (mild gt 0) + (toggle gt 0) + (flip gt 0)
let idd_mild_ua = -mild * 1e6
let idd_toggle_ua = -toggle * 1e6
let idd_flip_ua = -flip * 1e6
let idd_ua = idd_mild_ua
if idd_toggle_ua gt idd_ua
  let idd_ua = idd_toggle_ua
end
if idd_flip_ua gt idd_ua
  let idd_ua = idd_flip_ua
end
if failed gt 0
  echo "active: $&failed measurements did not run"
else
  echo "idd_mild_ua = $&idd_mild_ua"
  echo "idd_toggle_ua = $&idd_toggle_ua"
  echo "idd_flip_ua = $&idd_flip_ua"
  echo "idd_ua = $&idd_ua"
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
end
rusage all
.endc
.end
