regulator loop gain, opened at the pass gate
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vselect sel_drive 0 {vsel*vdd}
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
* Wired as in cruxquiet_ldo. The monitor is off, so the sense source only gets a 1 GOhm path.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb ea_out xreg.gate sense kelvin vout regulator
rsense sense vout 1g
* The two resistors take the bias currents that the monitor and the mux would sink.
rmonitor_bias ibias_mon 0 100k
rmux_bias ibias_mux 0 100k

* LOOP BREAK
* Every loop through VOUT passes the pass gate: the divider and the EA, and VOUT's coupling into vref
* through the clamp's input gate, which the EA then amplifies. Opened at fb, that coupling stayed
* closed inside the opened loop and gave it a pair of right-half-plane poles, where a phase margin
* means nothing. Opened here, the open loop has none.
* The gate is a high impedance beside a large capacitance, so a series voltage source alone misreads
* the loop. We add a current injection at the same break and combine the two runs (Middlebrook),
* which is exact for any impedances on the two sides, and sweep to 20 GHz so that every crossing of
* unity and of -180 degrees is seen.
vbreak xreg.gate ea_out dc 0 ac 1
ibreak 0 xreg.gate dc 0 ac 0

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
save v(vout) v(vin) v(sel_drive) v(ea_out) v(xreg.gate) i(vbreak) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
op
let target = 1.0 + 0.2*(v(sel_drive) gt 0.5*v(vin))
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
if abs(v(vout)/target - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end

* VOLTAGE INJECTION
ac dec 40 1 20g
let tv = -v(ea_out)/v(xreg.gate)

* CURRENT INJECTION
* i(vbreak) is the current that flows from the break back into the EA's output.
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 1 20g
let ti = ac2.i(vbreak)/(1 - ac2.i(vbreak))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
if $?regulating
  wrdata loop.txt t
end
.endc
.end
