* ============================================================================
* handoff_aid.spice  Pass-gate hold through the entry ramp
* ============================================================================

.subckt handoff_aid VDD VSS gate drop lvl

Xinv  drop_n   drop   VDD VSS sg13g2_inv_1
Xlinv lvl_n    lvl    VDD VSS sg13g2_inv_1

* replica of the pass device
* At 32 times the pass current the replica looks like about 10 kOhm, so the
* Miller current of the entry ramp moves the gate by tens of millivolts only.
XMr   rep  rep    VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=5.44p ad=5.44p ps=66.7u pd=66.7u  $ 32 pass devices

* replica current, (VDD - Vsg) over rhigh
* rhigh as in the regulator divider, so the working point follows its corner
* and temperature; XRa is shorted at the 0.80 V level, where the divider
* draws a third more.
XRb   rep  rm     VSS rhigh w=0.5u l=87u  $ about 3 uA at tt
XRa   rm   rf     VSS rhigh w=0.5u l=26u  $ 0.60 V level only
XSl   rm   lvl_n  rf  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level select
XSp   rf   drop   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ current switch

* transmission gate to the pass gate
XTn   gate drop     rep VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long against off leakage into the gate
XTp   gate drop_n   rep VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as XTn

.ends handoff_aid
