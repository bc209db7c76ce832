* tg: CMOS transmission gate for the bottom-plate sampling switches
.subckt tg A B EN ENB VDDA VSS wn=1.6u l_n=0.5u ngn=1 wp=3.2u l_p=0.3u ngp=2

* Defaults are the switch of one DAC unit. At ss_cold the two devices only just meet near 0.6 V
* (NMOS gives out above it, PMOS below), so the resistance peaks there at about nine times its
* value at 0 V. No width ratio flattens that, so the width is set for a peak tau near 0.3 ns on
* one unit, and the spread follows.

XMN A EN B VSS sg13_lv_nmos w={wn} l={l_n} ng={ngn}    $ 0.5 um: reverse short-channel Vth drop carries it to 0.6 V cold; longer only adds gate and leakage
XMP A ENB B VDDA sg13_lv_pmos w={wp} l={l_p} ng={ngp}  $ 0.3 um, twice the NMOS width: least peak resistance for the width at ss_cold
.ends tg
