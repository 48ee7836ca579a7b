powerup of the whole macro, 1.2 V then 1.0 V, 1 mA, code 1000
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp
.param ramp=10u

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 0.1

* CONTROL PINS
* sel rises with VIN and drops 600 us after the ramp to select 1.0 V.
vsel sel_drive 0 pwl(0 0 {ramp} {vdd} {ramp+600u} {vdd} {ramp+600u+1n} 0)
rsel sel_drive sel 1k
vtrim3 trim3_drive 0 pwl(0 0 {ramp} {vdd})
rtrim3 trim3_drive trim3 1k
vlow low 0 0
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k
rtest_en low test_en 1k
rtest_sel1 low test_sel1 1k
rtest_sel0 low test_sel0 1k

* TESTER AND LOAD
rtester atest 0 1g
ctester atest 0 100p
rload vout 0 1.2k
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.tran 0.5u {ramp+900u} 0 1u
.control
save v(supply) v(vout) v(sel_drive) v(xdut.xbgr.xcore.na) v(xdut.xbgr.xcore.nr) v(xdut.xbgr.xcore.sense)
run
* Every npn has its emitter at vss, so its VCE is its collector node.
let unit = v(xdut.xbgr.xcore.na)
let array = v(xdut.xbgr.xcore.nr)
let sense = v(xdut.xbgr.xcore.sense)
let pair = unit*(unit ge array) + array*(unit lt array)
let vce_max = pair*(pair ge sense) + sense*(pair lt sense)
set wr_singlescale
wrdata powerup.txt v(supply) v(vout) v(sel_drive) vce_max
.endc
.end
