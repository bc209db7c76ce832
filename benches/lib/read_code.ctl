*ng_script
* read_code: the code on DOUT9..DOUT0 at DRDY rise number drdy_rise, threshold vhalf

* A bit within a quarter supply of vhalf is undefined (the co-simulation bridge drives X to
* half the supply): code is then -1, as it is for a missing DRDY rise.
let tr = -1
let code = -1
meas tran tr when v(drdy)=$&vhalf rise=$&drdy_rise
if tr < 0
  echo "ERROR: no DRDY rise number $&drdy_rise"
else
  meas tran b9 find v(dout9) at=$&tr
  meas tran b8 find v(dout8) at=$&tr
  meas tran b7 find v(dout7) at=$&tr
  meas tran b6 find v(dout6) at=$&tr
  meas tran b5 find v(dout5) at=$&tr
  meas tran b4 find v(dout4) at=$&tr
  meas tran b3 find v(dout3) at=$&tr
  meas tran b2 find v(dout2) at=$&tr
  meas tran b1 find v(dout1) at=$&tr
  meas tran b0 find v(dout0) at=$&tr
  let low = 0.5*vhalf
  let high = 1.5*vhalf
  let undefined = (b9 gt low)*(b9 lt high) + (b8 gt low)*(b8 lt high) + (b7 gt low)*(b7 lt high)
  let undefined = undefined + (b6 gt low)*(b6 lt high) + (b5 gt low)*(b5 lt high) + (b4 gt low)*(b4 lt high)
  let undefined = undefined + (b3 gt low)*(b3 lt high) + (b2 gt low)*(b2 lt high) + (b1 gt low)*(b1 lt high)
  let undefined = undefined + (b0 gt low)*(b0 lt high)
  if undefined > 0
    echo "ERROR: $&undefined DOUT bits undefined at DRDY rise number $&drdy_rise"
  else
    let code = 512*(b9 gt vhalf) + 256*(b8 gt vhalf) + 128*(b7 gt vhalf) + 64*(b6 gt vhalf)
    let code = code + 32*(b5 gt vhalf) + 16*(b4 gt vhalf) + 8*(b3 gt vhalf) + 4*(b2 gt vhalf)
    let code = code + 2*(b1 gt vhalf) + (b0 gt vhalf)
  end
end
