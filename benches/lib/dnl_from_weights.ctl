*ng_script
* dnl_from_weights: transition levels, DNL and INL of the 10-bit DAC from its bit weights

* In: weight, 10 long, weight[k] the weight of bit k (any unit). Out: weights_ok, lsb,
* weight_lsb, level, dnl, inl, dnl_max, inl_max.
* level[c] is the DAC level of code c, and the transition into code c (c = 1..1023): the SAR
* sets bit k when the input reaches the level of its trial. Endpoint fit: lsb = (level[1023] -
* level[1]) / 1022, so INL is 0 at codes 1 and 1023. dnl[i] is the width of code i + 1 less
* one LSB (codes 1..1022), inl[i] the transition into code i + 1 (codes 1..1023). A step that
* goes down (DNL below -1) is a code that the SAR never gives.

* sentinels, so a caller that skips weights_ok still fails
let weights_ok = 0
let lsb = 0
let dnl = 1e9
let inl = 1e9
let dnl_max = 1e9
let inl_max = 1e9

if length(weight) eq 10
  let weights_ok = 1
  let bit = 0
  while bit lt 10
    * a measure that failed leaves -999; NaN compares false
    if (weight[bit] gt 0) & (weight[bit] lt 1e30)
    else
      let weights_ok = 0
    end
    let bit = bit + 1
  end
end

if weights_ok eq 1
  let code = vector(1024)
  let level = 0*code
  let place = 1
  let bit = 0
  while bit lt 10
    let level = level + weight[bit]*(floor(code/place) % 2)
    let place = 2*place
    let bit = bit + 1
  end
  let lsb = (level[1023] - level[1])/1022
  let weight_lsb = weight/lsb
  let dnl = (level[2,1023] - level[1,1022])/lsb - 1
  let inl = (level[1,1023] - level[1])/lsb - (code[1,1023] - 1)
  let dnl_max = vecmax(abs(dnl))
  let inl_max = vecmax(abs(inl))
end
