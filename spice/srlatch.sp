* srlatch: NOR set-reset latch that holds each comparator decision
.subckt srlatch S R Q QB VDDA VSS

* Q = NOR(R, QB)
XMP1 q1 R VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u  $ series pair, twice the NMOS width
XMP2 Q QB q1 VDDA sg13_lv_pmos w=0.60u l=0.13u
XMN1 Q R VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ small, the buffer edge is fast
XMN2 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* QB = NOR(S, Q)
XMP3 q2 S VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XMP4 QB Q q2 VDDA sg13_lv_pmos w=0.60u l=0.13u
XMN3 QB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN4 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends srlatch
