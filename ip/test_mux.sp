* test_mux
.subckt test_mux vin vss vref fb mon_out test_en test_sel1 test_sel0 ibias mon_enable mon_enable_b atest follower_out follower_feedback

* TEST ENABLE PULL-DOWN
xpulldown test_en vss vss rhigh w=0.5u l=340u b=0 ; about 1 MOhm, 3.6 uA with test_en high

* INPUT INVERTERS
* Every logic device below is static CMOS at VIN levels and draws current only while it switches.
* They run at a gm/ID under 2 (tt table), at L=0.5u for PMOS and 0.6u for NMOS, because every gate
* here can see 3.6 V. The NAND3 pull-down stacks are three times as wide as an inverter's NMOS.
xen_p enable_b test_en vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xen_n enable_b test_en vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xsel1_p sel1_b test_sel1 vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xsel1_n sel1_b test_sel1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xsel0_p sel0_b test_sel0 vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xsel0_n sel0_b test_sel0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* DECODE
* Each mode is a NAND3 of test_en and the two select levels, followed by an inverter.
xmode00_pa mode00_b test_en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode00_pb mode00_b sel1_b vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode00_pc mode00_b sel0_b vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode00_na mode00_b test_en mode00_stack1 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode00_nb mode00_stack1 sel1_b mode00_stack2 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode00_nc mode00_stack2 sel0_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode00_ip mode00 mode00_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmode00_in mode00 mode00_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* Mode 01, sized as mode 00.
xmode01_pa mode01_b test_en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode01_pb mode01_b sel1_b vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode01_pc mode01_b test_sel0 vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode01_na mode01_b test_en mode01_stack1 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode01_nb mode01_stack1 sel1_b mode01_stack2 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode01_nc mode01_stack2 test_sel0 vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode01_ip mode01 mode01_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmode01_in mode01 mode01_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* Mode 10, sized as mode 00 but for its output inverter.
xmode10_pa mon_enable_b test_en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode10_pb mon_enable_b test_sel1 vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode10_pc mon_enable_b sel0_b vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xmode10_na mon_enable_b test_en mode10_stack1 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode10_nb mode10_stack1 test_sel1 mode10_stack2 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode10_nc mode10_stack2 sel0_b vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xmode10_ip mon_enable mon_enable_b vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; twice the inverter, also drives the monitor
xmode10_in mon_enable mon_enable_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; twice the inverter, also drives the monitor

* REFERENCE FOLLOWER
* It runs in mode 00 alone, and vref meets only the gate of its input device.
xbias_switch ibias mode00 bias_n vss sg13_hv_nmos w=4u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), 5 uA at a few mV, gate at VIN
xbias_diode bias_n bias_n vss vss sg13_hv_nmos w=10u l=4u ng=1 ; gm/ID 8.5 at L=4u (tt table), 5 uA
xbias_feed bias_p bias_n vss vss sg13_hv_nmos w=10u l=4u ng=1 ; copy of xbias_diode, 5 uA into the PMOS diode
xbias_pdiode bias_p bias_p vin vin sg13_hv_pmos w=10u l=4u ng=1 ; gm/ID 5 at L=4u (tt table), 5 uA
xbias_off_n bias_n mode00_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), holds the sinks off, gate at VIN
xbias_off_p bias_p mode00 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; switch, gm/ID under 2 at L=0.5u (tt table), holds the tail off, gate at VIN
xtail tail bias_p vin vin sg13_hv_pmos w=10u l=4u ng=1 ; copy of xbias_pdiode, 5 uA
xinput_plus follower_mirror vref tail tail sg13_hv_pmos w=8u l=2u ng=1 ; gm/ID 8.7 at L=2u (tt table), 2.5 uA, small gate on vref
xinput_minus follower_out follower_feedback tail tail sg13_hv_pmos w=8u l=2u ng=1 ; gm/ID 8.7 at L=2u (tt table), 2.5 uA, gate can see 3.6 V
xmirror_diode follower_mirror follower_mirror vss vss sg13_hv_nmos w=4u l=4u ng=1 ; gm/ID 7.7 at L=4u (tt table), 2.5 uA
xmirror_out follower_out follower_mirror vss vss sg13_hv_nmos w=4u l=4u ng=1 ; copy of xmirror_diode
xmirror_off follower_mirror mode00_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), holds the mirror off, gate at VIN
xcompensation follower_out vss cap_cmim w=26u l=26u ; 1 pF, keeps the follower stable with atest open

