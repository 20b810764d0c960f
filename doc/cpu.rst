==============================
Niptide simulation CPU budget
==============================

1 Solver, operating point and step limits
=========================================

Every bench runs under the sign-off options of signoff/niptide.toml. The
whole-macro benches (read, pattern, active, wake, standby and retention)
add two options in benches/common/macro.inc, as the following table shows.

==================  ====================================================================
Benches             Options
==================  ====================================================================
every bench         method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 gminsteps=0 rshunt=1e11
whole macro         klu gminsteps=1, in addition
==================  ====================================================================

KLU keeps the factored matrix of the whole macro at 13,379 to 13,388
non-zeroes at every corner. Sparse 1.3 picks its pivot order from the values
of the first iteration and filled 40,331 to 43,931 non-zeroes on the read
deck at typical. Under KLU source stepping failed the
macro's operating point (design notes, section 4.15), so the macro benches
take dynamic gmin stepping first. The array starts from a 10 kOhm pull on
every q and qb that fades out by 50 ns (benches/stimulus/array_ic.inc and
retention_ic.inc) instead of .ic lines, which made each operating-point
iteration five times dearer (section 4.16). The operating point of a
whole-macro run now takes 7 to 13 s of CPU, against 60 to 105 s before.

The rail, rail_timeout and rail_mismatch benches keep Sparse and take gmin
stepping in their own option line, with a 10 kOhm pull on every cell that fades out
(design notes, section 3.20), because KLU failed their operating point at ss
and fs. With the array they save every cell node and find the smallest
stored difference after the run, because behavioural sources that found it
during the run tripled Sparse's fill-in, and they lower Sparse's pivot
threshold to 1e-5, which halves the fill-in again (section 4.25). The other block
benches (loop, startup, retention clock and hold) keep Sparse with source
stepping.

The step limit of each bench is given in the following table. A larger
limit saves time only where the clock is stopped, because elsewhere the
clock edges and the truncation error set the step.

================================  ============  =============================================
Bench                             Step limit    Note
================================  ============  =============================================
read, pattern, active             1 ns          clocked throughout
retention, wake                   50 ns         the clock-stopped hold is stepped by the
                                                truncation error; the entry is staged
                                                as the rail bench's (design notes,
                                                sections 4.24 and 4.26)
standby                           200 ns        the same, with a 30 us hold
rail, rail_timeout,               200 ns        breakpoint train from the ramp to the
rail_mismatch                                   trip; the run ends its clock one cycle
                                                after RETAIN (section 5)
startup                           20 ns
retention clock                   0.05 ns       resolves the crowbar current of clock edges
loop, hold                        none          operating point, AC and DC sweeps
================================  ============  =============================================

The whole-macro stimulus files also hold sources on spare nodes that keep
the step short where latches regenerate (design notes, sections 4.22 and
4.24): breakpoint trains, each breakpoint costing about four time points,
and sense windows, through which a gated sine holds the step near a tenth
of its period by its truncation error, with no restart. The entry cycles'
clock, edge train and window train are sources of their own, which the
bench ends on the entry's events (benches/common/entry_stages.inc).

==========================  =============================================
Benches                     Trains and windows
==========================  =============================================
read, pattern, active,      four breakpoints in the nanosecond after
input_hold                  every rising clock edge; a 20 ps step from
                            1.0 to 3.0 ns after the edge of every read
wake                        the same; a breakpoint every nanosecond from
                            VDDA 100 mV above the level to 10 ns after
                            the trip; a 20 ps step from 1.0 to 3.0 ns
                            after the wake edge and the two edges after it
retention                   the clock-edge, entry and wake trains and
                            windows, with no read windows
standby                     the clock-edge and entry trains
==========================  =============================================

2 Comparison at typical
=======================

Each bench was run at tt_1p20V_27C (the retention clock and hold benches at
ff_1p32V_70C, their only corner) under the options of commit b0539af
(Sparse, source stepping, .ic start, 5 ns holds), with KLU added to those,
and under the options of section 1 with either solver. The old-option runs
used the tree of b0539af and the others the trees of commits 6449e85 to
42620dd, whose circuits are those of b0539af. Every run is `signoff sim` of
the bench on a copy of signoff/niptide.toml with 60 minute limits, one
ngspice process a run and up to eight on the machine's eight cores, so CPU
varies by about 5 % with the load. CPU is ngspice's total analysis time and
op its operating point. Time points are accepted and rejected points.

