==================================
Niptide block benches at crossings
==================================

1 Crossings
===========

The sign-off corners move process, supply, temperature and the passives
together. The ranges of the specification also allow their crossings, and
the shortest bench of each block is run once at each of them outside CI.
The crossings are defined as corners in benches/crossings.toml and listed
below. iref follows the supply as in the sign-off corners (16 nA at 1.08 V,
24 nA at 1.32 V), and vref is 0.40 V throughout.

=====================  =======  ======  =====  ==========  =====
Crossing               Process  Supply  Temp   Res, cap    iref
=====================  =======  ======  =====  ==========  =====
ss_1p08V_0C_typ        ss       1.08 V  0 C    typ         16 nA
ss_1p08V_0C_bcs        ss       1.08 V  0 C    bcs         16 nA
ff_1p08V_70C_typ       ff       1.08 V  70 C   typ         16 nA
ff_1p08V_70C_wcs       ff       1.08 V  70 C   wcs         16 nA
fs_1p08V_70C_typ       fs       1.08 V  70 C   typ         16 nA
fs_1p08V_70C_wcs       fs       1.08 V  70 C   wcs         16 nA
ff_1p32V_70C_wcs       ff       1.32 V  70 C   wcs         24 nA
=====================  =======  ======  =====  ==========  =====

The target runs the rail bench at load 0 with deep 0 and 1 at every
crossing, and at load 1 as well at ff and fs with 1.08 V and 70 C, where the
array leaks most against the hand-off current. At those four crossings and
at ff_1p32V_70C_wcs it also runs the whole-macro bench at both levels. It
runs the loop bench at load 0 and the hold bench with 40 mismatch samples
of the fixed seed, through ``signoff sim benches/crossings.toml`` with two
runs at a time as committed (scripts/crossings.tcl sets the jobs). The full
200-sample hold run stays with the sign-off. Each crossing's header, logs
and the summary are written to build/crossings/. The target exits with an
error while any row is missed or any run fails.

::

   make crossings

2 Retention rail
================

The rail bench enters retention on the sequencer's own entry and holds
VDDA to 30 mV from 1 us after entry (settling error) and 50 us after entry
(level error). The figures of sections 2 to 4 are from one run of
``make crossings`` on the tree of commit d3c9f75, with the script's jobs
raised from 2 to 8 in the copy that ran (4,382 s in all). The rail results
are given in the following table, where the CPU is ngspice's analysis time
of the run, with up to eight runs on the machine's eight cores.

================  =====  ====  ==============  ===========  ======  ===========  ======
Crossing          Load   deep  Settling error  Level error  Trip    Lowest VDDA  CPU, s
================  =====  ====  ==============  ===========  ======  ===========  ======
ss_1p08V_0C_typ   none   0     16.5 mV         0.1 mV       106 ns  0.777 V      48
ss_1p08V_0C_typ   none   1     5.4 mV          0.4 mV       258 ns  0.579 V      57
ss_1p08V_0C_bcs   none   0     18.9 mV         -0.3 mV      86 ns   0.773 V      40
ss_1p08V_0C_bcs   none   1     7.2 mV          0.1 mV       208 ns  0.577 V      61
ff_1p08V_70C_typ  none   0     10.9 mV         -2.3 mV      111 ns  0.790 V      48
ff_1p08V_70C_typ  none   1     9.4 mV          -1.6 mV      264 ns  0.581 V      61
ff_1p08V_70C_wcs  none   0     14.0 mV         -1.8 mV      135 ns  0.792 V      62
ff_1p08V_70C_wcs  none   1     10.5 mV         -1.4 mV      322 ns  0.583 V      75
fs_1p08V_70C_typ  none   0     5.2 mV          -0.2 mV      103 ns  0.786 V      45
fs_1p08V_70C_typ  none   1     8.2 mV          0.1 mV       254 ns  0.581 V      61
fs_1p08V_70C_wcs  none   0     8.4 mV          0.3 mV       124 ns  0.789 V      43
fs_1p08V_70C_wcs  none   1     9.8 mV          0.3 mV       310 ns  0.583 V      56
ff_1p32V_70C_wcs  none   0     12.2 mV         -1.6 mV      264 ns  0.791 V      58
ff_1p32V_70C_wcs  none   1     10.0 mV         -0.8 mV      445 ns  0.581 V      87
ff_1p08V_70C_typ  array  0     15.8 mV         -4.3 mV      131 ns  0.793 V      406
ff_1p08V_70C_typ  array  1     20.1 mV         -2.8 mV      304 ns  0.583 V      370
ff_1p08V_70C_wcs  array  0     15.6 mV         -4.3 mV      157 ns  0.794 V      340
ff_1p08V_70C_wcs  array  1     21.7 mV         -2.8 mV      366 ns  0.584 V      437
fs_1p08V_70C_typ  array  0     2.9 mV          -2.6 mV      122 ns  0.791 V      318
fs_1p08V_70C_typ  array  1     5.6 mV          -2.1 mV      295 ns  0.583 V      362
fs_1p08V_70C_wcs  array  0     2.1 mV          -2.1 mV      146 ns  0.793 V      272
fs_1p08V_70C_wcs  array  1     5.6 mV          -1.7 mV      355 ns  0.584 V      362
================  =====  ====  ==============  ===========  ======  ===========  ======

