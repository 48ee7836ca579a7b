* bgr_amp
.subckt bgr_amp vin vss inp inn out mirror_gate

* TAIL AND BIAS COPIES
* All amplifier currents are copies of the core mirror, so the amplifier only runs once the start-up has turned the core on.
xmtail tail mirror_gate vin vin sg13_hv_pmos w=16u l=8u ng=1 ; 4 uA, 2/3 of a core branch device
xmcopy_n nbias mirror_gate vin vin sg13_hv_pmos w=4u l=8u ng=1 ; 1 uA for the sink bias diode
xmcopy_c ncas mirror_gate vin vin sg13_hv_pmos w=4u l=8u ng=1 ; 1 uA for the cascode bias diode

* INPUT PAIR
* Bulk tied to the common source to remove body effect at the low input level.
xminp fa inp tail tail sg13_hv_pmos w=120u l=4u ng=4 ; gm/ID 16 at L=4u (tt table), 2 uA, 480 um2 for 0.29 mV pair sigma
xminn fb inn tail tail sg13_hv_pmos w=120u l=4u ng=4 ; gm/ID 16 at L=4u (tt table), 2 uA, 480 um2 for 0.29 mV pair sigma

* FOLDING SINKS
* L=32u keeps the sink mismatch referred to the input at 0.23 mV.
xmsink_a fa nbias vss vss sg13_hv_nmos w=8u l=32u ng=1 ; gm/ID 4 at L=4u (tt table) at equal W/L, 3 uA, 256 um2
xmsink_b fb nbias vss vss sg13_hv_nmos w=8u l=32u ng=1 ; gm/ID 4 at L=4u (tt table) at equal W/L, 3 uA, 256 um2

* NMOS CASCODES
xmcas_a oa ncas fa vss sg13_hv_nmos w=2.5u l=2u ng=1 ; gm/ID 12 at L=2u (tt table), 1 uA
xmcas_b out ncas fb vss sg13_hv_nmos w=2.5u l=2u ng=1 ; gm/ID 12 at L=2u (tt table), 1 uA

* PMOS CASCODE MIRROR
xmtop_a ta oa vin vin sg13_hv_pmos w=4u l=8u ng=1 ; gm/ID 5 at L=4u (tt table) at equal W/L, 1 uA, small gate keeps the mirror pole high
xmtop_b tb oa vin vin sg13_hv_pmos w=4u l=8u ng=1 ; gm/ID 5 at L=4u (tt table) at equal W/L, 1 uA, small gate keeps the mirror pole high
xmpcas_a oa pcas ta vin sg13_hv_pmos w=7.5u l=2u ng=1 ; gm/ID 12 at L=2u (tt table), 1 uA
xmpcas_b out pcas tb vin sg13_hv_pmos w=7.5u l=2u ng=1 ; gm/ID 12 at L=2u (tt table), 1 uA

* BIAS
xmnbias nbias nbias vss vss sg13_hv_nmos w=2.67u l=32u ng=1 ; one third of a folding sink, 1 uA
xmncas ncas ncas vss vss sg13_hv_nmos w=0.5u l=12u ng=1 ; gm/ID 3 at L=4u (tt table) at equal W/L, 1 uA, sets the sinks at 0.5 V
xmpsink pcas nbias vss vss sg13_hv_nmos w=2.67u l=32u ng=1 ; one third of a folding sink, 1 uA
xmpcas pcas pcas vin vin sg13_hv_pmos w=1u l=8u ng=1 ; gm/ID 3 at L=4u (tt table) at equal W/L, 1 uA, leaves 0.4 V on the mirror devices

* COMPENSATION
* Referred to VIN like the mirror gates, so the gates follow supply steps above the loop bandwidth.
xccomp out vin cap_cmim w=57.7u l=57.7u ; 5 pF, unity gain near 0.3 MHz with the mirror gates

.ends bgr_amp
