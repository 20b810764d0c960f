Niptide retention clock bench
* ============================================================================
* retention_clock.sp  Current that a running clock adds to the always-on logic
* ============================================================================
* The sequencer netlist alone, brought into RETAIN through its own inputs:
* reset, ret high, a trip in the first drop cycles, then the 16 settle
* cycles. VDDP comes from its own source, which falls to 0 V once the
* sequencer is in RETAIN, as the periphery rail does in the macro; only the
* VDD source is measured, and clk comes from its own source.
*
*   clk    50 MHz from a 500 Ohm source, 0.2 ns edges, rising at 10 + 20k ns;
*          stopped low from 1105 to 1505 ns
*   rst_n  low until 25 ns; ret high from 60 ns (edge E at 70 ns), low again
*          1 ns before the edge W at 1550 ns (the setup time, while clk is
*          low); deep high; trip high from 120 to 180 ns
*   VDDP   on until 530 ns, off (0 V) from 580 ns; RETAIN from the edge at
*          490 ns
*
* The clock current is the mean VDD current over 20 cycles with the clock
* running (705 to 1105 ns) less the mean over 200 ns with it stopped low
* (1305 to 1505 ns). The run fails, and prints no figure, unless the state
* is RETAIN in both windows, the clock ran in the first only, and the wake
* from the running clock takes the steps of the datasheet: prst_n low in the
* cycle after W, high after W+1, iso low after W+2.

Vdd  vdd  0 {vdd}
Vddp vddp 0 PWL(0 {vdd} 530n {vdd} 580n 0)

* clock: a pulse train times a run gate that moves only while clk is low
Vpulse pulse 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Vrun   run   0 PWL(0 1 1105n 1 1106n 0 1505n 0 1506n 1)
Bclk   clk_drive 0 V = v(pulse) * v(run)
Rclk   clk_drive clk 500

Vrst   rst_n 0 PWL(0 0 25n 0 25.2n {vdd})
Vret   ret   0 PWL(0 0 60n 0 60.2n {vdd} 1548.9n {vdd} 1549.1n 0)
Vdeep  deep  0 {vdd}
Vtrip  trip  0 PWL(0 0 120n 0 120.2n {vdd} 180n {vdd} 180.2n 0)

xdut clk rst_n ret deep trip hdr_n psw_n iso prst_n drop settle lvl ready vdd vddp 0 sequencer

* next stage on each output
Chdr    hdr_n  0 5f
Cpsw    psw_n  0 5f
Ciso    iso    0 5f
Cprst   prst_n 0 5f
Cdrop   drop   0 5f
Csettle settle 0 5f
Clvl    lvl    0 5f
Cready  ready  0 5f

.control
set num_threads=1
* the step that resolves the crowbar current of the clock edges: a 0.2 ns
* step reads an ungated clock about 10 % low
let tstep = 0.05e-9
save i(vdd) v(vdd) v(clk) v(hdr_n) v(psw_n) v(prst_n) v(iso) v(lvl)
tran $&tstep 1605e-9

let supply = -1
meas tran supply find v(vdd) at=1e-9
let half = supply / 2
let running = 1
let stopped = 1
meas tran running avg i(vdd) from=705e-9 to=1105e-9
meas tran stopped avg i(vdd) from=1305e-9 to=1505e-9

* RETAIN is 110: hdr_n, psw_n, prst_n and iso high; lvl holds deep
let failed = 0
foreach at 705e-9 1105e-9 1305e-9 1505e-9 1549e-9
  let h = -1
  let p = -1
  let r = -1
  let s = -1
  let l = -1
  meas tran h find v(hdr_n) at=$at
  meas tran p find v(psw_n) at=$at
  meas tran r find v(prst_n) at=$at
  meas tran s find v(iso) at=$at
  meas tran l find v(lvl) at=$at
  let failed = failed + (h lt half) + (p lt half) + (r lt half) + (s lt half) + (l lt half)
end

* the clock ran to 1105 ns, stopped, and ran again from 1505 ns
let stop_edge = -1
let restart_edge = -1
meas tran stop_edge when v(clk)=$&half rise=55
meas tran restart_edge when v(clk)=$&half rise=56
let failed = failed + (stop_edge lt 1090e-9) + (stop_edge gt 1091e-9)
let failed = failed + (restart_edge lt 1510e-9) + (restart_edge gt 1511e-9)

* wake: W at 1550 ns samples ret low
let prst_fall = -1
let prst_rise = -1
let iso_fall = -1
let hdr_fall = -1
meas tran prst_fall when v(prst_n)=$&half fall=1 td=1505e-9
meas tran prst_rise when v(prst_n)=$&half rise=1 td=1505e-9
meas tran iso_fall when v(iso)=$&half fall=1 td=1505e-9
meas tran hdr_fall when v(hdr_n)=$&half fall=1 td=1505e-9
let failed = failed + (prst_fall lt 1550e-9) + (prst_fall gt 1560e-9)
let failed = failed + (hdr_fall lt 1550e-9) + (hdr_fall gt 1560e-9)
let failed = failed + (prst_rise lt 1570e-9) + (prst_rise gt 1580e-9)
let failed = failed + (iso_fall lt 1590e-9) + (iso_fall gt 1600e-9)

let clock_ua = (stopped - running) * 1e6
let idd_stopped_ua = -stopped * 1e6
let idd_running_ua = -running * 1e6
let wake_prst_ns = (prst_fall - 1550e-9) * 1e9
if failed gt 0
  echo "retention_clock: $&failed checks failed (not in RETAIN, the clock did not run as set, or the wake steps are wrong)"
else
  echo "clock_ua = $&clock_ua"
  echo "idd_running_ua = $&idd_running_ua"
  echo "idd_stopped_ua = $&idd_stopped_ua"
  echo "wake_prst_ns = $&wake_prst_ns"
end
rusage all
.endc
.end
