* ============================================================================
* timing.spice  Access window, sense enable and column select
* ============================================================================

.subckt timing CLK ACC WE A0 A0N PRE_N WLEN_N SAE WEN_N SEL0 SEL0_N SEL1 SEL1_N VDDP VSS

* precharge while clk is low
xpre   PRE_N CLK          VDDP VSS sg13g2_buf_4

* delay chain, about 0.3 ns a dlygate4sd3 stage at tt
* ca waits for the address registers and predecode to settle, to avoid a
* wordline glitch on the old row
xdly1  c1    CLK          VDDP VSS sg13g2_dlygate4sd1_1
xdly2  ca    c1           VDDP VSS sg13g2_dlygate4sd3_1
xdly3  c3    ca           VDDP VSS sg13g2_dlygate4sd3_1
xdly4  saer  c3           VDDP VSS sg13g2_dlygate4sd3_1
xdly5  woff  saer         VDDP VSS sg13g2_dlygate4sd1_1

* wordline window from ca to woff
xwl    WLEN_N woff ca ACC VDDP VSS sg13g2_nand3b_1
xwlw   wlwin WLEN_N       VDDP VSS sg13g2_inv_1

* sense enable for reads
xren   rden  WE           VDDP VSS sg13g2_inv_1
xsae   saeg  saer ACC rden VDDP VSS sg13g2_and3_1
xsaeb  SAE   saeg         VDDP VSS sg13g2_buf_4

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
