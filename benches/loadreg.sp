load regulation of the whole macro, 100 uA to 20 mA, 1.2 V
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* CONTROL PINS
vhigh high 0 {vdd}
vlow low 0 0
rsel high sel 1k
rtrim3 high trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k
rtest_en low test_en 1k
rtest_sel1 low test_sel1 1k
rtest_sel0 low test_sel0 1k

* TESTER AND LOAD
rtester atest 0 1g
ctester atest 0 100p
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