=========  ==========================  =================  ======  =====  ========  ========  ==========
Bench      Options                     Figure             CPU, s  Op, s  Accepted  Rejected  Iterations
=========  ==========================  =================  ======  =====  ========  ========  ==========
read       b0539af, Sparse             2.3377 ns          217.2   89.8   812       188       4710
read       b0539af, KLU                op failed          119.2   119.2  0         0         1254
read       section 1, Sparse           2.3377 ns          138.1   16.3   812       188       5096
read       section 1, KLU              2.3377 ns          98.2    13.5   812       188       5095
read       section 1, KLU, 5 ns        2.3362 ns          100.5   12.3   741       192       4975
pattern    b0539af, Sparse             0 errors           427.5   78.0   2208      567       13002
pattern    b0539af, KLU                op failed          117.8   117.8  0         0         1254
pattern    section 1, Sparse           0 errors           428.3   18.5   2208      567       13387
pattern    section 1, KLU              0 errors           268.6   13.2   2208      567       13386
pattern    section 1, KLU, 5 ns        stop at 0.2420 us  153.6   -      1114      312       8531
wake       b0539af, Sparse             81.899 ns          499.1   61.1   4560      540       19518
wake       section 1, Sparse           81.900 ns          510.2   17.7   4559      540       19898
wake       section 1, KLU              81.900 ns          375.9   11.2   4559      540       19897
wake       section 1, KLU, 5 ns        81.899 ns          370.1   11.9   3532      545       17838
active     b0539af, Sparse             99.4787 uA         377.2   105.2  1641      436       9880
active     section 1, Sparse           99.4762 uA         337.8   20.3   1641      436       10266
active     section 1, KLU              99.4762 uA         190.6   10.9   1641      436       10264
active     section 1, KLU, 5 ns        97.5463 uA         184.2   13.4   1531      438       9950
standby    b0539af, Sparse             0.116824 uA        589.6   66.2   8462      299       23518
standby    .ic, gmin, KLU, 5 ns        0.115848 uA        550.2   71.9   8458      297       23909
standby    section 1, KLU, 5 ns        0.115848 uA        480.7   12.6   8458      297       23793
standby    section 1, KLU, 20 ns       0.115842 uA        288.2   11.4   3959      298       14801
standby    section 1, Sparse           0.115844 uA        342.9   16.3   3059      296       13091
standby    section 1, KLU              0.115844 uA        244.1   12.4   3059      296       13088
standby    section 1, KLU, 200 ns      0.115837 uA        257.6   12.2   2611      297       12103
retention  b0539af, Sparse, deep 1     0 errors, 0.6060   916.9   68.2   6861      1445      36823
retention  b0539af, KLU, deep 1        0 errors, 0.6065   789.9   70.8   6860      1445      37428
retention  .ic, gmin, KLU, 5 ns, d. 1  stop at 3.1014 us  371.4   -      3009      353       14866
retention  .ic, gmin, KLU, d. 1        0 errors, 0.6062   768.2   72.9   6504      1444      36467
retention  section 1, Sparse, deep 1   0 errors, 0.6062   1014.7  20.5   6504      1444      36461
retention  section 1, KLU, deep 1      0 errors, 0.6062   743.4   12.6   6504      1444      36463
retention  section 1, KLU, deep 0      stop at 3.3619 us  408.6   -      3848      673       21006
=========  ==========================  =================  ======  =====  ========  ========  ==========

The retention figure is the bit errors and VDDA at the end of the hold in
volts. A dash stands for an operating-point time that a stopped run does not
report. The block benches print no rusage, so their CPU below is the user
time of the whole `signoff sim` call divided by its runs, and their figures
compare as the following table shows.

===============  =================================  ========================  ========================  =============
Bench            Case                               Sparse                    KLU                       CPU, s a run
===============  =================================  ========================  ========================  =============
rail             deep 0, no load                    15.264 mV                 15.264 mV                 8 and 8
rail             deep 0, load 1                     5.522 mV                  5.222 mV                  420 and 393
loop             deep 0 and 1, load 0 and 1         74.68, 74.19, 64.71,      74.62, 74.07, 64.69,      7 and 7
                                                    64.05 deg                 63.86 deg
startup          deep 0                             16.475 us                 16.460 us                 30 and 28
retention clock  ff_1p32V_70C                       -0.0008239 uA             -0.0008238 uA             222.7 and 241.6
hold             ff_1p32V_70C, 70 C, two samples    186.89 and 193.48 mV      the same                  0.1 and 0.1
===============  =================================  ========================  ========================  =============

