Niptide retention rail entry under mismatch, entry edges derived from the trip
* ============================================================================
* rail_mismatch.sp  Rail entry testbench for the mismatch samples
* ============================================================================
* The mismatch samples judge the offsets of the regulator and the entry
* comparator, which only the rail sets. This deck is the rail bench with the
* sequencer netlist replaced by sources that give the rail's inputs the
* sequencer's edges, derived from the trip, so that the 676 transistors of
* the sequencer are not simulated through every clock edge of the entry. The
* host pins, clock and breakpoint trains stay as in the rail bench, because
* the comparator's decision moves with the time steps through the ramp: cut
* to the rail alone they moved the trip at tt_1p20V_27C deep 0 from
* 229.0 ns to 225.8 ns and VDDA at the trip by 8 mV (design notes, section
* 4.28). The rail bench keeps the netlist for rail_settling at every corner,
* both levels and loads.
*
* Edges, read off the rail bench at tt_1p20V_27C with the sequencer (clock
* edges at half VDD at 10 ns and every 20 ns after, ret sampled by the edge
* at 50 ns, so that the entry starts on the edge E at 70 ns):
*   lvl    rises 0.38 ns after E with deep 1, stays low with deep 0
*   hdr_n  rises 0.43 ns after E (header off)
*   drop   rises 0.75 ns after E, and falls 0.32 ns after the third edge
*          that follows the trip (the two-flop trip synchroniser)
*   psw_n  rises 0.87 ns after the 16th edge after that (RETAIN)
* Each source has a 100 ps edge and 500 Ohm, as the host pins have. At the
* slow corner the sequencer's delays are longer by a fraction of a
* nanosecond, against 40 to 60 ns from the trip to the release. The measure
* sets the release and RETAIN once the trip is known (rail_measure.inc).

.include ../spice/rail.spice
.include ../spice/array.spice
.include ../spice/periphery.spice
.include common/rail_entry.inc

Vlvl   lvl_s  0     pwl(0 0 70.33n 0 70.43n {vdd*deep})
Vhdr   hdr_s  0     pwl(0 0 70.38n 0 70.48n {vdd})
Vdrop  drop_s 0     pulse(0 {vdd} 70.70n 100p 100p 1 2 1)
Vpsw   psw_s  0     pulse(0 {vdd} 1 100p 100p 1 2 1)
Rlvl   lvl_s  lvl   500
Rhdr   hdr_s  hdr_n 500
Rdrop  drop_s drop  500
Rpsw   psw_s  psw_n 500

* the trip's loads: the sequencer's synchroniser flop on VDDP, clocked by the
* host clock, and the inverter of the rail bench
Xsync  sync_q clk trip vdd vddp 0 sg13g2_dfrbpq_1
Xtrip  trip_y trip vdd 0 sg13g2_inv_1

.csparam deep    = {deep}
.csparam load    = {load}
.csparam vsup    = {vdd}
.csparam tmax    = 200n
.csparam derived = 1

.include common/rail_measure.inc

.end