Every case meets 30 mV, and the level error is within 4.3 mV everywhere.
The closest case is ff at 1.08 V and 70 C with the array at 0.60 V, 20.1 mV
with typical and 21.7 mV with wcs passives. The hand-off current is set by
the level across rhigh (design notes, section 3.21), so it no longer falls
with the supply, and at 1.08 V the pass device is released nearer the
array's leakage than before, when these cases gave 27.6 and 29.2 mV. The
slow crossings with no load sag less for the same reason (18.9 mV at ss
with bcs passives, against 23.4 mV).

The whole-macro bench (benches/rail_macro.sp) runs the macro top level
from the active operating point through the sequencer's entry to 60 us
after the edge E that samples ret, with the array holding the
checkerboard. The host drives every input through an sg13g2_buf_2 on VDD
and clocks all 49 entry cycles at 50 MHz before it stops clk, so the
periphery clock gate keeps drawing on VDDP after the switch opens, VDDP and
the bit lines fall within microseconds, and the array's leakage rises while
the loop takes over the hand-off. The settling error is the largest from
1 us after drop rises to the end of the run, and VDDP is read at that
1 us. The results are given in the following table.

================  ====  ==============  =========  ===========  ======  ============  ======
Crossing          deep  Settling error  Worst at   Level error  Trip    VDDP at 1 us  CPU, s
================  ====  ==============  =========  ===========  ======  ============  ======
ff_1p08V_70C_typ  0     18.5 mV         6.3 us     -4.1 mV      132 ns  0.31 V        375
ff_1p08V_70C_typ  1     22.2 mV         8.0 us     -2.7 mV      305 ns  0.50 V        423
ff_1p08V_70C_wcs  0     18.0 mV         7.1 us     -3.9 mV      158 ns  0.35 V        450
ff_1p08V_70C_wcs  1     23.2 mV         9.3 us     -2.6 mV      367 ns  0.60 V        532
fs_1p08V_70C_typ  0     3.6 mV          4.4 us     -1.1 mV      123 ns  0.35 V        407
fs_1p08V_70C_typ  1     6.7 mV          1.0 us     -0.5 mV      296 ns  0.51 V        460
fs_1p08V_70C_wcs  0     2.6 mV          28.7 us    -0.9 mV      146 ns  0.39 V        407
fs_1p08V_70C_wcs  1     6.6 mV          1.0 us     -0.6 mV      356 ns  0.61 V        472
ff_1p32V_70C_wcs  0     17.0 mV         8.5 us     -2.9 mV      302 ns  0.63 V        485
ff_1p32V_70C_wcs  1     26.1 mV         10.7 us    -1.9 mV      504 ns  1.02 V        551
================  ====  ==============  =========  ===========  ======  ============  ======

Every case meets 30 mV. The whole macro sags further than the rail bench
at the same crossings (23.2 against 21.7 mV at ff, 1.08 V, wcs, 0.60 V).
Its host clocks on after psw_n rises, where the rail bench stops clk one
cycle after it and ties the periphery's clock low. The closest case is ff
at 1.32 V and 70 C with wcs passives at 0.60 V, 26.1 mV 10.7 us after drop.
With the replica current of (VDD - Vsg) over rhigh, ff at 1.08 V and 70 C
with wcs passives at 0.60 V gave 32.1 mV (commit b397531); it now gives
23.2 mV. The whole macro at the sign-off corner ff_1p32V_70C with typical
passives was not run with this bench.

