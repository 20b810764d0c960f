* ============================================================================
* rail_header.spice  Active-mode header from VDD to VDDA
* ============================================================================

.subckt rail_header VDD VDDA hdr_n

XMh  VDDA hdr_n VDD VDD sg13_lv_pmos w=10u l=0.2u ng=4 as=1.7p ad=1.7p ps=15.4u pd=15.4u  $ wake charge in 20 ns, long for leakage

.ends rail_header
