* ============================================================================
* dout_driver.spice  Read-data latch, output driver and clamp
* ============================================================================

.subckt dout_driver OUT OUTB SAE ISO PRST_N DOUT VDDP VSS

* set and reset, only while SAE is high
xinvt  outn  OUT       VDDP VSS sg13g2_inv_1
xinvc  outbn OUTB      VDDP VSS sg13g2_inv_1
xset   set_n SAE outbn VDDP VSS sg13g2_nand2_1
xrst   rst_n SAE outn  VDDP VSS sg13g2_nand2_1

* data latch, cleared while the periphery registers are in reset
xlq    q     set_n qb        VDDP VSS sg13g2_nand2_1
xlqb   qb    rst_n q PRST_N  VDDP VSS sg13g2_nand3_1

* driver, low while ISO is high
xdrv   DOUT  qb ISO    VDDP VSS sg13g2_nor2_2

* always-on clamp for a collapsed VDDP
xnclamp DOUT ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ holds dout low, leaks only at 0 V drain
.ends dout_driver
