* ============================================================================
* handoff_aid.spice  Pass-gate hold through the entry ramp
* ============================================================================

.subckt handoff_aid VDD VSS VDDA gate drop lvl

Xinv  drop_n   drop   VDD VSS sg13g2_inv_1

* replica of the pass device
* At 32 times the pass current the replica looks like about 10 kOhm, so the
* Miller current of the entry ramp moves the gate by tens of millivolts only.
XMr   rep  rep    VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=5.44p ad=5.44p ps=66.7u pd=66.7u  $ 32 pass devices

* replica current, (VDDA - Vgs) over rhigh
* The follower puts the rail, which stands at the level when drop falls,
* across an rhigh string as in the regulator divider, so the hand-off
* current follows the divider's corner and temperature and not VDD.
XMf   rep  VDDA   s       VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ level follower
XRb   s    rm     VSS rhigh w=0.5u l=38u  $ about 3.2 uA at tt
XRa   rm   rf     VSS rhigh w=0.5u l=15u  $ 0.80 V level only
XSl   rm   lvl    rf  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ shorts XRa at the 0.60 V level
XSp   rf   drop   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ current switch

* transmission gate to the pass gate
XTn   gate drop     rep VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long against off leakage into the gate
XTp   gate drop_n   rep VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as XTn

.ends handoff_aid