At typical the solver leaves every figure of the macro unchanged to the last
printed digit and cuts CPU by 26 to 44 %, most in the factor where Sparse
filled up to 3.3 times as many non-zeroes. The pulled start cut the
operating point by 50 to 94 s. The standby figure moved by 1 nA (0.8 %)
between source stepping and gmin stepping, although the two operating points
agree to 0.5 mV at every node, so what the first nanoseconds leave in
high-impedance internal nodes sets it to about 1 nA. The rail figures moved
by up to 0.3 mV and the phase margins by up to 0.19 degrees with the solver,
and over 15 mismatch seeds of a shortened pattern deck KLU and Sparse
stopped at the same four seeds at the same instants (design notes, section
4.20). A 5 ns limit in the clocked benches saved nothing and changed the
active current by 2 %, and a limit above 20 ns saves little in the standby
run, whose cost is then the 54 clocked entry cycles.

3 Measured runs and budget
==========================

This section gives the runs and the budget of the tree of c64ce6c, before
the new entry comparator, the periphery repairs and the breakpoint trains.
The budget of the current tree is the clean-clone CI run of section 6.

3.1 Whole-macro runs
--------------------

The whole-macro benches were run at every corner under the options of
section 1 (`signoff sim` on a copy of signoff/niptide.toml with 60 minute
limits, trees of commits 82d5cae to 42620dd, whose decks differ only in
where the options stand). The following table gives each run. A stop is
"timestep too small" at the time given.

=========  ==============  =================================  ======  ========  ========  ==========
Bench      Run             Figure or stop                     CPU, s  Accepted  Rejected  Iterations
=========  ==============  =================================  ======  ========  ========  ==========
retention  tt, deep 0      stop at 3.3619 us, 10th read       408.6   3848      673       21006
retention  tt, deep 1      0 errors, hold end 0.6062 V        743.4   6504      1444      36463
retention  ss, deep 0      stop at 3.1217 us, after the wake  290.5   2571      242       13740
retention  ss, deep 1      stop at 3.1019 us, at the wake     277.1   2629      246       14407
retention  sf, deep 0      stop at 0.2206 us, entry trip      97.9    701       136       5360
retention  sf, deep 1      stop at 3.3824 us, 11th read       430.0   3973      575       20449
retention  ff, deep 0      0 errors, hold end 0.7981 V        699.0   6579      1541      36215
retention  ff, deep 1      0 errors, hold end 0.5996 V        735.5   6619      1576      36648
retention  fs, deep 0      0 errors, hold end 0.8137 V        740.6   6548      1518      36695
retention  fs, deep 1      0 errors, hold end 0.6087 V        724.3   6574      1498      36753
standby    tt_1p20V_27C    0.115844 uA                        244.1   3059      296       13088
standby    ss_1p08V_0C     stop at 0.4334 us, entry trip      142.6   1100      137       7505
standby    sf_1p08V_0C     0.097671 uA                        264.2   3045      226       12794
standby    ff_1p32V_70C    0.428809 uA                        251.0   3028      264       12448
standby    fs_1p32V_70C    0.193803 uA                        259.9   3075      315       12866
wake       tt_1p20V_27C    81.900 ns, 0 errors                375.9   4559      540       19897
wake       ss_1p08V_0C     83.099 ns, 0 errors                420.2   4481      438       20393
wake       sf_1p08V_0C     82.455 ns, 0 errors                393.3   4502      429       19223
wake       ff_1p32V_70C    81.317 ns, 0 errors                379.5   4551      515       19386
wake       fs_1p32V_70C    81.619 ns, 0 errors                382.3   4595      581       20140
pattern    tt_1p20V_27C    0 errors, 583.4 mV                 268.6   2208      567       13386
pattern    ss_1p08V_0C     0 errors, 323.4 mV                 281.5   2154      559       13744
pattern    sf_1p08V_0C     0 errors, 381.3 mV                 261.3   2145      487       12655
pattern    ff_1p32V_70C    0 errors, 842.5 mV                 265.7   2254      605       13489
pattern    fs_1p32V_70C    0 errors, 845.7 mV                 258.7   2243      581       13393
read       tt_1p20V_27C    2.3377 ns                          110.3   812       188       5094
read       ss_1p08V_0C     3.5391 ns                          101.2   792       181       5175
read       sf_1p08V_0C     2.8911 ns                          97.5    788       155       4757
read       ff_1p32V_70C    1.7618 ns                          107.1   830       204       5131
read       fs_1p32V_70C    2.0570 ns                          103.4   828       202       5132
active     tt_1p20V_27C    99.4762 uA, 0 errors               190.6   1641      436       10264
=========  ==============  =================================  ======  ========  ========  ==========

