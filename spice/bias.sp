* bias: IREF mirrors for the preamplifier tail and the top-plate common mode
.subckt bias IREF PDI VBN VCMT VDDA VSS

* power-down inverter
XMPI PDIB PDI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMNI PDIB PDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* IREF diode: 4 units (w=4u l=1u at 2.5 uA, weak inversion so the tail needs only 0.1 V)
* It keeps carrying IREF in power-down.
XMR1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u
XMR2 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u
XMR3 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u
XMR4 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u

* gate line VBN: joined to the diode, grounded in power-down
XMGN IREF PDIB VBN VSS sg13_lv_nmos w=1u l=0.13u
XMGP IREF PDI VBN VDDA sg13_lv_pmos w=1u l=0.13u
XMGD VBN PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PMOS diode branch: 2 units, 5 uA
XMN1 N1 VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMN2 N1 VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMS1 VBP PDIB N1 VSS sg13_lv_nmos w=1u l=0.13u      $ short series cut, long devices leak more at ff_hot
XMP0 VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=1u       $ PMOS unit at 5 uA
XMPU VBP PDIB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ gate line to VDDA in power-down

* VCMT branch: 3 PMOS units, 15 uA nominal (18 uA at tt, the NMOS mirror above sees more VDS)
XMP1 P1 VBP VDDA VDDA sg13_lv_pmos w=4u l=1u
XMP2 P1 VBP VDDA VDDA sg13_lv_pmos w=4u l=1u
XMP3 P1 VBP VDDA VDDA sg13_lv_pmos w=4u l=1u
XMS2 VCMT PDI P1 VDDA sg13_lv_pmos w=2u l=0.13u     $ short series cut

* VCMT replica diode and its power-down pull-down
XMCM VCMT VCMT VSS VSS sg13_lv_nmos w=0.95u l=1u    $ 0.60 V at tt, 0.59..0.65 V at the corners
XMCD VCMT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u

* VCMT decoupling: 1 pF beside the 1 pF of the two tops; more would slow the wake-up
XCD VCMT VSS cap_cmim w=26u l=26u mm_ok=1
.ends bias
