* ============================================================================
* check_reads.inc  Counts read bit errors and the smallest sense input
* ============================================================================
* Needs tperiod, tread (the clock edge of each read), expect0 to expect7 (the
* data read) and prior0 to prior7 (what dout holds before that edge: the last
* read, or 0 after reset or iso), all written by scripts/gen_stimulus.tcl.
*
* A bit is read correctly when dout holds the expected value 1 ns before the
* next clock edge and, where the expected value differs from the prior one,
* dout still held the prior value at the clock edge of the read, so that it
* crossed half VDD in the right direction after that edge. A stale value left
* by iso or by the last read therefore counts as an error. Where a bench reads
* a bit that keeps its value (the pattern bench's mixed words), only the level
* can be checked; the generator makes every read of the read, wake and
* retention benches differ in every bit from what dout held before it.

.control
let bit_errors = 0
let failed = 0
let sense_min = 10
let swing_bits = 0
let level_bits = 0
meas tran vdd_level find v(vdd) at=10e-9
let half = vdd_level / 2
let k = 0
while k < length(tread)
  let edge_at = tread[k]
  let sample = tread[k] + tperiod - 1e-9
  let tsae = -1
  meas tran tsae when v(xdut.xper.sae)=0.5 rise=1 td=$&edge_at
  let failed = failed + (tsae lt 0) + (tsae gt sample)

  * data at the end of the cycle, and at the clock edge of the read
  let got = 0
  let want = 0
  let before = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let ev = expect$bit
    let pv = prior$bit
    let bit_want = ev[k]
    let bit_prior = pv[k]
    let lend = -1
    let ledge = -1
    meas tran lend find v(dout$bit) at=$&sample
    meas tran ledge find v(dout$bit) at=$&edge_at
    let failed = failed + (lend lt -0.5) + (ledge lt -0.5)
    let swing = abs(bit_want - bit_prior)
    let wrong = abs((lend gt half) - bit_want) + swing * abs((ledge gt half) - bit_prior)
    let bit_errors = bit_errors + (wrong gt 0)
    let swing_bits = swing_bits + swing
    let level_bits = level_bits + 1 - swing
    let got = got + weight * (lend gt half)
    let want = want + weight * bit_want
    let before = before + weight * (ledge gt half)
    let weight = weight * 2
  end
  let when_ns = tread[k] * 1e9
  echo "read at $&when_ns ns: word $&got, expected $&want, dout at the edge $&before"

  * data-line split when the sense amplifiers fire
  if tsae gt 0
    meas tran p0 find v(xdut.xper.xbit0.dl) at=$&tsae
    meas tran n0 find v(xdut.xper.xbit0.dlb) at=$&tsae
    let split = abs(p0 - n0)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p1 find v(xdut.xper.xbit1.dl) at=$&tsae
    meas tran n1 find v(xdut.xper.xbit1.dlb) at=$&tsae
    let split = abs(p1 - n1)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p2 find v(xdut.xper.xbit2.dl) at=$&tsae
    meas tran n2 find v(xdut.xper.xbit2.dlb) at=$&tsae
    let split = abs(p2 - n2)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p3 find v(xdut.xper.xbit3.dl) at=$&tsae
    meas tran n3 find v(xdut.xper.xbit3.dlb) at=$&tsae
    let split = abs(p3 - n3)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p4 find v(xdut.xper.xbit4.dl) at=$&tsae
    meas tran n4 find v(xdut.xper.xbit4.dlb) at=$&tsae
    let split = abs(p4 - n4)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p5 find v(xdut.xper.xbit5.dl) at=$&tsae
    meas tran n5 find v(xdut.xper.xbit5.dlb) at=$&tsae
    let split = abs(p5 - n5)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p6 find v(xdut.xper.xbit6.dl) at=$&tsae
    meas tran n6 find v(xdut.xper.xbit6.dlb) at=$&tsae
    let split = abs(p6 - n6)
    if split lt sense_min
      let sense_min = split
    end
    meas tran p7 find v(xdut.xper.xbit7.dl) at=$&tsae
    meas tran n7 find v(xdut.xper.xbit7.dlb) at=$&tsae
    let split = abs(p7 - n7)
    if split lt sense_min
      let sense_min = split
    end
  end
  let k = k + 1
end
let min_sense_mv = sense_min * 1000
echo "read check: $&swing_bits bits checked by their swing after the edge, $&level_bits by level alone"
.endc
