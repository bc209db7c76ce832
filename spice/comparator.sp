* comparator: preamplifier, clocked latch and inverter buffer
.subckt comparator INP INN CLKC OUTP OUTN VBN PDI VDDA VSS

* power-down inverter
XMPI PDIB PDI VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMNI PDIB PDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* preamp tail: 12 bias units (w=4u l=1u at 2.5 uA), 30 uA for an output RC of 1.6 ns
XMT1 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT2 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT3 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT4 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT5 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT6 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT7 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT8 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT9 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT10 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT11 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
XMT12 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u

* power-down cut and tail gate pull-down
XMSW CS PDIB TAIL VSS sg13_lv_nmos w=4u l=0.13u    $ short, since long devices leak more at ff_hot; 7 mV at 30 uA
XMVB VBN PDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* input pair
XM1A PA INP CS VSS sg13_lv_nmos w=8u l=1u ng=2     $ 8 um2 for 2 mV of pair sigma; long for ro and a low Vth
XM1B PB INN CS VSS sg13_lv_nmos w=8u l=1u ng=2

* load: diodes, and a cross-coupled pair at 0.75 of their width for a gain of 7
XM3A PA PA VDDA VDDA sg13_lv_pmos w=3u l=0.5u      $ output common mode 0.66 V at tt, 0.49 V at ss_cold
XM3B PB PB VDDA VDDA sg13_lv_pmos w=3u l=0.5u
XM4A PA PB VDDA VDDA sg13_lv_pmos w=2.25u l=0.5u
XM4B PB PA VDDA VDDA sg13_lv_pmos w=2.25u l=0.5u

* outputs to VDDA in power-down, so the loads carry nothing
XMUA PA PDIB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMUB PB PDIB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* latch: clocked tail, cross-coupled inverters at minimum size (tau about 30 ps)
XML0 LCS CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u
XMLIA DA PB LCS VSS sg13_lv_nmos w=1u l=1u         $ long: 0.15 V overdrive at the preamp level at ss_cold (R7)
XMLIB DB PA LCS VSS sg13_lv_nmos w=1u l=1u
XMLNA XA XB DA VSS sg13_lv_nmos w=1u l=0.13u
XMLNB XB XA DB VSS sg13_lv_nmos w=1u l=0.13u
XMLPA XA XB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMLPB XB XA VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* latch reset to VDDA while CLKC is low
XMRA XA CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMRB XB CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMRC DA CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMRD DB CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* output buffer, low in reset; minimum size for the SR latch's two gates
XMBPA OUTP XA VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMBNA OUTP XA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBPB OUTN XB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMBNB OUTN XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