The pattern figure is the smallest data-line split at sense enable, and the
hold end is VDDA at the end of the 2 us hold. Of the ten mismatch samples of
the pattern bench at typical (same command with --samples 10, tree of
42620dd) samples 4, 5, 6, 8, 9 and 10 read back with no bit error (smallest
data-line split 469.5 mV, 262 to 278 s each), and samples 1, 2, 3 and 7 stop
at 0.2620, 0.2019, 0.2620 and 0.0836 us (62 to 180 s).

Five retention runs read back every word, and five stop: one at the entry
trip, two as VDDA and VDDP come up at the wake and two where the sense
amplifiers fire in the read-back (design notes, section 4.20). The standby
run at ss stops at the entry trip. Every read, pattern and wake run ran
through. The planted fault sense_stage_dropped, applied to a copy of commit
c64ce6c, still fails read_access at tt and ss with no value, as its patch
describes (95 s a run).

3.2 Block runs
--------------

The block benches print no rusage, so the CPU of the following table is the
user time of one `signoff sim` call divided by its runs, on the tree of
42620dd. Under the sign-off options the rail runs with the array take the
longest time of the sign-off run. KLU gave the same figures there to 0.3 mV
in 6.4 to 6.9 minutes a run, but its source stepping failed the operating
point at ss (section 1), so the rail bench keeps Sparse and the KLU column
shows what it would save.

===============  =====================================  ======================  ======================
Bench            Runs                                   CPU a run, Sparse (s)   CPU a run, KLU (s)
===============  =====================================  ======================  ======================
rail             tt, load 1, deep 0 and 1               about 420               393
rail             ss, load 1                             628                     op failed
rail             sf, load 1                             499                     416
rail             ff, load 1                             905                     400
rail             fs, load 1                             668                     383
rail             every corner and level, no load        8                       9
loop             every corner, level and load           8                       7
startup          every corner                           30                      28
retention clock  ff_1p32V_70C                           223                     242
hold             one sample                             0.1                     0.1
===============  =====================================  ======================  ======================

3.3 Budget
----------

A whole sign-off run holds the runs counted in the following table, from
the rows of signoff/niptide.limits.toml and signoff/niptide.toml and the
two faults, each of which reruns its row at every corner. The CPU is the
sum of the measured runs above, with every retention and standby run taken
as if it ran through (743 s and 265 s) and every pattern sample as a
nominal run (281 s). Runs that share a bench, corner and condition are
counted once for each row, so the sum errs high.

====================================  ====  ========
Runs                                  Runs  CPU, s
====================================  ====  ========
retention, 5 corners, 2 levels        10    7430
rail with the array, Sparse           10    6240
pattern, 5 corners and 10 samples     15    4150
wake, 5 corners                       5     1950
standby, 5 corners                    5     1330
read, 5 corners                       5     520
read under sense_stage_dropped        5     480
rail without the array                50    420
hold, 2 corners, 2 temperatures       800   400
active                                1     190
retention clock                       1     220
loop                                  20    160
startup                               5     150
sequencer, Icarus                     1     10
total                                 933   23650
====================================  ====  ========

The rail runs without the array are rail_settling and rail_level at load 0
(20), the mismatch row (20) and swapped_level_taps (10), and each hold run
is counted at 0.5 s with its butterfly script. The total is 394 minutes of
CPU, 49 minutes on 8 cores. The longest run is the rail run at ff with the
array (15.1 minutes under Sparse), so the sign-off run takes 49 to 63
minutes on 8 cores, depending on when that run starts. With KLU in the rail
runs that hold under it, the total falls to about 21,850 s (46 minutes on 8
cores), the longest run becomes a retention run (12.4 minutes), and the
bound is 46 to 57 minutes.

The bench minutes in signoff/niptide.toml are twice the largest CPU above,
rounded up, as the following table shows.

