===========================
Niptide regulator start-up
===========================

1 Bias start-up
===============

The regulator amplifier takes its tail current from iref through a 10 um
long diode and a 1 pF MIM capacitor (cap_cmim) on the iref pin. From
power-up the reference current must charge that node before the amplifier
can hold the pass gate, and the sign-off benches all start from an
operating point, where the bias is already up.

The start-up bench (benches/startup.sp) steps iref from 0 at t = 0 with the
rail active (hdr_n low, drop low) and no load. A node counts as settled from
its last exit from a band of 1 mV about its value at 1 ms. On iref 1 mV is
about 3 % of the subthreshold tail current. The bias settling time is the
latest of the three nodes, and it is held to 40 us at every corner by the
row bias_startup. The results at the sign-off corners are given in the
following table.

===============  ==========  ==========  ==========  ============  ==========
Corner           iref node   OTA tail    Pass gate   Bias settled  iref level
===============  ==========  ==========  ==========  ============  ==========
tt_1p20V_27C     15.4 us     14.7 us     16.5 us     16.5 us       0.183 V
ss_1p08V_0C      23.1 us     22.4 us     28.9 us     28.9 us       0.232 V
ff_1p32V_70C     10.1 us     9.6 us      9.9 us      10.1 us       0.121 V
sf_1p08V_0C      20.0 us     19.4 us     24.4 us     24.4 us       0.214 V
fs_1p32V_70C     12.0 us     11.4 us     10.8 us     12.0 us       0.138 V
===============  ==========  ==========  ==========  ============  ==========

The slow corner is the worst, because it has the least current (16 nA), the
largest capacitance (cap wcs) and the highest diode voltage to reach. The
figures come from the first command of ``make startup``::

   signoff sim signoff/niptide.toml startup -j 2 --samples 0 --at deep=0 \
       --out build/startup/bias

2 First entry after start-up
============================

The first-entry bench (benches/first_entry.sp) steps iref from 0 in the
same way and starts the entry stimulus of the rail bench (hdr_n and drop
rising, drop falling 660 ns later) at tentry. The rail must then meet the
30 mV of the rail bench. The results at ss_1p08V_0C with no load are given
in the following table, beside the rail bench, which enters from an
operating point.

===================  ====  =============  ==========  ===============  ============
Run                  deep  iref at entry  Trip        Settling error   Level error
===================  ====  =============  ==========  ===============  ============
entry at 29 us       0     0.232 V        127 ns      14.1 mV          0.6 mV
entry at 29 us       1     0.232 V        312 ns      5.4 mV           0.6 mV
entry at 10 us       0     0.148 V        128 ns      9.9 mV           0.7 mV
entry at 10 us       1     0.148 V        317 ns      5.4 mV           0.5 mV
rail bench           0     settled        127 ns      14.4 mV          0.5 mV
rail bench           1     settled        312 ns      4.6 mV           0.6 mV
===================  ====  =============  ==========  ===============  ============

At 29 us the entry agrees with the rail bench within 0.8 mV. The entry at
10 us, with the bias still about 85 mV short, also meets the limit, so the
40 us of bias_startup leaves margin at the slow corner. The figures of both
sections are from ``make startup`` on the tree of commit d3c9f75. Those at
29 us come from its second command::

   signoff sim benches/first_entry.toml first_entry -j 2 --corner ss_1p08V_0C \
       --samples 0 --at deep=0,1 --at tentry=29e-6 --out build/startup/entry

The entry at 10 us was run with ``--at tentry=10e-6`` in place of 29e-6,
and the rail bench with ``signoff sim signoff/niptide.toml rail -j 2
--corner ss_1p08V_0C --samples 0 --at deep=0,1 --at load=0``.
