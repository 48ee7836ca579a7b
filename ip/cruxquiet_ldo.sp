* cruxquiet_ldo
.subckt cruxquiet_ldo vin vss vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest

* REFERENCE
* amp_out and mirror_gate are the bandgap loop's break.
xbgr vin vss vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr ; 0.9 V reference and three 5 uA bias outputs

* REGULATOR
* The two gate nets are the regulator loop's break, vout and shunt the clamp loop's.
xreg vin vss vout vref sel ibias_ea fb xreg.gate xreg.gate sense kelvin vout regulator ; EA, pass and sense array, divider and clamp

* MONITOR
* ota_out and cascode_gate are the monitor loop's break.
ximon vin vss kelvin sense mon_out mon_enable mon_enable_b ibias_mon ota_out ota_out imon ; 1/20 load-current monitor, on in mode 10 only

* TEST MUX
* The two follower nets are the reference follower's loop break.
xmux vin vss vref fb mon_out test_en test_sel1 test_sel0 ibias_mux mon_enable mon_enable_b atest follower follower test_mux ; decode, vref follower, R_iso and atest switches

.ends cruxquiet_ldo
