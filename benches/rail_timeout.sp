Niptide retention rail entry testbench, entry time-out
* ============================================================================
* rail_timeout.sp  Retention rail with drop held to the entry time-out
* ============================================================================

.include ../spice/rail.spice
.include ../spice/array.spice
.include ../spice/periphery.spice
.include common/rail_entry.inc

* ----------------------------------------------------------------------------
* Sequencer, trip not fed back
* ----------------------------------------------------------------------------
* The sequencer never sees the trip, so drop ends at the N_ENTER time-out,
* the latest release. The rail's own latch still stops the pull-down.
Vdeep  deep_s 0     {deep*vdd}
Rdeep  deep_s deep  500
Vnotrip held  0     0
Rnotrip held  seqtrip 500
Xseq   clk rst_n ret deep seqtrip hdr_n psw_n iso prst_n drop settle lvl ready vdd vddp 0 sequencer
Xtrip  trip_y trip vdd 0 sg13g2_inv_1

.csparam deep   = {deep}
.csparam load   = {load}
.csparam vsup   = {vdd}
.csparam tmax   = 200n
.csparam derived = 0

.include common/rail_measure.inc

.end
