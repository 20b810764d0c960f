=======================
Niptide design notes
=======================

Each failure met while designing the macro is kept here with its cause and
its fix. Figures name the run that made them.

1 Bitcell
=========

1.1 First sizing leaked too much
   The first cell (pull-down 0.30 um, access 0.15 um, pull-up 0.15/0.50 um)
   drew 0.48 nA at ff, 70 C and 0.60 V. Narrowing the pull-down made it
   worse, because a 0.15 um lv NMOS leaks 0.20 nA against 0.16 nA at 0.20 um.
   The access device was widened to 0.20 um and the pull-up lengthened to
   1.0 um, which gave 0.38 nA without mismatch (hold bench, ff_1p32V_70C,
   `signoff sim`).

1.2 Extractor found no closed lobe
   The stable crossings of the first real curves lay within nanovolts of the
   sweep ends, just outside the range that both curves cover. Each curve is
   now extended flat beyond its sweep, and a sweep cut short is caught by a
   range check instead.

1.3 Slivers counted as lobes
   Read butterflies at ff and 70 C crossed three times near the metastable
   point and left slivers below 1 mV that the extractor counted as extra
   lobes. It now keeps the largest lobe of each sense.

1.4 Longer pull-up cost read margin
   A pull-up length of 2.0 um cut the leakage by only 0.014 nA but dropped
   the read butterfly at ff, 1.32 V and 70 C from a mean of 84 mV to 57 mV,
   with a least sample of 14 mV in 30 (scratch deck, not a project bench).
   The length was returned to 1.0 um.

1.5 Cell leakage target missed under mismatch
   The mean cell current under mismatch at ff, 70 C and 0.60 V is 0.44 nA
   against the 0.40 nA target (hold bench, 200 samples, `signoff sim`),
   because off current is exponential in threshold. Meeting it would need a
   cell ratio near 1.2, which costs read margin, so it is left unmet. The
   bench holds the bitlines at the rail, while in retention they float, so
   the access term in the macro is lower than counted there.

2 Periphery
===========

2.1 Wordline window too short for a write
   The first timing chain (one dlygate4sd3 and three dlygate4sd1 stages)
   opened the wordline for about 0.5 ns at tt. The first write after reset
   was lost in the pattern bench at tt_1p20V_27C (4 bit errors), because the
   wordline reached the rail for only a few hundred picoseconds. The chain
   now waits about 0.45 ns for the address registers and predecode, fires
   the sense amplifier two stages later and closes the wordline one short
   stage after that.

2.2 Sense amplifier fired on a discharged bitline
   With four stages between wordline and sense enable, the read bench at
   tt_1p20V_27C saw one data line at 20 mV when the sense amplifier fired,
   and the access time grew to 2.9 ns. The chain was cut to two stages.

2.3 Active current over the limit
   The active bench at tt_1p20V_27C drew 102.3 uA against the 100 uA limit,
   with the data lines 0.55 V apart when the sense amplifier fired, because
   the wordline stayed open for two full delay stages after sense enable.
   The wordline now closes one short stage after sense enable, and the same
   bench drew 98.0 uA (`signoff sim`, before the change of section 4.1).

2.4 Active current under a toggling pattern
   The active bench alternated a write with a read of the same word, so the
   address changed every second cycle and din on writes only, and drew
   99.5 uA at tt_1p20V_27C against the 100 uA limit. With every address
   and din bit toggling on every edge the same circuit drew 104.5 uA
   (99.0 uA on the first pattern over the same eight cycles; `signoff sim`
   of the active bench with both patterns on the circuit of b0539af). A
   copy of the first deck, run with ngspice alone and the periphery supply
   split by block, gave 39 uA in the bit slices, 21 uA in the timing block,
   19 uA in the input registers, 12 uA in the sequencer, 6 uA in the clock
   gate and buffer and 3 uA in the row decoder. A finer split of the bit
   slices gave 19 uA of bitline and data-line precharge and 16 uA in the
   output latches, and of the timing block 8 uA in the delay stages, 5 uA in
   the precharge buffer and 3 uA in the sense-enable buffer. Three causes
   were removed.

   - The output latch conducted through. While the sense amplifier is not
     isolated its outputs follow the data lines, so in a write one of them
     stops near the PMOS threshold for the rest of the cycle, and the
     inverters of the output latch drew about 12 uA in windows where dout
     did not change. The isolation is now also cut off through every write
     (SAI from the timing block), so the outputs stay precharged.
   - The din registers were clocked on every edge. They now have their own
     clock gate, opened by en, ready and we.
   - Sense enable came two long delay stages after the wordline opened,
     when the data lines had split by 560 to 630 mV at tt and 330 mV at ss,
     and the wordline stayed open a short stage beyond it. Sense enable now
     follows one long and one short stage after ca, and a read closes the
     wordline with it. A write keeps its window, which now ends a long stage
     after sense enable.

   The active bench then gave 86.7 uA, 87.9 uA and 91.5 uA on the three
   windows of section 2.5, with no read error and a smallest split of
   287 mV, and the read bench at ss_1p08V_0C gave 3.28 ns of access (from
   3.54 ns) with a smallest split of 198 mV (`signoff sim`, circuit of
   1a111ee).

2.5 The heaviest pattern depends on the clock gating
   Once din is clocked on writes only, a din that toggles on every edge
   costs almost nothing, because every write then stores the same word.
   Every address bit can toggle on every edge only by alternating between
   one address and its complement, so the read data cannot change either.
   The heavier legal pattern for this circuit writes the inverse of the
   word before on every write, which flips eight cells and eight din
   registers on each write. The active bench runs both after the first
   pattern, four cycles each, and prints idd_ua as the largest of the three
   windows, so that the locked row holds the heaviest of them.

2.6 Input hold shorter than the clock insertion
   The datasheet gave 0.5 ns of hold, while the input registers take their
   clock through the periphery clock gate and buffer, about 0.6 ns in the
   slow Liberty at a 1.26 ns transition, so an input that changed 0.5 ns
   after the edge could be taken from the next cycle. Delaying every input
   would have cost setup and active current, so the stated hold is now
   1.0 ns for every synchronous pin with clk rising within 1 ns (10 to
   90 %), which also covers the or2 of the always-on clock gate. The
   input_hold bench changes every input with a sharp edge exactly 1.0 ns
   after such a clk edge at ss_1p08V_0C and measured 0.58 ns from clk to
   the input register clocks and 0.41 ns to the always-on clock, with no
   bit error and a smallest split of 183 mV (`signoff sim`, circuit of
   1a111ee). With inputs that ramped over 1.25 ns instead, a hold of 0.5 ns
   passed as well (a copy of the deck run with ngspice alone), because a
   slow data edge gives the flip-flops a negative hold, so the bench keeps
   the inputs sharp.

2.7 Periphery rail droop
   periph_switch.spice claimed that its two fingers keep the VDDP droop
   under 50 mV. The read bench now prints the largest dip of VDDP through
   its accesses, which is 153 mV at ss_1p08V_0C, 193 mV at tt_1p20V_27C,
   238 mV at ff_1p32V_70C and 218 mV at fs_1p32V_70C (`signoff sim`,
   circuit of 1a111ee), so the claim was untrue. At ss the largest dip
   comes at the precharge after a write, a dip of about 100 mV comes when
   the sense amplifiers fire, and VDDP recovers to within 10 mV in 2 to
   5 ns (a copy of the deck run with ngspice alone). The dips are
   sub-nanosecond current peaks that the 1.3 pF of decoupling carries, and
   holding them under 50 mV would take about three times the decoupling.
   Every macro bench runs with the real switch and capacitor, so the access
   time and the read checks include the dips. The comment now gives the
   measured figure, and the switch and capacitor are unchanged, which also
   leaves the VDDP decay of the rail benches in retention as it was. The
   two fingers leak 3.6 nA at ff, 1.32 V, 70 C against the 20 nA budget.

2.8 Output latch fixes that stopped the runs
   The crowbar of section 2.4 was first removed inside the output latch,
   with NOR gates (nor2b set and reset, NOR latch) and then with or2 gates
   held by an inverted sense enable. Both drew 87 uA on the first pattern
   at tt, but the NOR form stopped the active bench at tt_1p20V_27C and the
   read bench at ss_1p08V_0C with "timestep too small" at 41 ns, as iso
   fell, and with the or2 form the operating point took 8 to 9 minutes at
   tt and failed at ss in the input_hold bench (source stepping, 15 minute
   limit). The isolation of section 2.4 leaves the output latch as it was.
   With any of these changes the fill-in of Sparse 1.3 moved between
   12,000 and 116,000 non-zeroes, and the operating point and the time
   points slowed with it.

