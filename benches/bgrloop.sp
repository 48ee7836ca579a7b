* bgrloop: bandgap amplifier loop gain
.include ../ip/bgr.sp

* SUPPLY AND PINS
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vtrim3 code3 0 {vdd}
vtrim2 code2 0 0
vtrim1 code1 0 0
vtrim0 code0 0 0
rtrim3 code3 trim3 1k
rtrim2 code2 trim2 1k
rtrim1 code1 trim1 1k
rtrim0 code0 trim0 1k

* BANDGAP
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out mirror_gate bgr ; bandgap under test

* BIAS LOADS
xload_ea ibias_ea ibias_ea 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA
xload_mon ibias_mon ibias_mon 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA
xload_mux ibias_mux ibias_mux 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA

* LOOP BREAK
* The mirror gates hold about 4 pF against the 5 pF compensation capacitor at the amplifier output, so a
* series source alone reads the loop gain 1.8 times high and the margin 50 degrees high. We add a current
* injection at the same break and combine the two runs (Middlebrook), which removes the loading.
vbreak mirror_gate amp_out dc 0 ac 1
ibreak 0 mirror_gate dc 0 ac 0

.control
save v(xbgr.xcore.nb) v(xbgr.xcore.nr) v(vref) v(amp_out) v(mirror_gate) i(vbreak)
op
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
let alive = (ptat gt 0.03) and (ptat lt 0.08) and (abs(v(vref) - 0.9) lt 0.054)

* VOLTAGE INJECTION
ac dec 20 10 1e9
let tv = -v(amp_out)/v(mirror_gate)

* CURRENT INJECTION
* i(vbreak) is the current that flows from the break back into the amplifier output.
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 20 10 1e9
let ti = ac2.i(vbreak)/(1 - ac2.i(vbreak))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* ALIVE CHECK
if op1.alive
  wrdata loop.txt t
end
.endc
.end
