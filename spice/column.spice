* ============================================================================
* column.spice  One drawn column of the Niptide array
* ============================================================================
* The unit that is drawn in Magic and re-simulated after extraction: 16 cells
* on one bitline pair, its precharge, one mux branch, and the data-line write
* driver and sense amplifier of its bit. The other branch of the mux and the
* other 15 columns are loads that the column bench adds as schematics.

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL BLB DL DLB D PRE_N SEL SEL_N WEN_N SAE SA SAB VDDA VDDP VSS

* cells, row 0 nearest the periphery
xc0  BL BLB WL0  VDDA VSS bitcell
xc1  BL BLB WL1  VDDA VSS bitcell
xc2  BL BLB WL2  VDDA VSS bitcell
xc3  BL BLB WL3  VDDA VSS bitcell
xc4  BL BLB WL4  VDDA VSS bitcell
xc5  BL BLB WL5  VDDA VSS bitcell
xc6  BL BLB WL6  VDDA VSS bitcell
xc7  BL BLB WL7  VDDA VSS bitcell
xc8  BL BLB WL8  VDDA VSS bitcell
xc9  BL BLB WL9  VDDA VSS bitcell
xc10 BL BLB WL10 VDDA VSS bitcell
xc11 BL BLB WL11 VDDA VSS bitcell
xc12 BL BLB WL12 VDDA VSS bitcell
xc13 BL BLB WL13 VDDA VSS bitcell
xc14 BL BLB WL14 VDDA VSS bitcell
xc15 BL BLB WL15 VDDA VSS bitcell

* bitline precharge and mux branch
xpc  BL BLB PRE_N VDDP precharge
xmx  BL BLB DL DLB SEL SEL_N VDDP VSS colmux

* data lines of the bit: precharge, write driver, sense amplifier
xpcd DL DLB PRE_N VDDP precharge
xwd  DL DLB D WEN_N VDDP VSS write_driver
xsa  DL DLB SAE SAE SA SAB VDDP VSS sense_amp

.ends column
