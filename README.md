# Niptide

Niptide is a 256-bit single-port 6T SRAM macro on IHP SG13G2 for a wearable
biosignal chip. It runs from 1.08 to 1.32 V over 0 to 70 C, with 16 rows of
16 cells, a 2:1 column mux and 8-bit words. Between sampling bursts the array
rail VDDA drops to a retention level of 0.80 V or 0.60 V, chosen by the pin
`deep`, while the periphery rail VDDP is switched off. The macro returns to
full speed within 100 ns. Its main figure is the deep-retention current.

Both retention levels come from supply-voltage scaling: the cell's hold
margin is found by Monte Carlo at the slow and fast corners, hot and cold,
and 100 mV is added for supply noise and regulation error. The retention rail
is a five-transistor OTA driving a PMOS pass device, with an rhigh
divider that selects the level and carries the minimum load. Entry is made
prompt by a current sink that an entry comparator, on its own low-resistance
divider, stops at the level. Through the ramp the pass gate is held by a
replica of 32 pass devices, so the OTA takes over near its working point.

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

Figures are from the sign-off run of commit 325a96f on this machine
(`signoff run signoff/niptide.toml`, eight runs at a time on eight cores,
4,482 s for the spec check). Every row of the locked limits is listed; a row
that is not met stands in `signoff/pending` with its reason. "stop" is a run
that ngspice ended with "timestep too small", "limit" one that passed its
time limit; both count as unmet. The wake and standby runs at ss stopped
after crawling in that run and passed their limit in the clean-clone CI run
of commit e64f1c5 (73 minutes in all, SIGNOFF OPEN on both configurations).
All figures are on the schematic: no layout is drawn yet.

| Row | Limit | ss_1p08V_0C | tt_1p20V_27C | ff_1p32V_70C | sf_1p08V_0C | fs_1p32V_70C | State |
|-----|-------|-------------|--------------|--------------|-------------|--------------|-------|
| read_access | at most 5 ns | limit | 2.34 | 1.77 | 2.88 | stop | pending |
| retention_bit_errors, deep 0 | 0 | limit | 0 | 0 | stop | 0 | pending |
| retention_bit_errors, deep 1 | 0 | stop | 0 | limit | stop | limit | pending |
| rail_settling (worst of 2 levels x 2 loads) | at most 30 mV | 108.0 | 46.2 | 109.7 | 71.6 | 89.5 | pending (unmet) |
| rail_phase_margin (least of 4) | at least 50 deg | 56.3 | 54.7 | 56.0 | 58.8; off level at deep 0 load 1 | 52.6 | pending |
| hold_margin, 0 C / 70 C | at least 30 mV | 195.5 / 188.2 | - | 192.9 / 173.2 | - | - | met |
| wake_to_read | at most 100 ns | stop | 82.0 | 81.4 | 82.5 | 81.7 | pending |
| deep_retention_current | at most 0.6 uA | stop | 0.120 | 0.428 | 0.104 | 0.204 | pending |
| deep_retention_current_stretch | at most 0.3 uA | stop | 0.120 | 0.428 | 0.104 | 0.204 | stretch, unmet at ff |
| active_current | at most 100 uA | - | 97.8 | - | - | - | met |
| function_typical | 0 bit errors | - | 0 | - | - | - | met |
| function_corners | 0 bit errors | limit | 0 | 0 | stop | stop | pending |
| function_mismatch (10 samples) | 0 bit errors | - | 7 samples 0, 3 limit | - | - | - | pending |
| rail_settling_mismatch (own row, 4 samples) | at most 30 mV | - | 54.3 (mean + 3 sigma) | - | - | - | pending (unmet) |
| model_access_agreement | at most 15 % | - | no model yet | - | - | - | pending |
| sequencer_bench, sequencer_reset | 0 | - | 0, 0 | - | - | - | met |
| flow_setup_slack, flow_hold_slack, flow_route_violations | 0 | - | no flow yet | - | - | - | pending |
| column_read_access (niptide_column) | at most 5 ns | - | column not drawn | - | - | - | pending |

The retention bench at tt_1p20V_27C reads both patterns back with no bit
error: the checkerboard held 2 us at the 0.80 V level (VDDA 0.770 V at the
end of the hold) and its inverse at the 0.60 V level (VDDA 0.637 V), 32 words
each, with the word written on the ret edge among them. The hold levels sit
30 to 37 mV off the level, the rail_settling error that is still open.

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

    make crossings   rail, loop and hold benches at the crossings of the ranges (doc/crossings.rst)
    make startup     regulator bias start-up from iref = 0, then a first entry (doc/startup.rst)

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
