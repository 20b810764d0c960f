==========================
Niptide design review
==========================

The plan was reviewed before design by readers who saw only the
requirements and the plan, and a second reading of the plan added five
cases later. Each finding below has its failing case in short, its
severity, the fix that the design carries, and the bench, corner and figure
that cover it now. Figures are from the sign-off run named in section 3; a
row that is not met there stands in signoff/pending.

1 Findings on the plan
======================

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Bench, corner and figure now
   * - DR1
     - high
     - The comparator read the slow 10 MOhm regulator tap, which lags VDDA by hundreds of nanoseconds, so VDDA fell far below the level before the trip.
     - The comparator has its own 220 kOhm divider (rppd), switched on by drop; the latched trip stops the sink and opens the divider foot at once.
     - rail bench, every corner, both levels and loads: trip 112 to 325 ns after drop; lowest VDDA in entry 0.736 V (ss deep 0) to 0.799 V at the 0.80 V level and 0.577 to 0.605 V at the 0.60 V level; VDDA at the trip 0.777 to 0.805 V and 0.582 to 0.608 V
   * - DR2
     - high
     - A PMOS-input OTA at vref 0.40 V cannot drive the pass gate high enough to turn the pass device off at fast, hot corners with no load.
     - 5T OTA with a long NMOS pair, PMOS mirror and NMOS tail from the iref diode; the pass device (2/10 um) is off at the OTA ceiling.
     - rail bench at ff_1p32V_70C and fs_1p32V_70C, load 0: VDDA at 50 us 0.797 to 0.798 V and 0.598 to 0.599 V, so the pass device is held off and the loop regulates; VDDA overshoots to 0.842 V (ff deep 0) and 0.710 V (ff deep 1) about 1.5 us after entry, which misses rail_settling
   * - DR3
     - high
     - A crossover of 0.3 to 3 MHz lies above the rail and tap poles, with 5 to 40 degrees of margin.
     - The OTA output is the dominant pole through a 1.5 pF Miller capacitor; crossover about 10 to 25 kHz.
     - loop bench, every corner, both levels and loads: phase margin 52.6 to 71.2 degrees, crossover 11.0 to 25.0 kHz, in 19 of 20 runs; sf_1p08V_0C deep 0 load 1 stopped on its operating-point check (pending list)
   * - DR4
     - high
     - When the sink stops, the pass gate sits at the OTA ceiling and a nanoamp OTA needs tens of microseconds to bring it down, so VDDA sags out of the band.
     - Settle drives a hand-off aid (replica pre-bias of the pass gate and an eight times OTA tail) for 16 cycles after the trip.
     - rail bench to 50 us, every corner: largest error from 1 us to 50 us 9.7 to 109.7 mV against 30 mV (worst ff_1p32V_70C deep 1 load 0, 109.7 mV; tt 29.1 to 46.2 mV) (row rail_settling, unmet)
   * - DR5
     - high
     - One retention run with both levels, 128 accesses and two holds would cost 37 to 104 minutes of CPU and time out.
     - One run per level; the array starts from the checkerboard and the bench writes two words (one on the ret edge) and reads all 32; entry ends on the trip.
     - retention at tt_1p20V_27C: 962 s (deep 0) and 981 s (deep 1) of transient CPU, under the 25 minute limit
   * - DR6
     - high
     - Raising iso on the ret edge stops a write registered on the same edge.
     - Ready falls on the ret edge, the access registered there completes, and iso, the header and drop start one edge later.
     - sequencer bench (failures 0); the retention bench writes word 30 on the ret edge and reads it back at tt: 0 bit errors at both levels
   * - DR7
     - medium
     - The current budget left out the divider at fast and hot, the always-on flip-flop leakage and a third bias branch.
     - Budget of 430 nA; NMOS tail from the iref diode; dout pull-downs as single always-on NMOS.
     - standby bench: 0.428 uA at ff_1p32V_70C, the binding corner, and 0.120 uA at tt, against 0.6 uA; the Liberty leakage sum of the always-on cells is not computed yet (pending list)
   * - DR8
     - low
     - The wake figure passes early if the word read after wake equals the one held on dout, and the standby current reads low while VDDA still sags.
     - The wake bench reads a word that differs from the last one before entry; the standby bench averages only once VDDA has stopped moving.
     - wake bench: 81.4 to 82.5 ns at tt, ff, sf and fs with no bit error, against 100 ns; standby bench as DR7

2 Cases from the second reading
===============================

Each case held for the plan as it stood. The second column says what the
design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - State and fix
     - Bench and figure now
   * - 1
     - The fast divider keeps draining VDDA after the trip until drop falls, and a clock stopped early leaves it on.
     - Fixed: the latched trip opens the divider foot and stops the sink at once; the datasheet gives 49 clk cycles after the ret edge before clk may stop.
     - rail bench (trip and lowest VDDA at every corner): trip 112 to 325 ns after drop; lowest VDDA in entry 0.736 V (ss deep 0) to 0.799 V at the 0.80 V level and 0.577 to 0.605 V at the 0.60 V level; VDDA at the trip 0.777 to 0.805 V and 0.582 to 0.608 V
   * - 2
     - The rail and retention benches end before the slow loop shows its hand-off error, and VDDP collapse is left out.
     - Partly fixed: the rail bench runs 50 us after entry at both levels and loads and takes the largest error from 1 us; it still uses a stand-in periphery switch (pending list).
     - rail bench: largest error from 1 us to 50 us 9.7 to 109.7 mV against 30 mV (worst ff_1p32V_70C deep 1 load 0, 109.7 mV; tt 29.1 to 46.2 mV)
   * - 3
     - The hand-off aid read a lagging tap and drove the pass gate the wrong way during settle.
     - Fixed in form: the aid no longer reads a tap; the replica pre-bias and the raised tail act through settle, and the divider has speed-up capacitors.
     - rail bench (row rail_settling, unmet): largest error from 1 us to 50 us 9.7 to 109.7 mV against 30 mV (worst ff_1p32V_70C deep 1 load 0, 109.7 mV; tt 29.1 to 46.2 mV)
   * - 4
     - No mismatch run covers the regulator or the entry comparator, whose offsets appear twice at the rail.
     - Partly fixed: own row rail_settling_mismatch, four fixed-seed samples at tt, both levels, load 0; unmet (pending list).
     - rail bench, mismatch at tt: mean plus three sigma 34.2 mV (deep 0) and 54.3 mV (deep 1) over four samples against 30 mV
   * - 5
     - ret has no synchroniser, so an unaligned ret may split the state flip-flops.
     - Fixed: ret and deep are specified as synchronous to clk, with 1.0 ns setup and 0.5 ns hold in the datasheet; the wake bench drops ret 0.5 ns after an edge.
     - wake bench: 81.4 to 82.5 ns at tt, ff, sf and fs with no bit error, against 100 ns

3 Run
=====

The figures are from the sign-off run of commit 325a96f on this machine
(`signoff run signoff/niptide.toml`, 4,482 s for the spec check on eight
cores), read from its report and from each run's log. The sequencer bench
figure is from the same run. Rows that are not met there, and the runs that
stopped or passed their limit, stand in signoff/pending with their
figures. The review of the first landing (LR1 to LR9) is handled apart; of
it, LR8 is fixed and the rest stand in the pending list.
