* ============================================================================
* precharge.spice  Bitline precharge pair and equaliser
* ============================================================================

.subckt precharge BL BLB PRE_N VDDP
xpbl  BL  PRE_N VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ restores 25 fF in 1 ns at ss
xpblb BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ same as BL side
xpeq  BL  PRE_N BLB  VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ equalise only, pair does the lift
.ends precharge
