Niptide read access bench
* ============================================================================
* read.sp  Clock to data out, reading a 1 and a 0
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/read.inc
Vdeep deep 0 0

.control
set num_threads=1
save v(vdd) v(xdut.vddp) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xper.sae)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
tran 1e-9 $&tstop
.endc

.include common/check_reads.inc

.control
* word 30 reads 0xFF (dout rises), word 31 reads 0x00 (dout falls)
let access = 0
let t1 = tread[0] - 1e-9
let t0 = tread[1] - 1e-9
let clock1 = -1
let clock0 = -1
meas tran clock1 when v(clk)=$&half rise=1 td=$&t1
meas tran clock0 when v(clk)=$&half rise=1 td=$&t0
let failed = failed + (clock1 lt 0) + (clock0 lt 0)
foreach bit 0 1 2 3 4 5 6 7
  let up = -1
  let down = -1
  meas tran up when v(dout$bit)=$&half rise=1 td=$&t1
  meas tran down when v(dout$bit)=$&half fall=1 td=$&t0
  let failed = failed + (up lt 0) + (down lt 0)
  if up - clock1 gt access
    let access = up - clock1
  end
  if down - clock0 gt access
    let access = down - clock0
  end
end
let access_ns = access * 1e9

* periphery rail droop through the accesses
let from = tread[0] - 3 * tperiod
let vddp_idle = -1
let vddp_low = -1
meas tran vddp_idle find v(xdut.vddp) at=$&from
meas tran vddp_low min v(xdut.vddp) from=$&from to=$&tstop
let failed = failed + (vddp_idle lt 0) + (vddp_low lt 0)
let vddp_droop_mv = (vddp_idle - vddp_low) * 1000
if failed gt 0
  echo "read: $&failed measurements did not run"
else
  echo "access_ns = $&access_ns"
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
  echo "vddp_droop_mv = $&vddp_droop_mv"
end
rusage all
.endc
.end
