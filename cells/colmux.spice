* ============================================================================
* colmux.spice  Transmission-gate column mux branch
* ============================================================================

.subckt colmux BL BLB DL DLB SEL SEL_N VDDP VSS
xnbl  BL  SEL   DL  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ write path, pulls BL to 0 V
xpbl  BL  SEL_N DL  VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ passes the high side to the SA
xnblb BLB SEL   DLB VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ mirror of BL side
xpblb BLB SEL_N DLB VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ mirror of BL side
.ends colmux
