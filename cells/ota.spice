* ============================================================================
* ota.spice  Five-transistor regulator amplifier
* ============================================================================

.subckt ota VDD VSS out fb vref iref tail

* bias
XMd    iref iref VSS  VSS  sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ iref diode, long for leakage
XMt    tail iref VSS  VSS  sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tail equal to iref
* The bias node carries only nanoamps, so steps coupled in from the tail and
* the hand-off aid moved it freely; the capacitor holds it.
XCb    iref VSS cap_cmim w=25u l=25u  $ about 1 pF, pin filter

* input pair
XMin   mir  fb   tail VSS  sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long pair for offset
XMip   out  vref tail VSS  sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches XMin

* mirror
XMpd   mir  mir  VDD  VDD  sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ diode side, takes fb current
XMpo   out  mir  VDD  VDD  sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ output side, low vdsat

.ends ota
