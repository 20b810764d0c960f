==========================
Niptide design review
==========================

The plan was reviewed before design by readers who saw only the
requirements and the plan, and a second reading of the plan added five
cases later. Each finding below has its failing case in short, its
severity, the fix that the design carries, and the bench, corner and figure
that cover it now. Figures are from the sign-off run named in section 5; a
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
     - rail bench, every corner, both levels and loads: trip 108 to 410 ns after drop; lowest VDDA in entry 0.780 V (ss deep 0) to 0.793 V at the 0.80 V level and 0.579 to 0.583 V at the 0.60 V level; VDDA at the trip 0.785 to 0.796 V and 0.582 to 0.585 V
   * - DR2
     - high
     - A PMOS-input OTA at vref 0.40 V cannot drive the pass gate high enough to turn the pass device off at fast, hot corners with no load.
     - 5T OTA with a long NMOS pair, PMOS mirror and NMOS tail from the iref diode; the pass device (2/2 um) is off at the OTA ceiling.
     - rail bench at ff_1p32V_70C and fs_1p32V_70C, load 0: level error at 50 us -1.8 to 0.4 mV, so the pass device is held off and the loop regulates; the largest error from 1 us is at most 11.0 mV there, within rail_settling
   * - DR3
     - high
     - A crossover of 0.3 to 3 MHz lies above the rail and tap poles, with 5 to 40 degrees of margin.
     - The OTA output is the dominant pole through a 1.5 pF Miller capacitor; crossover about 10 to 25 kHz.
     - loop bench, every corner, both levels and loads: phase margin 64.0 to 79.7 degrees in all 20 runs
   * - DR4
     - high
     - When the sink stops, the pass gate sits at the OTA ceiling and a nanoamp OTA needs tens of microseconds to bring it down, so VDDA sags out of the band.
     - While drop is high the hand-off aid holds the pass gate at a replica of 32 pass devices, about 10 kOhm, whose current a follower on VDDA sets from the level across rhigh (LR2, CR3).
     - rail bench to 50 us on the sequencer's entry, every corner, both levels and loads: largest error from 1 us 2.1 to 19.2 mV against 30 mV (row rail_settling, met)
   * - DR5
     - high
     - One retention run with both levels, 128 accesses and two holds would cost 37 to 104 minutes of CPU and time out.
     - One run per level; the array starts from the checkerboard and the bench writes two words (one on the ret edge) and reads all 32; entry ends on the trip.
     - retention runs take 17 to 22 minutes of CPU, and eight of ten read back with no bit error (sf deep 0 and ss deep 1 stop in the read-back, pending list); over the 12 minute aim for one run (pending list, cpu_budget)
   * - DR6
     - high
     - Raising iso on the ret edge stops a write registered on the same edge.
     - Ready falls on the ret edge, the access registered there completes, and iso, the header and drop start one edge later.
     - sequencer bench (failures 0); the retention bench writes word 30 on the ret edge and reads it back with 0 bit errors in the eight retention runs that run through (the other two stop in the read-back, pending list)
   * - DR7
     - medium
     - The current budget left out the divider at fast and hot, the always-on flip-flop leakage and a third bias branch.
     - Budget of 430 nA; NMOS tail from the iref diode; dout pull-downs as single always-on NMOS.
     - standby bench: 0.431 uA at ff_1p32V_70C, the binding corner, 0.116 uA at tt, 0.085 uA at ss, 0.098 uA at sf and 0.189 uA at fs, against 0.6 uA; the Liberty leakage sum of the always-on cells is not computed yet (pending list)
   * - DR8
     - low
     - The wake figure passes early if the word read after wake equals the one held on dout, and the standby current reads low while VDDA still sags.
     - The wake bench reads a word that differs from the last one before entry; the standby bench averages only once VDDA has stopped moving.
     - wake bench: 80.6 to 82.2 ns at every corner with no bit error, against 100 ns; standby bench as DR7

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
     - rail bench (trip and lowest VDDA at every corner): trip 108 to 410 ns after drop; lowest VDDA in entry 0.780 V (ss deep 0) to 0.793 V at the 0.80 V level and 0.579 to 0.583 V at the 0.60 V level; VDDA at the trip 0.785 to 0.796 V and 0.582 to 0.585 V
   * - 2
     - The rail and retention benches end before the slow loop shows its hand-off error, and VDDP collapse is left out.
     - Fixed: the rail bench runs 50 us after entry at both levels and loads, takes the largest error from 1 us, and loads the rail with the macro's own periphery switch, periphery and array, so VDDP and the bitlines collapse (LR5).
     - rail bench: largest error from 1 us to 50 us 2.1 to 19.2 mV against 30 mV (worst ff_1p32V_70C deep 1 load 1); VDDP 7 mV at 50 us at ff deep 1 load 1 (CI run of f0ccbf2)
   * - 3
     - The hand-off aid read a lagging tap and drove the pass gate the wrong way during settle.
     - Fixed: the aid reads no tap; it holds the pass gate at a replica while drop is high, the raised tail is gone, and the divider has speed-up capacitors.
     - rail bench (row rail_settling, met): largest error from 1 us to 50 us 2.1 to 19.2 mV against 30 mV
   * - 4
     - No mismatch run covers the regulator or the entry comparator, whose offsets appear twice at the rail.
     - Still open and listed: own row rail_settling_mismatch, ten fixed-seed samples at tt, both levels, load 0; the ten-sample run at load 1 was made once and is out of CI for its time (pending list).
     - row rail_settling_mismatch, ten samples, no load, mean plus three sigma: 18.1, 20.6 and 16.4 mV at 0.80 V and 11.3, 9.8 and 11.6 mV at 0.60 V at tt, ss and ff (met); ten samples with the array at tt, 0.80 V, outside CI: 14.3 mV (CR1)
   * - 5
     - ret has no synchroniser, so an unaligned ret may split the state flip-flops.
     - Fixed: ret and deep are specified as synchronous to clk, with 1.0 ns setup and 1.0 ns hold in the datasheet; the wake bench drops ret 1.0 ns after an edge.
     - wake bench: 80.6 to 82.2 ns at every corner with no bit error, against 100 ns, timed from ret falling 1.0 ns after an edge

