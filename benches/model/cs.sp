cs: sampled capacitance of one DAC side, from the charge its top plate takes from the input
* One cdac side tracking with its top plate and VCMT pin held at 0.6 V through an ammeter, and its
* bits low. The input ramps 0.2 -> 0.8 V; the charge through the ammeter is Cs times 0.6 V,
* because only the sampled plates couple the input to the top plate.

.include spice/cdac.sp
.options method=gear reltol=1e-4

VDDA vdda 0 {vdd}
VVREF vref 0 {vref}
VTRST trst 0 {vdd}
VSMP smp 0 {vdd}
VD d 0 {0 + 0}
VHOLD hold_src 0 {0.6 + 0}
VAM hold_src hold 0
VIN vin_src 0 pwl(0 0.2 20n 0.2 120n 0.8)
RIN vin_src vin 100

XDAC hold vin hold smp trst d d d d d d d d d d vref vdda 0 cdac

.control
tran 20p 200n 0 50p
let q = -999
meas tran q integ i(VAM) from=10n to=190n
if q eq -999
  echo "ERROR cs: charge not measured"
  quit 1
end
let cs_ff = abs(q)/0.6*1e15
echo "cs_ff = $&cs_ff"
quit 0
.endc
.end
