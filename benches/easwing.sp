error amplifier high level, driving pass_sense into 1.2 V until the loop lets go
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vsel sel_drive supply 0
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb xreg.gate xreg.gate sense kelvin vout regulator
* The two resistors take the bias currents that the monitor and the mux would sink.
rmonitor_bias ibias_mon 0 100k
rmux_bias ibias_mux 0 100k
rsense sense vout 1g

* LOAD
* The load is swept far past 20 mA so that the gate climbs until the EA output stage runs out of
* gain, VOUT falls and the EA inputs become overdriven.
iload vout 0 20m
cload vout 0 40p

.control
save v(vin) v(vout) v(kelvin) v(xreg.gate) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
dc iload 20m 2 2m
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
let start = v(vout)[0]
let alive = abs(start/1.2 - 1) lt 0.06 and vecmin(ptat) gt 0.03 and vecmax(ptat) lt 0.08

* HIGHEST LEVEL
* A gate level counts while the Kelvin tap, where the loop senses VOUT, stays within 1 mV of its
* 20 mA value, a tenth of the load regulation limit, so the EA still has the gain that the loop needs
* there. The pin itself falls by the source bus resistance, 1 mV at about 350 mA.
let kelvin_start = v(kelvin)[0]
let holding = abs(v(kelvin) - kelvin_start) le 1m
let headroom_mv = vecmin((v(vin) - v(xreg.gate))*1e3 + 1e6*(1 - holding))
if alive
  print headroom_mv
end
.endc
.end
