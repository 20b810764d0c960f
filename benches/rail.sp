Niptide retention rail entry testbench
* ============================================================================
* rail.sp  Retention rail through entry, with or without the array
* ============================================================================

.include ../spice/rail.spice
.include ../spice/array.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param t0   = 100n
.param tedge = 100p

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrail  vdd    vddr  0
Iref   vddr   iref  {iref}
Vref   vref_s 0     {vref}
Rref   vref_s vref  1k

* ----------------------------------------------------------------------------
* Sequencer stimulus
* ----------------------------------------------------------------------------
* Drop ends at the entry time-out plus synchronisation, the latest case, and
* VDDP is switched off 17 cycles after that, at the end of settle.
Vhdr   hdr_s  0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
Vdrop  drop_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+660n} {vdd} {t0+660n+tedge} 0)
Vlvl   lvl_s  0 pwl(0 0 {t0} 0 {t0+tedge} {deep*vdd})
Vpsw   psw_s  0 pwl(0 0 {t0+1000n} 0 {t0+1000n+tedge} {vdd})
Viso   iso_s  0 {vdd}
Vpre   pre_s  0 0
Rhdr   hdr_s  hdr_n  1k
Rdrop  drop_s drop   1k
Rlvl   lvl_s  lvl    1k
Rpsw   psw_s  psw_n  1k
Riso   iso_s  iso    1k
Rpre   pre_s  pre_n  1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------
Xrail  vddr 0 vdda vref iref hdr_n drop lvl trip rail
Xtrip  trip_y trip vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Array load
* ----------------------------------------------------------------------------
* With load = 0 the array, its clamps and precharge are left out, and vdda
* sees only the 1 TOhm of Rload; the cells would cost most of the run.
Rload  vdda   varr  {1 + (1-load)*1e12}
.if (load > 0.5)
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+      varr 0 array

* wordline clamps
XMwl0   wl0   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl1   wl1   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl2   wl2   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl3   wl3   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl4   wl4   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl5   wl5   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl6   wl6   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl7   wl7   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl8   wl8   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl9   wl9   iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl10  wl10  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl11  wl11  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl12  wl12  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl13  wl13  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl14  wl14  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp
XMwl15  wl15  iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on clamp

