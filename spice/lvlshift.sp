* lvlshift: cross-coupled level shifter for the control phases
.subckt lvlshift A Y VDDI VDDO VSS wn=0.5u wp=1.0u

* input inverter on VDDI
XMPI ab A VDDI VDDI sg13_lv_pmos w=0.44u l=0.20u  $ drives two small gates only
XMNI ab A VSS VSS sg13_lv_nmos w=0.22u l=0.13u

* cross-coupled shifter on VDDO
XMN1 xb A VSS VSS sg13_lv_nmos w=0.60u l=0.13u    $ must overpower MP1 at VDDI 1.08 V, VDDO 1.32 V
XMN2 x ab VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP1 xb x VDDO VDDO sg13_lv_pmos w=0.22u l=0.20u  $ weak keeper; PMOS at 0.2 um leak a quarter of minimum length at ff_hot
XMP2 x xb VDDO VDDO sg13_lv_pmos w=0.22u l=0.20u

* output inverters on VDDO
XMPM m x VDDO VDDO sg13_lv_pmos w=0.44u l=0.20u   $ isolates the shifter node from the load
XMNM m x VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XMPO Y m VDDO VDDO sg13_lv_pmos w={wp} l=0.20u    $ sized per phase for its load
XMNO Y m VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends lvlshift