2.9 Slow clock edge stopped the input_hold bench
   With the 1 ns clk edge the input_hold bench stopped with "timestep too
   small" at 20.7 ns, on the first edge, at ss_1p08V_0C. The bench now
   limits the step to 0.1 ns, which took it through in 2,254 accepted time
   points.

3 Retention rail
================

3.1 Tap switches wired gate for source
   The NMOS pin order is d g s b, and the divider tap switches were first
   written d s g. The lvl source then drove 81 uA through two switches and
   held fb at 0.12 V. The pins were corrected.

3.2 Disabled comparator drew current
   With the tail off, the output clamp formed a path through the mirror
   diode, the pair and the clamp (25 uA). Once the clamp was removed, the
   floating output (0.39 V) biased the buffer inverter into shoot-through
   (0.7 uA). The mirror is now shut by a PMOS, the tap switches open and the
   input is grounded while disabled, and set is gated by the enable.

3.3 Regulator tap lagged VDDA during entry
   One cap_cmim per rhigh unit (six of 0.3 pF in series) was no larger than
   the rhigh shunt capacitance, and the tap lagged VDDA by about 30 % of the
   step. There is now one capacitor per divider section, inverse to its
   resistance (1.18, 2.9 and 0.66 pF). The 0.80 V tap tracks within 1 % and
   the 0.60 V tap within 2.5 %.

3.4 Pass gate follows VDDA down during entry
   The Miller capacitor couples the entry ramp (about 2 V/us into 1.5 pF,
   microamps) into the pass gate, which the nanoamp OTA cannot hold. A
   settle-driven replica diode (pass-sized PMOS with an 8 MOhm rhigh load)
   pre-biases the gate through a transmission gate, and the OTA tail is
   raised eight times during settle. This fix is partial (see 3.9).

3.5 Settle operating point too high
   A 5 MOhm pre-bias forced about 160 nA through the pass device against an
   80 nA load with only four times the tail current, and the loop bench
   settled 80 mV above the level. The pre-bias is now 8 MOhm and the tail
   eight times iref.

3.6 Phase margin short at 0.60 V
   With Cc = 1 pF the loop had 45 degrees at tt with deep 1 (crossover
   24 kHz). Cc was raised to 1.5 pF.

3.7 Sink too fast for the comparator
   A 10 uA sink ramped VDDA at 7 V/us at tt. The sink now mirrors twice the
   comparator bias (about 4 uA).

3.8 False trip at enable
   The grounded comparator input reads below vref for the first nanoseconds
   after enable, and the latch set at once. The set input now has 20 ns of
   start-up blanking (rhigh and 0.1 pF).

3.9 Settling error up to 120 mV
   The rail bench missed 30 mV at several corners (ff deep 1 overshot to
   0.71 V, ss and sf deep 0 sagged to 0.74 V). The Miller capacitor dragged
   the pass gate down with VDDA during the ramp, the replica diode of one
   pass device held it through about 450 kOhm, and its current
   (VDD - Vsg)/8 MOhm did not follow the load. The hand-off aid is now a
   replica of 32 pass devices carrying (VDD - Vsg) over an rhigh string, about
   10 kOhm at the gate, switched onto the gate while drop is high. The OTA
   tail is no longer raised. The aid holds the gate until drop falls, after
   the trip, so there is no loop while drop is high, and from the fall of
   drop on the loop is the retention loop. At load 0 the five corners gave 4.5 to 32.3 mV (ff deep 0 worst), at
   load 1 the runs at ff, tt, ss and fs gave 9.2 to 17.1 mV (`signoff sim`,
   rail bench, before the shared retention load of section 4.12). The ff
   deep 0 case at load 0 still missed, so the replica current was cut by
   10 %, and with the spare pulse source of section 4.14 (which, as found
   later, limits no step) the CI run of f0ccbf2 gave
   4.8 to 28.9 mV in all 20 runs. Doubling the OTA tail instead was tried at
   load 0 and left ff at 31 mV while the phase margin at ff deep 1 fell to
   53.6 degrees, so it was not kept.

3.10 Rail bench step limit
   With tstep 2 ns a rail run cost 10 minutes, because ngspice takes tstep
   as the step limit. A 50 ns limit put the trip 100 mV early, and 5 ns
   agrees with 2 ns within 3 mV at about 4 minutes a run.

3.11 Large replica slewed after the trip
   A first replica of 32 pass devices at L = 10 um carried about 5 pF of
   gate. Its node started near VDD and slewed down at the replica current
   for most of a microsecond, and through Cc it pulled VDDA from 0.773 V at
   the trip to 0.737 V at ss_1p08V_0C deep 0. The pass device and the
   replica are now 2 um long, which leaves about 1 pF, and the same run
   stayed within 25.6 mV.

3.12 Transmission-gate leakage into the pass gate
   With a 4 um / 0.13 um transmission gate, its off leakage from the floating
   replica node into the pass gate at ff_1p32V_70C was comparable with the
   24 nA OTA tail, and VDDA settled 8 mV low. The gate is now 0.5 um long and
   the settled error at ff is under 2 mV.

3.13 Releasing the gate at the trip
   Holding the gate only while the sink runs (until the trip) instead of
   while drop is high raised the errors at load 0 to 13.6 to 45.3 mV, because
   the gate was released while still displaced by the ramp. The hold lasts
   while drop is high.

3.14 Rail error budget
   The largest error from 1 us after entry is the sum of three parts. The
   trip error is where VDDA stands when the comparator trips: the
   comparator's offset and its divider's mismatch, both doubled at 0.80 V
   and multiplied by 1.5 at 0.60 V (0.60 V over the 0.40 V tap), plus the
   decision delay times the ramp, less the trim of the taps. The hand-off
   error is what the rail does once drop falls and the pass gate is left at
   the replica's working point. The OTA error is where the loop finally
   puts VDDA, set by the OTA's offset and the regulator divider's mismatch,
   also doubled at 0.80 V. The loop crosses over at 12 to 24 kHz, so it
   does not pull a trip error back within the first microseconds, and the
   first two parts add. The OTA error enters tens of microseconds later,
   when the hand-off has decayed.

   The random parts come from the kit's matching data. The lv MOS models
   (sg13g2_moslv_mismatch.lib) give a threshold spread of 3.9 mV um for one
   NMOS and 2.2 mV um for one PMOS, divided by the root of the gate area,
   and a mobility spread of 0.5 % um and 0.33 % um. The r3_cmc resistors give
   1.5 % for rppd and 5 % for rhigh at one square micron, and 10 nm of width
   (resistors_mod_mismatch.lib). Each part was also measured over fixed
   seeds at tt_1p20V_27C: the comparator's static threshold on a slow ramp
   (comparator bench, 40 seeds), the settled VDDA at the operating point of
   the loop bench (40 seeds), and the trip and settled errors of the rail
   bench (40 seeds). The table below gives each part at three sigma, or as
   its worst nominal value over tt, ss and ff, with no load.

   ===============================================  ==========  ==========  ==========  ==========
   Part                                             0.80 V      0.80 V      0.60 V      0.60 V
                                                    first       now         first       now
   ===============================================  ==========  ==========  ==========  ==========
   comparator and its divider, from the kit         26 mV       7.5 mV      19 mV       4.8 mV
   comparator and its divider, measured static      26.3 mV     7.0 mV      19.6 mV     5.3 mV
   trip, measured on the ramp                       28.3 mV     7.1 mV      22.8 mV     4.5 mV
   delay times ramp less trim, nominal worst        -22 mV      -13.5 mV    -13.5 mV    -19.0 mV
   hand-off from the trip, nominal worst            +28 mV      +19.5 mV    +26 mV      +19.2 mV
   OTA and regulator divider, measured              8.2 mV      8.2 mV      5.9 mV      5.9 mV
   largest error, mean plus 3 sigma, tt             39.4 mV     19.0 mV     29.9 mV     12.5 mV
   ===============================================  ==========  ==========  ==========  ==========

   In the first comparator the offset came from a 4 um / 0.5 um NMOS pair
   (3.9 mV at the input) and a 2 um / 0.5 um PMOS mirror, about 4.4 mV in
   all. The current one has a 24 um / 1 um PMOS pair (0.64 mV) and a 4 um /
   4 um NMOS mirror (1.4 mV, less than half of it referred to the input), and
   the shorter rppd units of its divider spread 1.6 mV at the rail at
   0.80 V. The delay, 12 to 18 ns, at about 1.6 mV/ns at 0.80 V, is a
   systematic part. The trim of the top and middle units takes out most of
   it (section 3.15), and what stays is its change with the corner, 7 mV.
   The hand-off part is measured from VDDA at the trip to the largest
   excursion after 1 us. It rises at tt and ff, where the replica carries
   more than the load, and it sags at ss deep 0, where VDDA stays 17 mV low
   at 1 us. The OTA error is unchanged, because the OTA is. The last row is
   the first ten seeds of the rail bench, which the row
   rail_settling_mismatch judges.

