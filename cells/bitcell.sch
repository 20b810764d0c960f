v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* bitcell.sch  Six-transistor retention bitcell, sg13_lv
* ============================================================================} -420 -420 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -380 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -380 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -160 0 0 {name=MPU1
w=0.15u
l=1.0u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -140 -130 2 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -140 -190 2 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -140 -160 2 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -180 -160 0 0 {name=l4 sig_type=std_logic lab=qb}
T {long and narrow for low leakage and easy write} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 40 0 0 {name=MPD1
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -140 10 2 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} -140 70 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 40 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 40 0 0 {name=l8 sig_type=std_logic lab=qb}
T {cell ratio 1.5 against access} -100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MAX1
w=0.2u
l=0.13u
ng=1
m=1
as=0.068p
ad=0.068p
ps=1.08u
pd=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 10 2 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} -380 70 2 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} -380 40 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 40 0 0 {name=l12 sig_type=std_logic lab=WL}
T {near least-leaking lv width} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 1 {name=MPU2
w=0.15u
l=1.0u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 -130 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 -190 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -160 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 -160 2 0 {name=l16 sig_type=std_logic lab=q}
T {long and narrow for low leakage and easy write} -20 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 1 {name=MPD2
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 10 0 0 {name=l17 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 70 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 40 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 40 2 0 {name=l20 sig_type=std_logic lab=q}
T {cell ratio 1.5 against access} -20 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 1 {name=MAX2
w=0.2u
l=0.13u
ng=1
m=1
as=0.068p
ad=0.068p
ps=1.08u
pd=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 10 0 0 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 460 70 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 460 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 40 2 0 {name=l24 sig_type=std_logic lab=WL}
T {near least-leaking lv width} 220 80 0 0 0.2 0.2 {}