===============  ==================  =======
Bench            Largest CPU, min    Minutes
===============  ==================  =======
rail             15.1                31
retention        12.4                25
wake             7.0                 15
pattern          4.7                 10
standby          4.4                 10
retention clock  4.0                 10
active           3.2                 7
read             1.8                 5
loop             0.1                 5
startup          0.5                 3
===============  ==================  =======

Two runs exceed the 12 minute aim for one run: the rail run at ff with the
array under Sparse (15.1 minutes) and the retention runs that read back
(11.6 to 12.4 minutes). A retention run costs about 43 time points an entry
cycle (ss, deep 1), set by the clock edges, and about 110 a read cycle. Its
49 entry cycles and 32 reads are required, and the 2 us hold now costs about
60 points of 6,500.

4 Relaxed tolerances
====================

The options were `method=gear reltol=1e-3 gminsteps=0 rshunt=1e11` and are
now `method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 gminsteps=0
rshunt=1e11`, the relaxed current and voltage tolerances that the kit's
maintainers use on large sg13g2 decks. The read bench was run with both, as
the following table shows. The two typical runs share one deck, written by
`signoff sim` at commit 416b5b4 and rerun with ngspice alone under the new
options. The two fs runs do not share a netlist: the old-option stop is from
commit dbb7c69 and the new-option run from commit e2519c3, which changed the
hand-off aid, so that pair shows only that the stop is gone there. CPU is
the transient analysis time on a loaded machine, so only the points and
iterations compare closely.

=====================  =======  ==================  ========  ========  ==========  ======
Run                    Options  Access              Accepted  Rejected  Iterations  CPU, s
=====================  =======  ==================  ========  ========  ==========  ======
read tt_1p20V_27C      old      2.3396 ns           805       196       4540        191.5
read tt_1p20V_27C      new      2.3397 ns           805       197       4379        131.4
read fs_1p32V_70C      old      stopped at 40.5 ns  111       23        3478        533.2
read fs_1p32V_70C      new      2.0575 ns           813       194       4356        137.0
=====================  =======  ==================  ========  ========  ==========  ======

At typical the figures agree to 0.1 ps and the time points are the same.
At fs the old options stopped with "timestep too small" just after the clock
edge at 40 ns, where the new ones ran through. The stop there is fragile: the
same deck also ran through with the old options when the Iref and Vref
lines were moved to its end, or with the trapezoidal rule (2.1755 ns), and
an ideal resistor in place of every rhigh and rppd left it unchanged. Gmin
stepping in place of source stepping was also tried for the operating point;
it took 20 s instead of 220 s at fs but 547 s at ss on a later netlist, and
was not taken. The retention run at sf_1p08V_0C deep 0 still stopped at
85.5 ns with the new options, and at 251.7 ns with the 1 pF capacitor at iref
removed, so the new options are not a cure for every stop.

5 Rail bench
============

5.1 Stop rate at the entry trip
-------------------------------

The rail bench at tt_1p20V_27C with no load was run with 40 fixed-seed
mismatch samples at each level, once on the first entry comparator and once
on the current one (design notes, sections 3.15 to 3.17), with `signoff sim
signoff/niptide.toml rail --corner tt_1p20V_27C --samples 40 --at deep=0,1
--at load=0 -j 3`. The sample number is the seed, 1 to 40, in both runs.
The first run is the circuit of b0539af in its own bench (drop held for
660 ns from sources, 5 ns step limit), commit 8cfc786. The second is commit
73f2b15, whose bench runs the synthesised sequencer and sets breakpoints
through entry. CPU is ngspice's analysis time of one run that went through.
The table below gives the count of runs that stopped with "timestep too
small" and of runs that gave a wrong figure.

=======  =====  =====================================  =================================  ===========  =============  ========
Circuit  Level  Stopped                                Wrong figure                       CPU, s       Accepted       Rejected
=======  =====  =====================================  =================================  ===========  =============  ========
first    0.80   1 of 40, seed 5 at 0.2414 us (trip)    seed 32, latch at balance, 258 mV  4.9 to 6.3   10,119-10,121  10-14
first    0.60   0 of 40                                none                               4.7 to 6.5   10,119-10,121  10-14
current  0.80   2 of 40, seeds 26 and 29 at 0.229 us   none                               79.6 to 101  7,338-7,399    144-184
                and 0.228 us (trip)
current  0.60   0 of 40                                none                               73.8 to 96   7,423-7,497    160-216
staged   0.80   1 of 40, seed 16 at 0.2258 us (trip)   none                               29.4 to 50   2,715-2,856    160-192
staged   0.60   0 of 40                                none                               39.8 to 61   3,298-3,470    189-236
=======  =====  =====================================  =================================  ===========  =============  ========

