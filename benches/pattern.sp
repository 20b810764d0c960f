Niptide pattern bench
* ============================================================================
* pattern.sp  Whole macro, short write and read pattern
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/pattern.inc
Vdeep deep 0 0

.control
set num_threads=1
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xper.sae)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
tran 1e-9 $&tstop
.endc

.include common/check_reads.inc

.control
if failed gt 0
  echo "pattern: $&failed measurements did not run"
else
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
end
rusage all
.endc
.end
