Niptide retention bench
* ============================================================================
* retention.sp  Checkerboard or inverse held at a retention level
* ============================================================================
* At deep 1 the stimulus inverts din and swaps the two words of each row in
* the read-back, so the data read are the same at both levels.

.include common/macro.inc
.include stimulus/retention_ic.inc
.include stimulus/retention.inc
Vdeep deep_drive 0 {deep*vdd}
Rdeep deep_drive deep 500

.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xper.sae)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
+ v(deep) v(xdut.vdda) v(xdut.trip) v(xdut.psw_n)
let tran_step = 5e-9
let tran_max = 50e-9
.endc

.csparam vsup = {vdd}
.csparam entry_level = {0.8 - 0.2*deep}
.include common/entry_stages.inc

.include common/check_reads.inc

.control
let hold_min = -1
let hold_end = -1
let settle_from = thold_start + 1e-6
meas tran hold_min min v(xdut.vdda) from=$&settle_from to=$&thold_end
meas tran hold_end find v(xdut.vdda) at=$&thold_end
let failed = failed + (hold_min lt 0) + (hold_end lt 0)
if failed gt 0
  echo "retention: $&failed measurements did not run"
else
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
  echo "vdda_hold_min_v = $&hold_min"
  echo "vdda_hold_end_v = $&hold_end"
end
rusage all
.endc
.end
