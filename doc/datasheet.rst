===========================================
Niptide 256-bit retention SRAM: datasheet
===========================================

1 Description
=============

Niptide is a 256-bit single-port 6T SRAM macro on IHP SG13G2, organised as
32 words of 8 bits (16 rows of 16 cells, 2:1 column mux). It runs from 1.08
to 1.32 V over 0 to 70 C. Between accesses the array rail VDDA can be held
at a retention level of 0.80 V or 0.60 V by an on-macro regulator while the
periphery rail VDDP is switched off, and the macro returns to full speed
within 100 ns at a 50 MHz clock.

2 Pins
======

The macro has the pins below. Pins in the VDDP domain are only read while
VDDP is on.

=========  =========  ======  ====================================================
Pin        Direction  Domain  Function
=========  =========  ======  ====================================================
clk        input      VDD     clock, rising edge, 50 MHz in every bench; a wake
                              takes about four periods plus the access time, so
                              the 100 ns wake holds at 50 MHz
rst_n      input      VDD     asynchronous reset, active low; the macro then wakes
en         input      VDDP    access enable, sampled on clk while ready is high
we         input      VDDP    write when high, read when low
addr[4:0]  input      VDDP    addr[4:1] selects the row, addr[0] the column
din[7:0]   input      VDDP    write data
dout[7:0]  output     VDD     read data, held until the next read, low while iso is high
ret        input      VDD     retention request, synchronous to clk
deep       input      VDD     level select (0: 0.80 V, 1: 0.60 V), synchronous to clk
ready      output     VDD     high when an access on the next edge will be served
vref       input      analog  0.40 V regulator reference
iref       input      analog  bias current into the pin, 20 nA (16 to 24 nA)
VDD, VSS   supply             1.08 to 1.32 V
=========  =========  ======  ====================================================

The timing rules below apply to the synchronous pins. Times are taken where
clk and the input cross half VDD, and clk must rise within 1 ns (10 to 90 %).

The registers of en, we, addr and din sit on VDDP behind the periphery clock
gate (sg13g2_lgcp_1) and a clock buffer, and din behind a second gate that
opens on writes only, so they take the clock later than the pin. In the slow
Liberty (1.08 V, 125 C) the gate takes 0.39 ns and the buffer 0.22 ns at a
clk transition of 1.26 ns (20 to 80 %, slower than the 1 ns edge allowed
here), and the flip-flop hold behind the buffer adds less than 0.1 ns. The
ret and deep pins are not synchronised inside the macro. They reach the
sequencer's always-on flip-flops through the or2 of its clock gate, which
takes 0.18 ns at a sharp clk edge and 0.42 ns at a 1.26 ns transition in
the slow Liberty, and sg13g2_dfrbpq_1 needs up to 0.31 ns of hold and
0.83 ns of setup over its table. A ret that changes inside the window may
leave the state flip-flops split between wake and retention. The 1.0 ns hold
covers both paths. The input_hold bench changes every input with a sharp
edge exactly 1.0 ns after a 1 ns clk edge at ss_1p08V_0C, writes two words
and reads both back without error. It measured 0.58 ns from clk to the
input register clocks and 0.41 ns to the always-on clock (`signoff sim`,
input_hold bench, circuit of commit 1a111ee). The setup covers the din clock
gate as well, whose and3 and latch setup take at most 0.8 ns in the slow
Liberty. The setup was read from the Liberty file, not simulated at the
macro pins. The wake bench drops ret 1.0 ns after a clk edge, the latest
change that the hold allows, so its wake time includes the wait for the
next edge.

=====================================================  ===========
Rule                                                   Value
=====================================================  ===========
clk rise and fall time, 10 to 90 %                     at most 1 ns
setup of en, we, addr, din, ret, deep to clk rising    1.0 ns
hold of en, we, addr, din, ret, deep after clk rising  1.0 ns
clk cycles after the edge that samples ret high,       49
before clk may stop
edges from the wake edge to the first served access    3
=====================================================  ===========

3 Operation
===========

3.1 Access
----------

