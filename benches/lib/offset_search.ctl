*ng_script
* offset_search: comparator offset by bisection of the input difference vos over +-40 mV

* each step: two CLKC cycles at a fixed input; the second decision is read 15 ns after its rise
* d = +1: OUTP rose (the input is above the offset), -1: OUTN rose. The search state lives in
* the const plot, and each step's transient is destroyed after it is read. An offset outside
* +-40 mV leaves one end of the bracket where it started, and fails.
setplot const
let lo = -40e-3
let hi = 40e-3
let lo_moved = 0
let hi_moved = 0
let ok = 1
let n = 0
while n < 11
  let x = 0.5*(lo + hi)
  alterparam vos = $&x
  reset
  tran 20p 64n 0 50p
  let vp = -1
  let vn = -1
  meas tran vp find v(outp) at=63.5n
  meas tran vn find v(outn) at=63.5n
  let vsup = v(vddc)
  let half = 0.5*vsup[0]
  let d = 0
  if vp > half & vn < 0.1*half & vn >= 0
    let d = 1
  end
  if vn > half & vp < 0.1*half & vp >= 0
    let d = -1
  end
  set dstep = "$&d"
  setplot const
  destroy all
  let d = $dstep
  if d = 0
    echo "ERROR no clean decision at input $&x V"
    let ok = 0
    break
  end
  if d > 0
    let hi = x
    let hi_moved = 1
  end
  if d < 0
    let lo = x
    let lo_moved = 1
  end
  let n = n + 1
end
if ok = 1 & lo_moved = 0
  echo "ERROR offset below -40 mV"
  let ok = 0
end
if ok = 1 & hi_moved = 0
  echo "ERROR offset above +40 mV"
  let ok = 0
end

* 11 halvings of 80 mV leave a 39 uV bracket
let offset = 0
let bracket = 0
if ok = 1
  let offset = 1e3*0.5*(lo + hi)
  let bracket = 1e6*(hi - lo)
end
