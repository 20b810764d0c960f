# Niptide

Niptide is a 256-bit single-port 6T SRAM macro on IHP SG13G2 for a wearable
biosignal chip. It runs from 1.08 to 1.32 V over 0 to 70 C, with 16 rows of
16 cells, a 2:1 column mux and 8-bit words. Between sampling bursts the array
rail VDDA drops to a retention level of 0.80 V or 0.60 V, chosen by the pin
`deep`, while the periphery rail VDDP is switched off. The macro returns to
full speed within 100 ns at a 50 MHz clock. Its main figure is the
deep-retention current.

Both retention levels come from supply-voltage scaling: the cell's hold
margin is found by Monte Carlo at the slow and fast corners, hot and cold,
and 100 mV is added for supply noise and regulation error. The retention rail
is a five-transistor OTA driving a PMOS pass device, with an rhigh
divider that selects the level and carries the minimum load. Entry is made
prompt by a current sink that an entry comparator, on its own low-resistance
divider, stops at the level. Through the ramp the pass gate is held by a
replica of 32 pass devices, whose current a follower sets from the rail's
level across rhigh, not from VDD, so the OTA takes over near its working
point.

## 1 Block diagram

```
  VDD ──┬───────────────┬──────────────────────┬─────────────────
        │               │                      │
   rail header     pass PMOS ── Cc        periphery switch
     (hdr_n)          ▲  │                     │ VDDP
        │             │  │                     │
        ├─────────────┼──┴──── VDDA      ┌─────┴──────────────────┐
        │             │         │        │ input registers        │
  vref ─┴─► 5T OTA ◄──┴─ rhigh divider   │ row decoder, WL driver │
  iref ───► bias    hand-off aid (drop)  │ timing chain           │
                                │        │ precharge, column mux  │
  entry comparator ◄── own divider       │ write driver, SA, dout │
        └─► trip ─► sink (drop)          └─────┬──────────────────┘
                                │              │ WL[15:0], BL/BLB[15:0]
                         ┌──────┴──────────────┴──┐
                         │   16 x 16 6T array     │
                         └────────────────────────┘

  clk rst_n ret deep trip ─► sequencer ─► hdr_n psw_n iso prst_n drop settle lvl ready
```

## 2 Results

Figures are from the clean-clone CI run of commit 9117bd6 on this machine
(`bash .ci/run` with an empty HOME, eight runs at a time on eight cores,
72.8 minutes in all, ending SIGNOFF OPEN on both configurations). Every row
of the locked limits is listed; a row that is not
met stands in `signoff/pending` with its reason. "stop" is a run that
ngspice ended with "timestep too small"; it counts as unmet. All figures
are on the schematic: no layout is drawn yet.

| Row | Limit | ss_1p08V_0C | tt_1p20V_27C | ff_1p32V_70C | sf_1p08V_0C | fs_1p32V_70C | State |
|-----|-------|-------------|--------------|--------------|-------------|--------------|-------|
| read_access | at most 5 ns | 3.16 | 2.06 | 1.54 | 2.54 | 1.81 | met |
| retention_bit_errors, deep 0 | 0 | 0 | 0 | 0 | stop | 0 | pending |
| retention_bit_errors, deep 1 | 0 | stop | 0 | 0 | 0 | 0 | pending |
| rail_settling (worst of 2 levels x 2 loads) | at most 30 mV | 14.4 | 10.1 | 19.2 | 5.5 | 12.5 | met |
| rail_phase_margin (least of 4) | at least 50 deg | 64.9 | 64.0 | 67.8 | 67.3 | 64.0 | met |
| hold_margin, 0 C / 70 C | at least 30 mV | 195.5 / 188.2 | - | 193.0 / 173.2 | - | - | met |
| wake_to_read | at most 100 ns | 82.2 | 81.1 | 80.6 | 81.6 | 80.8 | met |
| deep_retention_current | at most 0.6 uA | 0.085 | 0.116 | 0.431 | 0.098 | 0.189 | met |
| deep_retention_current_stretch | at most 0.3 uA | 0.085 | 0.116 | 0.431 | 0.098 | 0.189 | stretch, unmet at ff |
| active_current | at most 100 uA | - | 92.1 | - | - | - | met |
| function_typical | 0 bit errors | - | 0 | - | - | - | met |
| function_corners | 0 bit errors | 0 | 0 | 0 | 0 | 0 | met |
| function_mismatch (10 samples) | 0 bit errors | - | 0 in every sample | - | - | - | met |
| model_access_agreement | at most 15 % | - | no model yet | - | - | - | pending |
| sequencer_bench, sequencer_reset | 0 | - | 0, 0 | - | - | - | met |
| flow_setup_slack, flow_hold_slack, flow_route_violations | 0 | - | no flow yet | - | - | - | pending |
| column_read_access (niptide_column) | at most 5 ns | - | column not drawn | - | - | - | pending |

The project's own rows from the same run are given in the table below.

| Own row | Limit | Figure | State |
|---------|-------|--------|-------|
| rail_settling_mismatch (10 samples, no load, mean plus 3 sigma; rail on the sequencer's edges derived from the trip) | at most 30 mV | 18.1, 20.6 and 16.4 mV at 0.80 V and 11.3, 9.8 and 11.6 mV at 0.60 V (tt, ss, ff) | met |
| rail_settling_timeout (no load, five corners) | at most 30 mV | 3.8 to 14.4 mV | met |
| rail_level (settled level, no load, five corners) | within 30 mV | -2.0 to 0.6 mV | met |
| wake_bit_errors | 0 | 0 at every corner | met |
| retention_clock_current (ff) | at most 0.1 uA | -0.0008 uA | met |
| bias_startup (five corners) | at most 40 us | 10.1 to 28.9 us | met |
| input_hold (ss) | 0 | 0 | met |

The run took 72.8 minutes against the 60 minute target, and about 502
minutes of CPU. The clean-clone CI run of 4ce3795 took 56.0 minutes and
391 minutes of CPU. The pattern, active, input_hold and retention clock
runs, whose time points are those of that run, took 28 to 48 % more CPU
here (active 362 s against 266 s), and read about the same, so most of the
rise is the machine's speed on the day. A retention run takes 17 to 22 minutes
of CPU in this run against the 12 minute aim, so the CPU budget stands open
in `signoff/pending` (Niptide simulation CPU budget, section 6).

## 3 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice, xschem, Yosys and Icarus Verilog. Only a final line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`.

Run the main bench (the whole macro writing and reading a pattern at
typical):

    make netlists
    signoff sim signoff/niptide.toml pattern --corner tt_1p20V_27C --samples 0

Run the tests:

    make test

CI (`.ci/run`) builds every netlist from source, runs `make test`, runs
`signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`.

Two runs stay outside CI, with their results recorded in `doc/`:

    make crossings   rail, loop and hold benches at the crossings of the ranges, the rail with the array and the whole macro at the fast hot ones too (Niptide block benches at crossings)
    make startup     regulator bias start-up from iref = 0, then a first entry (Niptide regulator start-up)

## 4 Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | leaf blocks, one subcircuit a file (the bitcell in xschem) |
| spice/ | levels above the leaves: array, periphery, rail, macro top |
| rtl/ | sequencer in SystemVerilog |
| benches/ | ngspice decks and the sequencer testbench script |
| scripts/ | butterfly extractor, netlist, stimulus and retention-load generators, synthesis, crossing runs |
| tests/ | tcltest cases of the extractor, Icarus testbenches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| doc/ | datasheet, design notes, design review, CPU table |
