clamp loop gain while the clamp sinks a current pushed into VOUT, opened at the clamp's shunt and vout, fast path {armed}
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vselect sel_drive 0 {vdd}
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
* Wired as in cruxquiet_ldo, with the clamp's shunt apart from vout. The monitor is off, so the sense
* source only gets a 1 GOhm path.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb fb sense kelvin shunt regulator
rsense sense vout 1g
* The two resistors take the bias currents that the monitor and the mux would sink.
rmonitor_bias ibias_mon 0 100k
rmux_bias ibias_mux 0 100k

* LOOP BREAK
* The shunt drains are a current-source output and VOUT a low impedance, so a series voltage source
* alone reads the loop gain far too high. We add a current injection at the same break and combine
* the two runs (Middlebrook), which is exact for any impedances on the two sides.
* Every loop through the clamp ends in the shunt drains: the fast path, the slow amplifier through
* the string, and the slow amplifier's reference input, which the EA moves through vref while it sits
* at its lower rail. Opened at the string top instead, that last loop stays closed and puts two
* right-half-plane poles near 10 Hz into the open loop, so no margin read there is the clamp's own.
* Opened here, only the slow amplifier's Miller loop stays closed, and the open loop is stable.
vbreak vout shunt dc 0 ac 1
ibreak 0 vout dc 0 ac 0

* FAST PATH
* With armed = 1 the one-shot's timing node is held at ground, so the fast path stays armed and
* drives its shunt beside the slow amplifier's, as it does for the first microseconds of a push.
rarm xreg.xclamp.disarm 0 {armed > 0.5 ? 1 : 1e15}
varmed armed 0 {armed}

* LOAD AND PUSH
* The pass device is off while the clamp sinks, so the push less the load flows into the clamp.
iload vout 0 100u
ipush 0 vout {ipush}
cload vout 0 {cload}

.control
save v(vout) v(shunt) v(armed) i(vbreak) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
op
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
* The armed fast path holds VOUT near its trip of about 1.23 V, the slow amplifier near 1.26 V.
let level = 1.26 - 0.03*v(armed)
if abs(v(vout)/level - 1) < 0.03 and ptat > 0.03 and ptat < 0.08
  set sinking
end

* VOLTAGE INJECTION
ac dec 40 1 20g
let tv = -v(shunt)/v(vout)

* CURRENT INJECTION
* i(vbreak) is the current that flows from the break back into the shunt drains.
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 1 20g
let ti = ac2.i(vbreak)/(1 - ac2.i(vbreak))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
if $?sinking
  wrdata loop.txt t
end
.endc
.end