3.15 Entry comparator decided late on the ramp
   The first comparator (NMOS pair 4 um / 0.5 um, PMOS mirror, inverter into
   the trip latch) had 8.75 mV of threshold spread at the rail at 0.80 V and
   6.54 mV at 0.60 V (one sigma, 40 seeds, comparator bench at tt_1p20V_27C,
   rail falling at 10 mV/us). Its static threshold lay 15 mV above the level
   and its decision 18 mV below, so the two cancelled at typical and not at
   ss (trip 22 mV low). The rework went through the following forms, each
   run with `signoff sim` of the rail bench at tt, ss and ff, no load.

   ==========================================  ===============================================
   Form                                        Result
   ==========================================  ===============================================
   NMOS pair 24 um / 2 um, PMOS mirror         spread 2.5 mV, trip 78 mV late: the pair's 0.4
                                               pF delayed the tap by 22 ns
   cross-coupled load, 1.25 times the diode    the idle side rested at VDD and took 40 ns to
                                               come back, trip 53 mV late
   second stage copying the mirror (balance)   static error under 1.5 mV at every corner, trip
                                               41 to 59 mV late, stops at ss
   tail raised to 32 uA                        tail node under 0.1 V at 0.40 V inputs, gain 21
   PMOS pair, NMOS mirror                      spread 2.06 mV, trip 50 to 71 mV late
   660 kOhm string with section capacitors     tap 100 mV high after enable, relaxing over
                                               300 ns
   inverter with resistive feedback at cout    trip 18 to 30 mV late, spread of the delay
                                               6 mV over the corners
   lead capacitors from VDDA to the taps       trip within 13 mV, but the foot's opening
                                               coupled 8 mV into the rail
   ==========================================  ===============================================

   The kept form is the PMOS pair into a current comparator. cout is held at
   the threshold of an inverter with 75 kOhm of feedback, so it moves a few
   millivolts through the decision and the pair's current difference turns
   into 75 mV a microamp, within the swing for the whole tail. Two copies of
   the inverter add gain and cross the same threshold at zero difference. The
   remaining delay, 12 to 18 ns from the tap lag and the mirror pole, scales
   with the ramp and varies by 7 mV over the corners, and the string's top
   and middle units are trimmed so that the trip lands near the level. The
   taps are connected through transmission gates that open with the
   comparator, and cin is held at VDD while it is off, so the comparator
   starts from above and the charge of the pair's gates is taken from VDD, not
   from the rail. Blanking is an NMOS clamp on tz whose gate decays from VDD
   over 40 ns, with no logic edge at its end.

3.16 Trip latch held at its balance point at typical
   In the 40-seed stop-rate run of the first comparator (CPU budget, section
   5), seed 32 at deep 0 tripped at 0.816 V and then left the trip latch at balance
   (trip and trip_n both at 0.60 V) with the sink half on, so VDDA fell to
   0.536 V and the error was 257.9 mV. The enable was taken from trip
   itself: as trip passed the latch's balance point the comparator and its
   bias shut, set fell with them, and the latch had nothing left to push it
   either way. The enable now falls only once trip_n is below about 0.4 V,
   read by an inverter with a strong NMOS and a weak PMOS, so set stays until
   the latch has resolved.

3.17 Rail bench on the sequencer's own entry
   The rail bench held drop for 660 ns and raised psw_n at 1 us, while the
   sequencer ends drop on the third clock edge after the trip. The bench now
   drives the synthesised sequencer netlist at 50 MHz through 500 Ohm, with
   the reset released before the first edge and ret raised 0.5 ns after the
   edge at 30 ns, and feeds the trip back, so drop, lvl, hdr_n and psw_n come
   from the sequencer. The clock stops after the edge 49 cycles after the
   edge that samples ret, as the datasheet allows, and the bench fails if
   RETAIN came later. The entry counter runs on VDDP, so the periphery switch
   is now in the shared retention load at both loads. The time-out case is
   the bench rail_timeout, with the sequencer's trip input held low.

   The sequencer's flops and the comparator regenerate inside one long time
   step unless the step is held short there (section 4.4), and the first
   runs stopped at clock edges and at the trip. Two pulse trains on a spare
   node set breakpoints: four in the nanosecond after every clock edge, and
   one a nanosecond from 60 ns after drop to the entry time-out. After the
   clock stops nothing switches and the steps grow to the 50 ns limit. The
   spare pulse source of section 4.14, which limited no step, is gone from the
   rail and first-entry benches. With the old 5 ns limit and no trains, the
   new rail bench at tt deep 0 stopped at the clock edges at 230 ns and
   490 ns.

3.18 Hand-off current from vref over rhigh
   The replica current was set from vref over rhigh by a small loop while
   drop is high, so that it follows the divider's resistor and not VDD. At
   no load it gave 12.9, 36.4 and 16.7 mV at tt, ss and ff with deep 0,
   against 11.0, 29.0 and 10.4 mV with (VDD - Vsg) over rhigh (`signoff sim`,
   rail bench, before the taps were trimmed). The loop starts from zero at
   the rise of drop and took most of the ramp to bring its node up, so the
   gate was not held early in the ramp. It was not kept.

3.19 Rail on the sequencer's entry, at every corner
   The rail bench of section 3.17 on commit 73f2b15, run with `signoff sim
   signoff/niptide.toml rail --corner NAME --samples 0` at each corner, both
   levels and both loads, gives the errors below. The pass gate is released
   on the third clock edge after the trip in every run, 40 to 60 ns after it.

   ============  =============  =============  =============  =============
   Corner        0.80 V, none   0.60 V, none   0.80 V, array  0.60 V, array
   ============  =============  =============  =============  =============
   tt_1p20V_27C  10.4 mV        8.2 mV         6.2 mV         9.9 mV
   ss_1p08V_0C   17.1 mV        6.2 mV         11.4 mV        7.8 mV
   ff_1p32V_70C  9.4 mV         9.4 mV         14.5 mV        24.7 mV
   sf_1p08V_0C   4.3 mV         7.2 mV         1.6 mV         8.4 mV
   fs_1p32V_70C  11.0 mV        9.8 mV         no figure      no figure
   ============  =============  =============  =============  =============

   At fs with the array the operating point failed at both levels: source
   stepping diverged and the rhigh resistors of the comparator's blanking
   and feedback and of the regulator divider reported internal nodes beyond
   vmax. The old bench, without the sequencer and with the first comparator,
   found that operating point. With those two comparator resistors in rppd
   (commit a12d9b1) source stepping completes there at deep 0, but the run
   then passed the bench's 20 minute limit, and at deep 1 source stepping had
   not finished within it.
   The same change moves tt with no load from 10.4 and 8.2 mV to 10.2 and
   8.2 mV; every other figure in this note is from 73f2b15 and was not
   repeated.

   The release on the third edge meets 30 mV wherever a figure came, so the
   sequencer is unchanged. With the sequencer blind to the trip (bench
   rail_timeout), so that drop ends at the time-out, the no-load runs gave
   11.2, 17.1 and 16.0 mV at 0.80 V and 8.2, 8.5 and 7.2 mV at 0.60 V at tt,
   ss and ff (row rail_settling_timeout).

   The loop bench, which the comparator does not enter, gives 64.1 to 79.8
   degrees of phase margin over the five corners, both levels and both
   loads, against 63.5 to 79.7 before; at tt with no load it is 74.7 and
   64.5 degrees against 74.7 and 64.7. The comparator draws tens of
   microamps from VDD while drop is high, for its 16 uA tail and three
   inverters resting at their threshold, and leakage only otherwise. The
   standby bench at ff_1p32V_70C gives 0.436 uA of deep-retention current
   (997 s of CPU), against 0.430 uA in the CI run of f0ccbf2, and the wake
   bench at tt_1p20V_27C gives 81.9 ns from the wake to the first correct
   read with no bit error (517 s of CPU), as before. With the swapped-taps
   fault applied to a copy, rail_level goes to -199.2 and +199.9 mV at tt,
   against +0.4 and +0.5 mV without it.

   With ten seeds at tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_70C and no load,
   the largest error from 1 us, mean plus three sigma, is 19.0, 23.7 and
   17.6 mV at 0.80 V and 12.5, 10.4 and 13.4 mV at 0.60 V, and no sample
   stopped (row rail_settling_mismatch, `signoff sim ... --samples 10`). Over
   the 40 seeds of the stop-rate run at tt it is 17.2 and 13.6 mV. The
   mismatch case with the array (ten seeds, tt, 0.80 V) was not rerun on this
   bench; section 3.20 gives it on the staged bench.

   With a 5 ns step limit in place of 50 ns, the run at tt, 0.80 V, no load
   gives the same figures to 1 uV (10.3928 against 10.3936 mV), at 151.8 s
   of CPU and 16,192 time points against 85.6 s and 7,330. A run with the
   array takes 9.0 to 12.8 minutes of CPU with about 7,400 time points, where
   the first bench took about 12 minutes with 10,120, and one with no load
   64 to 101 s, where it took 5 to 6 s.