3 Review of the first landing
=============================

The review of the first landing (LR1 to LR9) read the landed netlists, RTL
and benches. Each finding below has its failing case in short, its
severity, what the design does about it now, and the bench, corner and
figure that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 32 28

   * - Id
     - Severity
     - Failing case
     - State and fix
     - Bench, corner and figure now
   * - LR1
     - high
     - Whole-macro runs stopped with "timestep too small" or passed their minutes at the warm and slow corners.
     - Partly fixed: the sign-off options add the kit's relaxed abstol and vntol, the whole-macro benches run under KLU from a pulled start, and breakpoint trains hold the step short where latches regenerate (design notes, section 4.22). The stops are Newton failures after which ngspice restarts from the failed iterate, which the kit's OSDI devices read without any step limit (section 4.4); that mechanism is not cured, only kept out of the events that the trains cover.
     - CI runs of e5b13a1 to 9117bd6: every read, pattern (samples included), wake, standby and active run runs through, and eight of ten retention runs; retention at sf deep 0 and ss deep 1 stops in the read-back, which all ten passed with sense windows in the CI run of 1d5725a at a quarter more time points (pending list; design notes, section 4.24); CPU budget, section 6
   * - LR2
     - high
     - Rail error 11 to 122 mV: the Miller capacitor dragged the pass gate with the ramp against a 450 kOhm replica whose current followed neither divider nor array.
     - Fixed: a replica of 32 pass devices (2 um long), switched onto the gate through a long transmission gate while drop is high, about 10 kOhm at the gate. An NMOS follower on VDDA sets its current to (VDDA - Vgs) over an rhigh string tapped by lvl, so it follows the level and the divider's corner, not VDD (CR3, section 4).
     - rail bench, every corner, both levels and loads, to 50 us with the macro's periphery: 2.1 to 19.2 mV against 30 mV (worst ff_1p32V_70C deep 1 load 1); crossings with the array up to 21.7 mV, whole macro up to 26.1 mV (CR3)
   * - LR3
     - medium
     - The loop in settle, with the tail raised, had 43 degrees at ss deep 1 load 0, and the loop stays there if clk stops in entry.
     - Fixed by removing the raised tail. The hand-off aid holds the gate through the replica until drop falls, after the trip, so there is no loop while drop is high, and from the fall of drop on the loop is the retention loop; rail_phase_margin therefore covers every state in which the loop can rest.
     - loop bench, every corner, both levels and loads: 64.0 to 79.7 degrees
   * - LR4
     - medium
     - The wake figure took the last rise of dout over the run, and the read check passed bits that iso or the last read had left on dout.
     - Fixed: wake is timed from ret falling to the first rise after it of the last bit that must rise; every read inverts what dout held, and the check needs the swing after the edge; own row wake_bit_errors.
     - wake bench: 80.6 to 82.2 ns at every corner with no bit error; a data latch that never loads gives 52 pattern errors against 32 under the old check
   * - LR5
     - medium
     - The rail bench stood in a switch with its bulk on vdd and 200 fF of VDDP, so VDDP and the bitlines stayed up.
     - Fixed: the rail and loop benches load the rail with the macro's own switch, periphery and array from one generated include.
     - rail bench at ff_1p32V_70C deep 1 load 1: VDDP 7.0 mV at 50 us (0.378 V with the old bench), error 13.8 mV (CI run of f0ccbf2; 23.1 mV in the CI runs of 6a8df7e to 4ce3795 and 19.2 mV in that of 9117bd6)
   * - LR6
     - medium
     - Four always-on flip-flops clocked at 50 MHz in retention would draw about 5 uA if the host left clk running.
     - Fixed: the always-on clock is held high in RETAIN while ret is high by a three-cell gate in the sequencer (design notes, section 5.3).
     - retention_clock bench at ff_1p32V_70C, own row retention_clock_current: -0.0008 uA against 0.1 uA (3.9 uA without the gate)
   * - LR7
     - medium
     - The iref node takes tens of microseconds to bias from power-up, and every bench starts from an operating point.
     - Fixed: the start-up bench steps iref from 0, own row bias_startup holds the settling to 40 us, and the datasheet asks for 40 us from iref to the first ret.
     - startup bench: 10.1 to 28.9 us (ss_1p08V_0C the longest); first entries at ss 2, 10 and 29 us after iref meet 30 mV at load 0 (Niptide regulator start-up)
   * - LR8
     - low
     - The sequencer bench printed prefixed names, which signoff does not read.
     - Fixed: the bench prints failures and reset_unknowns.
     - sequencer bench: failures 0, reset_unknowns 0
   * - LR9
     - low
     - The design review and CPU documents held placeholders, and rail.sp and loop.sp typed out the array load.
     - Fixed: both documents hold tables from runs, and the retention load is one generated include (scripts/gen_retention_load.tcl).
     - reading

