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
hand-off current, which follows VDD, is lowest against a load that does not.
It runs the loop bench at load 0 and the hold bench with 40 mismatch samples
of the fixed seed, through ``signoff sim benches/crossings.toml`` with two
runs at a time as committed (scripts/crossings.tcl sets the jobs). The full 200-sample hold run stays with the sign-off. Each
crossing's header, logs and the summary are written to build/crossings/.
The target exits with an error while any row is missed or any run fails.

::

   make crossings

2 Retention rail
================

The rail bench enters retention on the sequencer's own entry and holds
VDDA to 30 mV from 1 us after entry (settling error) and 50 us after entry
(level error). The figures of sections 2 to 4 are from one run of
``make crossings`` on the tree of commit 80d9f36, whose circuits and benches
are those of the sign-off, with the script's jobs raised from 2 to 8 in the
copy that ran (1,483 s in all). The rail runs with the array therefore
include the pivot threshold of 1e-5 (design notes, section 4.25). The
results are given in the following table, where the CPU is ngspice's
analysis time of the run, with up to eight runs on the machine's eight
cores.

================  =====  ====  ==============  ===========  ======  ===========  ======
Crossing          Load   deep  Settling error  Level error  Trip    Lowest VDDA  CPU, s
================  =====  ====  ==============  ===========  ======  ===========  ======
ss_1p08V_0C_typ   none   0     20.6 mV         0.1 mV       107 ns  0.776 V      40
ss_1p08V_0C_typ   none   1     8.4 mV          0.4 mV       254 ns  0.579 V      47
ss_1p08V_0C_bcs   none   0     23.4 mV         -0.3 mV      87 ns   0.771 V      41
ss_1p08V_0C_bcs   none   1     11.6 mV         0.1 mV       205 ns  0.576 V      47
ff_1p08V_70C_typ  none   0     4.1 mV          -2.2 mV      112 ns  0.789 V      39
ff_1p08V_70C_typ  none   1     6.5 mV          -1.4 mV      261 ns  0.581 V      50
ff_1p08V_70C_wcs  none   0     7.7 mV          -1.7 mV      136 ns  0.791 V      35
ff_1p08V_70C_wcs  none   1     4.9 mV          -1.2 mV      319 ns  0.583 V      45
fs_1p08V_70C_typ  none   0     5.9 mV          -0.4 mV      105 ns  0.784 V      41
fs_1p08V_70C_typ  none   1     6.8 mV          0.1 mV       251 ns  0.580 V      49
fs_1p08V_70C_wcs  none   0     3.3 mV          0.2 mV       127 ns  0.788 V      36
fs_1p08V_70C_wcs  none   1     5.5 mV          0.4 mV       306 ns  0.582 V      50
ff_1p32V_70C_wcs  none   0     13.2 mV         -1.4 mV      262 ns  0.790 V      47
ff_1p32V_70C_wcs  none   1     10.2 mV         -0.6 mV      439 ns  0.581 V      62
ff_1p08V_70C_typ  array  0     19.9 mV         -4.3 mV      132 ns  0.792 V      301
ff_1p08V_70C_typ  array  1     27.6 mV         -2.6 mV      301 ns  0.583 V      359
ff_1p08V_70C_wcs  array  0     19.6 mV         -4.3 mV      158 ns  0.794 V      248
ff_1p08V_70C_wcs  array  1     29.2 mV         -2.6 mV      363 ns  0.584 V      284
fs_1p08V_70C_typ  array  0     11.9 mV         -2.8 mV      124 ns  0.790 V      206
fs_1p08V_70C_typ  array  1     16.0 mV         -2.1 mV      292 ns  0.582 V      251
fs_1p08V_70C_wcs  array  0     10.1 mV         -2.3 mV      148 ns  0.792 V      222
fs_1p08V_70C_wcs  array  1     14.8 mV         -1.7 mV      351 ns  0.584 V      347
================  =====  ====  ==============  ===========  ======  ===========  ======

Every case meets 30 mV, and the level error is within 4.3 mV everywhere.
The closest case is ff at 1.08 V and 70 C with the array at 0.60 V, 27.6 mV
with typical and 29.2 mV with wcs passives. The hand-off current follows
VDD while the array leakage does not, so at low supply and hot the pass
device takes over a larger share of the load after the release, and VDDA
sags further before the loop brings it back. That margin of 0.8 mV lies
within the spread of about 2 mV that the step history alone gives the
trip (design notes, section 3.20), and stays in the pending list under
crossing_margin. Every figure of the table equals, at the precision shown,
the run of commit 09d44d7 that these runs repeat, before the pivot
threshold; only the CPU moved.

The case at ss, 1.08 V and 0 C with bcs passives and deep 0, which missed
at 32.5 mV on the first comparator and the first rail bench (commit
f0ccbf2), now gives 23.4 mV. The earlier run of the target also gave
302.5 mV at ff, 1.08 V, 70 C with deep 0, where the trip latch of the first
comparator rested at its balance point (design notes, section 4.14). The
current comparator gives 4.1 mV there.

3 Regulator loop
================

The loop bench breaks the regulator at the feedback tap and gives the phase
margin at the crossover, which must be at least 50 degrees. Its results at
the crossings are given in the following table.

=====================  ====  ============  =========  =======
Crossing               deep  Phase margin  Crossover  DC gain
=====================  ====  ============  =========  =======
ss_1p08V_0C_typ        0     77.2 deg      12.7 kHz   54.9 dB
ss_1p08V_0C_typ        1     68.4 deg      16.4 kHz   56.0 dB
ss_1p08V_0C_bcs        0     79.3 deg      14.1 kHz   54.5 dB
ss_1p08V_0C_bcs        1     72.0 deg      18.4 kHz   55.7 dB
ff_1p08V_70C_typ       0     78.9 deg      11.7 kHz   51.5 dB
ff_1p08V_70C_typ       1     71.0 deg      15.0 kHz   52.4 dB
ff_1p08V_70C_wcs       0     77.5 deg      10.6 kHz   51.7 dB
ff_1p08V_70C_wcs       1     68.5 deg      13.6 kHz   52.5 dB
fs_1p08V_70C_typ       0     78.8 deg      11.4 kHz   51.7 dB
fs_1p08V_70C_typ       1     71.0 deg      14.7 kHz   52.8 dB
fs_1p08V_70C_wcs       0     77.2 deg      10.3 kHz   52.0 dB
fs_1p08V_70C_wcs       1     68.4 deg      13.3 kHz   53.0 dB
ff_1p32V_70C_wcs       0     72.4 deg      15.1 kHz   54.0 dB
ff_1p32V_70C_wcs       1     60.7 deg      18.8 kHz   54.4 dB
=====================  ====  ============  =========  =======

Every case meets 50 degrees. The least margin is 60.7 degrees at deep 1
with fast transistors, high supply and wcs passives (60.4 degrees in the
run of commit f0ccbf2, on the first comparator). At the sign-off corners
the clean-clone CI run of 40daece, whose circuits these are, gave 64.1 to
79.8 degrees.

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
