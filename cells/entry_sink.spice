* ============================================================================
* entry_sink.spice  Entry pull-down sink and rail reservoir
* ============================================================================

.subckt entry_sink VDDA VSS en nbias

XMs  VDDA en    ns  VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ stops the sink at the trip
XMm  ns   nbias VSS VSS sg13_lv_nmos w=1u  l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ half the comparator bias

* The reservoir sets the entry ramp together with the sink, and slows the sag
* while the pass gate moves to its working point.
XCr  VDDA VSS cap_cmim w=45u l=45u  $ 3 pF

.ends entry_sink
