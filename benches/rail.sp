Niptide retention rail entry testbench
* ============================================================================
* rail.sp  Retention rail through the sequencer's own entry
* ============================================================================

.include ../spice/rail.spice
.include ../spice/array.spice
.include ../spice/periphery.spice
.include common/rail_entry.inc

* ----------------------------------------------------------------------------
* Sequencer, trip fed back
* ----------------------------------------------------------------------------
Vdeep  deep_s 0     {deep*vdd}
Rdeep  deep_s deep  500
Xseq   clk rst_n ret deep trip hdr_n psw_n iso prst_n drop settle lvl ready vdd vddp 0 sequencer
Xtrip  trip_y trip vdd 0 sg13g2_inv_1

.csparam deep   = {deep}
.csparam load   = {load}
.csparam vsup   = {vdd}
.csparam tmax   = 200n
.csparam derived = 0

.include common/rail_measure.inc

.end