Every stop falls at the comparator's decision, where the trip latch sets and
the comparator shuts. The current circuit moves the stops, it does not
remove them: the count is within the spread of one rate of 2 to 3 % per run.
It does remove the wrong figure of seed 32 (design notes, section 3.16). A
run costs sixteen times the CPU of the first bench, because the sequencer
adds about 700 transistors and the breakpoints add about 4,500 time points
through entry.

The staged bench of section 5.2 and the solver options of section 5.3
(commit 09d44d7) were run the same way, with one run at a time for each
level, and seed 40 at 0.80 V, cut short by that split, rerun with ngspice
alone on the deck that signoff wrote. Its stop rate is that of the
current circuit, one stop at the trip in 80 runs, and every other run gave
a figure. Over the seeds that ran through the largest error from 1 us is
3.0 to 15.1 mV at 0.80 V (39 seeds, mean 9.6 mV, sigma 2.5 mV, mean plus
three sigma 17.2 mV) and 5.5 to 12.9 mV at 0.60 V (40 seeds, 13.7 mV), and
over the first ten seeds 18.8 and 12.7 mV.

5.2 Entry in stages
-------------------

The rail bench of commit 6265831 spent its points where nothing is judged:
a breakpoint every nanosecond for 642 ns from 60 ns after drop, the clock
and its breakpoint train for 49 cycles after the edge that samples ret, and
the 50 ns step limit through the 49 us after the clock stopped. The bench
now stops the transient at three events (VDDA 100 mV above the level, the
trip, psw_n) and moves the trains from there, and its step limit is 200 ns
(design notes, section 3.20). The following table compares one run of each
at tt_1p20V_27C, deep 0, no load, `signoff sim signoff/niptide.toml rail
--corner tt_1p20V_27C --samples 0 --at deep=0 --at load=0`. The machine ran
eight to ten simulations at a time on its eight cores throughout, which
spreads the CPU of the same deck by about 25 %.

==========  =======================  ===========  ======  ========  ========
Commit      Options                  Error        CPU, s  Accepted  Rejected
==========  =======================  ===========  ======  ========  ========
6265831     sign-off                 10.2117 mV   66.1    7,329     178
09d44d7     sign-off, gminsteps=1    10.2246 mV   38.9    2,739     177
==========  =======================  ===========  ======  ========  ========

The trip time agrees to 1 ps and the error to 0.013 mV. A run with no load
now takes 37 to 62 s at any corner and level, against the aim of about
25 s. What is left is the entry itself: about 250 points and 8 s from the
operating point to drop, and about 1,200 points through the 18 clocked
cycles from the trip to RETAIN, where every edge is held to 30 ps steps.

5.3 Operating point with the array
----------------------------------

With the array the operating point decides the run's cost, because Sparse
1.3 takes its pivot order from the values of the first factor. The rail
benches set `.option gminsteps=1` after the sign-off options and pull every
cell through 10 kOhm at the operating point (design notes, section 3.20).
The following table compares the options on the new bench at
tt_1p20V_27C, deep 0, load 1 (commit 09d44d7, the old options by the same
deck with that option line removed and the 10 MOhm pull, run with ngspice
alone).

===================================  ==========  ======  ========  ========  =========
Options                              Error       CPU, s  Accepted  Rejected  Fill-in
===================================  ==========  ======  ========  ========  =========
sign-off (source stepping, 10 MOhm)  6.046 mV    1001.0  2,907     194       140,468
with gminsteps=1, 10 kOhm            6.257 mV    513.9   2,911     190       78,367
===================================  ==========  ======  ========  ========  =========

The error moves by 0.21 mV. The old bench at the same case and options
did not finish within the bench's 31 minute limit in this run.

5.4 CPU a run and bench minutes
-------------------------------

Every run of the rail bench under the options of section 5.3 is given in
the following table, from `signoff sim signoff/niptide.toml rail --corner
NAME --samples 0 --at deep=0,1 --at load=0,1` on the tree of commit
09d44d7. Fill-in is Sparse's count of non-zeroes added in the factor.

