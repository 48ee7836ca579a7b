* bgr_core
.subckt bgr_core vin vss mirror_gate na nb vbg ibias_ea ibias_mon ibias_mux

* CORE MIRROR
* L=8u gives 0.23% current sigma between branches, under the 0.3% that the trim range assumes.
xmbranch_na na mirror_gate vin vin sg13_hv_pmos w=24u l=8u ng=2 ; 8-instance branch, gm/ID 5 at L=4u (tt table) at equal W/L, 5.9 uA, 192 um2
xmbranch_nb nb mirror_gate vin vin sg13_hv_pmos w=24u l=8u ng=2 ; 64-instance branch, gm/ID 5 at L=4u (tt table) at equal W/L, 5.9 uA, 192 um2
xmbranch_vbg vbg mirror_gate vin vin sg13_hv_pmos w=24u l=8u ng=2 ; output branch into R3, gm/ID 5 at L=4u (tt table) at equal W/L, 5.9 uA, 192 um2

* BIAS OUTPUTS
xmibias_ea ibias_ea mirror_gate vin vin sg13_hv_pmos w=20u l=8u ng=2 ; 5 uA, 5/6 of a branch device, holds within 0.5% from 0.6 to 2.2 V
xmibias_mon ibias_mon mirror_gate vin vin sg13_hv_pmos w=20u l=8u ng=2 ; 5 uA, 5/6 of a branch device, holds within 0.5% from 0.6 to 2.2 V
xmibias_mux ibias_mux mirror_gate vin vin sg13_hv_pmos w=20u l=8u ng=2 ; 5 uA, 5/6 of a branch device, holds within 0.5% from 0.6 to 2.2 V

* NPN, 8 AGAINST 64
* Each unit is its own instance because the kit draws one area error per instance. xqa0 to xqa7 are
* the 8-instance side, xqb0 to xqb63 the 64-instance side.
xqa0 na na vss vss npn13G2 Nx=1
xqa1 na na vss vss npn13G2 Nx=1
xqa2 na na vss vss npn13G2 Nx=1
xqa3 na na vss vss npn13G2 Nx=1
xqa4 na na vss vss npn13G2 Nx=1
xqa5 na na vss vss npn13G2 Nx=1
xqa6 na na vss vss npn13G2 Nx=1
xqa7 na na vss vss npn13G2 Nx=1
xqb0 nr nr vss vss npn13G2 Nx=1
xqb1 nr nr vss vss npn13G2 Nx=1
xqb2 nr nr vss vss npn13G2 Nx=1
xqb3 nr nr vss vss npn13G2 Nx=1
xqb4 nr nr vss vss npn13G2 Nx=1
xqb5 nr nr vss vss npn13G2 Nx=1
xqb6 nr nr vss vss npn13G2 Nx=1
xqb7 nr nr vss vss npn13G2 Nx=1
xqb8 nr nr vss vss npn13G2 Nx=1
xqb9 nr nr vss vss npn13G2 Nx=1
xqb10 nr nr vss vss npn13G2 Nx=1
xqb11 nr nr vss vss npn13G2 Nx=1
xqb12 nr nr vss vss npn13G2 Nx=1
xqb13 nr nr vss vss npn13G2 Nx=1
xqb14 nr nr vss vss npn13G2 Nx=1
xqb15 nr nr vss vss npn13G2 Nx=1
xqb16 nr nr vss vss npn13G2 Nx=1
xqb17 nr nr vss vss npn13G2 Nx=1
xqb18 nr nr vss vss npn13G2 Nx=1
xqb19 nr nr vss vss npn13G2 Nx=1
xqb20 nr nr vss vss npn13G2 Nx=1
xqb21 nr nr vss vss npn13G2 Nx=1
xqb22 nr nr vss vss npn13G2 Nx=1
xqb23 nr nr vss vss npn13G2 Nx=1
xqb24 nr nr vss vss npn13G2 Nx=1
xqb25 nr nr vss vss npn13G2 Nx=1
xqb26 nr nr vss vss npn13G2 Nx=1
xqb27 nr nr vss vss npn13G2 Nx=1
xqb28 nr nr vss vss npn13G2 Nx=1
xqb29 nr nr vss vss npn13G2 Nx=1
xqb30 nr nr vss vss npn13G2 Nx=1
xqb31 nr nr vss vss npn13G2 Nx=1
xqb32 nr nr vss vss npn13G2 Nx=1
xqb33 nr nr vss vss npn13G2 Nx=1
xqb34 nr nr vss vss npn13G2 Nx=1
xqb35 nr nr vss vss npn13G2 Nx=1
xqb36 nr nr vss vss npn13G2 Nx=1
xqb37 nr nr vss vss npn13G2 Nx=1
xqb38 nr nr vss vss npn13G2 Nx=1
xqb39 nr nr vss vss npn13G2 Nx=1
xqb40 nr nr vss vss npn13G2 Nx=1
xqb41 nr nr vss vss npn13G2 Nx=1
xqb42 nr nr vss vss npn13G2 Nx=1
xqb43 nr nr vss vss npn13G2 Nx=1
xqb44 nr nr vss vss npn13G2 Nx=1
xqb45 nr nr vss vss npn13G2 Nx=1
xqb46 nr nr vss vss npn13G2 Nx=1
xqb47 nr nr vss vss npn13G2 Nx=1
xqb48 nr nr vss vss npn13G2 Nx=1
xqb49 nr nr vss vss npn13G2 Nx=1
xqb50 nr nr vss vss npn13G2 Nx=1
xqb51 nr nr vss vss npn13G2 Nx=1
xqb52 nr nr vss vss npn13G2 Nx=1
xqb53 nr nr vss vss npn13G2 Nx=1
xqb54 nr nr vss vss npn13G2 Nx=1
xqb55 nr nr vss vss npn13G2 Nx=1
xqb56 nr nr vss vss npn13G2 Nx=1
xqb57 nr nr vss vss npn13G2 Nx=1
xqb58 nr nr vss vss npn13G2 Nx=1
xqb59 nr nr vss vss npn13G2 Nx=1
xqb60 nr nr vss vss npn13G2 Nx=1
xqb61 nr nr vss vss npn13G2 Nx=1
xqb62 nr nr vss vss npn13G2 Nx=1
xqb63 nr nr vss vss npn13G2 Nx=1

* RESISTORS
xr1 nb nr vss rppd w=2u l=89.1u b=1 ; 23.4 kOhm, sets 2.3 uA of PTAT current
xr2a na vss vss rppd w=2u l=132.9u b=9 ; 175 kOhm, VBE current for zero slope at 30 C
xr2b nb vss vss rppd w=2u l=132.9u b=9 ; 175 kOhm, matched to xr2a

* START-UP
* Two sense units mirror the 8-instance side, so the start-up lets go only once the npn carry
* half the weak current each. The R2 resistors alone cannot pull the sense node low.
xmweak sense vss vin vin sg13_hv_pmos w=0.5u l=200u ng=1 ; always on, 0.2 to 0.25 uA over the corners
xqsense0 sense na vss vss npn13G2 Nx=1 ; copy of one 8-instance unit
xqsense1 sense na vss vss npn13G2 Nx=1 ; copy of one 8-instance unit
xmclamp sense sense vss vss sg13_hv_nmos w=1u l=2u ng=1 ; gm/ID 14 at L=2u (tt table), 0.23 uA, holds the sense collector under 1 V
xmstart mirror_gate sense vss vss sg13_hv_nmos w=40u l=2u ng=4 ; 40 times the clamp, 9 uA pulls the mirror gates past the amplifier

.ends bgr_core
