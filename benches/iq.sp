quiescent current of the whole macro, 100 uA load, test mode off
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})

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