The case at ss, 1.08 V and 0 C with bcs passives and deep 0, which missed
at 32.5 mV on the first comparator and the first rail bench (commit
f0ccbf2), now gives 18.9 mV. An earlier run of the target also gave
302.5 mV at ff, 1.08 V, 70 C with deep 0, where the trip latch of the first
comparator rested at its balance point (design notes, section 4.14). The
current comparator gives 10.9 mV there.

3 Regulator loop
================

The loop bench breaks the regulator at the feedback tap and gives the phase
margin at the crossover, which must be at least 50 degrees. Its results at
the crossings are given in the following table.

=====================  ====  ============  =========  =======
Crossing               deep  Phase margin  Crossover  DC gain
=====================  ====  ============  =========  =======
ss_1p08V_0C_typ        0     77.2 deg      12.7 kHz   54.9 dB
ss_1p08V_0C_typ        1     68.3 deg      16.4 kHz   56.0 dB
ss_1p08V_0C_bcs        0     79.3 deg      14.1 kHz   54.5 dB
ss_1p08V_0C_bcs        1     72.0 deg      18.4 kHz   55.7 dB
ff_1p08V_70C_typ       0     78.8 deg      11.7 kHz   53.9 dB
ff_1p08V_70C_typ       1     70.9 deg      15.0 kHz   54.6 dB
ff_1p08V_70C_wcs       0     77.4 deg      10.6 kHz   54.0 dB
ff_1p08V_70C_wcs       1     68.4 deg      13.5 kHz   54.8 dB
fs_1p08V_70C_typ       0     78.7 deg      11.4 kHz   51.9 dB
fs_1p08V_70C_typ       1     71.0 deg      14.7 kHz   53.0 dB
fs_1p08V_70C_wcs       0     77.2 deg      10.3 kHz   52.3 dB
fs_1p08V_70C_wcs       1     68.3 deg      13.3 kHz   53.3 dB
ff_1p32V_70C_wcs       0     72.3 deg      15.0 kHz   56.1 dB
ff_1p32V_70C_wcs       1     60.6 deg      18.8 kHz   56.3 dB
=====================  ====  ============  =========  =======

Every case meets 50 degrees. The least margin is 60.6 degrees at deep 1
with fast transistors, high supply and wcs passives (60.4 degrees in the
run of commit f0ccbf2, on the first comparator). The margins and
crossovers agree with the run on the tree of 80d9f36, before the hand-off
change, within 0.1 degree and 0.1 kHz. The DC gain at the ff crossings is
2.1 to 2.4 dB higher than in that run; the hand-off aid is off in this
bench, and the cause was not looked into.

4 Bitcell hold
==============

The hold bench draws the butterfly of one cell at a 0.50 V rail, and the
hold margin is the mean less three sigma over the samples, at least 30 mV.
The bench drives the cell from its own 0.50 V source, so the supply and the
passives of a crossing do not reach it. Crossings of one process therefore
repeat one draw. The results over 40 samples are given in the following
table.

=====================  =================  ===========  ===============
Crossing               Margin, 3 sigma    Sigma        Cell leakage
=====================  =================  ===========  ===============
ss_1p08V_0C_typ        194.9 mV           4.3 mV       0.036 nA
ss_1p08V_0C_bcs        194.9 mV           4.3 mV       0.036 nA
ff_1p08V_70C_typ       172.8 mV           6.1 mV       0.22 to 0.83 nA
ff_1p08V_70C_wcs       172.8 mV           6.1 mV       0.22 to 0.83 nA
fs_1p08V_70C_typ       153.0 mV           7.7 mV       0.093 to 0.32 nA
fs_1p08V_70C_wcs       153.0 mV           7.7 mV       0.093 to 0.32 nA
ff_1p32V_70C_wcs       172.8 mV           6.1 mV       0.22 to 0.83 nA
=====================  =================  ===========  ===============

Every crossing meets 30 mV. The cell leakage is taken at the 0.60 V
retention level.
