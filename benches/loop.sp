Niptide retention regulator loop gain testbench
* ============================================================================
* loop.sp  Regulator loop gain, broken at the feedback tap
* ============================================================================

.include ../spice/array.spice
.include ../spice/periphery.spice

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
Xaid     vddr 0 vdda gate drop lvl                      handoff_aid
Xcomp    vddr 0 vdda vref drop lvl trip en nbias        entry_comparator
Xsink    vdda 0 en nbias                                entry_sink

* Loop break: the inductor closes the loop for the operating point, and the
* capacitor drives the amplifier input for the AC run. The OTA input is a
* gate, so the break does not load the divider.
Lbreak  fbdiv fbin 1e9
Cbreak  fbin  inj  1e3
Vinj    inj   0     dc 0 ac 1

* ----------------------------------------------------------------------------
* Retention load
* ----------------------------------------------------------------------------
* VDDP switched off and the periphery isolated, as in retention
Vpsw   psw_n  0     {vdd}
Viso   iso    0     {vdd}
.param hold_pull = 1e-7
.include common/retention_load.inc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
.nodeset v(vdda)={0.8-0.2*deep} v(fbdiv)=0.4 v(fbin)=0.4
.nodeset v(gate)={vdd-0.4} v(varr)={0.8-0.2*load*deep}

.save v(vdda) v(fbdiv) v(fbin) i(vrail)
.csparam deep = {deep}
.csparam vsup = {vdd}
.csparam load = {load}

.control
set num_threads=1
let level = 0.8 - 0.2*deep
if load > 0.5
    save v(vddp) v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb)
    save v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
end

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
.endc

.include common/state_margin.inc

.control
* stored state, every cell and a few shown
if load > 0.5
    let vddp_op = v(vddp)
    let margin_op = margin_min
    print v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb)
    print v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
    echo vddp_op_v = $&vddp_op
    echo state_margin_op_v = $&margin_op
    if margin_op < 0.8*level
        echo loop: ERROR cells off their stored state
        quit 1
    end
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
