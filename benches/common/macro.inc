* ============================================================================
* macro.inc  Niptide instance, supplies and pin loads for benches
* ============================================================================

.include ../../spice/niptide.spice

* supplies and references
Vdd  vdd 0 {vdd}
Iref vdd iref {iref}
Vref vref_source 0 {vref}
Rref vref_source vref 10k

xdut clk rst_n en we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ ret deep ready vref iref vdd 0 niptide

* next stage on each output
xload0 dout0 0 cparasitic c=10e-15
xload1 dout1 0 cparasitic c=10e-15
xload2 dout2 0 cparasitic c=10e-15
xload3 dout3 0 cparasitic c=10e-15
xload4 dout4 0 cparasitic c=10e-15
xload5 dout5 0 cparasitic c=10e-15
xload6 dout6 0 cparasitic c=10e-15
xload7 dout7 0 cparasitic c=10e-15
xloadr ready 0 cparasitic c=10e-15

* solver and operating point
* KLU keeps the factor near 13,400 non-zeroes, where Sparse 1.3 orders from
* the first iteration and fills three times as many. Gmin stepping is taken
* ahead of source stepping, which failed under KLU (design notes, 4.15).
.option klu gminsteps=1
