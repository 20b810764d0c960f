* ============================================================================
* handoff_aid.spice  Settle-phase pass-gate pre-bias and raised tail
* ============================================================================

.subckt handoff_aid VDD VSS gate tail iref settle

Xinv  settle_n settle VDD VSS sg13g2_inv_1

* raised OTA tail
XMx   xt   iref   VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ eight times iref
XSx   tail settle xt  VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ leg switch

* replica diode and its current
XMr   rep  rep    VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pass device replica
XRp   rep  rs     VSS rhigh w=0.5u l=2720u  $ 8 MOhm, sets the pre-bias current
XSp   rs   settle VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ current switch

* transmission gate to the pass gate
XTn   gate settle   rep VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long against off leakage
XTp   gate settle_n rep VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as XTn

.ends handoff_aid