3.20 Rail bench cost on the sequencer's entry
   The sequencer-driven bench of section 3.17 took 66 s of CPU and 7,329
   time points for one run with no load (tt_1p20V_27C, deep 0, commit
   6265831), and its run at load 1 did not finish within the bench's 31
   minute limit. Three things cost the points. The window train set a
   breakpoint every nanosecond from 60 ns after drop to the entry time-out,
   642 ns, whatever the corner. The clock and the edge train ran to 49
   cycles after the edge that samples ret, although the always-on clock
   gate holds the sequencer's clock from RETAIN on. And the 50 ns step
   limit took about 1,000 points through the 49 us in which nothing
   switches.

   The measure now stops the transient at three events and moves the
   trains from there: the window opens once VDDA is 100 mV above the level
   and closes 10 ns after the trip, and one cycle after psw_n rises the
   clock and the edge train end. The step limit is 200 ns, which only binds
   once the clock has stopped. The release on the third edge after the
   trip is unchanged, so the figure is still judged on the sequencer's own
   entry. The window source starts as a copy of the clock. Started as a
   source with its first edge beyond the run, it moved the trip at tt by
   1.7 ns and the error from 10.2 to 12.1 mV, although the two decks differ
   in no breakpoint before the window opens, so the trip time carries about
   2 mV of numerical spread from the step history. With the copy the trip
   agrees with the old bench to 2 ps and the error to 0.013 mV. An edge
   train after the rising clock edges alone stopped a test deck with
   "timestep too small" at the trip (226 ns), so the rail bench keeps it
   after both edges. A run
   without load now takes 37 to 51 s of CPU with 2,468 to 3,401 time points
   (table in the CPU budget, section 5).

   With the array the operating point under source stepping took minutes,
   failed at fs, and left Sparse 1.3 a pivot order with up to 437,847
   non-zeroes of fill-in, from which the transient never recovered.
   Dynamic gmin stepping found the operating point at every corner and
   level, with 11,299 to 78,367 non-zeroes, once the cells are pulled
   through 10 kOhm at the operating point (section 4.17 gives why 10 MOhm
   is lost to gmin stepping). Under KLU every stepping failed at fs, deep
   0. With gminfactor=3 KLU's gmin stepping passed at fs and failed at ss,
   deep 0, where KLU's source stepping had failed before (section 4.15). The
   rail benches therefore keep Sparse and take gminsteps=1 in their own
   option line. On
   the same new bench at tt, deep 0, load 1 the old options gave 6.046 mV
   in 1,001 s of CPU (fill-in 140,468) and the new ones 6.257 mV in 514 s
   (78,367), with the same time points.

   On this bench the five corners give 4.4 to 18.1 mV with no load and 1.4
   to 23.1 mV with the array, fs included, and the time-out case 4.4 to
   18.2 mV (CPU budget, section 5.4). Over 40 seeds at tt with no load the
   largest error, mean plus three sigma, is 17.2 mV at 0.80 V and 13.7 mV
   at 0.60 V, with one stop at the trip in 80 runs. The ten-sample mismatch
   run with the array at tt, 0.80 V (`signoff sim signoff/niptide.toml rail
   --corner tt_1p20V_27C --samples 10 --at deep=0 --at load=1`, commit
   56a8b8a, outside CI) gives 2.7 to 11.5 mV, mean 6.1 mV, sigma 2.7 mV and
   mean plus three sigma 14.3 mV against 30 mV, with no stop, at 415 to
   584 s of CPU a run. The first comparator gave 33.5 mV there.

3.21 Hand-off current followed VDD
   The whole-macro bench with the host clocking all 49 entry cycles
   (benches/rail_macro.sp) missed 30 mV at ff, 1.08 V, 70 C with wcs
   passives at 0.60 V: 32.1 mV, VDDA 0.568 V 8.4 us after drop
   (`signoff sim benches/crossings.toml rail_macro`, commit b397531), where
   the rail bench gave 29.2 mV. Two effects add. The replica drew
   (VDD - Vsg) over its rhigh string, so the pass device was released at
   72 nA at 1.08 V and 93 nA at 1.32 V, against a load that does not follow
   VDD: 48 nA in the divider, and 57 nA in the array while the bit lines
   are high and 97.5 nA once they are below about 0.2 V, where the access
   devices of the high nodes leak to them (operating points of the rail
   blocks and of one cell at that corner). The clock edges after psw_n
   drain VDDP, which stood at 0.60 V 1 us after drop, so the bit lines fell
   while the loop was still making up the hand-off.

   Raising the replica current 1.28 and 1.5 times with shorter strings gave
   26.9 and 23.5 mV on that case, but raised the overshoot with no load at
   ff_1p32V_70C_wcs, 0.80 V, from 13.2 to 21.0 and 26.5 mV, and at
   tt_1p20V_27C from 10.2 to 16.9 and 21.6 mV, where mismatch adds about
   9 mV. An NMOS follower on VDDA now sets the replica current to
   (VDDA - Vgs) over the string. When drop falls VDDA stands at the level,
   so the current follows the level and the divider's corner and
   temperature, and changes 3 % from 1.08 to 1.32 V. The follower's Vgs,
   which falls at fast and hot, adds a little of the array's trend. The
   string gives 1.2 to 1.7 times the divider current at 0.80 V and 1.4 to
   2.3 times at 0.60 V (operating points of the aid, the pass device and
   the divider with VDDA held at the level, at tt, ss, sf, ff and fs with
   typical passives, ss with bcs and ff and fs with wcs, each at 1.08, 1.20
   and 1.32 V). At 0.60 V the trip lands 13 to
   21 mV low at every corner, while at 0.80 V it lands only 6 to 7 mV low
   at tt and ff, where a larger current overshoots. The level inverter of
   the aid is gone, and the deep-retention current at ff_1p32V_70C is
   0.431 uA against 0.435 uA (standby bench, `signoff sim`).

   The failing case now gives 23.2 mV, and the whole-macro bench meets
   30 mV at every fast and hot crossing, closest at ff, 1.32 V, 70 C with
   wcs passives at 0.60 V, 26.1 mV (`make crossings` on the tree of
   d3c9f75; Niptide block benches at crossings, section 2). At the
   sign-off corners with no load the rail bench gives 2.1 to 14.4 mV
   against 4.4 to 18.1 mV, and with the array at ff_1p32V_70C, 0.60 V,
   19.2 mV against 23.1 mV (`signoff sim`, commit d3c9f75).

4 Simulation
============

4.1 Metastable array at the operating point
   Left free, the operating point put all 256 cells at their metastable
   point, where they draw crowbar current through the rail header (VDDA sat
   at 1.09 V). The pattern bench then stopped at 31.7 ns with "timestep too
   small". A .nodeset was lost in gmin stepping, and a .ic held gmin stepping
   for minutes. Every macro bench now sets a power-up state (every q low,
   benches/stimulus/array_ic.inc) with .ic, and the operating point is found
   by source stepping (gminsteps=0), which converges in about a minute.
   Sections 4.15 to 4.17 replace both the .ic and the source stepping.

4.2 Starting without an operating point starves the regulator
   Starting with uic avoided the operating point but left the iref node at
   0 V, and 16 to 24 nA takes about 10 us to charge its gate capacitance. The
   regulator was unbiased for most of a bench, and the runs stopped with
   "timestep too small" at the iref node (read at ss after 5.9 ns, wake at tt
   after 1.86 us). A tighter reltol of 1e-4 let them through but tripled the
   time points, and rshunt did not help. The benches no longer use uic.

4.3 Bias node stalled the entry
   With a proper operating point the standby bench at ff_1p32V_70C still
   stopped with "timestep too small" at the iref node 283 ns into the run,
   during entry, where the tail and the hand-off aid step and couple into the
   bias node, which carries only nanoamps. A 1 pF kit capacitor from iref to
   VSS in the OTA holds the node, and the same deck then ran through entry
   (600 ns checked). Section 4.4 shows that this is not a general cure.

