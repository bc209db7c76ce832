*ng_script
* offset_search: comparator offset by bisection of the input difference over +-40 mV

* The offset lies in one step of a grid of 2048 steps of 39.0625 uV from -40 mV: the step whose
* lower end decides -1 and whose upper end decides +1, each by the second of two CLKC cycles at
* that input (benches/lib/offset_decide.ctl). The first cycle's decision alone takes a few ns
* of transient against about 40 ns, and sits within a step or so of the second's (0 or 1 step
* in 8 samples at tt), so nine bisections of first decisions give a bracket of 4 steps. Both its ends are then decided by the second cycle; an end that
* decides the other way becomes the other end, and the bracket moves past it by its width, which
* doubles at each move, until both ends hold. Two bisections by the second cycle finish it. A
* bracket that would pass +-40 mV gives way to the whole bisection by the second cycle from
* +-40 mV. An offset outside +-40 mV leaves one end of that bisection where it started, and
* fails. Grid points are counted in steps (jlo, jhi); the search state lives in the const plot.
setplot const
let grid = 80e-3/2048
let ok = 1
let stopped = 0
let quick = 0
let full = 0
let whole = 0

* bracket from first decisions
set cycles = 1
let jlo = 0
let jhi = 2048
let n = 0
while n < 9
  let x = -40e-3 + grid*(jlo + jhi)/2
  source benches/lib/offset_decide.ctl
  let quick = quick + 1
  if d = 0
    echo "ERROR no clean first decision at input $&x V"
    let ok = 0
    break
  end
  if d > 0
    let jhi = (jlo + jhi)/2
  else
    let jlo = (jlo + jhi)/2
  end
  let n = n + 1
end
if ok = 1 & (jlo = 0 | jhi = 2048)
  let whole = 1
end

* both ends by the second cycle, moving the bracket until they hold
set cycles = 2
let width = jhi - jlo
let lo_held = 0
let hi_held = 0
while ok = 1 & whole = 0 & (lo_held = 0 | hi_held = 0)
  if lo_held = 0
    let x = -40e-3 + grid*jlo
  else
    let x = -40e-3 + grid*jhi
  end
  source benches/lib/offset_decide.ctl
  let full = full + 1
  if d = 0
    echo "ERROR no clean decision at input $&x V"
    let ok = 0
    break
  end
  if lo_held = 0
    if d < 0
      let lo_held = 1
    else
      let jhi = jlo
      let hi_held = 1
      let jlo = jlo - width
      let width = 2*width
    end
  else
    if d > 0
      let hi_held = 1
    else
      let jlo = jhi
      let lo_held = 1
      let jhi = jhi + width
      let width = 2*width
    end
  end
  if jlo < 1 | jhi > 2047
    let whole = 1
  end
end

* the whole bisection from +-40 mV, when the bracket reached the range's ends
let lo_moved = 1
let hi_moved = 1
if ok = 1 & whole = 1
  let jlo = 0
  let jhi = 2048
  let lo_moved = 0
  let hi_moved = 0
end

* bisection by the second cycle down to one step
while ok = 1 & jhi - jlo > 1
  let x = -40e-3 + grid*(jlo + jhi)/2
  source benches/lib/offset_decide.ctl
  let full = full + 1
  if d = 0
    echo "ERROR no clean decision at input $&x V"
    let ok = 0
    break
  end
  if d > 0
    let jhi = (jlo + jhi)/2
    let hi_moved = 1
  else
    let jlo = (jlo + jhi)/2
    let lo_moved = 1
  end
end
if ok = 1 & lo_moved = 0
  echo "ERROR offset below -40 mV"
  let ok = 0
end
if ok = 1 & hi_moved = 0
  echo "ERROR offset above +40 mV"
  let ok = 0
end

* one step of the grid: a 39 uV bracket
let offset = 0
let bracket = 0
if ok = 1
  let lo = -40e-3 + grid*jlo
  let hi = -40e-3 + grid*jhi
  let offset = 1e3*0.5*(lo + hi)
  let bracket = 1e6*(hi - lo)
end
