==============================
Niptide simulation CPU budget
==============================

1 Measured runs
===============

The figures below come from the sign-off run of commit 325a96f on this
machine (`signoff run signoff/niptide.toml`, eight runs at a time on eight
cores; the spec check took 4,482 s in all). CPU is ngspice's transient
analysis time of one run, read from the rusage lines in its log; time points
are accepted and rejected points, and iterations are Newton iterations of
the transient. A run that stopped gives its figures up to the stop. A run
that passed its limit printed nothing, so only its state is given. The rail,
loop and hold decks print no rusage, so they are not in the table. Watching
the same run, the rail runs at load 1 took about 4 to 8 minutes each and
those at load 0 seconds, and the 800 hold runs about ten minutes in all.

=========  ===================  =======  =========  ========  ===========  ===================
Bench      Run                  CPU, s   Accepted   Rejected  Iterations   State
=========  ===================  =======  =========  ========  ===========  ===================
read       tt_1p20V_27C           132.9        805       196         4540  ran through
read       ff_1p32V_70C           139.0        827       211         4598  ran through
read       sf_1p08V_0C            127.5        783       159         4342  ran through
read       fs_1p32V_70C           359.6        111        23         3478  stopped at 40.5 ns
read       ss_1p08V_0C                -          -         -            -  passed 10 minutes
pattern    tt_1p20V_27C           366.7       2196       590        13070  ran through
pattern    ff_1p32V_70C           390.4       2278       662        13516  ran through
pattern    sf_1p08V_0C            391.8       1033       225        14288  stopped at 0.222 us
pattern    fs_1p32V_70C           353.7        111        23         3478  stopped at 40.5 ns
pattern    ss_1p08V_0C                -          -         -            -  passed 15 minutes
pattern    tt samples 1, 5-10   336-570  2200-2217   524-622  13022-13393  ran through
pattern    tt samples 2, 3, 4         -          -         -            -  passed 15 minutes
active     tt_1p20V_27C           262.1       1624       426         9616  ran through
retention  tt deep 0              962.0       6766      1388        36215  ran through
retention  tt deep 1              981.1       6818      1416        36795  ran through
retention  ff deep 0              982.1       6909      1568        37537  ran through
retention  fs deep 0             1240.1       6866      1510        37454  ran through
retention  sf deep 1              732.8       3000       241        28736  stopped at 3.12 us
retention  ss deep 1              381.1       1176       157        15464  stopped at 0.444 us
retention  sf deep 0              178.6        260        60         5444  stopped at 85.5 ns
retention  ff, fs deep 1; ss 0        -          -         -            -  passed 25 minutes
wake       tt_1p20V_27C           546.1       4519       518        19660  ran through
wake       ff_1p32V_70C           554.0       4550       572        19729  ran through
wake       sf_1p08V_0C            527.5       4464       400        19225  ran through
wake       fs_1p32V_70C           650.1       4542       557        19794  ran through
wake       ss_1p08V_0C           2169.0       1709       241        20844  stopped at 0.506 us
standby    tt_1p20V_27C           656.8       8443       273        23301  ran through
standby    ff_1p32V_70C           646.3       8450       291        23266  ran through
standby    sf_1p08V_0C            667.2       8416       201        23186  ran through
standby    fs_1p32V_70C           767.7       8458       307        23370  ran through
standby    ss_1p08V_0C           2167.1       1067       128        13878  stopped at 0.424 us
=========  ===================  =======  =========  ========  ===========  ===================

2 Per cycle
===========

At tt a clocked cycle of the whole macro costs about 18 s of CPU in the
pattern bench (20 cycles, 367 s), 17 s in the read bench (8 cycles) and
17.5 s in the active bench (15 cycles). Entry cycles with the periphery
clock gated cost less: the retention run (91 clocked cycles and 2 us of
hold) costs 962 s, about 10.6 s a cycle with the hold included, and the
wake run (64 cycles and 0.5 us of hold) 546 s. The standby run is mostly
30 us of hold at the 5 ns step limit (about 6,000 points) and costs 657 s.

3 Budget
========

No ngspice run may take more than 25 minutes of CPU, and a whole sign-off
run should take under 75 minutes on 8 cores. The retention bench now starts
from the checkerboard and writes two words (one on the ret edge) instead of
all 32, which removed 30 write cycles (about 640 ns of simulated time); the
rail bench leaves the array out at load 0 (11 s instead of about 4 minutes
a run, same figures at tt deep 0). The bench minutes in signoff/niptide.toml
are set from the table: retention, wake and standby 25, pattern 15, read
and active 10, rail 15, loop 5. The runs that pass their limit or stop late
(retention ff and fs deep 1, ss deep 0; wake, standby, read and pattern at
ss; three pattern samples) cost about 200 minutes of CPU for no figure,
the largest waste left; they stand in the pending list under numerics.

In the clean-clone CI run of commit f0ccbf2 the whole run took 2 h 2 min
(spec check 6,696 s), over the 120 minute CI limit. The retention runs that
completed took about 24 minutes each and the others passed 25 minutes, the
standby runs at sf and fs passed 25 minutes against 13 to 14 for the others,
the read run at fs passed 10 minutes (it takes about 20 with eight runs at a
time), and the new ten-sample rail mismatch row at load 1 added ten runs of
about 12 minutes. That row is now out of CI, and the limits are retention
12, standby 18 and read 30 minutes, so that the run fits its time while the
rows that stay open keep a failure inside their limits.
The clean-clone CI run of commit 7afaccd with these limits took 1 h 22 min
(spec check 4,294 s, faults 630 s). Its time-out messages read "patience =
3 triples every time-out", so the minutes above are the configured limits,
not necessarily the wall time that signoff gives a run.

4 Sign-off options
==================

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

5 Stop rate at the entry trip
=============================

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
=======  =====  =====================================  =================================  ===========  =============  ========

Every stop falls at the comparator's decision, where the trip latch sets and
the comparator shuts. The current circuit moves the stops, it does not
remove them: the count is within the spread of one rate of 2 to 3 % per run.
It does remove the wrong figure of seed 32 (design notes, section 3.16). A
run costs sixteen times the CPU of the first bench, because the sequencer
adds about 700 transistors and the breakpoints add about 4,500 time points
through entry.
