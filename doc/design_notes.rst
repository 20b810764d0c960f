=======================
Niptide design notes
=======================

Each failure met while designing the macro is kept here with its cause and
its fix. Figures name the run that made them.

1 Bitcell
=========

1.1 First sizing leaked too much
   The first cell (pull-down 0.30 um, access 0.15 um, pull-up 0.15/0.50 um)
   drew 0.48 nA at ff, 70 C and 0.60 V. Narrowing the pull-down made it
   worse, because a 0.15 um lv NMOS leaks 0.20 nA against 0.16 nA at 0.20 um.
   The access device was widened to 0.20 um and the pull-up lengthened to
   1.0 um, which gave 0.38 nA without mismatch (hold bench, ff_1p32V_70C,
   `signoff sim`).

1.2 Extractor found no closed lobe
   The stable crossings of the first real curves lay within nanovolts of the
   sweep ends, just outside the range that both curves cover. Each curve is
   now extended flat beyond its sweep, and a sweep cut short is caught by a
   range check instead.

1.3 Slivers counted as lobes
   Read butterflies at ff and 70 C crossed three times near the metastable
   point and left slivers below 1 mV that the extractor counted as extra
   lobes. It now keeps the largest lobe of each sense.

1.4 Longer pull-up cost read margin
   A pull-up length of 2.0 um cut the leakage by only 0.014 nA but dropped
   the read butterfly at ff, 1.32 V and 70 C from a mean of 84 mV to 57 mV,
   with a least sample of 14 mV in 30 (scratch deck, not a project bench).
   The length was returned to 1.0 um.

1.5 Cell leakage target missed under mismatch
   The mean cell current under mismatch at ff, 70 C and 0.60 V is 0.44 nA
   against the 0.40 nA target (hold bench, 200 samples, `signoff sim`),
   because off current is exponential in threshold. Meeting it would need a
   cell ratio near 1.2, which costs read margin, so it is left unmet. The
   bench holds the bitlines at the rail, while in retention they float, so
   the access term in the macro is lower than counted there.

2 Periphery
===========

2.1 Wordline window too short for a write
   The first timing chain (one dlygate4sd3 and three dlygate4sd1 stages)
   opened the wordline for about 0.5 ns at tt. The first write after reset
   was lost in the pattern bench at tt_1p20V_27C (4 bit errors), because the
   wordline reached the rail for only a few hundred picoseconds. The chain
   now waits about 0.45 ns for the address registers and predecode, fires
   the sense amplifier two stages later and closes the wordline two stages
   after that.

2.2 Sense amplifier fired on a discharged bitline
   With four stages between wordline and sense enable, the read bench at
   tt_1p20V_27C saw one data line at 20 mV when the sense amplifier fired,
   and the access time grew to 2.9 ns. The chain was cut to two stages.

3 Simulation
============

3.1 Metastable array at the operating point
   Left free, the operating point put all 256 cells at their metastable
   point, where they draw crowbar current through the rail header (VDDA sat
   at 1.09 V). The pattern bench then stopped at 31.7 ns with "timestep too
   small". A .nodeset was lost in gmin stepping, and a .ic held the
   operating point search for minutes. Every macro bench now starts from a
   power-up state (every q low, benches/stimulus/array_ic.inc) with uic.

3.2 Timestep too small with the rail header on
   With the header on, the whole-macro benches still stopped with "timestep
   too small" (pattern at 31.7 ns at tt, read at 1.7 ns at ss). Removing the
   header instance cleared it, and so did a tighter reltol of 1e-4, which
   costs little here. The sign-off options are now method=gear and
   reltol=1e-4.

3.3 Comparison read as a redirection
   In the ngspice control language ">" redirects output, so "let bit = v >
   0.6" wrote a file and returned the voltage. The benches use "gt".

4 Sequencer
===========

4.1 Three state bits cannot decode seven states without a hazard
   An exhaustive search over all codes showed that three bits cannot decode
   the seven sequencer states (active, drain, drop, settle, retain and two
   wake steps) with glitch-free outputs. Four bits can, but need a fifth
   always-on flip-flop and about 30 always-on gates, which exceeds the
   always-on leakage budget. The drain cycle after the ret edge and the drop
   half of entry were moved to flags on VDDP, which leaves five always-on
   states in three bits. The core reads those flags only where VDDP is on.

4.2 Kit cell models do not load in Icarus
   The kit's Verilog cell models drive their internal delayed pins only
   from specify blocks, which Icarus cannot parse. The gate-level run makes a
   copy without the specify blocks, with those pins assigned from the cell
   inputs.