4.4 Open: timestep too small in whole-macro runs
   With the operating point start, whole-macro runs at tt, ff and fs still
   stop with "timestep too small", or crawl, while the same decks at ss and
   sf run through (first CI pass: retention at tt stopped 0.9 us into the
   run during entry, at ss and sf with deep 1 at the wake 3.7 us in, and the
   read bench at tt and ff passed its 10 minute limit). ngspice names the
   iref node each time, but that is only the first node in its order that
   fails the convergence test, and a 1 pF capacitor there did not cure it.
   A clamp holding the pass gate at VDD in active mode did not cure it
   either (read bench at tt, stopped at 40.7 ns). On the retention deck at
   tt the trapezoidal method ran through the entry where gear stopped
   (1.3 us checked, 1487 s of CPU), and reltol 1e-4 cleared earlier cases at
   two to three times the time points. Sections 4.7 to 4.9 follow this up:
   with rshunt and the comparator divider in rppd, every whole-macro run at
   tt and every one at ff that finished ran through (sign-off run of
   325a96f), while runs at ss, sf and fs still stop, mostly during entry or
   in the first cycles, and stand in the pending list.

   With the new hand-off aid and the kit's relaxed abstol and vntol, read at
   ss and fs and pattern at ss and sf ran through (CI run of f0ccbf2), but
   retention at tt deep 0 stopped at 3.36 us, in the read-back after the
   wake, where it had run through before; the same deck with the old options
   stopped at 3.68 us. The stops move with the time steps. On the read
   deck at fs the Iref and Vref lines moved to its end let it run through,
   and on the retention deck at sf deep 0 the 1 pF capacitor at iref removed
   moved the stop from 85.5 ns to 252 ns, so no single device was found. They stand in the pending list under numerics.

   The decks of the CI run of f0ccbf2 were rerun with ngspice alone (run
   folders copied, one thread each). Four findings narrow the cause:

   - Some stops do not move with the method or the tolerances. Pattern
     sample 1 stopped at 0.2620 us with gear and at 0.2619 us with the
     trapezoidal rule, and
     retention at sf deep 1 at 0.3925 us and 0.3937 us; both are about 2 ns
     after a clock edge, as the sense amplifiers fire. Pattern sample 1 with
     the old tolerances (abstol 1e-12, vntol 1e-6) stopped at the same
     0.2620 us, after 4,034 s of CPU. Others move or vanish with any
     change of the deck: rail mismatch sample 5 at deep 0 (cut to the rail
     alone, where it stops at 0.2414 us in 5 s) ran through with the
     trapezoidal rule, reltol 1e-4, trtol 50, chgtol 1e-12, cshunt, an
     ideal resistor for any one group of the kit's resistors, or the Iref,
     Vref and Rref lines moved to the end, and pattern sample 6 with those
     lines moved stopped no more but had not finished after 40 minutes.
   - The named node is only the first one in the netlist. With the Iref,
     Vref and Rref lines moved to the end of the deck, the same stops of
     pattern sample 1, retention sf deep 1 and wake ss name
     xdut.xseq.xcore._01_, the first node of the sequencer, which the ideal
     supplies isolate from the sense amplifiers. Every node fails the
     convergence test, so the iterate as a whole has gone bad.
   - After the stop the kit's r3_cmc resistors of the rail print "V(i1,c)
     voltage is greater than specified by vmax", whose default is 9.9e9 V,
     so their internal nodes stand at absurd voltages in the failed iterate.
   - ngspice does not go back to the last accepted solution when Newton
     fails at a time point: it divides the step by eight and starts again
     from the failed iterate. Built-in devices start each point from a
     prediction made from their own stored states, but OSDI devices (the
     kit's PSP transistors and r3_cmc resistors) read the previous iterate
     (osdiload.c of the ngspice sources in the project's reference library
     passes CKTrhsOld as prev_solve; the installed ngspice-45 was not read),
     and neither the kit's PSP nor its r3_cmc Verilog-A source uses $limit
     (searched for it), so no step of theirs is
     limited. One diverging attempt therefore poisons every later one, and
     the step falls to about 1e-21 s. This is consistent with every trial
     so far: itl4 = 100, cshunt = 1e-17 to 1e-16 F, gmin = 1e-10, the KLU
     solver in place of Sparse 1.3, and the trapezoidal rule do not cure
     it, while any change of the trajectory moves it (cshunt and gmin on
     pattern sample 1 both stopped earlier, at 83.6 ns).

   reltol 1e-4 is the one change that took a stopping deck through: wake at
   ss ran through with 82.9 ns and no bit error, at twice the time points
   (8,547 against 4,560 at tt with 1e-3) and 850 s of CPU. At that tolerance
   wake at sf had not finished after 29 minutes of CPU and pattern sample 1
   after 46, both over the 25 minute budget of one run, so it was not taken.

   The cure therefore lies in not letting the first attempt at an event
   diverge, or in an ngspice that restarts from the accepted point; neither
   is done yet, and the stops stay in the pending list under numerics.

4.5 Sweep parameters defined in a deck
   A deck's own .param deep follows the sign-off parameter line and wins,
   so the benches never define the parameters that a row sweeps.

4.6 Comparison read as a redirection
   In the ngspice control language ">" redirects output, so "let bit = v >
   0.6" wrote a file and returned the voltage. The benches use "gt".

4.7 Comparator divider in rhigh stopped the entry
   With the sign-off options of gear, reltol 1e-3 and rshunt 1e11, the
   retention deck at tt_1p20V_27C stopped with "timestep too small" just as
   the entry comparator tripped (285.7 ns into the run with deep 0, 383 ns
   with deep 1), when its foot switch opens and the current in its 220 kOhm
   string stops. Raising the Newton limit (itl4 = 100) or limiting gear to
   second order left the stop at the same instant, so it is not an iteration
   limit. On a copy of the deck run to 320 ns, the string as six ideal
   resistors and the same string in the kit's rppd ran through the trip with
   about the same 4,900 iterations. An ideal reservoir capacitor in place of
   the kit part stopped at the same point, and the copies with an ideal
   blanking resistor and capacitor or an ideal bias resistor had not reached
   320 ns after 18 minutes of CPU and were stopped. A lone rhigh string opened the same way
   in a small deck ran without trouble, and its DC curve is smooth through
   zero bias, so the cause inside the rhigh model was not found. The string
   is now rppd (six units of 36.7 kOhm); the foot switch is 0.2 % of it as
   before.

4.8 Matrix factor time
   With default options the pattern deck at tt spent 232 s of its transient
   in matrix factoring against 4.7 s once rshunt = 1e11 gave every node a
   path to ground (1e12 did the same; abstol and vntol alone did not). Each
   kit resistor carries a thermal node that nothing else connects, the
   likely reason for a nearly singular matrix. The sign-off options now hold
   rshunt.

4.9 Trapezoidal rule rang on the MIM series resistors
   The trapezoidal method ran through the trip where gear stopped, but on
   the full retention deck at tt the supply current alternated by 25 uA from
   one time point to the next through the hold, each point took about ten
   Newton iterations, and the run stopped at the wake (3.10 us, deep 0) or
   in the reads (3.28 us, deep 1). The active deck stopped at 142 ns and the
   standby deck at 364 ns. The kit's cap_cmim has 55 mOhm in series with
   its plate, a femtosecond time constant that the trapezoidal rule does not
   damp. The sign-off options stay on gear.

4.10 Metastable array in the rail bench
   The rail bench set the cell states with .nodeset, which source stepping
   discards, so all 256 cells started at their metastable point (q and qb
   near 0.50 V) and drew 76 uA through the header; the load-1 runs stopped
   with "timestep too small". The cell states are now set with .ic, and the
   load-1 runs at ss, tt, fs and ff with deep 0 or 1 ran through
   (`signoff sim`, rail bench, before the change of section 4.7). The .ic
   lines have since been replaced by the fading pull of section 4.12.

4.11 Pass-gate clamp made the retention run crawl
   A PMOS (0.5/0.5 um) holding the pass gate at VDD while the header is on
   was tried against the kick of VDDA into the gate at the wake. On a
   shortened retention deck at tt (30 entry cycles, 0.3 us hold, two reads)
   the run without it finished in about 5 minutes, and the one with it had
   not finished after 22 minutes of CPU and was stopped. The clamp was not
   kept. The same deck with the trapezoidal method showed VDDP at 0.44 V in
   the hold instead of collapsing; that is not looked into yet.

4.12 Cell states at a plain operating point
   The loop bench set the cell states with .nodeset, which source stepping
   drops, so at sf_1p08V_0C deep 0 load 1 the cells sat at their metastable
   point and VDDA settled at 0.748 V, off the level. A plain op ignores .ic.
   The shared retention load now pulls every q and qb to its stored level
   through 10 MOhm at the operating point and fades the pull out by 50 ns,
   so the op lands with every cell in its state and the transient runs free.
   A 10 GOhm pull did not steer the op (q and qb at 0.247 V and 20 uA through
   the rail at ff_1p32V_70C deep 1 load 1), and 100 MOhm left the cells off
   their state at sf_1p08V_0C deep 1 load 1. With 10 MOhm the loop bench
   gave 67.3 degrees there (`signoff sim`, loop bench).

4.13 VDDP collapses slowly at typical
   With the macro's own periphery switch in the rail bench, VDDP falls to
   7 mV by the end of the run at ff_1p32V_70C but only to 0.84 V at
   tt_1p20V_27C, although its operating point in retention is 6.5 mV. The
   1.3 pF of decoupling discharges through the periphery leakage alone, so
   the tt load-1 current of the rail bench is an early-retention value
   (`signoff sim`, rail bench, tt_1p20V_27C deep 0 load 1).

4.14 Trip latch held at its balance point
   The crossing run at ff, 1.08 V, 70 C gave 302.5 mV with deep 0, because
   the trip latch of the entry comparator jumped within one 5 ns step to its
   other state or to its balance point (trip and trip_n both 0.535 V), and
   gear, which damps an unstable mode at a large step, held it there with the
   sink half on. Shutting the comparator 20 ns after the sink, so that set
   stays until the latch resolves, did not cure it (ss_1p08V_0C deep 0 then
   fell to 0.38 V) and was dropped. A pulse train on a spare node was then
   added to the rail benches to hold the step to 1 ns for 1.5 us from
   entry, and the case gave 9.5 mV (`make crossings`). That pulse train
   never acted: its pulse width is 0, which ngspice reads as the whole run,
   so the source rises once at entry and stays high, and the rail runs
   still take 5 ns steps through the trip (time points of the rail run at
   tt deep 0 sample 5 of the CI run of f0ccbf2, read from its raw file).
   The 9.5 mV therefore came from a change of the trajectory (the source
   adds breakpoints at entry), not from a step limit, and the balance-point
   case is not cured. By analysis, not by a run, a 1 ns limit would not
   cure it either: gear damps the latch's unstable mode whenever the step
   is more than a few of its regeneration times, tens of picoseconds. The
   pulse line has since been taken out of the rail benches, which now set
   breakpoints through entry instead (section 3.17). The read, wake,
   pattern and active benches run at a 1 ns step limit, and retention and
   standby at 50 ns (section 4.19).

4.15 Source stepping under KLU failed the operating point
   With klu added to the sign-off options and nothing else changed, the
   operating point of the whole macro failed on the read and pattern decks
   at tt_1p20V_27C (after 119 s and 118 s of CPU) and on the retention deck
   at ss_1p08V_0C deep 1, where the first step at zero supply found a
   singular matrix at a flop's clkneg and the transient operating point
   that follows failed at the internal node of the blanking resistor XRk.
   Sparse 1.3 had converged on the same decks. Dynamic gmin stepping under
   KLU converged on every one of them, and on the retention deck at ss deep
   1 it found the operating point of Sparse with source stepping to within
   5 mV at every node (VDD current 81.605 nA against 81.607 nA) in 51 s
   instead of 166 s. The whole-macro benches therefore add klu and
   gminsteps=1 in benches/common/macro.inc. Where it converged, source
   stepping under KLU could also land elsewhere: on the retention deck at
   tt deep 1 it put a stack node of the row decoder at 1.07 V instead of
   0.46 V and the hand-off aid 16 mV lower, with 217.7 nA from VDD against
   141.8 nA. The block benches keep Sparse with source stepping, because
   under KLU their source stepping converged on every loop and startup run
   and on every rail run without the array, but failed the rail bench with
   the array at ss_1p08V_0C at both levels, while gmin stepping loses their
   cell pulls (section 4.17).

4.16 The .ic lines made every operating-point iteration dear
   On the retention deck at tt_1p20V_27C deep 1 an operating-point
   iteration cost 93 ms against 15 to 20 ms for a transient one (613
   iterations in 57.9 s). When ngspice loads a .ic node it clears that
   node's row by looking up every node of the circuit, so the 512 .ic nodes
   of the array cost about 6 million look-ups an iteration. The array start
   state is now a fading pull on every q and qb, written by
   scripts/gen_stimulus.tcl. The same deck then found its operating point in
   12.4 s (610 iterations), with every node within 2 mV of the Sparse
   operating point, and the op of a whole-macro run now takes 7 to 13 s.

4.17 A 10 MOhm pull lost to gmin stepping
   With pulls of 10 MOhm, as in the block benches' retention load, gmin
   stepping put all 256 cells of the retention deck at their metastable
   point (q and qb near 0.49 V) at sf_1p08V_0C and ff_1p32V_70C with deep
   0, the supply drew 186 uA and 699 uA (with the target slip of section
   4.18 still in), and both runs stopped with "timestep too small" 11 ns
   in. Gmin stepping starts with 1 mS on every node, which swamps 0.1 uS,
   and then follows the symmetric solution. The pulls are now 10 kOhm, and
   the retention decks at ss, sf, ff and fs with either level found every
   cell in its state, with 124 nA to 1.32 uA from VDD, in 8.6 to 12.3 s.
   The rail and loop benches keep their 10 MOhm pulls and source stepping,
   because under gmin stepping those pulls put the array at its metastable
   point (rail bench at tt_1p20V_27C deep 0 load 1, 324 uA, stopped at 118
   ns), and a stronger pull would load the loop bench's AC run, which
   linearises with the pull still on.

4.18 A parameter pasted into a behavioural source without parentheses
   In the first pulls the target was written {1-deep}*v(xdut.vdda), and
   ngspice expanded it to 1 - (0)*v(xdut.vdda), so every high node was
   pulled to 1 V whatever the rail (listing expand of a two-node deck). The
   generator now writes ({1-deep}).

4.19 A larger step limit where the clock runs
   On the read, pattern, wake and active benches at tt_1p20V_27C a 5 ns
   limit in place of 1 ns saved no CPU (read 100.5 s against 98.2 s, wake
   370 s against 376 s), moved the active current from 99.48 uA to
   97.55 uA, and the pattern run stopped with "timestep too small" at
   0.2420 us as the sense amplifiers fired. These benches keep the 1 ns
   limit. Only the clock-stopped holds take a larger one: with 50 ns the
   standby run at tt gave 0.115844 uA against 0.115848 uA at 5 ns (244 s
   against 481 s), and 0.428809 uA against 0.428800 uA at ff.

4.20 Stops after the wake
   Under the options of section 4.15 the retention runs stop in three
   places (tree of commit 82d5cae, with the circuits of b0539af): at the
   entry trip (sf_1p08V_0C deep 0 at 0.2206 us), as VDDA and VDDP come up
   at the wake (ss_1p08V_0C deep 1 at 3.1019 us, 1.9 ns after the wake
   edge, and deep 0 at 3.1217 us, in the first cycle after it), and where
   the sense amplifiers fire in the read-back (tt_1p20V_27C deep 0 at
   3.3619 us in the tenth read, sf deep 1 at 3.3824 us). At the wake the
   header and the periphery switch close together, VDDP rises from about
   0.58 V at 0.3 V/ns and every periphery latch resolves while the step is
   100 to 200 ps, the same event as a sense-amplifier stop. The tt deep 0
   stop falls at 3.3619 us here and at 3.36 us in the CI runs of f0ccbf2
   and 7afaccd under Sparse, source stepping and a 5 ns hold limit, because
   the wake edge brings every trajectory back to the same time points. A
   run that ran through under one option set can stop under another:
   retention at tt deep 1 stopped at the wake (3.1014 us) with gmin
   stepping and a 5 ns limit, and ran through with a 50 ns limit or with
   source stepping.

   The solver does not move the stops. The pattern deck at tt_1p20V_27C,
   cut to 0.30 us, was run with mismatch seeds 11 to 25 under KLU and under
   Sparse, both with gmin stepping and the pulled start (deck of the
   --samples 10 run of 42620dd with its seed and stop time changed). Both
   stopped at the same 4 of 15 seeds at the same instants (seeds 15 and 17
   at 40.73 ns, just after a clock edge, and seeds 20 and 21 at 0.2220 us,
   as the sense amplifiers fired in the second read), and KLU took 2,369 s
   for the 15 runs against 4,036 s.

4.21 The shunt resistors count in the standby current
   rshunt = 1e11 ties every node, the devices' internal nodes included, to
   ground, and what flows through it is drawn from VDD. On the standby deck
   at ff_1p32V_70C it adds 9.2 nA: 0.428809 uA against 0.419596 uA with
   rshunt = 1e12, at the same CPU. The figure errs high, so a met row is
   not hidden, and the option is left at 1e11 until every row can be
   rerun with 1e12.

4.22 Breakpoints where latches regenerate
   The merged tree of the new entry comparator and the periphery repairs
   stopped in whole-macro runs where the rail bench, which steps its entry
   through breakpoint trains (section 3.17), ran through: the wake bench at
   tt_1p20V_27C stopped at 0.1417 us as the sense amplifiers fired in its
   second read, retention at ss and sf stopped at the entry trip (0.22 to
   0.47 us), and retention at tt deep 0 at the wake (3.10 us), in a
   `signoff sim` of the five corners. In the wake stop the isolation
   gates' edge (SAI, an inv_4 on 16 gates) rose in 47 ps together with
   sense enable while the step was 45 ps. The same deck cut to 0.16 us ran
   through with a 20 ps step limit (376 s of CPU against 78 s to the stop),
   with trtol = 1 (162 s) and with the trapezoidal rule (76 s). The pattern
   deck at tt cut to 0.30 us, with mismatch seeds 11 to 25 as in section
   4.20, stopped at one of 15 seeds (seed 14, 0.2217 us, second read, 178
   to 191 s a run). Under the trapezoidal rule seeds 14 and 21 stopped
   (0.2017 and 0.0921 us), so it was dropped again (section 4.9). With a
   breakpoint every 20 ps from 0.8 to 3.0 ns after every clock edge, seeds
   11 to 15 ran through, seed 14 included, at 484 to 492 s a run.

   The stimulus generator now adds a source on a spare node whose corners
   are breakpoints, in four trains that each bench takes as it needs:
   after every rising clock edge, through the sense window of every read,
   through the wake edge and the two after it, and every nanosecond
   through entry. Each breakpoint costs about four time points. With every
   train, read windows from 1.0 to 3.5 ns and both clock edges, retention
   at ss ran past 19 minutes of CPU without finishing, so the retention
   bench leaves out the read windows and keeps the stops in the read-back
   on the pending list. With the entry and wake trains alone, retention at
   ss deep 0 stopped again at 0.2716 us, 1.6 ns after the clock edge that
   follows the trip, so that bench keeps the clock-edge train too. The table below gives the runs that
   stopped on the merged tree with the trains added (`signoff sim`, one
   run a case; retention at tt deep 0 and sf deep 1 with the entry and wake
   trains only, before the clock-edge train was added to that bench).

   ==============================  ========================  ===========================  ======
   Run                             Without trains            With trains                  CPU, s
   ==============================  ========================  ===========================  ======
   wake, tt                        stop at 0.1417 us         81.084 ns, 0 errors          669
   retention, ss, deep 0           stop at 0.2659 us         0 errors                     947
   retention, tt, deep 0           stop at 3.1014 us         0 errors                     873
   retention, sf, deep 1           stop at 0.4248 us         0 errors                     872
   standby, ss                     stop at 0.4535 us         0.0847 uA                    430
   pattern, tt, samples 1 to 10    (4 of 10 stopped on the   0 errors in every sample     396 to
                                   tree of 42620dd)                                       433
   read, five corners              no figure at sf           1.522 to 3.157 ns            138 to
                                                                                          160
   ==============================  ========================  ===========================  ======

   The standby stop without trains is from the CI run of 6265831, the
   others from `signoff sim` of the merged tree. The trains cost time: the
   pattern run at tt takes 393 s with them and 271 s with the clock-edge
   train alone. In the clean-clone CI run of 6a8df7e every whole-macro run
   ran through except retention at ss deep 1, which stopped at 3.2624 us in
   the read-back, where that bench has no read windows.

4.23 Stimulus times rounded to five digits
   The generator wrote the corners of every pin source with five
   significant digits, so beyond 10 us the 100 ps clock edge rounded to
   nothing: the standby bench's last clock edge, at 31.08 us, was a step
   of zero rise time, and the run stopped there at ss_1p08V_0C
   (31.086 us). Inputs of the input_hold bench moved by up to 5 ps. Times
   are now written with nine digits.

4.24 Entry on its own events, and sense windows held by a sine
   A histogram of the time points of the retention run at tt_1p20V_27C
   deep 0 (tree of 6a8df7e, 10,497 accepted points, 862 s of CPU) put
   4,950 of them in the entry (0.1 to 1.1 us), 1,473 in the wake, 3,827 in
   the 33 read-back cycles and 41 in the 2 us hold. The window train alone,
   a breakpoint every nanosecond from 80 to 600 ns after the edge that
   samples ret, cost about 3 points a nanosecond, and an idle clock cycle
   about 50. The pattern run at tt (5,097 points) spent 3,370 of them in
   its eight reads, most of them on the breakpoint every 25 ps through each
   sense window: after a breakpoint ngspice restarts with a tenth of the
   step and the first order, so each one costs about four points.

   The whole-macro entry is now staged as the rail bench's is
   (benches/common/entry_stages.inc, section 3.20): the generator gives
   the 49 entry cycles a clock source and an edge train of their own and
   the entry a window source, and the transient stops once VDDA is 100 mV
   above the level (the window starts), at the trip (the window ends 10 ns
   later) and when psw_n rises (the clock and the edge train end on the
   next edge, because in RETAIN the always-on clock gate already holds the
   sequencer's clock). At tt the window then ran from 282 to 393 ns after
   the edge that samples ret at 0.60 V and from 139 to 220 ns at 0.80 V,
   and the clock ran 39 and 30 of the 49 cycles. The standby run at tt went
   from 6,006 to 4,886 time points with 0.116361 uA, and the wake run from
   10,184 to 9,245 with the same 81.083 ns.

   Through each sense window a sine of a 200 ps period on a spare node,
   gated on by a PWL source and loading 100 fF, now holds the step near
   20 ps by its truncation error, with no restart: a lone gated sine gave
   90, 45 and 23 points in 1.8 ns for periods of 200, 400 and 800 ps,
   whatever the capacitor. On the pattern deck at tt cut after its first
   read, sense enable crossed half VDD at 201.6268 ns with the breakpoint
   train and at 201.6462, 201.6300 and 201.6262 ns with sines of 250, 100
   and 50 ps, so the train and the finest sine agree, and a 250 ps sine
   moves the crossing by 19 ps, 1 % of the read. The 200 ps period is the
   20 ps step limit that took the wake stop of section 4.22 through. The
   read run at tt then gives 2.056 ns against 2.0424 ns with 1,303 time
   points against 1,715, and the whole pattern run 3,848 points against
   5,503 with no bit error.

   The retention bench had no read windows, to keep its CPU. With the new
   entry and wake its run at sf_1p08V_0C deep 0 stopped in the read-back
   at 3.36199 us, 1.99 ns after the clock edge of a read, where the sense
   amplifiers fire, as the run at ss deep 1 had at 3.26238 us. With sense
   windows through every read of the read-back both ran through with no
   bit error, at 11,861 and 13,507 time points with a 200 ps sine and at
   10,409 and 12,041 with a 300 ps one. In the clean-clone CI run of
   1d5725a, stopped by hand after 56 minutes once its retention, rail,
   wake, standby, active and pattern runs had ended, all ten retention
   runs read back with no bit error with the 300 ps windows, at 10,409 to
   12,968 time points and 873 to 1,015 s of CPU: the windows added 2,100 to
   2,500 points, a quarter, to every run, and that run was on course for
   about 65 minutes. The retention bench therefore has no read windows
   again, and its read-back stops stay on the pending list.

   The runs of sections 4.24 to 4.26 are `signoff sim` runs, and ngspice
   runs of their decks, on the working tree of this change as it was built
   (committed as "Whole-macro entry on its own events, sense windows held by
   a sine"), one change at a time; the profile and the cut pattern decks
   are decks of the CI run of 6a8df7e.

4.25 Behavioural margin sources tripled the fill-in of Sparse
   The rail bench with the array took the smallest stored difference over
   the array as it ran, in 17 behavioural sources of 16 and 32 terms. On
   the operating point of the rail run at sf_1p08V_0C deep 0 load 1 Sparse
   1.3 filled 134,971 non-zeroes with them and 44,887 without them (93,995
   and 28,484 with pivrel = 1e-5), and they cost about 10 ms of load time
   an iteration. The generator now saves every q and qb, and
   benches/common/state_margin.inc takes the smallest difference from the
   saved vectors after the run. The run went from 737 s of CPU to 297 s,
   with the same time points, the same settling error (2.1035 mV against
   2.1036 mV) and the same smallest margin (0.789242 V); the loop runs at
   sf give the same phase margins to the last digit.

   Without them the fill-in still ranged from 15,428 (ff deep 0) to
   111,307 non-zeroes (tt deep 0, 883 s of CPU, 479 s of it factoring) in
   the CI run of 1d5725a. With the pivot threshold pivrel at 1e-5 in place
   of 1e-3, Sparse may take a smaller pivot for less fill-in: the run at tt
   deep 0 filled 47,511 non-zeroes and took 415 s, with the same settling
   error (6.2568 mV), trip (188.093 ns) and margin (0.79248 V). Set in the
   option line of the rail decks it applied without the array too, where
   it moved the error at tt deep 0 from 10.2246 to 10.2247 mV, but in the
   clean-clone CI run of e5b13a1 mismatch sample 5 at tt deep 0 stopped at
   the trip (229.4 ns), a run that had given 7.6445 mV. The measure now
   sets it only with the array (the option command ahead of the
   transient); without the array the runs are those of the CI run of
   6a8df7e again, and samples 1 to 5 at tt deep 0 give its figures to the
   last digit, sample 5 included (`signoff sim`).

4.26 An edge train cut before the window stopped the rail bench
   To save the edge train's points in the entry cycles before the window
   opens, the rail bench was given the train only to the cycle after drop
   rose and again from the window on. At tt_1p20V_27C deep 0 with no load it
   stopped with "timestep too small" at 129.95 ns, on a clock edge of the
   entry counter, so both benches keep the edge train through every entry
   cycle. Two step limits bind only where the clock is stopped and were
   raised: the wake bench's from 1 ns to 50 ns (6,548 time points against
   7,589 at tt, with the same 81.1 ns and 59.875 ns to ready) and the
   standby bench's from 50 ns to 200 ns (4,431 points against 4,886,
   0.116351 uA against 0.116361 uA).

4.27 Open: a retention run still takes more than 12 minutes of CPU
   The retention run at tt_1p20V_27C deep 0 (`signoff sim` on the tree of
   80d9f36) took 853 s of CPU: 7,581 accepted and 1,247 rejected time
   points, 36,048 Newton iterations (4.1 a point), and 753 s of it loading
   the devices, against 36 s factoring under KLU. Loading is the kit's PSP
   models evaluated for 3,628 transistors every iteration, so the CPU
   follows the iterations and nothing else of note. The accepted points of
   a copy of that deck that also saved its time vector fall as follows.

   ===========================================  ===============  ======
   Part of the run                              Simulated time   Points
   ===========================================  ===============  ======
   reset and the two writes                     0 to 110 ns      450
   entry: ramp, trip and 18 settle cycles       110 to 700 ns    2,392
   hold, clock stopped                          0.7 to 3.1 us    141
   wake, three cycles                           3.10 to 3.16 us  545
   read-back of all 32 words                    3.16 to 3.84 us  4,053
   ===========================================  ===============  ======

   A read cycle of the read-back costs about 120 points: 62 in the 3 ns
   after the rising edge, where the word line, the bit lines and the sense
   amplifiers switch, and 45 after the falling edge, where the address
   changes and the precharge returns. An idle cycle of the entry costs
   about 60, of which about 32 follow the four corners of the clock pulse
   and the four breakpoints of the edge train (section 4.22). Neither can
   go without a check going too: the read-back reads every bit of the
   array, and the edge train keeps the clock edges of the entry counter
   from stopping the run (section 4.26).

   Newton's tolerance on the branch currents of the sources was tried,
   because every pin source carries a gate current near 10 pA against
   abstol = 1e-11: with abstol at 1e-10 and 1e-9 in the deck's option
   line the same run took 859 s and 832 s, with 35,788 and 35,628
   iterations, no bit error and the same smallest sense split (283.57 and
   283.58 mV against 283.587 mV), so the iterations are set by the node
   voltages, and the option was not taken. ngspice's OSDI interface gives
   the kit's devices no convergence test of their own (read in the ngspice
   sources of the look-ups), so only the node voltages and the sources'
   branch currents are tested.

   Every retention run therefore stays over the 12 minute aim for one run
   (794 to 940 s of CPU in the clean-clone CI runs of e5b13a1 to 4ce3795),
   and stands in the pending list under cpu_budget.

