Niptide retention regulator loop gain testbench
* ============================================================================
* loop.sp  Regulator loop gain, broken at the feedback tap
* ============================================================================

.include ../spice/array.spice

* ----------------------------------------------------------------------------
* Supplies, references and mode
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  {iref}
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k
Vhdr   hdr_s  0     {vdd}
Vdrop  drop_s 0     0
Vlvl   lvl_s  0     {deep*vdd}
Rhdr   hdr_s  hdr_n  1k
Rdrop  drop_s drop   1k
Rlvl   lvl_s  lvl    1k

* ----------------------------------------------------------------------------
* Rail blocks, wired as in the rail netlist except for the break
* ----------------------------------------------------------------------------
Xheader  vddr vdda hdr_n                                rail_header
Xpass    vddr vdda gate                                 pass_device
Xota     vddr 0 gate fbin vref iref tail                ota
Xdivider vdda 0 vddr fbdiv lvl                          reg_divider
Xaid     vddr 0 gate drop lvl                           handoff_aid
Xcomp    vddr 0 vdda vref drop lvl trip en nbias        entry_comparator
Xsink    vdda 0 en nbias                                entry_sink

* Loop break: the inductor closes the loop for the operating point, and the
* capacitor drives the amplifier input for the AC run. The OTA input is a
* gate, so the break does not load the divider.
Lbreak  fbdiv fbin 1e9
Cbreak  fbin  inj  1e3
Vinj    inj   0     dc 0 ac 1

