*ng_script
* node_excursion: how far TOPP, TOPN and both bridge nodes go past VSS or vsup after the first TRST fall

* exc_mv is -1 when TRST never falls
let t0 = -1
let exc_mv = -1
meas tran t0 when v(xdut.trst_l)=$&vhalf fall=1
if t0 < 0
  echo "ERROR: no TRST fall"
else
  meas tran tpmax max v(xdut.xana.topp) from=$&t0
  meas tran tpmin min v(xdut.xana.topp) from=$&t0
  meas tran tnmax max v(xdut.xana.topn) from=$&t0
  meas tran tnmin min v(xdut.xana.topn) from=$&t0
  meas tran bpmax max v(xdut.xana.xdacp.br) from=$&t0
  meas tran bpmin min v(xdut.xana.xdacp.br) from=$&t0
  meas tran bnmax max v(xdut.xana.xdacn.br) from=$&t0
  meas tran bnmin min v(xdut.xana.xdacn.br) from=$&t0
  let highs = vector(4)
  let highs[0] = tpmax
  let highs[1] = tnmax
  let highs[2] = bpmax
  let highs[3] = bnmax
  let lows = vector(4)
  let lows[0] = tpmin
  let lows[1] = tnmin
  let lows[2] = bpmin
  let lows[3] = bnmin
  let hi_v = vecmax(highs)
  let lo_v = vecmin(lows)
  let exc = hi_v - vsup
  if -lo_v gt exc
    let exc = -lo_v
  end
  if exc lt 0
    let exc = 0
  end
  let exc_mv = 1000*exc
end