* periphery switch and bitline precharge
XMpsw   vddp psw_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25u pd=25u  $ periphery switch
XCvddp  vddp 0 cparasitic c=200f  $ periphery rail wiring
XMpbl0   bl0    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb0   blb0    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl1   bl1    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb1   blb1    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl2   bl2    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb2   blb2    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl3   bl3    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb3   blb3    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl4   bl4    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb4   blb4    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl5   bl5    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb5   blb5    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl6   bl6    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb6   blb6    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl7   bl7    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb7   blb7    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl8   bl8    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb8   blb8    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl9   bl9    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb9   blb9    pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl10  bl10   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb10  blb10   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl11  bl11   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb11  blb11   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl12  bl12   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb12  blb12   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl13  bl13   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb13  blb13   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl14  bl14   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb14  blb14   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpbl15  bl15   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
XMpblb15  blb15   pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge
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
* Initial state
* ----------------------------------------------------------------------------
* cell states, checkerboard, so that no cell starts metastable
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0
.ic v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd}
.ic v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0
.ic v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd}
.ic v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0
.ic v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd}
.ic v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0
.ic v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd}
.ic v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0
.ic v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd}
.ic v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0
.ic v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd}
.ic v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0
.ic v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd}
.ic v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0
.ic v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd}
.ic v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0
.ic v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd}
.ic v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
.ic v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd}
.ic v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0
.ic v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd}
.ic v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
.ic v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd}
.ic v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0
.ic v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd}
.ic v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
.ic v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd}
.ic v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0
.ic v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd}
.ic v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0
.ic v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd}
.ic v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0
.ic v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd}
.ic v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0
.ic v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd}
.ic v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0
.ic v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd}
.ic v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0
.ic v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd}
.ic v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0
.ic v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd}
.ic v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0
.ic v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd}
.ic v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0
.ic v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd}
.ic v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0
.ic v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd}
.ic v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
.ic v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd}
.ic v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0
.ic v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd}
.ic v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
.ic v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd}
.ic v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0
.ic v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd}
.ic v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
.ic v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd}
.ic v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0
.ic v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd}
.ic v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0
.ic v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd}
.ic v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0
.ic v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd}
.ic v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0
.ic v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd}
.ic v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0
.ic v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd}
.ic v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0
.ic v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd}
.ic v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0
.ic v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd}
.ic v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0
.ic v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd}
.ic v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0
.ic v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd}
.ic v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0
.ic v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd}
.ic v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
.ic v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd}
.ic v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0
.ic v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd}
.ic v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
.ic v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd}
.ic v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0
.ic v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd}
.ic v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
.ic v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd}
.ic v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0
.ic v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd}
.ic v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0
.ic v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd}
.ic v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0
.ic v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd}
.ic v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0
.ic v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd}
.ic v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0
.ic v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd}
.ic v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0
.ic v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd}
.ic v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0
.ic v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd}
.ic v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0
.ic v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd}
.ic v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0
.ic v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd}
.ic v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0
.ic v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd}
.ic v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
.ic v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd}
.ic v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0
.ic v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd}
.ic v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
.ic v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd}
.ic v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0
.ic v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd}
.ic v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
.ic v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd}
.ic v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0
.ic v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd}
.ic v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0
.ic v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd}
.ic v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0
.ic v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd}
.ic v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0
.ic v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd}
.ic v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0
.ic v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd}
.ic v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0
.ic v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd}
.ic v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0
.ic v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd}
.ic v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0
.ic v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd}
.ic v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0
.ic v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd}
.ic v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0
.ic v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd}
.ic v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
.ic v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd}
.ic v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0
.ic v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd}
.ic v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
.ic v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd}
.ic v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0
.ic v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd}
.ic v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
.ic v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd}
.ic v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0
.ic v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd}
.ic v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0
.ic v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
.ic v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0
.ic v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
.ic v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0
.ic v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
.ic v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0
.ic v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
.ic v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0
.ic v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
.ic v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0
.ic v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
.ic v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0
.ic v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
.ic v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0
.ic v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd}
.ic v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0
.ic v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd}
.ic v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
.ic v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd}
.ic v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0
.ic v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd}
.ic v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
.ic v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd}
.ic v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0
.ic v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd}
.ic v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
.ic v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd}
.ic v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0
.ic v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd}
.ic v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0
.ic v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd}
.ic v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0
.ic v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd}
.ic v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0
.ic v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd}
.ic v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0
.ic v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd}
.ic v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0
.ic v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd}
.ic v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0
.ic v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd}
.ic v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0
.ic v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd}
.ic v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0
.ic v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd}
.ic v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0
.ic v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd}
.ic v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
.ic v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd}
.ic v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0
.ic v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd}
.ic v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
.ic v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd}
.ic v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0
.ic v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd}
.ic v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
.ic v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd}
.ic v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0
.ic v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd}
.ic v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0
.ic v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd}
.ic v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0
.ic v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd}
.ic v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0
.ic v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd}
.ic v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0
.ic v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd}
.ic v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0
.ic v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd}
.ic v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0
.ic v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd}
.ic v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0
.ic v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd}
.ic v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0
.ic v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd}
.ic v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0
.ic v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd}
.ic v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
.ic v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd}
.ic v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0
.ic v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd}
.ic v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
.ic v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd}
.ic v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0
.ic v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd}
.ic v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
.ic v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd}
.ic v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0
.ic v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd}
.ic v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0
.endif

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The 5 ns step limit keeps the comparator decision resolved during the ramp.
.save v(vdda) v(trip) v(xrail.gate) i(vrail)

.csparam deep = {deep}
.csparam vsup = {vdd}
.csparam t0   = {t0}

.control
set num_threads=1
tran 5n 50.2u 0 5n
if length(time) < 100
  echo rail: ERROR transient did not run
  quit 1
end

* measures
* A failed measure keeps whatever value its name held, so every name starts
* at a sentinel and is checked before it is printed.
let level   = 0.8 - 0.2*deep
let vmid    = vsup/2
let tsettle = t0 + 1u
let tend    = t0 + 50u
let tavg    = tend - 2u
let ttrip = -1
let vlow  = -1
let vhigh = -1
let vmin  = -1
let vfin  = -1
let vtrip = -1
let irail = -1
meas tran ttrip when v(trip)=$&vmid rise=1
meas tran vlow  min v(vdda) from=$&t0 to=$&tsettle
meas tran vhigh max v(vdda) from=$&tsettle to=$&tend
meas tran vmin  min v(vdda) from=$&tsettle to=$&tend
meas tran vfin  find v(vdda) at=$&tend
meas tran irail avg i(vrail) from=$&tavg to=$&tend
if ttrip > 0
  meas tran vtrip find v(vdda) at=$&ttrip
end
if ttrip < 0 | vlow < 0 | vhigh < 0 | vmin < 0 | vfin < 0 | vtrip < 0 | irail < 0
  echo rail: ERROR a measure failed
  quit 1
end

* figures
let trip_ns = (ttrip - t0)*1e9
let settle_error_mv = 1e3*(vhigh - level)
if level - vmin > vhigh - level
  let settle_error_mv = 1e3*(level - vmin)
end
let idd_na = irail*1e9
let level_error_mv = 1e3*(vfin - level)
echo settle_error_mv = $&settle_error_mv
echo vdda_min_v = $&vlow
echo vdda_trip_v = $&vtrip
echo trip_ns = $&trip_ns
echo vdda_final_v = $&vfin
echo level_error_mv = $&level_error_mv
echo idd_na = $&idd_na
.endc

.end
