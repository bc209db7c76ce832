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

* The wiring of TOP, BR and the bottom plates is the drawn array's, in its extracted netlist.
.ends cdac