4.28 The mismatch samples on the sequencer's edges derived from the trip
   A rail run without the array spends nearly all of its CPU on the 676
   transistors of the sequencer netlist, clocked through the entry, while
   the mismatch samples judge only the offsets of the regulator and the
   entry comparator. In the clean-clone CI run of 94f9153 the 60 samples of
   rail_settling_mismatch took 3,459 s of CPU, 42 to 77 s each.

   benches/rail_mismatch.sp is the rail bench with the sequencer replaced
   by sources that give the rail's inputs (lvl, hdr_n, drop, psw_n) the
   sequencer's edges, read off the rail bench at tt_1p20V_27C; at the trip
   stop the measure sets drop to fall 0.32 ns after the third clock edge
   that follows the trip, and psw_n to rise 16 edges later
   (benches/common/rail_measure.inc). The trip is loaded by the
   synchroniser's flop and the inverter of the rail bench. Cut to the rail
   alone, with no host clock and no edge train, the deck tripped at
   tt_1p20V_27C deep 0 at 225.8 ns with VDDA at 0.8024 V, where the rail
   bench trips at 229.6 ns at 0.7932 V, because the comparator's decision
   moves with the time steps through the ramp: the same deck with the host
   clock and the edge train as spare sources, and nothing else changed,
   tripped at 229.0 ns at 0.7943 V. The deck therefore keeps the host pins,
   the clock and every breakpoint train of the rail bench.

   Over the 60 samples (`signoff sim` of the bench on the tree of this
   change) each settling error is within 0.13 mV of the same sample in the
   CI run of 94f9153, and mean plus three sigma is 18.81, 24.90 and 18.12 mV
   at 0.80 V and 12.67, 10.60 and 13.36 mV at 0.60 V (tt, ss, ff), against
   18.82, 24.89, 18.12, 12.66, 10.63 and 13.36 mV. The 60 runs took 239 s of
   CPU in all, against 3,459 s. The nominal runs give 10.239 mV at tt deep
   0 (10.2246 mV with the sequencer) and 8.2123 mV at deep 1 (8.2175 mV).
   The rail bench is unchanged (10.2246 mV at tt deep 0), and keeps the
   sequencer netlist for rail_settling and rail_level at every corner.

   In the clean-clone CI run of 4ce3795 the 60 samples took 3 to 7 s of CPU
   each, 249 s in all, with the figures above, and the whole run took 56.0
   minutes, against 60.9 minutes for the run of 94f9153 the same day
   (CPU budget, section 6).

