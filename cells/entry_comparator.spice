* ============================================================================
* entry_comparator.spice  Entry level comparator with trip latch
* ============================================================================

.subckt entry_comparator VDD VSS VDDA vref drop lvl trip en nbias

* enable logic, en = drop and not trip
Xdinv  drop_n drop   VDD VSS sg13g2_inv_1
Xen    en     drop_n trip VDD VSS sg13g2_nor2_1
Xeninv en_n   en     VDD VSS sg13g2_inv_1

* own divider, 220 kOhm, six equal rppd units
* The string is rppd, not rhigh: with rhigh here the retention runs at
* typical stopped with "timestep too small" at the trip, where the foot opens
* and the string current stops (design notes, section 4.7).
XR1  VDDA c5  VSS rppd w=0.5u l=72u  $ 36.7 kOhm unit, 0.18 % foot error
XR2  c5   c6  VSS rppd w=0.5u l=72u  $ same unit
XR3  c6   c8  VSS rppd w=0.5u l=72u  $ same unit
XR4  c8   c2  VSS rppd w=0.5u l=72u  $ same unit
XR5  c2   c1  VSS rppd w=0.5u l=72u  $ same unit
XR6  c1   cb  VSS rppd w=0.5u l=72u  $ same unit
XSd  cb   en  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ foot switch, 0.2 % of the string

* tap select, open while disabled
* The input is grounded while the comparator is off. A floating input would
* follow VDDA through the open foot and bias the pair into the output clamp.
Xlinv lvl_n lvl   VDD VSS sg13g2_inv_1
Xsela sela  lvl   en_n VDD VSS sg13g2_nor2_1
Xselb selb  lvl_n en_n VDD VSS sg13g2_nor2_1
XSa  cin sela c8  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.4 V switch
XSb  cin selb c6  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XSa
XSc  cin en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input clamp

* bias, fed from en so that it dies with it
XRb  en   nbias VSS rhigh w=0.5u l=120u  $ about 350 kOhm, 2 uA
XMb  nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias diode
XMbo nbias en_n  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the bias when off

* comparator, output high when the tap is below vref
XMt  ctail nbias VSS   VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tail equal to bias
XM1  cmir  vref  ctail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair, offset and speed
XM2  cout  cin   ctail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XM1
XM3  cmir  cmir  VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror diode
XM4  cout  cmir  VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror output
XMcp cmir  en    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ shuts the mirror when off
XMco cout  en_n  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ output clamp

* start-up blanking
* The grounded input reads below vref for the first nanoseconds after enable,
* so set is held off for about 20 ns until the tap has settled.
XRk   en    en_d  VSS rhigh w=0.5u l=68u  $ 200 kOhm
XCk   en_d  VSS   cap_cmim w=8u l=8u      $ 0.1 pF, 20 ns with XRk
Xkinv en_dn en_d  VDD VSS sg13g2_inv_1

* trip latch, reset while drop is low
Xbuf  set_n cout  VDD VSS sg13g2_inv_1
Xset  set   set_n en_dn VDD VSS sg13g2_nor2_1
Xq    trip   drop_n trip_n VDD VSS sg13g2_nor2_1
Xqn   trip_n set    trip   VDD VSS sg13g2_nor2_1

.ends entry_comparator