* ----------------------------------------------------------------------------
* Array load
* ----------------------------------------------------------------------------
* The array itself is the full load, with collapsed bitlines and clamped
* wordlines as in retention. With load = 0 it hangs on 1 TOhm.
Rload  vdda   varr  {1 + (1-load)*1e12}
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+      varr 0 array
XMwl0   wl0   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl1   wl1   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl2   wl2   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl3   wl3   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl4   wl4   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl5   wl5   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl6   wl6   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl7   wl7   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl8   wl8   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl9   wl9   vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl10  wl10  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl11  wl11  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl12  wl12  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl13  wl13  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl14  wl14  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl15  wl15  vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XCbl0   bl0    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb0   blb0    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl1   bl1    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb1   blb1    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl2   bl2    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb2   blb2    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl3   bl3    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb3   blb3    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl4   bl4    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb4   blb4    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl5   bl5    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb5   blb5    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl6   bl6    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb6   blb6    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl7   bl7    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb7   blb7    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl8   bl8    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb8   blb8    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl9   bl9    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb9   blb9    0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl10  bl10   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb10  blb10   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl11  bl11   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb11  blb11   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl12  bl12   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb12  blb12   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl13  bl13   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb13  blb13   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl14  bl14   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb14  blb14   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCbl15  bl15   0 cparasitic c=17f  $ wire beyond the array's own 8 fF
XCblb15  blb15   0 cparasitic c=17f  $ wire beyond the array's own 8 fF

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
.nodeset v(vdda)={0.8-0.2*deep} v(fbdiv)=0.4 v(fbin)=0.4
.nodeset v(gate)={vdd-0.4} v(varr)={0.8-0.2*load*deep}
* cell states, checkerboard, so that no cell starts metastable
.nodeset v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0
.nodeset v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd}
.nodeset v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0
.nodeset v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd}
.nodeset v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0
.nodeset v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd}
.nodeset v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0
.nodeset v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd}
.nodeset v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0
.nodeset v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd}
.nodeset v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0
.nodeset v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd}
.nodeset v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0
.nodeset v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd}
.nodeset v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0
.nodeset v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.nodeset v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd}
.nodeset v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0
.nodeset v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd}
.nodeset v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
.nodeset v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd}
.nodeset v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0
.nodeset v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd}
.nodeset v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
.nodeset v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd}
.nodeset v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0
.nodeset v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd}
.nodeset v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
.nodeset v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd}
.nodeset v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0
.nodeset v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd}
.nodeset v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.nodeset v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0
.nodeset v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd}
.nodeset v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0
.nodeset v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd}
.nodeset v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0
.nodeset v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd}
.nodeset v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0
.nodeset v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd}
.nodeset v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0
.nodeset v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd}
.nodeset v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0
.nodeset v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd}
.nodeset v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0
.nodeset v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd}
.nodeset v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0
.nodeset v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.nodeset v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd}
.nodeset v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0
.nodeset v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd}
.nodeset v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
.nodeset v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd}
.nodeset v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0
.nodeset v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd}
.nodeset v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
.nodeset v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd}
.nodeset v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0
.nodeset v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd}
.nodeset v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
.nodeset v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd}
.nodeset v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0
.nodeset v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd}
.nodeset v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.nodeset v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0
.nodeset v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd}
.nodeset v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0
.nodeset v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd}
.nodeset v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0
.nodeset v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd}
.nodeset v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0
.nodeset v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd}
.nodeset v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0
.nodeset v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd}
.nodeset v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0
.nodeset v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd}
.nodeset v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0
.nodeset v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd}
.nodeset v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0
.nodeset v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.nodeset v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd}
.nodeset v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0
.nodeset v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd}
.nodeset v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
.nodeset v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd}
.nodeset v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0
.nodeset v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd}
.nodeset v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
.nodeset v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd}
.nodeset v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0
.nodeset v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd}
.nodeset v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
.nodeset v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd}
.nodeset v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0
.nodeset v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd}
.nodeset v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.nodeset v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0
.nodeset v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd}
.nodeset v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0
.nodeset v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd}
.nodeset v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0
.nodeset v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd}
.nodeset v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0
.nodeset v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd}
.nodeset v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0
.nodeset v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd}
.nodeset v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0
.nodeset v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd}
.nodeset v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0
.nodeset v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd}
.nodeset v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0
.nodeset v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.nodeset v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd}
.nodeset v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0
.nodeset v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd}
.nodeset v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
.nodeset v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd}
.nodeset v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0
.nodeset v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd}
.nodeset v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
.nodeset v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd}
.nodeset v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0
.nodeset v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd}
.nodeset v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
.nodeset v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd}
.nodeset v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0
.nodeset v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd}
.nodeset v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.nodeset v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0
.nodeset v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd}
.nodeset v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0
.nodeset v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd}
.nodeset v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0
.nodeset v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd}
.nodeset v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0
.nodeset v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd}
.nodeset v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0
.nodeset v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd}
.nodeset v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0
.nodeset v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd}
.nodeset v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0
.nodeset v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd}
.nodeset v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0
.nodeset v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.nodeset v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd}
.nodeset v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0
.nodeset v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd}
.nodeset v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
.nodeset v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd}
.nodeset v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0
.nodeset v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd}
.nodeset v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
.nodeset v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd}
.nodeset v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0
.nodeset v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd}
.nodeset v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
.nodeset v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd}
.nodeset v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0
.nodeset v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd}
.nodeset v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.nodeset v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0
.nodeset v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
.nodeset v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0
.nodeset v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
.nodeset v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0
.nodeset v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
.nodeset v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0
.nodeset v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
.nodeset v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0
.nodeset v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
.nodeset v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0
.nodeset v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
.nodeset v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0
.nodeset v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
.nodeset v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0
.nodeset v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.nodeset v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd}
.nodeset v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0
.nodeset v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd}
.nodeset v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
.nodeset v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd}
.nodeset v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0
.nodeset v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd}
.nodeset v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
.nodeset v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd}
.nodeset v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0
.nodeset v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd}
.nodeset v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
.nodeset v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd}
.nodeset v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0
.nodeset v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd}
.nodeset v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.nodeset v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0
.nodeset v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd}
.nodeset v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0
.nodeset v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd}
.nodeset v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0
.nodeset v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd}
.nodeset v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0
.nodeset v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd}
.nodeset v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0
.nodeset v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd}
.nodeset v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0
.nodeset v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd}
.nodeset v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0
.nodeset v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd}
.nodeset v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0
.nodeset v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.nodeset v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd}
.nodeset v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0
.nodeset v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd}
.nodeset v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
.nodeset v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd}
.nodeset v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0
.nodeset v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd}
.nodeset v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
.nodeset v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd}
.nodeset v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0
.nodeset v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd}
.nodeset v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
.nodeset v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd}
.nodeset v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0
.nodeset v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd}
.nodeset v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.nodeset v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0
.nodeset v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd}
.nodeset v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0
.nodeset v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd}
.nodeset v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0
.nodeset v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd}
.nodeset v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0
.nodeset v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd}
.nodeset v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0
.nodeset v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd}
.nodeset v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0
.nodeset v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd}
.nodeset v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0
.nodeset v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd}
.nodeset v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0
.nodeset v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.nodeset v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd}
.nodeset v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0
.nodeset v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd}
.nodeset v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
.nodeset v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd}
.nodeset v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0
.nodeset v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd}
.nodeset v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
.nodeset v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd}
.nodeset v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0
.nodeset v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd}
.nodeset v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
.nodeset v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd}
.nodeset v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0
.nodeset v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd}
.nodeset v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0

.save v(vdda) v(fbdiv) v(fbin) i(vrail)
.csparam deep = {deep}
.csparam vsup = {vdd}

.control
set num_threads=1
let level = 0.8 - 0.2*deep

* retention state
* A failed operating point is no error in ngspice, so the level is checked.
op
let vop = v(vdda)
set vop_ret = "$&vop"
if abs(vop - level) > 0.05
    echo loop: ERROR operating point off the level
    print vop
    quit 1
end
ac dec 20 10 100meg
let gain = -v(fbdiv)/v(fbin)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let fc = -1
let pc = -1000
meas ac fc when gain_db=0 fall=1
if fc < 0
    echo loop: ERROR no crossover
    quit 1
end
meas ac pc find phase_deg at=$&fc
if pc < -999
    echo loop: ERROR phase not found
    quit 1
end
* ngspice keeps vectors per plot, so results are carried in variables
let pm = 180 + pc
let dcg = gain_db[0]
set pm_ret = "$&pm"
set fc_ret = "$&fc"
set dc_ret = "$&dcg"

echo phase_margin_deg = $pm_ret
echo crossover_hz = $fc_ret
echo dc_gain_db = $dc_ret
echo vdda_op_v = $vop_ret
.endc

.end
