* ============================================================================
* rail_entry.inc  Rail, host pins and clock of the rail entry benches
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  {iref}
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k

* ----------------------------------------------------------------------------
* Host pins, 500 Ohm source impedance
* ----------------------------------------------------------------------------
* 50 MHz with edges centred on 10 ns and every 20 ns after. The reset is
* released before the first edge, ret rises 0.5 ns after the edge at 30 ns
* and is sampled at 50 ns (E), so drop rises at 70 ns. The measure stops the
* clock one cycle after psw_n rises (rail_measure.inc).
Vclk   clk_s  0     pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n 52)
Vrst   rst_s  0     pwl(0 0 5n 0 5.1n {vdd})
Vret   ret_s  0     pwl(0 0 30.5n 0 30.6n {vdd})
Rclk   clk_s  clk   500
Rrst   rst_s  rst_n 500
Rret   ret_s  ret   500

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------
Xrail  vddr 0 vdda vref iref hdr_n drop lvl trip rail

* ----------------------------------------------------------------------------
* Retention load
* ----------------------------------------------------------------------------
.param hold_pull = 1e-4
.include retention_load.inc

* ----------------------------------------------------------------------------
* Solver and operating point
* ----------------------------------------------------------------------------
* Gmin stepping ahead of source stepping. Source stepping failed the
* operating point at fs with the array and left Sparse 1.3 an order of up
* to 440,000 non-zeroes. KLU's gmin stepping failed at ss and fs. Gmin
* stepping swamps a weak cell pull, so the cells are pulled through 10 kOhm.
* With the array the measure lowers Sparse's pivot threshold to 1e-5
* (rail_measure.inc, design notes, section 4.25).
.option gminsteps=1

* ----------------------------------------------------------------------------
* Time points after the clock edges and through the decision
* ----------------------------------------------------------------------------
* A run stops when a latch regenerates inside a long time step, because
* ngspice restarts the failed step from the diverged iterate. The edge train
* puts four breakpoints into the nanosecond after every clock edge, where the
* flops switch, and keeps the steps there near 30 ps. The window train puts
* a breakpoint every nanosecond while the comparator can decide. The measure
* cuts both as the entry runs. The window source starts as a copy of the
* clock, so that it adds no breakpoint of its own until then.
Vstep  step   0     pulse(0 1m 10.05n 0.3n 0.4n 0.3n 10n 104)
Rstep  step   0     1k
Vwin   win    0     pulse(0 1m 9.95n 100p 100p 9.9n 20n 52)
Rwin   win    0     1k
