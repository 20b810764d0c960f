* ============================================================================
* periph_switch.spice  Periphery rail switch with decoupling
* ============================================================================

.subckt periph_switch VDD VDDP PSW_N VSS
xpsw0 VDDP PSW_N VDD VDD sg13_lv_pmos w=10u l=0.4u ng=4 as=1.5p ad=1.8p ps=14u pd=16u   $ long lv, 1.8 nA a finger off at ff, 70 C
xpsw1 VDDP PSW_N VDD VDD sg13_lv_pmos w=10u l=0.4u ng=4 as=1.5p ad=1.8p ps=14u pd=16u   $ VDDP still dips 150 mV at ss, 240 mV at ff, for a few ns
xcdec VDDP VSS cap_cmim w=30u l=30u   $ about 1.3 pF, carries the access current peaks
.ends periph_switch
