* ============================================================================
* entry_comparator.spice  Entry level comparator with trip latch
* ============================================================================

.subckt entry_comparator VDD VSS VDDA vref drop lvl trip en nbias

* enable logic, en = drop and not done
Xdinv  drop_n drop   VDD VSS sg13g2_inv_1
Xen    en     drop_n done VDD VSS sg13g2_nor2_1
Xeninv en_n   en     VDD VSS sg13g2_inv_1

* latch resolved
* en falls only once trip_n is well below the latch's balance point. Taken
* from trip itself, the enable shut the comparator while the latch was still
* at balance, set fell with it, and the latch could rest there with the sink
* half on.
XMdn  done trip_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ threshold near 0.4 V
XMdp  done trip_n VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak pull-up

* own divider, 110 kOhm, six equal rppd units
* The string is rppd, not rhigh: with rhigh here the retention runs at
* typical stopped with "timestep too small" at the trip, where the foot opens
* and the string current stops (design notes, section 4.7). Its current is
* most of the entry discharge.
XR1  VDDA c5  VSS rppd w=0.5u l=36u  $ 18.3 kOhm unit
XR2  c5   c6  VSS rppd w=0.5u l=36u  $ same unit
XR3  c6   c8  VSS rppd w=0.5u l=36u  $ same unit
XR4  c8   c2  VSS rppd w=0.5u l=36u  $ same unit
XR5  c2   c1  VSS rppd w=0.5u l=36u  $ same unit
XR6  c1   cb  VSS rppd w=0.5u l=36u  $ same unit
XSd  cb   en  VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  $ foot switch, 0.2 % of the string

* tap select
* The taps stay connected while the comparator is off, so the input rests at
* VDDA through the open foot, and at enable it comes down to the tap from
* above, in the state that the first stage holds until the trip.
Xlinv lvl_n lvl   VDD VSS sg13g2_inv_1
XSa  cin lvl_n c8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.4 V switch
XSb  cin lvl   c6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XSa

* bias, fed from en so that it dies with it
XRb  en   nbias VSS rhigh w=0.5u l=120u  $ about 350 kOhm, 2 uA
XMb  nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias diode
XMbo nbias en_n  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the bias when off

* first stage, cout high when the tap is below vref
* The clamps hold both outputs at VDD while the comparator is off, and the
* short tail switch keeps the off leakage of the wide tail out of the
* retention current.
XMt  ctail nbias tsw   VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u  $ tail, eight times the bias
XMts tsw   en    VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail switch
XM1  cmir  vref  ctail VSS sg13_lv_nmos w=12u l=2u ng=2 as=2.04p ad=4.08p ps=14.04u pd=28.08u  $ pair
XM2  cout  cin   ctail VSS sg13_lv_nmos w=12u l=2u ng=2 as=2.04p ad=4.08p ps=14.04u pd=28.08u  $ matches XM1
XM3  cmir  cmir  VDD   VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ mirror diode
XM4  cout  cmir  VDD   VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ mirror output
XMcp cmir  en    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clamp when off
XMco cout  en    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XMcp

* second stage, set_n falls at the trip
* Before the trip cout rests near the tail node. XM5 turns on as soon as
* cout leaves it, long before cout reaches balance, so the decision needs a
* fraction of the output swing of a stage that compares against balance.
* The stage is held off until the blanking ends, while cout comes down
* from its clamp.
XM5  set_n cout  s5    VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switches near one threshold
XMs5 s5    en_b  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage switch
XM6  set_n cmir  VDD   VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ an eighth of the mirror
XMsp set_n en_b  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds set_n high until then

* input lead
* The pair loads the tap with about 0.12 pF, which delays it by several
* nanoseconds on the entry ramp. A capacitor of the same size from VDDA makes
* the tap track VDDA at the 0.80 V level and within a third of the delay at
* 0.60 V.
XCl  VDDA cin cap_cmim w=9u l=9u  $ 0.12 pF

* start-up blanking
* The tail and the input take a few tens of nanoseconds to settle after
* enable, so the second stage is held off for about 40 ns. The slow blanking
* node stays away from the latch: with it at the set input, ngspice flipped
* the latch within one long time step as the node crossed.
XRk   en    en_d  VSS rhigh w=0.5u l=68u  $ 200 kOhm
XCk   en_d  VSS   cap_cmim w=11.5u l=11.5u  $ 0.2 pF, 40 ns with XRk
Xkinv en_dn en_d  VDD VSS sg13g2_inv_1
Xkbuf en_b  en_dn VDD VSS sg13g2_inv_1

* trip latch, reset while drop is low
Xset  set   set_n VDD VSS sg13g2_inv_1
Xq    trip   drop_n trip_n VDD VSS sg13g2_nor2_1
Xqn   trip_n set    trip   VDD VSS sg13g2_nor2_1

.ends entry_comparator
