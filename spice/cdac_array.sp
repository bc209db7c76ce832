* cdac_array: the capacitor array of one cdac side, with the bridge capacitor

.subckt cdac_array TOP BR B9 B8 B7 B6 B5 BX B4 B3 B2 B1 B0 VSS

* MSB segment, 16 8 4 2 1 Cu and the extra unit on TOP, each unit 4 x 4 um (16 um2) and written
* out for its own mismatch draw
XC9_1 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_2 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_3 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_4 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_5 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_6 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_7 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_8 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_9 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_10 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_11 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_12 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_13 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_14 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_15 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC9_16 TOP B9 cap_cmim w=4u l=4u mm_ok=1
XC8_1 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_2 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_3 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_4 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_5 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_6 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_7 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC8_8 TOP B8 cap_cmim w=4u l=4u mm_ok=1
XC7_1 TOP B7 cap_cmim w=4u l=4u mm_ok=1
XC7_2 TOP B7 cap_cmim w=4u l=4u mm_ok=1
XC7_3 TOP B7 cap_cmim w=4u l=4u mm_ok=1
XC7_4 TOP B7 cap_cmim w=4u l=4u mm_ok=1
XC6_1 TOP B6 cap_cmim w=4u l=4u mm_ok=1
XC6_2 TOP B6 cap_cmim w=4u l=4u mm_ok=1
XC5_1 TOP B5 cap_cmim w=4u l=4u mm_ok=1
XCX TOP BX cap_cmim w=4u l=4u mm_ok=1

* LSB segment, 16 8 4 2 1 Cu and the termination, top plates on BR
XC4_1 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_2 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_3 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_4 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_5 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_6 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_7 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_8 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_9 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_10 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_11 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_12 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_13 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_14 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_15 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC4_16 BR B4 cap_cmim w=4u l=4u mm_ok=1
XC3_1 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_2 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_3 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_4 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_5 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_6 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_7 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC3_8 BR B3 cap_cmim w=4u l=4u mm_ok=1
XC2_1 BR B2 cap_cmim w=4u l=4u mm_ok=1
XC2_2 BR B2 cap_cmim w=4u l=4u mm_ok=1
XC2_3 BR B2 cap_cmim w=4u l=4u mm_ok=1
XC2_4 BR B2 cap_cmim w=4u l=4u mm_ok=1
XC1_1 BR B1 cap_cmim w=4u l=4u mm_ok=1
XC1_2 BR B1 cap_cmim w=4u l=4u mm_ok=1
XC0_1 BR B0 cap_cmim w=4u l=4u mm_ok=1
XCT BR VSS cap_cmim w=4u l=4u mm_ok=1

* Bridge. The LSB unit weighs Cb / (CL + Cb) of an MSB unit, CL being all that loads BR to
* ground (32 Cu and 35.9 fF more: wire, fringe, the bridge reset), and the TOP-to-BR coupling adds to
* Cb (26.6 fF in all, against 25.6 fF with the estimated wires). Drawn 4 um across; its height
* is trimmed on the extracted array, whose bench cdac_array_dnl prints the LSB segment's mean
* unit against the MSB segment's as ratio_err_pct (the array's sign-off, at d1b2c9f): l = 4.10 um
* gave -1.10 %, 4.20 um +1.15 %, and 4.15 um +0.024 % at tt. With the termination unit beside
* Cb in the drawing instead of a B4 unit (its 1 fF more to BR is then on a plate at VSS), 4.16 um
* gives -0.020 % at tt (+0.044 ss_cold, +0.050 ss_hot, -0.081 ff_hot), inside the 0.25 % that the
* bridge is allowed; one 5 nm grid step moves it about 0.11 %.
XCB TOP BR cap_cmim w=4u l=4.16u mm_ok=1     $ 4.16 um: 1/32 within 0.03 % on the extracted array, tt

* Dummies, both plates on VSS, drawn so that every unit sees the same neighbours (a MIM edge
* 1.45 um across and 1.9 um up) and so that no TOP metal faces BR metal between the segments.
* Listed so that the drawing and this netlist hold the same devices.
* the middle column between the segments, full units below Cb
XDS_0 VSS VSS cap_cmim w=4u l=4u
XDS_1 VSS VSS cap_cmim w=4u l=4u
XDS_2 VSS VSS cap_cmim w=4u l=4u
* the ring's bottom band, 2 um deep (the edge a unit sees is the same; the depth only costs area)
XDB_0 VSS VSS cap_cmim w=4u l=2u
XDB_1 VSS VSS cap_cmim w=4u l=2u
XDB_2 VSS VSS cap_cmim w=4u l=2u
XDB_3 VSS VSS cap_cmim w=4u l=2u
XDB_4 VSS VSS cap_cmim w=4u l=2u
XDB_5 VSS VSS cap_cmim w=4u l=2u
XDB_6 VSS VSS cap_cmim w=4u l=2u
XDB_7 VSS VSS cap_cmim w=4u l=2u
XDB_8 VSS VSS cap_cmim w=4u l=2u
XDB_9 VSS VSS cap_cmim w=4u l=2u
XDB_10 VSS VSS cap_cmim w=4u l=2u
XDB_11 VSS VSS cap_cmim w=4u l=2u
XDB_12 VSS VSS cap_cmim w=4u l=2u
XDB_13 VSS VSS cap_cmim w=4u l=2u
XDB_14 VSS VSS cap_cmim w=4u l=2u
XDB_15 VSS VSS cap_cmim w=4u l=2u
XDB_16 VSS VSS cap_cmim w=4u l=2u
* the ring's top band, open above the MSB segment's last column, Cb and the LSB segment's first
* column, where TOP and BR come up
XDT_0 VSS VSS cap_cmim w=4u l=2u
XDT_1 VSS VSS cap_cmim w=4u l=2u
XDT_2 VSS VSS cap_cmim w=4u l=2u
XDT_3 VSS VSS cap_cmim w=4u l=2u
XDT_4 VSS VSS cap_cmim w=4u l=2u
XDT_5 VSS VSS cap_cmim w=4u l=2u
XDT_6 VSS VSS cap_cmim w=4u l=2u
XDT_10 VSS VSS cap_cmim w=4u l=2u
XDT_11 VSS VSS cap_cmim w=4u l=2u
XDT_12 VSS VSS cap_cmim w=4u l=2u
XDT_13 VSS VSS cap_cmim w=4u l=2u
XDT_14 VSS VSS cap_cmim w=4u l=2u
XDT_15 VSS VSS cap_cmim w=4u l=2u
XDT_16 VSS VSS cap_cmim w=4u l=2u
* the ring's sides
XDL_0 VSS VSS cap_cmim w=2u l=4u
XDL_1 VSS VSS cap_cmim w=2u l=4u
XDL_2 VSS VSS cap_cmim w=2u l=4u
XDL_3 VSS VSS cap_cmim w=2u l=4u
XDR_0 VSS VSS cap_cmim w=2u l=4u
XDR_1 VSS VSS cap_cmim w=2u l=4u
XDR_2 VSS VSS cap_cmim w=2u l=4u
XDR_3 VSS VSS cap_cmim w=2u l=4u
.ends cdac_array
