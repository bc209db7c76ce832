* cdac: one side of the bridged capacitive DAC, with its sampling switches, resets and drivers

.subckt cdac TOP VIN VCMT SMP TRST D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDDA VSS

XARR TOP BR B9 B8 B7 B6 B5 BX B4 B3 B2 B1 B0 VSS cdac_array
XDRV TOP BR B9 B8 B7 B6 B5 BX B4 B3 B2 B1 B0 EN ENB VCMT SMP TRST
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDDA VSS cdac_drive

* sampling switches, width scaled with the plate so every plate has the same tau
XS9 VIN B9 EN ENB VDDA VSS tg wn=25.6u ngn=16 wp=51.2u ngp=32
XS8 VIN B8 EN ENB VDDA VSS tg wn=12.8u ngn=8 wp=25.6u ngp=16
XS7 VIN B7 EN ENB VDDA VSS tg wn=6.4u ngn=4 wp=12.8u ngp=8
XS6 VIN B6 EN ENB VDDA VSS tg wn=3.2u ngn=2 wp=6.4u ngp=4
XS5 VIN B5 EN ENB VDDA VSS tg
XSX VIN BX EN ENB VDDA VSS tg

* Estimated wire loads until the block is drawn. TOP: about 300 um of TopMetal1 and Metal5 at
* 0.05 fF/um over the 33 MSB-side units and Cb and on to the comparator. BR: about 120 um over
* the LSB units, the bottom plate of Cb and the drain of XMBR. Each bottom plate: its Metal5
* plate and about 10 um of lower metal to the switches, 1.5 fF a unit.
CWT TOP VSS 15f
CWBR BR VSS 6f
CWB9 B9 VSS 24f
CWB8 B8 VSS 12f
CWB7 B7 VSS 6f
CWB6 B6 VSS 3f
CWB5 B5 VSS 1.5f
CWBX BX VSS 1.5f
CWB4 B4 VSS 24f
CWB3 B3 VSS 12f
CWB2 B2 VSS 6f
CWB1 B1 VSS 3f
CWB0 B0 VSS 1.5f
.ends cdac
