* ============================================================================
* sense_amp.spice  Latch-type sense amplifier, isolated inputs
* ============================================================================

.subckt sense_amp DL DLB SAE SAI OUT OUTB VDDP VSS

* input isolation, cut off by SAI with sense enable and through every write
xpiso  DL  SAI OUT  VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ tracks DL in 1 ns
xpisob DLB SAI OUTB VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   $ same as DL side

* cross-coupled latch
xnl  OUT  OUTB tail VSS  sg13_lv_nmos w=1.0u l=0.26u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u   $ long for offset well under 100 mV
xnlb OUTB OUT  tail VSS  sg13_lv_nmos w=1.0u l=0.26u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u   $ matched to xnl
xpl  OUT  OUTB VDDP VDDP sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=2.0u pd=2.0u   $ restores the high side
xplb OUTB OUT  VDDP VDDP sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=2.0u pd=2.0u   $ matched to xpl

* enable
xnfoot tail SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.40p ad=0.30p ps=4.4u pd=3.0u   $ resolves 100 mV in 0.5 ns at ss
.ends sense_amp
