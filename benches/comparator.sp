Niptide entry comparator static threshold testbench
* ============================================================================
* comparator.sp  Entry comparator threshold referred to the rail
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, references and mode
* ----------------------------------------------------------------------------
.param level = {0.8 - 0.2*deep}
.param tramp = 20u

Vdd    vdd    0     {vdd}
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k
Vdrop  drop_s 0     pwl(0 0 10n 0 10.1n {vdd})
Vlvl   lvl_s  0     {deep*vdd}
Rdrop  drop_s drop  1k
Rlvl   lvl_s   lvl  1k

* The rail falls by 10 mV a microsecond, a thousandth of the entry ramp, so
* the trip marks the static threshold.
Vrail  vdda   0     pwl(0 {level+0.1} 100n {level+0.1} {100n+tramp} {level-0.1})

* ----------------------------------------------------------------------------
* Comparator under test
* ----------------------------------------------------------------------------
Xcomp  vdd 0 vdda vref drop lvl trip en nbias entry_comparator

.save v(vdda) v(trip)
.csparam deep = {deep}
.csparam vsup = {vdd}
.csparam level = {level}

.control
set num_threads=1
tran 1n 20.1u 0 20n
rusage all
let vmid = vsup/2
let ttrip = -1
let vth = -1
meas tran ttrip when v(trip)=$&vmid rise=1
if ttrip < 0
  echo comparator: ERROR no trip in the sweep
  quit 1
end
meas tran vth find v(vdda) at=$&ttrip
let threshold_error_mv = 1e3*(vth - level)
echo threshold_error_mv = $&threshold_error_mv
.endc

.end