An access is registered on the rising edge of clk when en and ready are
high. The wordline opens once the address registers and predecode have
settled. In a read the sense amplifier fires a long and a short delay stage
later, and the wordline closes with it, so the bitlines of the row swing
only as far as sensing needs. In a write the wordline stays open one long
stage longer while one data line is pulled low through the column mux. The
din registers are clocked on writes only. The bitlines are precharged while
clk is low. Read data appear on dout within the access time and are held
until the next read.

3.2 Retention entry
-------------------

Retention is requested on the edge E that samples ret high. Ready falls on
E, and an access registered on E completes. On E+1 the sequencer latches
deep into lvl, raises iso, opens the rail header and raises drop and settle.
The sink and the comparator's own divider discharge VDDA until the entry
comparator trips at the level. While drop is high the pass gate is held by
a replica of 32 pass devices. A follower on VDDA sets the replica current
from the level across an rhigh string, so the pass device is released at
1.2 to 2.3 times the divider current whatever VDD (operating points at the
corners, design notes, section 3.21), and the regulator takes over near its
working point when drop falls. The
latched trip turns off the sink and the comparator's divider at once, so
VDDA is not drained if the clock stops early. The trip is synchronised on
VDDP through two flip-flops and ends drop on the third clock edge after it,
40 to 60 ns later at 50 MHz. N_ENTER = 32 cycles is only a time-out. Settle stays
high for 16 more cycles, then VDDP is switched off. The clock may stop 49
cycles after E. While iso is high the periphery clock is gated, so the
periphery rests precharged through entry and wake. In retention the clock
of the always-on logic is held too, so a clk left running adds at most
0.1 uA to the retention current (-0.0008 uA at ff in the CI run of 9117bd6,
under 0.001 uA at every corner with `signoff sim` of the retention_clock bench).

After power-up, ret must not be sampled high until 40 us after iref is
applied, so that the regulator bias has settled (28.9 us at 16 nA, ss,
1.08 V, 0 C, startup bench in the CI run of 9117bd6).

3.3 Wake
--------

Wake starts on the edge W that samples ret low, or at once on rst_n. The rail
header and the periphery switch close on W, prst_n is held low for one cycle,
and iso falls and ready rises on W+2, so the first access is registered on
W+3.

4 Characteristics
=================

The table below gives each characteristic with its limit and the simulated
range over the corners, from the clean-clone CI run of commit 9117bd6 on
the schematic (no layout is drawn yet).

============================================  ===============  ==========================  =================
Characteristic                                Limit            Simulated                   Corners
============================================  ===============  ==========================  =================
clk rise to dout (read access)                at most 5 ns     1.54 to 3.16 ns             all five
wake request to first correct read, 50 MHz    at most 100 ns   80.6 to 82.2 ns             all five
deep-retention current (0.60 V)               at most 0.6 uA   0.085 to 0.431 uA           all five
active current, write and read 50 MHz         at most 100 uA   92.1 uA                     tt
bitcell hold margin at 0.50 V                 at least 30 mV   173.2 mV or more (3 sigma)  ss ff, 0 and 70 C
rail settling error from 1 us                 at most 30 mV    2.1 to 19.2 mV              all five
rail settling error, mismatch                 at most 30 mV    20.6 mV or less (3 sigma)   tt ss ff
regulator phase margin                        at least 50 deg  64.0 to 79.7 deg            all five
entry, drop to trip                           --               108 to 410 ns               all five
clock added in retention, 50 MHz              at most 0.1 uA   -0.0008 uA                  ff
bias settling from iref = 0                   at most 40 us    10.1 to 28.9 us             all five
============================================  ===============  ==========================  =================

Retention with the checkerboard read back after 2 us gave no bit error at
every corner and level except sf at 0.80 V and ss at 0.60 V, whose runs
stopped in simulation during the read-back; the pending list says so. With
sense windows through the read-back (CI run of 1d5725a) all ten runs read
back with no bit error.


5 Hold-failure probability
==========================

The extrapolated hold-failure probability per bit at each level is not
computed yet, and stands in the pending list.
