# ============================================================================
# synth_sequencer.tcl  Sequencer synthesis to sg13g2 cells
# ============================================================================

set liberty $::env(LIBERTY)

# Cells kept out of the netlist
# Scan, clock-gate, delay and tristate cells have no use here, and the
# larger drive strengths only add always-on leakage.
set dont_use {
  sg13g2_sdf* sg13g2_*lgcp* sg13g2_dly* sg13g2_ebufn* sg13g2_einvn*
  sg13g2_sighold sg13g2_antennanp sg13g2_decap* sg13g2_fill*
  sg13g2_dl* sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# Read and elaborate
yosys read_liberty -lib $liberty
# SYNTHESIS selects the kit cells of the always-on clock gate.
yosys read_slang -D SYNTHESIS rtl/sequencer.sv --top sequencer --keep-hierarchy
yosys hierarchy -check -top sequencer

# Generic synthesis
# FSM extraction is off because the state codes are chosen for glitch-free
# output decode and must not be recoded.
yosys synth -top sequencer -nofsm

# Module names
# read_slang names each kept module after its instance, so the plain names
# are restored here for the netlist converter.
foreach {elaborated plain} {
  sequencer_clock_gate$sequencer.gate sequencer_clock_gate
  sequencer_core$sequencer.core       sequencer_core
  sequencer_count$sequencer.counter   sequencer_count
} {
  yosys rename $elaborated $plain
  yosys chtype -map $elaborated $plain sequencer
}

# Technology mapping
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Checks and output
yosys hierarchy -check -top sequencer
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr build/spice/sequencer.v
