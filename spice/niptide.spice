* ============================================================================
* niptide.spice  Niptide 256-bit retention SRAM macro
* ============================================================================

.include array.spice
.include periphery.spice
.include rail.spice

.subckt niptide clk rst_n en we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ ret deep ready vref iref VDD VSS

* ----------------------------------------------------------------------------
* Always-on control and rails
* ----------------------------------------------------------------------------
xseq clk rst_n ret deep trip hdr_n psw_n iso prst_n drop settle lvl ready VDD VDDP VSS sequencer
xrail VDD VSS VDDA vref iref hdr_n drop lvl trip rail
xpsw VDD VDDP psw_n VSS periph_switch

* ----------------------------------------------------------------------------
* Periphery on VDDP
* ----------------------------------------------------------------------------
xper clk en we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ ready iso prst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ VDDP VSS periphery

* ----------------------------------------------------------------------------
* Array on VDDA
* ----------------------------------------------------------------------------
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ VDDA VSS array
.ends niptide
