*ng_script
* wake_settle: settled code, first good conversion and wake-up time from conversions 1 to last_conv

* The settled code is the median of conversions settle_first..last_conv, the value with at least
* half of them on either side of it. twake_us is -1 when an input is missing or out of order.
let settled = -1
let first = -1
let twake_us = -1
let count = last_conv - settle_first + 1
let half_count = floor(count/2) + 1
let unread = 0
if length(codes) ge last_conv + 1 & length(times) ge last_conv + 1
  let k = 1
  while k le last_conv
    let unread = unread + (codes[k] lt 0)
    let k = k + 1
  end
else
  let unread = last_conv
end
if unread > 0 | settle_first < 1 | count < 1
  echo "ERROR: codes and times must hold conversions 1 to $&last_conv"
else
  let i = settle_first
  while i le last_conv
    let below = 0
    let above = 0
    let j = settle_first
    while j le last_conv
      if codes[j] le codes[i]
        let below = below + 1
      end
      if codes[j] ge codes[i]
        let above = above + 1
      end
      let j = j + 1
    end
    if below ge half_count & above ge half_count
      let settled = codes[i]
    end
    let i = i + 1
  end
end
if settled lt 0
  echo "ERROR: no median found"
else
  * first conversion from which every later one is within 2 LSB of the settled code
  let first = last_conv + 1
  let k = last_conv
  while k ge 1
    if abs(codes[k] - settled) le 2
      let first = k
    else
      break
    end
    let k = k - 1
  end
  if first gt last_conv
    echo "ERROR: no conversion within 2 LSB of the settled code"
    let first = -1
  else
    if tpdf < 0 | times[first] le tpdf
      echo "ERROR: no power-down release before conversion $&first"
    else
      let twake_us = 1e6*(times[first] - tpdf)
    end
  end
end
