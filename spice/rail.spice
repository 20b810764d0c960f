* ============================================================================
* rail.spice  Retention rail of the Niptide macro
* ============================================================================

.subckt rail VDD VSS VDDA vref iref hdr_n drop lvl trip

Xheader  VDD VDDA hdr_n                                rail_header
Xpass    VDD VDDA gate                                 pass_device
Xota     VDD VSS gate fb vref iref tail                ota
Xdivider VDDA VSS VDD fb lvl                           reg_divider
Xaid     VDD VSS VDDA gate drop lvl                    handoff_aid
Xcomp    VDD VSS VDDA vref drop lvl trip en nbias      entry_comparator
Xsink    VDDA VSS en nbias                             entry_sink

.ends rail