* ATEST SWITCHES
* Mode 00, the follower output.
xref_n follower_out mode00 atest vss sg13_hv_nmos w=4u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), gate at VIN
xref_p follower_out mode00_b atest vin sg13_hv_pmos w=4u l=0.5u ng=1 ; switch, gm/ID under 2 at L=0.5u (tt table), gate at VIN
* Mode 01, fb through R_iso. The switch sits at the atest end, so the charge that the tester leaves
* on atest reaches fb only through R_iso. R_iso and its capacitance therefore stay on fb in every mode.
* R_iso is 6 MOhm so that a tester left at VIN moves VOUT by under 30 mV when it meets fb. It is
* twelve equal rppd units of 500 kOhm.
xisolation1 fb isolation1 vss rppd w=0.5u l=973u b=0
xisolation2 isolation1 isolation2 vss rppd w=0.5u l=973u b=0
xisolation3 isolation2 isolation3 vss rppd w=0.5u l=973u b=0
xisolation4 isolation3 isolation4 vss rppd w=0.5u l=973u b=0
xisolation5 isolation4 isolation5 vss rppd w=0.5u l=973u b=0
xisolation6 isolation5 isolation6 vss rppd w=0.5u l=973u b=0
xisolation7 isolation6 isolation7 vss rppd w=0.5u l=973u b=0
xisolation8 isolation7 isolation8 vss rppd w=0.5u l=973u b=0
xisolation9 isolation8 isolation9 vss rppd w=0.5u l=973u b=0
xisolation10 isolation9 isolation10 vss rppd w=0.5u l=973u b=0
xisolation11 isolation10 isolation11 vss rppd w=0.5u l=973u b=0
xisolation12 isolation11 isolation vss rppd w=0.5u l=973u b=0
xfb_n isolation mode01 atest vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), nA only, gate at VIN
xfb_p isolation mode01_b atest vin sg13_hv_pmos w=1u l=0.5u ng=1 ; switch, gm/ID under 2 at L=0.5u (tt table), nA only, gate at VIN
* Mode 10, the monitor current of up to 1 mA.
* The switch gates ramp over about a microsecond. A hard edge would pull mon_out from sense to the
* tester's level in a nanosecond, and the cascode's drain-to-well junction would drag its well, which is
* sense, down with it and kick the pass gate through the sense units' Cgs.
xmon_gate_r mon_enable mon_gate vss rhigh w=0.5u l=340u b=0 ; about 1 MOhm, with the 1 pF a 1.2 us ramp
xmon_gate_c mon_gate vss cap_cmim w=26u l=26u ; 1 pF
xmon_gate_b_r mon_enable_b mon_gate_b vss rhigh w=0.5u l=340u b=0 ; about 1 MOhm, with the 1 pF a 1.2 us ramp
xmon_gate_b_c mon_gate_b vss cap_cmim w=26u l=26u ; 1 pF
xmon_n mon_out mon_gate atest vss sg13_hv_nmos w=40u l=0.6u ng=4 ; switch, gm/ID under 2 at L=0.6u (tt table), 70 Ohm for 1 mA, gate at VIN
xmon_p mon_out mon_gate_b atest vin sg13_hv_pmos w=40u l=0.5u ng=4 ; switch, gm/ID under 2 at L=0.5u (tt table), gate at VIN

* WIRE LOADS
cwire_atest atest vss 200f ; route to the pad

.ends test_mux
