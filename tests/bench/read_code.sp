read_code: DOUT9..DOUT0 read at DRDY rises, against codes of known value

* Slot s (100 ns) holds code c(s) on DOUT until 70 ns, then its complement; DRDY rises at 50 ns
* and falls at 80 ns, so a read at the wrong edge gives the complement. Slot 6 holds DOUT3 at
* half the supply, slot 7 has weak levels (0.28 V, 0.92 V), and slot 2 has a DRDY bump to 0.4 V
* before its rise. There are eight rises.
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func level(b, t) {t > 700n ? 0.28 + 0.64*b : 1.2*b}

BCODE code 0 V = pwl(time,
+ 0, 613, 70n, 613, 70.01n, 410, 100n, 410,
+ 100.01n, 1, 170n, 1, 170.01n, 1022, 200n, 1022,
+ 200.01n, 512, 270n, 512, 270.01n, 511, 300n, 511,
+ 300.01n, 1023, 370n, 1023, 370.01n, 0, 400n, 0,
+ 400.01n, 0, 470n, 0, 470.01n, 1023, 500n, 1023,
+ 500.01n, 341, 570n, 341, 570.01n, 682, 600n, 682,
+ 600.01n, 613, 670n, 613, 670.01n, 410, 700n, 410,
+ 700.01n, 613, 770n, 613, 770.01n, 410, 800n, 410)
BD9 dout9 0 V = level(bit(v(code), 512), time)
BD8 dout8 0 V = level(bit(v(code), 256), time)
BD7 dout7 0 V = level(bit(v(code), 128), time)
BD6 dout6 0 V = level(bit(v(code), 64), time)
BD5 dout5 0 V = level(bit(v(code), 32), time)
BD4 dout4 0 V = level(bit(v(code), 16), time)
BD3 dout3 0 V = (time > 600n && time < 700n) ? 0.6 : level(bit(v(code), 8), time)
BD2 dout2 0 V = level(bit(v(code), 4), time)
BD1 dout1 0 V = level(bit(v(code), 2), time)
BD0 dout0 0 V = level(bit(v(code), 1), time)
VDRDY drdy 0 pwl(0 0 50n 0 50.1n 1.2 80n 1.2 80.1n 0
+ 150n 0 150.1n 1.2 180n 1.2 180.1n 0
+ 230n 0 231n 0.4 232n 0 250n 0 250.1n 1.2 280n 1.2 280.1n 0
+ 350n 0 350.1n 1.2 380n 1.2 380.1n 0
+ 450n 0 450.1n 1.2 480n 1.2 480.1n 0
+ 550n 0 550.1n 1.2 580n 1.2 580.1n 0
+ 650n 0 650.1n 1.2 680n 1.2 680.1n 0
+ 750n 0 750.1n 1.2 780n 1.2 780.1n 0)
RLOAD drdy 0 1meg

.tran 10p 800n

.control
set num_threads=1
run
let vhalf = 0.6

* expected code at each rise
let wanted = vector(8)
let wanted[0] = 613
let wanted[1] = 1
let wanted[2] = 512
let wanted[3] = 1023
let wanted[4] = 0
let wanted[5] = 341
let wanted[6] = -1
let wanted[7] = 613
let k = 0
foreach name mixed lsb msb all_ones zeros alternate undefined_bit weak_levels
  let drdy_rise = k + 1
  let tr_wanted = 100n*k + 50.05n
  let code = -99
  let tr = -99
  source benches/lib/read_code.ctl
  let code_wanted = wanted[k]
  if code = code_wanted & abs(tr - tr_wanted) < 5p
    echo "case $name: pass"
  else
    echo "case $name: fail (code $&code at $&tr s, expected $&code_wanted at $&tr_wanted s)"
  end
  let k = k + 1
end

* a ninth rise that never comes, read after a good one
let drdy_rise = 9
source benches/lib/read_code.ctl
if code = -1
  echo "case missing_rise: pass"
else
  echo "case missing_rise: fail (code $&code)"
end
.endc
.end
