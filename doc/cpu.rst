==============================
Niptide simulation CPU budget
==============================

1 Measured runs
===============

The figures below come from the sign-off run of the first full CI pass
(`bash .ci/run` on a clean clone, this configuration, eight runs at a time on
eight cores). CPU is ngspice's total analysis time of one run, and time
points are the transient points that ngspice reports. Runs that stopped early
give the CPU up to the stop.

CPU_TABLE

2 Budget
========

The plan allows 30 minutes of CPU for one ngspice run and about 9 hours for a
whole sign-off run. Every whole-macro run costs about 15 to 25 s of CPU a
clock cycle, because each of the roughly 3,100 PSP devices is evaluated at
every time point, whether it switches or not, and each clock edge brings 100
to 150 time points. Gating the periphery clock in entry therefore saves
little simulation time. A retention run (3 reset cycles, 32 writes, 50 entry
cycles, 2 us of hold with the clock stopped, 3 wake cycles and 32 reads)
costs 26 to 35 minutes where it completes, which is over the 30 minute
budget. This is written in the pending list. The bench minutes in
signoff/niptide.toml are set from these runs with room for a loaded machine.
