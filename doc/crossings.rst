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

Every figure in this document comes from one run of the command below on
the schematic netlists. It runs the rail and loop benches at load 0 with
deep 0 and 1, and the hold bench with 40 mismatch samples of the fixed seed,
through ``signoff sim benches/crossings.toml`` with two runs at a time. The
full 200-sample hold run stays with the sign-off. Each crossing's header,
logs and the summary are written to build/crossings/. The target exits with
an error while any row is missed or any run fails, and it took about
2.5 minutes here.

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
ss_1p08V_0C_typ        0     22.3 mV          0.1 mV         105 ns   0.772 V
ss_1p08V_0C_typ        1     6.2 mV           0.4 mV         224 ns   0.585 V
ff_1p08V_70C_typ       0     **302.5 mV**     -9.5 mV        93 ns    0.490 V
ff_1p08V_70C_typ       1     18.5 mV          -1.4 mV        201 ns   0.597 V
ff_1p32V_70C_wcs       0     **31.1 mV**      -1.3 mV        211 ns   0.799 V
ff_1p32V_70C_wcs       1     25.4 mV          -0.5 mV        332 ns   0.589 V
ss_1p08V_0C_bcs        0     29.9 mV          -0.3 mV        83 ns    0.762 V
ss_1p08V_0C_bcs        1     5.3 mV           0.1 mV         169 ns   0.586 V
=====================  ====  ===============  =============  =======  ===========

Two cases miss the 30 mV. At ff, 1.08 V and 70 C with deep 0 the rail trips
at 0.800 V and then falls to 0.490 V. It is still at 0.498 V after the first
microsecond and has only recovered to 0.790 V after 50 us. At ff, 1.32 V and
70 C with wcs passives the deep 0 rail overshoots to 0.831 V, 1.1 mV beyond
the limit. The level error is met everywhere.

The deep 0 case at ff and 1.08 V was run again from the deck that the
target wrote, with the latch nodes saved. The comparator sets the trip
latch at 93 ns, but trip lowers en at once, which clamps the comparator
output and withdraws set before the latch has resolved. The two NOR gates
of the latch then sit at their balance point (trip and trip_n both at
0.535 V) until drop falls at 660 ns, and en stays at 0.46 V. The sink is
therefore left half on and draws VDDA down to 0.490 V, while the rail draws
68 uA from VDD. Holding set until the latch has resolved (taking the
comparator shut-down from the delayed en_d, or a latch that favours trip)
is the likely fix. The overshoot at ff, 1.32 V with wcs passives belongs to
the open hand-off of the pass gate (design notes, section 3.9).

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
ff_1p08V_70C_typ       1     70.7 deg      15.1 kHz   52.9 dB
ff_1p32V_70C_wcs       0     71.9 deg      15.1 kHz   54.5 dB
ff_1p32V_70C_wcs       1     60.2 deg      18.9 kHz   55.1 dB
ss_1p08V_0C_bcs        0     79.3 deg      14.1 kHz   54.5 dB
ss_1p08V_0C_bcs        1     72.0 deg      18.3 kHz   55.7 dB
=====================  ====  ============  =========  =======

Every case meets 50 degrees. The least margin is 60.2 degrees at deep 1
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
