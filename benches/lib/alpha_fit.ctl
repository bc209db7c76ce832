*ng_script
* alpha_fit: attenuation, capacitances, code steps, MSB settling, break-before-make and leakage of the alpha bench

* Times are those of the alpha bench's stimulus. bad counts the measures that failed.
let top_a = -999
let top_b = -999
let tops_a = -999
let tops_b = -999
let top_9 = -999
let top_5 = -999
let top_l = -999
let top_0 = -999
let top_z = -999
let vin_a = -999
let vin_b = -999
let vin_1 = -999
let vin_2 = -999
let vc_1 = -999
let vc_2 = -999
let qcs = -999
let br_max = -999
let br_min = -999
let t_d9 = -999
let t_b2 = -999
let t_b63 = -999
let t_set = -999
let top_pk = -999
let i_vref = -999
let i_vdda = -999
let i_vin = -999
let t_en_off = -999
let t_enb_off = -999
let t_ng_on = -999
let t_ng_off = -999
let t_en_on = -999
let t_enb_on = -999

* samples, read at the MSB trial
meas tran vin_a find v(vin) at=615.36n
meas tran vin_b find v(vin) at=999.96n
meas tran top_a find v(top) at=729.74n
meas tran top_b find v(top) at=1056.65n
meas tran tops_a find v(top) at=615.36n
meas tran tops_b find v(top) at=999.96n

* code steps
meas tran top_9 find v(top) at=729.74n
meas tran top_5 find v(top) at=768.20n
meas tran top_l find v(top) at=806.66n
meas tran top_0 find v(top) at=845.12n
meas tran top_z find v(top) at=883.58n

* sampled capacitance: VCMT charge while the tracked input steps 0.75 -> 0.25 V
meas tran vin_1 find v(vin) at=380n
meas tran vin_2 find v(vin) at=590n
meas tran vc_1 find v(vcmt) at=380n
meas tran vc_2 find v(vcmt) at=590n
meas tran qcs integ i(vamc) from=380n to=590n

* bridge node over the code steps
meas tran br_max max v(xdut.br) from=673.05n to=884.58n
meas tran br_min min v(xdut.br) from=673.05n to=884.58n

* MSB driver: B9 from 2 % to 63 % of VREF
meas tran t_d9 when v(d9)=0.55 rise=1
meas tran t_b2 when v(xdut.b9)=0.02 rise=1 from=673.05n
meas tran t_b63 when v(xdut.b9)=0.632 rise=1 from=673.05n

* break before make at the first SMP fall (code 0: the B9 pull-down takes over) and make after
* break at the next SMP rise: tg NMOS gate below 0.25 V, tg PMOS gate above 0.8 V, pull-down gate NG
meas tran t_en_off when v(xdut.en)=0.25 fall=1 from=634.59n
meas tran t_enb_off when v(xdut.enb)=0.8 rise=1 from=634.59n
meas tran t_ng_on when v(xdut.xdrv.xr9.ng)=0.25 rise=1 from=634.59n
meas tran t_ng_off when v(xdut.xdrv.xr9.ng)=0.25 fall=1 from=884.58n
meas tran t_en_on when v(xdut.en)=0.25 rise=1 from=884.58n
meas tran t_enb_on when v(xdut.enb)=0.8 fall=1 from=884.58n

* power-down: mean currents over the last 200 ns
meas tran i_vref avg i(vamr) from=1376.88n to=1576.88n
meas tran i_vdda avg i(vddd) from=1376.88n to=1576.88n
meas tran i_vin avg i(vvin) from=1376.88n to=1576.88n

let alpha = ((top_a - tops_a) - (top_b - tops_b))/(vin_b - vin_a)
let cs = abs(qcs)/abs(vin_2 - vin_1)
let ctop = cs/alpha
let d9 = top_9 - top_z
let d5 = top_5 - top_z
let dl = top_l - top_z
let d0 = top_0 - top_z

* MSB settling to 0.25 LSB (an LSB at TOP is alpha VREF / 1024 on one side)
let band = 0.25*alpha*1.0/1024
let err9 = abs(v(top) - top_9)
meas tran t_set when err9=$&band cross=last from=673.05n to=729.74n
meas tran top_pk max v(top) from=673.05n to=729.74n

let bad = (top_a eq -999) + (top_b eq -999) + (top_9 eq -999) + (top_5 eq -999) + (top_l eq -999)
let bad = bad + (top_0 eq -999) + (top_z eq -999) + (vin_a eq -999) + (vin_b eq -999) + (qcs eq -999)
let bad = bad + (vin_1 eq -999) + (vin_2 eq -999) + (vc_1 eq -999) + (vc_2 eq -999) + (br_max eq -999)
let bad = bad + (br_min eq -999) + (t_d9 eq -999) + (t_b2 eq -999) + (t_b63 eq -999) + (t_set eq -999)
let bad = bad + (top_pk eq -999) + (i_vref eq -999) + (i_vdda eq -999) + (tops_a eq -999) + (tops_b eq -999)
let bad = bad + (t_en_off eq -999) + (t_enb_off eq -999) + (t_ng_on eq -999) + (t_ng_off eq -999)
let bad = bad + (t_en_on eq -999) + (t_enb_on eq -999) + (i_vin eq -999)
if bad > 0
  echo "ERROR alpha: a measure failed"
end

let cs_ff = cs*1e15
let ctop_ff = ctop*1e15
let vcmt_drift_mv = (vc_2 - vc_1)*1000
let gain_err_lsb = (d9/alpha - 0.5)/(1.0/1024)
let seg_err_lsb = (d5 - dl - d0)/d0
let br_max_v = br_max
let br_min_v = br_min
let drv_tau_ns = (t_b63 - t_b2)*1e9
let settle_ns = (t_set - t_d9)*1e9
let overshoot_mv = (top_pk - top_9)*1000
let bbm_ns = (t_ng_on - t_enb_off)*1e9
if t_en_off > t_enb_off
  let bbm_ns = (t_ng_on - t_en_off)*1e9
end
let mbb_ns = (t_en_on - t_ng_off)*1e9
if t_enb_on < t_en_on
  let mbb_ns = (t_enb_on - t_ng_off)*1e9
end
let ipd_vref_na = i_vref*1e9
let ipd_vdda_na = -i_vdda*1e9
let ipd_vin_na = -i_vin*1e9