5 Sequencer
===========

5.1 Three state bits cannot decode seven states without a hazard
   An exhaustive search over all codes showed that three bits cannot decode
   the seven sequencer states (active, drain, drop, settle, retain and two
   wake steps) with glitch-free outputs. Four bits can, but need a fifth
   always-on flip-flop and about 30 always-on gates, which exceeds the
   always-on leakage budget. The drain cycle after the ret edge and the drop
   half of entry were moved to flags on VDDP, which leaves five always-on
   states in three bits. The core reads those flags only where VDDP is on.

5.2 Kit cell models do not load in Icarus
   The kit's Verilog cell models drive their internal delayed pins only
   from specify blocks, which Icarus cannot parse. The gate-level run makes a
   copy without the specify blocks, with those pins assigned from the cell
   inputs.

5.3 Always-on clock gated in retention
   With the host's clock left running in retention, the four always-on
   flip-flops drew 3.9 uA from VDD at ff, 1.32 V, 70 C, against the 0.6 uA
   limit. Their clock now passes a gate inside the sequencer,
   gclk = clk | hold with hold = psw_n & ret & gclk, which holds gclk high in
   RETAIN while ret is high. The running clock then adds -0.0008 uA at ff and
   under 0.001 uA at every corner (retention_clock bench). A latch-based kit
   gate toggles its own clock nodes and added 0.72 uA. An AND gate would have
   to open while clk is high, since ret falls just after an edge, and the edge
   it makes there races the next-state logic, which also reads ret. The OR
   gate opens without an edge, and hold feeds back through gclk, so a ret
   pulse between two edges cannot close the gate before the next clk edge.
   The gate is three kit cells named in the RTL so that synthesis keeps the
   loop. It costs about 7.5 nA of standby current at ff (0.428 to 0.436 uA)
   and 1.7 uA of active current at tt (97.8 to 99.5 uA against 100 uA),
   because the or2 charges the flop clock pins from VDD, and it adds one or2
   delay to the hold time of ret and deep: 0.18 ns at a sharp clk edge and
   0.42 ns at a 1.26 ns transition in the slow Liberty. The datasheet's
   hold of 1.0 ns covers it (section 2.6).
