Niptide input hold bench
* ============================================================================
* input_hold.sp  Inputs changing at the stated hold, slow clock edge
* ============================================================================

.include common/macro.inc
.include stimulus/array_ic.inc
.include stimulus/input_hold.inc
Vdeep deep 0 0

.control
set num_threads=1
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xper.sae) v(xdut.xper.cclk) v(xdut.xper.dclk) v(xdut.xseq.core_clk)
+ v(xdut.xper.xbit0.dl) v(xdut.xper.xbit0.dlb) v(xdut.xper.xbit1.dl) v(xdut.xper.xbit1.dlb)
+ v(xdut.xper.xbit2.dl) v(xdut.xper.xbit2.dlb) v(xdut.xper.xbit3.dl) v(xdut.xper.xbit3.dlb)
+ v(xdut.xper.xbit4.dl) v(xdut.xper.xbit4.dlb) v(xdut.xper.xbit5.dl) v(xdut.xper.xbit5.dlb)
+ v(xdut.xper.xbit6.dl) v(xdut.xper.xbit6.dlb) v(xdut.xper.xbit7.dl) v(xdut.xper.xbit7.dlb)
* With the 1 ns clock edge and no step limit the run stopped with "timestep
* too small" on the first edge at ss_1p08V_0C; a 0.1 ns limit takes it through.
tran 1e-9 $&tstop 0 1e-10
.endc

.include common/check_reads.inc

.control
* clock insertion to the input registers and to the always-on flops
let from = tfirst - 1e-9
let clock_at = -1
let cclk_at = -1
let dclk_at = -1
let core_at = -1
meas tran clock_at when v(clk)=$&half rise=1 td=$&from
meas tran cclk_at when v(xdut.xper.cclk)=$&half rise=1 td=$&from
meas tran dclk_at when v(xdut.xper.dclk)=$&half rise=1 td=$&from
meas tran core_at when v(xdut.xseq.core_clk)=$&half rise=1 td=$&from
let failed = failed + (clock_at lt 0) + (cclk_at lt 0) + (dclk_at lt 0) + (core_at lt 0)
let insertion = cclk_at - clock_at
if dclk_at - clock_at gt insertion
  let insertion = dclk_at - clock_at
end
let insertion_ns = insertion * 1e9
let always_on_ns = (core_at - clock_at) * 1e9
if failed gt 0
  echo "input_hold: $&failed measurements did not run"
else
  echo "bit_errors = $&bit_errors"
  echo "min_sense_mv = $&min_sense_mv"
  echo "insertion_ns = $&insertion_ns"
  echo "always_on_ns = $&always_on_ns"
end
rusage all
.endc
.end
