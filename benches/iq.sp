quiescent current of the whole macro, 100 uA load, test mode off
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1

* CONTROL PINS
vhigh high 0 pwl(0 0 10u {vdd})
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

.tran 0.5u 700u 0 2u
.control
save v(vout) i(vsupply) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
run
meas tran supply_a avg i(vsupply) from=650u to=700u
meas tran vout_v avg v(vout) from=650u to=700u
meas tran ptat_v avg v(xdut.xbgr.xcore.nb) from=650u to=700u
meas tran array_v avg v(xdut.xbgr.xcore.nr) from=650u to=700u
let ptat = ptat_v - array_v
* The supply source's current is negative while it delivers power.
let iq_ua = (-supply_a - 100e-6)*1e6
* In control blocks < and > redirect, so the comparisons are written lt and gt.
if abs(vout_v/1.2 - 1) lt 0.06 and ptat gt 0.03 and ptat lt 0.08
  print iq_ua
end
.endc
.end
