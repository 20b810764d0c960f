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
is a five-transistor OTA driving a long PMOS pass device, with an rhigh
divider that selects the level and carries the minimum load. Entry is made
prompt by a current sink that an entry comparator, on its own low-resistance
divider, stops at the level.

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
  iref ───► bias, hand-off aid (settle)  │ timing chain           │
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

Figures are from the first full CI pass; the rows and their state are in signoff/pending. Met there: hold_margin (mean minus 3 sigma 173 mV or more), rail_phase_margin (52.7 degrees or more), and wake_to_read, read_access and deep_retention_current at the corners named in the pending list. The retention bench read both patterns back at ss deep 0 and fs, but stopped with timestep too small at tt, so it is pending.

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

## 4 Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|------|----------|
| cells/ | leaf blocks, one subcircuit a file (the bitcell in xschem) |
| spice/ | levels above the leaves: array, periphery, rail, macro top |
| rtl/ | sequencer in SystemVerilog |
| benches/ | ngspice decks and the sequencer testbench script |
| scripts/ | butterfly extractor, netlist and stimulus generators, synthesis |
| tests/ | tcltest cases of the extractor, Icarus testbenches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| doc/ | datasheet, design notes, design review, CPU table |
