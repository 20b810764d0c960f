* ============================================================================
* check_reads.inc  Counts read bit errors and the smallest sense input
* ============================================================================
* Needs tread, expect0 to expect7 and flip (1 inverts the expected data).

.control
let bit_errors = 0
let failed = 0
let sense_min = 10
meas tran vdd_level find v(vdd) at=10e-9
let half = vdd_level / 2
let k = 0
while k < length(tread)
  let sample = tread[k] + 15e-9
  let nrise = k + 1
  let tsae = -1
  meas tran tsae when v(xdut.xper.sae)=0.5 rise=$&nrise
  if tsae lt 0
    let failed = failed + 1
  end

  * data at the end of the cycle
  let b0 = -1
  meas tran b0 find v(dout0) at=$&sample
  let failed = failed + (b0 lt -0.5)
  let bit_errors = bit_errors + abs((b0 gt half) - abs(expect0[k] - flip))
  let b1 = -1
  meas tran b1 find v(dout1) at=$&sample
  let failed = failed + (b1 lt -0.5)
  let bit_errors = bit_errors + abs((b1 gt half) - abs(expect1[k] - flip))
  let b2 = -1
  meas tran b2 find v(dout2) at=$&sample
  let failed = failed + (b2 lt -0.5)
  let bit_errors = bit_errors + abs((b2 gt half) - abs(expect2[k] - flip))
  let b3 = -1
  meas tran b3 find v(dout3) at=$&sample
  let failed = failed + (b3 lt -0.5)
  let bit_errors = bit_errors + abs((b3 gt half) - abs(expect3[k] - flip))
  let b4 = -1
  meas tran b4 find v(dout4) at=$&sample
  let failed = failed + (b4 lt -0.5)
  let bit_errors = bit_errors + abs((b4 gt half) - abs(expect4[k] - flip))
  let b5 = -1
  meas tran b5 find v(dout5) at=$&sample
  let failed = failed + (b5 lt -0.5)
  let bit_errors = bit_errors + abs((b5 gt half) - abs(expect5[k] - flip))
  let b6 = -1
  meas tran b6 find v(dout6) at=$&sample
  let failed = failed + (b6 lt -0.5)
  let bit_errors = bit_errors + abs((b6 gt half) - abs(expect6[k] - flip))
  let b7 = -1
  meas tran b7 find v(dout7) at=$&sample
  let failed = failed + (b7 lt -0.5)
  let bit_errors = bit_errors + abs((b7 gt half) - abs(expect7[k] - flip))

  let got = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half) + 64 * (b6 gt half) + 128 * (b7 gt half)
  let want = abs(expect0[k] - flip) + 2 * abs(expect1[k] - flip) + 4 * abs(expect2[k] - flip) + 8 * abs(expect3[k] - flip) + 16 * abs(expect4[k] - flip) + 32 * abs(expect5[k] - flip) + 64 * abs(expect6[k] - flip) + 128 * abs(expect7[k] - flip)
  let when_ns = tread[k] * 1e9
  echo "read at $&when_ns ns: word $&got, expected $&want"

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
.endc
