* ============================================================================
* write_driver.spice  NMOS data-line pull-downs for writes
* ============================================================================

.subckt write_driver DL DLB D WEN_N VDDP VSS

* data decode
xinv  dn   D        VDDP VSS sg13g2_inv_1
xgdl  gdl  WEN_N D  VDDP VSS sg13g2_nor2_1
xgdlb gdlb WEN_N dn VDDP VSS sg13g2_nor2_1

* pull-downs
xndl  DL  gdl  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u   $ flips the cell through the mux at ss, 1.08 V
xndlb DLB gdlb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u   $ same as DL side
.ends write_driver
