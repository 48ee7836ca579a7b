powerup of the whole macro, 1.2 V then 1.0 V, 1 mA, code 1000
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp
.param ramp=10u

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 {ramp} {vdd})

* CONTROL PINS
* sel rises with VIN and drops 600 us after the ramp to select 1.0 V.
vsel sel_drive 0 pwl(0 0 {ramp} {vdd} {ramp+600u} {vdd} {ramp+600u+1n} 0)
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
rload vout 0 1.2k
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

* The 0.2 us step limit is numerical, as in the bgr bench: with more, Newton failed in an array npn at
* the start-up release at fast_low_hot.
.tran 0.5u {ramp+900u} 0 0.2u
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
