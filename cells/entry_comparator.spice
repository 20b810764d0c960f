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
* most of the entry discharge. XR1 and XR3 are sized for the decision
* delay, so that the trip, which comes 12 to 18 ns after the crossing on
* the ramp, lands close to the level: the static threshold lies 9 mV above
* it at 0.80 V and 1 mV at 0.60 V.
XR1  VDDA c5  VSS rppd w=0.5u l=37.8u   $ 5 % long
XR2  c5   c6  VSS rppd w=0.5u l=36u     $ 18.3 kOhm unit
XR3  c6   c8  VSS rppd w=0.5u l=38.9u   $ 8 % long
XR4  c8   c2  VSS rppd w=0.5u l=36u  $ same unit
XR5  c2   c1  VSS rppd w=0.5u l=36u  $ same unit
XR6  c1   cb  VSS rppd w=0.5u l=36u  $ same unit
XSd  cb   en  VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  $ foot switch, 0.2 % of the string

* tap select
* The gates open with the comparator and cin is held at VDD while it is off,
* so the input comes down to the tap from above at enable, in the state that
* the first stage holds until the trip. Held at VDDA instead, cin drew the
* charge of the pair's gates from the rail as the string floated up after
* the trip, 15 mV at ss.
Xlinv lvl_n lvl   VDD VSS sg13g2_inv_1
Xsela sela  lvl   en_n VDD VSS sg13g2_nor2_1
Xselb selb  lvl_n en_n VDD VSS sg13g2_nor2_1
Xsai  sela_n sela VDD VSS sg13g2_inv_1
Xsbi  selb_n selb VDD VSS sg13g2_inv_1
XSa  cin sela   c8  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.80 V tap, wide for the input capacitance at ss
XSap cin sela_n c8  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same gate, PMOS side
XSb  cin selb   c6  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.60 V tap
XSbp cin selb_n c6  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same gate, PMOS side
XSc  cin en     VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input hold

* bias, fed from en so that it dies with it
XRb  en    nbias VSS rhigh w=0.5u l=120u  $ about 350 kOhm, 2 uA
XMb  nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias diode
XMbo nbias en_n  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the bias when off
XMbn pbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of the bias
XMbp pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS bias diode

* first stage, cout high when the tap is below vref
* A PMOS pair, because at 0.40 V an NMOS pair left its tail under 0.1 V.
* While the comparator is off cout is clamped low, and cin rests above vref,
* so the comparator starts in the state that it holds until the trip and
* needs no blanking. The short switch keeps the tail's off leakage out of
* the retention current.
XMt  ctail pbias tsw   VDD sg13_lv_pmos w=32u l=1u ng=8 as=5.44p ad=5.44p ps=38.72u pd=38.72u  $ tail, eight times the bias
XMts tsw   en_n  VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ tail switch
XM1  cmir  vref  ctail ctail sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=30.72u pd=20.48u  $ pair
XM2  cout  cin   ctail ctail sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=30.72u pd=20.48u  $ matches XM1
XM3  cmir  cmir  VSS   VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mirror diode
XM4  cout  cmir  VSS   VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mirror output
XMco cout  en_n  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clamp when off

* current comparator
* cout is the input of an inverter with resistive feedback, which holds it
* at the inverter threshold and turns the pair's current difference into
* 75 mV per microamp at tia, so that the full tail current stays within the
* swing. cout therefore moves a few millivolts through the decision, where
* a plain gain node swings half a volt and took tens of nanoseconds on the
* entry ramp. Two copies of the inverter add gain. All three rest at the same
* threshold, so the chain crosses it with the current difference at zero,
* whatever the corner. They draw current at rest and are switched off with
* the comparator. The feedback and the blanking resistor are rppd: in rhigh
* they let the operating point at fs with the array diverge.
XMan tia   cout  ns1   VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter, long for its rest current
XMap tia   cout  ps1   VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same inverter
XMas ns1   en    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ supply switch
XMaq ps1   en_n  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ supply switch
XRf  tia   cout  VSS   rppd w=0.5u l=147u  $ about 75 kOhm feedback
XMcn tz    tia   ns2   VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy of the first inverter
XMcr tz    tia   ps2   VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same
XMcs ns2   en    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ supply switch
XMcq ps2   en_n  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ supply switch
XMdn2 tz2  tz    ns3   VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy of the first inverter
XMdr2 tz2  tz    ps3   VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same
XMds ns3   en    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ supply switch
XMdq ps3   en_n  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ supply switch
XMtu tz2   en    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ tz2 high when off
Xsinv set  tz2   VDD VSS sg13g2_inv_1

* start-up blanking
* The pair and the inverters take tens of nanoseconds to settle after
* enable, so tz is held low while blank decays from VDD, about 40 ns. The
* clamp fades out with its gate, with no logic edge at the end of the
* blanking: an inverter on the slow node once carried the latch over within
* one long time step in ngspice.
XRk  en_n  blank VSS rppd w=0.5u l=394u  $ 200 kOhm
XCk  blank VSS   cap_cmim w=11.5u l=11.5u  $ 0.2 pF
XMtz tz    blank VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clamp, strong against the inverter

* trip latch, reset while drop is low
* The capacitors give the latch nodes a charge that the time-step control
* sees. Without them a logic edge inside one long step could carry the latch
* into its other state in ngspice with set low.
XCs   set    VSS cap_cmim w=4.4u l=4.4u  $ 30 fF
XCq   trip   VSS cap_cmim w=4.4u l=4.4u  $ 30 fF
XCqn  trip_n VSS cap_cmim w=4.4u l=4.4u  $ 30 fF
Xq    trip   drop_n trip_n VDD VSS sg13g2_nor2_1
Xqn   trip_n set    trip   VDD VSS sg13g2_nor2_1

.ends entry_comparator