4 Review of the corners landing
===============================

The review of the corners landing (CR1 to CR8, with CR9 added later) read the rail, comparator,
hand-off aid, OTA, divider, sequencer and benches of that tree, ran a
clean-clone CI and ran the rail bench outside it. Each finding below has
its failing case in short, its severity, what the design does about it now,
and the bench, corner and figure that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 32 28

   * - Id
     - Severity
     - Failing case
     - State and fix
     - Bench, corner and figure now
   * - CR1
     - high
     - Ten seeds of the rail bench at tt, 0.80 V, no load gave a largest error of 5.3 to 31.7 mV from 1 us, mean plus three sigma about 39 mV, set by the entry comparator's offset, which counts twice at the rail.
     - Fixed: the rail error budget is in design notes, section 3.14. The comparator has a 24 um / 1 um PMOS pair and a 4 um / 4 um NMOS mirror, whose current flows only while drop is high, on a six-unit rppd divider (section 3.15).
     - rail_settling_mismatch, ten samples, no load, mean plus three sigma: 18.1, 20.6 and 16.4 mV at 0.80 V and 11.3, 9.8 and 11.6 mV at 0.60 V at tt, ss and ff (met; CI run of 9117bd6, on the sequencer's edges derived from the trip, each sample within 0.13 mV of the sequencer netlist, design notes, section 4.28); 40 seeds at tt: 17.2 mV (39 seeds) and 13.7 mV; ten samples at tt, 0.80 V, with the array, outside CI: 14.3 mV (design notes, section 3.20)
   * - CR2
     - high
     - The rail bench held drop for 660 ns and raised psw_n at 1 us, while the sequencer ends drop on the third clock edge after the trip.
     - Fixed: the rail bench drives the synthesised sequencer netlist at 50 MHz and feeds the trip back, so drop, lvl, hdr_n and psw_n come from the sequencer (section 3.17); the time-out case is the bench rail_timeout with the trip input held low, own row rail_settling_timeout.
     - rail bench on the sequencer, every corner, both levels and loads: 2.1 to 19.2 mV (worst ff_1p32V_70C, 0.60 V, array), row rail_settling met; rail_timeout, five corners, no load: 3.8 to 14.4 mV
   * - CR3
     - low
     - Whole macro, clk to E+49, ff 1.08 V 70 C wcs, 0.60 V: 32.1 mV; the hand-off followed VDD.
     - Fixed: hand-off current set from the level.
     - make crossings, d3c9f75: whole macro at most 26.1 mV, rail 21.7 mV
   * - CR4
     - medium
     - Active current 99.5 uA on a mild pattern; every address and din bit toggling was estimated at 115 to 120 uA.
     - Fixed: the din registers take a clock gated by writes, the read wordline closes at sense enable, and the active bench runs the mild pattern and two toggling windows (design notes, sections 2.4 and 2.5).
     - active bench at tt_1p20V_27C: 86.9 uA mild, 88.4 uA with every address and din bit toggling, 92.1 uA with the data flipping on every write, against 100 uA (met); read at ss 3.16 ns
   * - CR5
     - medium
     - The 0.5 ns input hold was shorter than the clock insertion to the input registers at slow, about 0.6 ns.
     - Fixed: the stated hold is 1.0 ns with clk rising within 1 ns (10 to 90 %), which covers the input registers and the always-on clock gate (section 2.6); bench input_hold, own row input_hold.
     - input_hold bench at ss_1p08V_0C: 0 bit errors, smallest data-line split 150 mV, clock insertion 0.567 ns to the input registers and 0.408 ns to the always-on clock (met)
   * - CR6
     - high
     - The clean-clone CI run took 85 to 94 minutes on eight cores and none of the ten retention runs gave a figure.
     - Partly fixed: KLU with gmin stepping and a fading pulled start for the whole-macro benches (CPU budget, section 1), larger step limits where the clock is stopped, breakpoint trains where latches regenerate (design notes, section 4.22), a cheaper rail bench (section 3.20), the whole-macro entry staged on its own events and sense windows held by a gated sine (section 4.24), the rail bench's margin out of the matrix and a lower pivot threshold with the array (section 4.25).
     - clean-clone CI run of 9117bd6: 72.8 minutes on 8 cores, about 502 minutes of CPU, SIGNOFF OPEN, where runs with the time points of the run of 4ce3795 (56.0 minutes, 391 minutes of CPU) took 28 to 48 % more CPU; that of 94f9153 took 60.9 minutes, that of 40daece 55.8 and that of 6a8df7e 72.7 (CPU budget, section 6); eight of ten retention runs read back with no bit error in 1,041 to 1,291 s of CPU, over the 12 minute aim (design notes, section 4.27), and sf deep 0 and ss deep 1 stop in the read-back (pending list, cpu_budget and retention_bit_errors)
   * - CR7
     - high
     - The entry comparator took 60 to 90 ns to decide, VDDA ran on under the level meanwhile, and two whole-macro stops fell on its slow edge into the trip latch.
     - Fixed: the comparator's output node is held at an inverter threshold by 75 kOhm of feedback, so the current difference crosses a chain of three inverters at zero in nanoseconds, and the decision delay is part of the budget (sections 3.14 and 3.15). The entry in whole-macro runs is stepped at least every nanosecond (section 4.22).
     - rail bench at tt, 40 seeds a level, no load: 1 stop at 0.80 V (seed 16, at the trip), none at 0.60 V; CI runs of e5b13a1 to 9117bd6: every retention, standby and wake run passes the entry trip, and the only stops are in read-backs
   * - CR8
     - low
     - The always-on clock gate is a loop of three gates, which Verilator's lint and static timing report as a combinational loop in a clock path.
     - Open: the OpenROAD flow of the sequencer, which must name the loop break, is not written yet (pending list, flow).
     - none yet
   * - CR9
     - low
     - The 100 ns wake named no clock, but takes about four clk periods plus the access time, so 40 MHz misses it.
     - Fixed: README, datasheet and clk pin name 50 MHz.
     - wake bench, 50 MHz: 80.6 to 82.2 ns

5 Run
=====

The figures are from the clean-clone CI run of commit 9117bd6 on this
machine (`bash .ci/run` with an empty HOME, 4,369 s in all, 4,138 s for the
spec check on eight cores), read from its report and from each run's log,
except the first-entry, crossing and stop-rate runs, which are from
`make startup`, the commands of `make crossings` and `signoff sim` as named
in each row. Sections 1 to 3 give the figures of earlier runs where a row
says so. Rows that are not met there, and the runs that stopped, stand in
signoff/pending with their figures.
