* ============================================================================
* timing.spice  Access window, sense enable and column select
* ============================================================================

.subckt timing CLK ACC WE A0 A0N PRE_N WLEN_N SAE SAI WEN_N SEL0 SEL0_N SEL1 SEL1_N VDDP VSS

* precharge while clk is low
xpre   PRE_N CLK          VDDP VSS sg13g2_buf_4

* delay chain, about 0.4 ns a dlygate4sd3 and 0.13 ns a dlygate4sd1 at tt
* ca waits for the address registers and predecode to settle, to avoid a
* wordline glitch on the old row. Sense enable follows one long and one
* short stage after ca, and the write window ends a long stage later.
xdly1  c1    CLK          VDDP VSS sg13g2_dlygate4sd1_1
xdly2  ca    c1           VDDP VSS sg13g2_dlygate4sd3_1
xdly3  c3    ca           VDDP VSS sg13g2_dlygate4sd3_1
xdly4  saer  c3           VDDP VSS sg13g2_dlygate4sd1_1
xdly5  woff  saer         VDDP VSS sg13g2_dlygate4sd3_1

* wordline window from ca to woff
* A read closes the wordline with sense enable, because the latch is
* isolated from the data lines once it fires and a longer window only
* discharges every bitline of the row further.
xcls   close saer rden woff VDDP VSS sg13g2_a21o_1
xwl    WLEN_N close ca ACC  VDDP VSS sg13g2_nand3b_1
xwlw   wlwin WLEN_N       VDDP VSS sg13g2_inv_1

* sense enable for reads
xren   rden  WE           VDDP VSS sg13g2_inv_1
xsae   saeg  saer ACC rden VDDP VSS sg13g2_and3_1
xsaeb  SAE   saeg         VDDP VSS sg13g2_buf_4

* sense amplifier isolation, also cut off through a write
* A write pulls one data line to 0 V, and a latch output that follows it
* through the isolation device stops near the PMOS threshold, where the
* output latch inverters conduct for the rest of the cycle.
xwacc  wacc  WE ACC       VDDP VSS sg13g2_and2_1
xsain  sai_n saeg wacc    VDDP VSS sg13g2_nor2_1
xsaib  SAI   sai_n        VDDP VSS sg13g2_inv_4

* write enable inside the window
xwen   WEN_N WE wlwin     VDDP VSS sg13g2_nand2_1

* column select
xs0    s0    A0N ACC      VDDP VSS sg13g2_and2_1
xs1    s1    A0  ACC      VDDP VSS sg13g2_and2_1
xs0b   SEL0  s0           VDDP VSS sg13g2_buf_2
xs1b   SEL1  s1           VDDP VSS sg13g2_buf_2
xs0n   SEL0_N s0          VDDP VSS sg13g2_inv_2
xs1n   SEL1_N s1          VDDP VSS sg13g2_inv_2
.ends timing
