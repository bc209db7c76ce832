* cdac_drive: plate drivers, sampling phases and resets of one cdac side

.subckt cdac_drive TOP BR B9 B8 B7 B6 B5 BX B4 B3 B2 B1 B0 EN ENB VCMT SMP TRST
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDDA VSS

* logic gates on VDDA
.subckt cdac_inv A Y VDDA VSS wn=0.15u wp=0.3u l_n=0.13u l_p=0.13u
XMP Y A VDDA VDDA sg13_lv_pmos w={wp} l={l_p}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l_n}
.ends cdac_inv

.subckt cdac_nand2 A B Y VDDA VSS wn=0.6u wp=0.6u
XMPA Y A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cdac_nand2

.subckt cdac_nor2 A B Y VDDA VSS wn=0.3u wp=1.2u
XMPA p1 A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XMPB Y B p1 VDDA sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cdac_nor2

* Driver of a sampled plate: an inverter on VREF with split gates, so it floats while SMPX is high
* (break before make against the tg). PG = NAND(D, SMPXB) turns the pull-up on, NG = NOR(D, SMPX)
* the pull-down. Sizes per unit: PMOS 0.3 um, NMOS 0.15 um, about 0.5 ns on a plate at ss_cold.
* The off pull-up sits with its gate at VDDA, above its VREF source, so it leaks picoamperes.
.subckt cdac_drvs B D SMPX SMPXB VREF VDDA VSS k=1
XNA D SMPXB PG VDDA VSS cdac_nand2 wn=0.3u
XNO D SMPX NG VDDA VSS cdac_nor2 wn=0.15u
XMP B PG VREF VDDA sg13_lv_pmos w={k*0.3u} l=0.13u ng={max(1,floor(k/4))}  $ 2.9 kohm um at ss_cold: 0.3 um a unit
XMN B NG VSS VSS sg13_lv_nmos w={k*0.15u} l=0.13u ng={max(1,floor(k/8))}  $ 0.9 kohm um; also sinks the off tg's leakage
.ends cdac_drvs

* Driver of an LSB plate: DB = not D on VDDA, then the inverter on VREF
.subckt cdac_drvl B D VREF VDDA VSS k=1
XI D DB VDDA VSS cdac_inv wn=0.15u wp=0.6u
XMP B DB VREF VDDA sg13_lv_pmos w={k*0.3u} l=0.13u ng={max(1,floor(k/4))}
XMN B DB VSS VSS sg13_lv_nmos w={k*0.15u} l=0.13u ng={max(1,floor(k/8))}
.ends cdac_drvl

* SMP phases. SMPD lags SMP by a slow chain (about 1 ns). The tgs conduct only while both are high
* (EN), the drivers only while both are low (SMPX low), so they never meet on a plate.
* Power-down leakage at ff_hot sets the gate sizes here: NMOS off-current is least at minimum
* length (about 3 nA/um at 1.32 V) and PMOS off-current falls with length, so the devices that
* are off in power-down are short and narrow NMOS or 0.3 um PMOS.
XD1 SMP s1 VDDA VSS cdac_inv wn=0.15u wp=0.3u l_p=1u   $ slow long PMOS on both edges of SMPD; short NMOS leaks least
XD2 s1 s2 VDDA VSS cdac_inv wn=0.15u wp=0.3u l_p=1u
XD3 s2 s3 VDDA VSS cdac_inv wn=0.15u wp=0.3u l_p=1u
XD4 s3 SMPD VDDA VSS cdac_inv wn=0.15u wp=0.3u l_p=1u
XNEN SMP SMPD ENI VDDA VSS cdac_nand2 wn=1u wp=1u
* The tgs turn on slowly and off fast. At a track start the plates step from the last code's
* levels to the new input, up to a full swing, and the top-plate reset (several ns at ss_hot)
* cannot follow a sub-ns step, so TOP was kicked by alpha times the step, to 147 mV past VDDA.
* A weak turn-on edge lets the reset keep TOP near VCMT, and the turn-off edge stays fast.
XEN ENI EN VDDA VSS cdac_inv wn=2u wp=0.3u l_p=0.5u   $ turn-on: weak long PMOS into 0.3 pF of tg NMOS gate; off in power-down
XENB EN ENB VDDA VSS cdac_inv wn=0.3u l_n=0.5u wp=4u  $ turn-on: weak long NMOS into 0.35 pF of tg PMOS gate; off in power-down; leaks 2 nA more than a short one at ff_hot
XNX SMP SMPD SMPXB VDDA VSS cdac_nor2 wn=0.15u
XIX SMPXB SMPX VDDA VSS cdac_inv wn=0.3u wp=0.6u l_p=0.3u

* top-plate reset to VCMT and bridge-node reset to VSS while TRST is high
XTRB TRST TRSTB VDDA VSS cdac_inv wn=0.5u wp=1u l_p=0.3u   $ PMOS off in power-down
* The reset PMOS sits in a well of its own, NW, which follows TRST: on VCMT while resetting, so
* that with no body effect it keeps about 0.17 V of overdrive at VCMT = 0.60 V at ss_cold (0.10 V
* with the well on VDDA), and on VDDA during the conversion, so that its drain junction stays
* reversed with TOP up to VCMT + 0.45 V (on VCMT it leaked 2 mV of TOP in 423 ns at ff_hot).
XRST TOP VCMT TRST TRSTB NW VSS tg wn=4u l_n=1u ngn=2 wp=8u l_p=1u ngp=4  $ PMOS about 6 kohm at 0.6 V cold; NMOS long for low Vth, takes over at low VCMT
XMW1 NW TRSTB VCMT NW sg13_lv_pmos w=0.3u l=0.13u  $ well to VCMT while TRST is high; only charges the well
XMW2 NW TRST VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u  $ well to VDDA while TRST is low; in a VDDA well, so its drain on NW stays reversed
XMBR BR TRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ source at VSS, so short and small: least leakage off

* MSB plate drivers
XR9 B9 D9 SMPX SMPXB VREF VDDA VSS cdac_drvs k=16
XR8 B8 D8 SMPX SMPXB VREF VDDA VSS cdac_drvs k=8
XR7 B7 D7 SMPX SMPXB VREF VDDA VSS cdac_drvs k=4
XR6 B6 D6 SMPX SMPXB VREF VDDA VSS cdac_drvs k=2
XR5 B5 D5 SMPX SMPXB VREF VDDA VSS cdac_drvs k=1

* extra unit to VSS after sampling
XMX BX SMPXB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LSB plate drivers
XR4 B4 D4 VREF VDDA VSS cdac_drvl k=16
XR3 B3 D3 VREF VDDA VSS cdac_drvl k=8
XR2 B2 D2 VREF VDDA VSS cdac_drvl k=4
XR1 B1 D1 VREF VDDA VSS cdac_drvl k=2
XR0 B0 D0 VREF VDDA VSS cdac_drvl k=1

CWNW NW VSS 10f  $ reset PMOS well to substrate, about 60 um2
.ends cdac_drive
