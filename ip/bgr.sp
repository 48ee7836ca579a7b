* bgr
.subckt bgr vin vss vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out mirror_gate

* CORE AND AMPLIFIER
* ngspice names a port net after its parent, so the amplifier inputs carry the core's own node
* names here. That keeps v(xbgr.xcore.na) and v(xbgr.xcore.nb) valid probes from any level.
xcore vin vss mirror_gate xcore.na xcore.nb vbg ibias_ea ibias_mon ibias_mux bgr_core ; npn pair, R1, R2, mirrors and start-up
xamp vin vss xcore.nb xcore.na amp_out mirror_gate bgr_amp ; holds na and nb equal

* OUTPUT RESISTOR AND FILTER
xtrim vin vss vbg trim3 trim2 trim1 trim0 bgr_trim ; R3 with its 4-bit section
xfilter vin vss vbg vref mirror_gate ref_filter ; 80 Hz pole, vbg to vref, bypassed at power-up

* WIRE LOADS
cwire_mirror_gate mirror_gate vss 50f ; gate line along the six mirror devices
cwire_na xcore.na vss 20f ; core to amplifier input
cwire_nb xcore.nb vss 20f ; core to amplifier input
cwire_vbg vbg vss 20f ; core to trim resistor

.ends bgr
