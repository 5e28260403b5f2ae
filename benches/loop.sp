caudal_notch replica bias loop, step of iref
.include cells/caudal_notch.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu
.param iref_step=1u

vsupply supply 0 pwl(0 0 20n {vdd})
ven en 0 {vdd}
xboard rfin_p rfin_n rfout_p rfout_n en supply board
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

.control
save l.xboard.xdut.xlsp.lmain#branch
tran 1n 1.6u 0 2n
let id = 1000 * l.xboard.xdut.xlsp.lmain#branch
meas tran before find id at=0.99u
meas tran after avg id from=1.5u to=1.6u
meas tran peak max id from=1u to=1.6u
let change = after - before
let overshoot_pct = 100 * (peak - after) / change
* settling: last time the current leaves a band of 5% of the step about its final value
let high = after + 0.05 * change
let low = after - 0.05 * change
meas tran leave_low when id=low cross=last from=1u
let settle_ns = 1e9 * (leave_low - 1u)
if peak > high
  meas tran leave_high when id=high cross=last from=1u
  if leave_high > leave_low
    let settle_ns = 1e9 * (leave_high - 1u)
  end
end
let step_ma = change
echo "step_ma = $&step_ma"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