============  ============  ======  =====  ========  ========  ======  ========  ========  =======
Bench         Corner        Level   Load   Error     Trip, ns  CPU, s  Accepted  Rejected  Fill-in
============  ============  ======  =====  ========  ========  ======  ========  ========  =======
rail          tt_1p20V_27C  0.80 V  none   10.22 mV  158.9     38.9    2,739     177       4,193
rail          tt_1p20V_27C  0.60 V  none   8.22 mV   311.4     44.0    3,401     211       2,982
rail          ss_1p08V_0C   0.80 V  none   18.11 mV  128.9     39.7    2,577     114       3,766
rail          ss_1p08V_0C   0.60 V  none   6.72 mV   307.2     47.2    3,376     143       3,072
rail          ff_1p32V_70C  0.80 V  none   10.06 mV  170.7     36.5    2,795     181       2,962
rail          ff_1p32V_70C  0.60 V  none   9.32 mV   284.4     41.2    3,317     208       2,962
rail          sf_1p08V_0C   0.80 V  none   4.43 mV   109.3     37.4    2,468     58        6,251
rail          sf_1p08V_0C   0.60 V  none   7.37 mV   263.4     47.2    3,171     70        2,958
rail          fs_1p32V_70C  0.80 V  none   10.98 mV  205.9     50.5    2,945     163       2,922
rail          fs_1p32V_70C  0.60 V  none   9.80 mV   351.5     62.0    3,490     182       3,905
rail          tt_1p20V_27C  0.80 V  array  6.26 mV   188.1     513.9   2,911     190       78,367
rail          tt_1p20V_27C  0.60 V  array  9.76 mV   361.0     460.5   3,684     229       44,248
rail          ss_1p08V_0C   0.80 V  array  12.06 mV  149.2     364.9   2,738     120       52,499
rail          ss_1p08V_0C   0.60 V  array  8.24 mV   355.7     561.1   3,581     154       66,645
rail          ff_1p32V_70C  0.80 V  array  12.12 mV  200.1     251.6   2,955     205       10,874
rail          ff_1p32V_70C  0.60 V  array  23.11 mV  330.1     284.1   3,381     229       10,874
rail          sf_1p08V_0C   0.80 V  array  2.10 mV   129.9     654.5   2,586     50        134,971
rail          sf_1p08V_0C   0.60 V  array  8.38 mV   307.9     440.4   3,329     59        52,577
rail          fs_1p32V_70C  0.80 V  array  1.45 mV   239.6     271.6   3,049     153       11,299
rail          fs_1p32V_70C  0.60 V  array  16.17 mV  403.8     376.7   3,668     186       32,141
rail_timeout  tt_1p20V_27C  0.80 V  none   11.00 mV  158.9     71.2    4,207     265       2,928
rail_timeout  tt_1p20V_27C  0.60 V  none   8.25 mV   311.3     63.4    4,342     266       3,693
rail_timeout  ss_1p08V_0C   0.80 V  none   18.15 mV  128.9     55.5    4,098     180       3,042
rail_timeout  ss_1p08V_0C   0.60 V  none   8.75 mV   307.2     57.2    4,295     181       3,042
rail_timeout  ff_1p32V_70C  0.80 V  none   16.69 mV  170.7     52.4    4,233     276       2,932
rail_timeout  ff_1p32V_70C  0.60 V  none   7.17 mV   284.4     54.7    4,345     273       2,932
rail_timeout  sf_1p08V_0C   0.80 V  none   4.38 mV   109.3     60.8    3,998     74        2,912
rail_timeout  sf_1p08V_0C   0.60 V  none   7.50 mV   263.4     53.0    4,174     86        2,912
rail_timeout  fs_1p32V_70C  0.80 V  none   13.56 mV  205.9     49.6    4,185     233       3,039
rail_timeout  fs_1p32V_70C  0.60 V  none   9.58 mV   351.5     54.8    4,291     229       2,850
============  ============  ======  =====  ========  ========  ======  ========  ========  =======

Every case now gives a figure, and every run stays under the 12 minute
limit of one run. With the array a run takes 4.2 to 10.9 minutes, and the
aim of 6 minutes is missed at tt, ss and sf, where Sparse's fill-in is 44,248
to 134,971 non-zeroes against 10,874 to 32,141 at ff and fs, with about the
same number of time points. The runs of rail_timeout all have no load, as
its row does. The loop bench took about 8 s a run at every corner, level
and load (`signoff sim signoff/niptide.toml loop --samples 0 --at deep=0,1
--at load=0,1 -j 1`, 20 runs in 160 s), with phase margins of 64.1 to 79.8
degrees as before. The bench minutes in signoff/niptide.toml are twice the
largest CPU, rounded up, as the following table shows.

