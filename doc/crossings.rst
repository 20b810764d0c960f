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
ff_1p08V_70C_typ       ff       1.08 V  70 C   typ         16 nA
ff_1p32V_70C_wcs       ff       1.32 V  70 C   wcs         24 nA
ss_1p08V_0C_bcs        ss       1.08 V  0 C    bcs         16 nA
=====================  =======  ======  =====  ==========  =====

Every figure in this document comes from one run of the command below, at
commit f0ccbf2, on the schematic netlists. It runs the rail and loop benches
at load 0 with deep 0 and 1, and the hold bench with 40 mismatch samples of
the fixed seed, through ``signoff sim benches/crossings.toml`` with two runs
at a time. The full 200-sample hold run stays with the sign-off. Each
crossing's header, logs and the summary are written to build/crossings/.
The target exits with an error while any row is missed or any run fails,
and it took about 2.5 minutes here.

::

   make crossings

2 Retention rail
================

The rail bench enters retention from the active state and holds VDDA to
30 mV from 1 us after entry (settling error) and 50 us after entry (level
error). Its results at the crossings are given in the following table.

=====================  ====  ===============  =============  =======  ===========
Crossing               deep  Settling error   Level error    Trip     Lowest VDDA
=====================  ====  ===============  =============  =======  ===========
ss_1p08V_0C_typ        0     28.2 mV          0.1 mV         108 ns   0.767 V
ss_1p08V_0C_typ        1     7.3 mV           0.4 mV         224 ns   0.585 V
ff_1p08V_70C_typ       0     9.5 mV           -2.1 mV        95 ns    0.794 V
ff_1p08V_70C_typ       1     17.2 mV          -1.4 mV        201 ns   0.600 V
ff_1p32V_70C_wcs       0     28.7 mV          -1.3 mV        211 ns   0.805 V
ff_1p32V_70C_wcs       1     24.2 mV          -0.5 mV        332 ns   0.602 V
ss_1p08V_0C_bcs        0     **32.5 mV**      -0.4 mV        84 ns    0.762 V
ss_1p08V_0C_bcs        1     6.7 mV           0.1 mV         169 ns   0.585 V
=====================  ====  ===============  =============  =======  ===========

One case misses the 30 mV. At ss, 1.08 V and 0 C with bcs passives the
deep 0 rail trips 33 mV below the level, because the sink ramps faster
through the low-resistance comparator divider, and the pass device, held at
about the load current, takes the first microseconds to bring VDDA back.
The level error is met everywhere.

An earlier run of the same target, before a spare pulse source was added
to the rail bench, gave 302.5 mV at ff, 1.08 V, 70 C with deep 0. With a
5 ns step the trip latch of the entry comparator jumped within one step to
its other state, or to its balance point with trip and trip_n both at
0.535 V, and gear held it there, so the sink stayed half on. With the spare
source the case gives 9.5 mV, but the source was later found to limit no
step (its zero pulse width holds it high after entry), so the case was only
moved by the extra breakpoint at entry and is not cured (design notes,
section 4.14).

These rail figures are from the first entry comparator and the first rail
bench. The crossings were not rerun on the comparator and the
sequencer-driven bench of commit 73f2b15. The configuration now also holds
ff and fs at 1.08 V and 70 C with typical and wcs passives, where the
replica current is lowest against a load that does not fall with VDD, and
`make crossings` runs the rail there with the array as well as without.
Those cases have not been run yet and stand in the pending list.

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
ff_1p08V_70C_typ       0     78.6 deg      11.7 kHz   51.9 dB
ff_1p08V_70C_typ       1     70.7 deg      15.1 kHz   53.0 dB
ff_1p32V_70C_wcs       0     71.9 deg      15.1 kHz   54.5 dB
ff_1p32V_70C_wcs       1     60.4 deg      18.9 kHz   55.2 dB
ss_1p08V_0C_bcs        0     79.3 deg      14.1 kHz   54.5 dB
ss_1p08V_0C_bcs        1     72.0 deg      18.3 kHz   55.7 dB
=====================  ====  ============  =========  =======

Every case meets 50 degrees. The least margin is 60.4 degrees at deep 1
with fast transistors, high supply and wcs passives.

4 Bitcell hold
==============

The hold bench draws the butterfly of one cell at a 0.50 V rail, and the
hold margin is the mean less three sigma over the samples, at least 30 mV.
The bench drives the cell from its own 0.50 V source, so the supply and the
passives of a crossing do not reach it. The two slow crossings therefore
repeat one draw, as do the two fast ones. The results over 40 samples are
given in the following table.

=====================  =================  ===========  ===============
Crossing               Margin, 3 sigma    Sigma        Cell leakage
=====================  =================  ===========  ===============
ss_1p08V_0C_typ        194.9 mV           4.3 mV       0.036 nA
ff_1p08V_70C_typ       172.8 mV           6.1 mV       0.22 to 0.83 nA
ff_1p32V_70C_wcs       172.8 mV           6.1 mV       0.22 to 0.83 nA
ss_1p08V_0C_bcs        194.9 mV           4.3 mV       0.036 nA
=====================  =================  ===========  ===============

Every crossing meets 30 mV. The cell leakage is taken at the 0.60 V
retention level.
