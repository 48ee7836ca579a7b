load release of the whole macro, 20 mA to 100 uA in 20 ns, 1.2 V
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
iload vout 0 pwl(0 20m 10u 20m 10.02u 100u)
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
op
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
tran 2n 40u 0 5n
let after = time ge 10u
let vout_peak_v = vecmax(v(vout)*after)
if $?regulating
  print vout_peak_v
end
.endc
.end
