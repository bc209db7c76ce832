* comparator: preamplifier, clocked latch and inverter buffer
.subckt comparator INP INN CLKC OUTP OUTN VBN PDI TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSS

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

* offset trim: bit k steers 2^k units to PA when TRIMk is 1, to PB when 0; one more unit on PB always,
* so the difference is (2 code - 128) Iu and mid-code (64) adds no offset
* trim source: one tail unit's geometry sets the 127 units' total, so the step tracks the tail
XMTS TS VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2    $ two tail fingers: 4.3 uA at tt, a step of 0.25 mV at ss_cold for a 14 mV range
* units l=1u on TS, each bit one block right under its switch pair; one device a finger in the extraction,
* so bits 3 to 6 are fingers of eight units' width. Subthreshold narrow fingers carry less a um, so bits 0 to 2
* and the balance unit are wider than their share (the trim bench's weights at every corner)
XMU6A TD6 VBN TS VSS sg13_lv_nmos w=28.8u l=1u ng=4  $ 4 fingers of 7.2u, TD6 on the two inner drain columns
XMU6B TD6 VBN TS VSS sg13_lv_nmos w=21.6u l=1u ng=3  $ 3 fingers of 7.2u: bit 6 is bits 5 to 3's seven fingers
XMU6C TD6 VBN TS VSS sg13_lv_nmos w=5.0u l=1u ng=1   $ and copies of the fingers of bits 2, 1, 0 and the balance unit,
XMU6D TD6 VBN TS VSS sg13_lv_nmos w=3.2u l=1u ng=1   $ so mid-code balances whatever the narrow fingers carry at a corner
XMU6E TD6 VBN TS VSS sg13_lv_nmos w=1.9u l=1u ng=1
XMU6F TD6 VBN TS VSS sg13_lv_nmos w=1.9u l=1u ng=1
XMU5 TD5 VBN TS VSS sg13_lv_nmos w=28.8u l=1u ng=4   $ 4 fingers of 7.2u
XMU4 TD4 VBN TS VSS sg13_lv_nmos w=14.4u l=1u ng=2   $ 2 fingers of 7.2u
XMU3 TD3 VBN TS VSS sg13_lv_nmos w=7.2u l=1u ng=1    $ one finger of 7.2u
XMU2 TD2 VBN TS VSS sg13_lv_nmos w=5.0u l=1u ng=1    $ four units: 3.6u gives 2.2 to 2.9 at the corners, 5.0u 4.1 to 4.9
XMU1 TD1 VBN TS VSS sg13_lv_nmos w=3.2u l=1u ng=1    $ two units: 1.8u gives 0.7 to 1.2, 3.2u 2.0 to 2.4
XMU0 TD0 VBN TS VSS sg13_lv_nmos w=1.9u l=1u ng=1    $ one unit: 0.9u gives 0.26 to 0.62, 1.9u 0.78 to 1.3
XMUH PB VBN TS VSS sg13_lv_nmos w=1.9u l=1u ng=1     $ balance, as bit 0: half a step at mid-code would fail comp_delay's 0.1 mV case

* steering switches at minimum length; bits 4 to 6 at 0.73 um a uA, so their switches drop alike and their units
* see the same drain voltage (at 0.55 um a uA for bits 4 and 5 they were 1 % light against bit 6); bits 0 to 3 at
* minimum width. At mid-code bit 6's pair (1.6u) on PA faces bits 0 to 5's (1.8u together) on PB; the drain
* junctions load PA and PB alike at every code
XMSA6 PA TRIM6 TD6 VSS sg13_lv_nmos w=1.6u l=0.13u   $ 2.2 uA
XMSB6 PB TRIMB6 TD6 VSS sg13_lv_nmos w=1.6u l=0.13u
XMSA5 PA TRIM5 TD5 VSS sg13_lv_nmos w=0.8u l=0.13u   $ 1.1 uA
XMSB5 PB TRIMB5 TD5 VSS sg13_lv_nmos w=0.8u l=0.13u
XMSA4 PA TRIM4 TD4 VSS sg13_lv_nmos w=0.4u l=0.13u   $ 0.55 uA
XMSB4 PB TRIMB4 TD4 VSS sg13_lv_nmos w=0.4u l=0.13u
XMSA3 PA TRIM3 TD3 VSS sg13_lv_nmos w=0.15u l=0.13u  $ bits 0 to 3 at minimum width
XMSB3 PB TRIMB3 TD3 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSA2 PA TRIM2 TD2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSB2 PB TRIMB2 TD2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSA1 PA TRIM1 TD1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSB1 PB TRIMB1 TD1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSA0 PA TRIM0 TD0 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSB0 PB TRIMB0 TD0 VSS sg13_lv_nmos w=0.15u l=0.13u

* complements: minimum inverters on VDDA, static
XMIP6 TRIMB6 TRIM6 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN6 TRIMB6 TRIM6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP5 TRIMB5 TRIM5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN5 TRIMB5 TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP4 TRIMB4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP3 TRIMB3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP2 TRIMB2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP1 TRIMB1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP0 TRIMB0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIN0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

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