============  ================  =======
Bench         Largest CPU, min  Minutes
============  ================  =======
rail          10.9              22
rail_timeout  1.2               3
loop          0.2               2
============  ================  =======

The rail rows now take about 4,180 s of CPU with the array (ten runs) and
about 45 s a run without it, against 6,240 s and 8 s in section 3.3, where
a run without the array had no sequencer.

In the CI run of section 6 the rail run at sf_1p08V_0C, deep 0, with the
array took 12.3 minutes, so the rail minutes are now 25.

6 Clean-clone CI run
====================

The figures below are from one clean-clone CI run of commit 9117bd6 on this
machine: `git clone` of the repository, then `bash .ci/run` with an empty
HOME. The run took 4,369 s in all (72.8 minutes), of which the spec check
of niptide took 4,138 s and the faults 230 s, with eight ngspice runs at a
time on eight cores, and ended SIGNOFF OPEN on both configurations with rc
0. CPU is ngspice's total analysis time of each run, read from its log.

=====================================  ====  ============  ======  ===============
Runs                                   Runs  CPU a run, s  CPU, s  Time points
=====================================  ====  ============  ======  ===============
retention, 5 corners, 2 levels         10    1041 to 1291  9,074   8,526 to 10,614
pattern, 5 corners and 10 samples      15    449 to 511    7,331   3,721 to 4,027
rail with the array                    10    325 to 654    4,380   2,619 to 3,880
wake, 5 corners                        5     641 to 739    3,392   6,079 to 6,993
standby, 5 corners                     5     397 to 469    2,164   3,927 to 4,744
rail_timeout                           10    81 to 96      892     4,080 to 4,608
rail without the array                 10    57 to 89      713     2,544 to 3,655
read, 5 corners                        5     132 to 149    699     1,269 to 1,374
rail_mismatch, 60 samples              60    5 to 11       449     2,440 to 3,433
retention clock                        1     393           393     33,302
active                                 1     362           362     3,001
input_hold                             1     296           296     2,678
hold, loop, startup, sequencer         826   not read      --      --
=====================================  ====  ============  ======  ===============

The CPU of the retention row is that of the eight runs that read back; the
two that stop are not read. The runs whose CPU was read sum to about
30,140 s, 502 minutes of CPU. The clean-clone CI run of 4ce3795 took 3,361
s (56.0 minutes) and about 391 minutes of CPU. Between the two the
hand-off aid of the rail changed (design notes, section 3.21), which
touches only the runs that pass through an entry. The pattern, active,
input_hold and retention clock runs have the time points of the run of
4ce3795 to the point and took 28 to 48 % more CPU (pattern 449 to 511 s
against 351 to 396 s, active 362 s against 266 s), while read took 132 to
149 s against 140 to 152 s. The runs through an entry have time points
within 3 % of that run and took 9 to 42 % more CPU. Most of the rise is
therefore the machine's speed on the day, which the notes on the kit and
tools put at about 1.5 times from one machine to another of this kind.

Every retention run still takes more than the 12 minute aim for one run,
1,041 to 1,291 s here; design notes, section 4.27, gives where its CPU goes.
Two of the ten stop in the read-back, where the sense amplifiers fire (sf
deep 0 at 3.402 us, ss deep 1 at 3.26238 us), as in every CI run since
e5b13a1, the sf stop at 3.36199 us before the hand-off change; every other
whole-macro run ran through. The bench minutes in signoff/niptide.toml are
at least twice the largest CPU of this run, rounded up.

The order of the runs, read from the times of their logs: the read and
retention runs start at once and the retention runs end at 34 minutes; the
rail, loop, hold, wake, standby, active and pattern runs follow, the last
pattern run ending at 68 minutes; the single retention-clock and input-hold
runs and the 60 mismatch samples end at 66 minutes, the time-out cases and
the start-up runs at 68 minutes, and the faults take the last 3.8 minutes.

The faults check passed in 230 s: under sense_stage_dropped read_access
failed, and under swapped_level_taps rail_level failed.

The clean-clone CI run of 58f7c86, whose circuits and benches are those of
9117bd6 with the bench minutes of this section, took 4,439 s (74.0
minutes, spec check 4,209 s, faults 228 s, about 508 minutes of CPU),
ended SIGNOFF OPEN with rc 0, and gave every figure of this run again at
the precision of the README's tables, the two retention stops included.
