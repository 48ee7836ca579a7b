load regulation of the whole macro, 100 uA to 20 mA, 1.2 V
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vsel sel_drive supply 0
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
iload vout 0 100u
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
dc iload 100u 20m 19.9m
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
let light = v(vout)[0]
let heavy = v(vout)[1]
let load_reg_mv = abs(heavy - light)*1e3
if abs(light/1.2 - 1) < 0.06 and abs(heavy/1.2 - 1) < 0.06 and ptat[0] > 0.03 and ptat[0] < 0.08 and ptat[1] > 0.03 and ptat[1] < 0.08
  print load_reg_mv
end
.endc
.end
