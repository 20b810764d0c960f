* ============================================================================
* periphery.spice  Registers, decode, timing and column circuits
* ============================================================================

.subckt periphery clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ ready iso prst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ VDDP VSS

* ----------------------------------------------------------------------------
* Clock and input registers
* ----------------------------------------------------------------------------
* The clock is gated while iso is high, so the periphery rests (precharged)
* through entry and the wake steps; the gate latch holds the enable while clk
* is high, so the first edge let through is the one after iso falls.
xisoi  iso_n iso             VDDP VSS sg13g2_inv_1
xclkg  gclk clk iso_n        VDDP VSS sg13g2_lgcp_1
xclkb  cclk gclk             VDDP VSS sg13g2_buf_4
xgate  enr  en ready         VDDP VSS sg13g2_and2_1

* din clock, on writes only
xwgate wgate en ready we     VDDP VSS sg13g2_and3_1
xdclkg dgclk clk wgate       VDDP VSS sg13g2_lgcp_1
xdclkb dclk dgclk            VDDP VSS sg13g2_buf_2

xfacc  acc        cclk enr prst_n VDDP VSS sg13g2_dfrbpq_1
xfwe   wer        cclk we  prst_n VDDP VSS sg13g2_dfrbpq_1
xfa0   ar0 arn0   cclk a0  prst_n VDDP VSS sg13g2_dfrbp_1
xfa1   ar1 arn1   cclk a1  prst_n VDDP VSS sg13g2_dfrbp_1
xfa2   ar2 arn2   cclk a2  prst_n VDDP VSS sg13g2_dfrbp_1
xfa3   ar3 arn3   cclk a3  prst_n VDDP VSS sg13g2_dfrbp_1
xfa4   ar4 arn4   cclk a4  prst_n VDDP VSS sg13g2_dfrbp_1
xfd0   dr0        dclk d0  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd1   dr1        dclk d1  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd2   dr2        dclk d2  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd3   dr3        dclk d3  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd4   dr4        dclk d4  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd5   dr5        dclk d5  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd6   dr6        dclk d6  prst_n VDDP VSS sg13g2_dfrbpq_1
xfd7   dr7        dclk d7  prst_n VDDP VSS sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Timing and row decode
* ----------------------------------------------------------------------------
xtiming cclk acc wer ar0 arn0 pre_n wlen_n sae sai wen_n sel0 sel0_n sel1 sel1_n VDDP VSS timing

xrows ar1 arn1 ar2 arn2 ar3 arn3 ar4 arn4 wlen_n iso
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS row_decoder

* ----------------------------------------------------------------------------
* Bit slices: bit b on columns 2b (a0 = 0) and 2b+1 (a0 = 1)
* ----------------------------------------------------------------------------
xbit0 BL0  BLB0  BL1  BLB1  dr0 dout0 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit1 BL2  BLB2  BL3  BLB3  dr1 dout1 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit2 BL4  BLB4  BL5  BLB5  dr2 dout2 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit3 BL6  BLB6  BL7  BLB7  dr3 dout3 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit4 BL8  BLB8  BL9  BLB9  dr4 dout4 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit5 BL10 BLB10 BL11 BLB11 dr5 dout5 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit6 BL12 BLB12 BL13 BLB13 dr6 dout6 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
xbit7 BL14 BLB14 BL15 BLB15 dr7 dout7 pre_n wen_n sae sai sel0 sel0_n sel1 sel1_n iso prst_n VDDP VSS bit_slice
.ends periphery

* ----------------------------------------------------------------------------
* One bit: two columns, data lines, write driver, sense amplifier, output
* ----------------------------------------------------------------------------
.subckt bit_slice BLE BLBE BLO BLBO D DOUT PRE_N WEN_N SAE SAI SEL0 SEL0_N SEL1 SEL1_N ISO PRST_N VDDP VSS

* even and odd column
xpce BLE  BLBE PRE_N VDDP precharge
xpco BLO  BLBO PRE_N VDDP precharge
xmxe BLE  BLBE dl dlb SEL0 SEL0_N VDDP VSS colmux
xmxo BLO  BLBO dl dlb SEL1 SEL1_N VDDP VSS colmux

* data lines
xpcd dl dlb PRE_N VDDP precharge
xcdl  dl  VSS cparasitic c=5e-15
xcdlb dlb VSS cparasitic c=5e-15

* write and read
xwd  dl dlb D WEN_N VDDP VSS write_driver
xsa  dl dlb SAE SAI sa sab VDDP VSS sense_amp
xdo  sa sab SAE ISO PRST_N DOUT VDDP VSS dout_driver
.ends bit_slice
