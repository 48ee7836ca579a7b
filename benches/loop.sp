regulator loop gain, opened at fb and ea_inn
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* CONTROL PINS
vhigh high 0 {vdd}
vlow low 0 0
vselect select_drive 0 {vsel*vdd}
rsel select_drive sel 1k
rtrim3 high trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

* BLOCKS
* Wired as in cruxquiet_ldo. The monitor is off, so the sense source only gets a 1 GOhm path.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb ea_inn sense regulator
rsense sense vout 1g
* The two resistors take the bias currents that the monitor and the mux would sink.
rmonitor_bias ibias_mon 0 100k
rmux_bias ibias_mux 0 100k

* LOOP BREAK
vbreak ea_inn fb dc 0 ac 1

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
save v(vout) v(vin) v(select_drive) v(fb) v(ea_inn) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
op
let target = 1.0 + 0.2*(v(select_drive) gt 0.5*v(vin))
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
if abs(v(vout)/target - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
ac dec 40 1 1g
let t = -v(fb)/v(ea_inn)
if $?regulating
  wrdata loop.txt t
end
.endc
.end
