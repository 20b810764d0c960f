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
* ten whole cycles from the first write
let from = tread[0] - 20e-9
let to = from + 200e-9
let current = 1
meas tran current avg i(vdd) from=$&from to=$&to
let failed = failed + (current gt 0)
let idd_ua = -current * 1e6
if failed gt 0
  echo "active: $&failed measurements did not run"
else
  echo "idd_ua = $&idd_ua"
  echo "bit_errors = $&bit_errors"
end
rusage all
.endc
.end
