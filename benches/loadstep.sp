load step of the whole macro, 100 uA to 10 mA in 1 us and back, 1.2 V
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
* The rising edge runs from 10 to 11 us and the return edge from 40 to 41 us, as the post expects.
iload vout 0 pwl(0 100u 10u 100u 11u 10m 40u 10m 41u 100u)
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
op
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
tran 10n 60u 0 20n
if $?regulating
  set wr_singlescale
  wrdata loadstep.txt v(vout)
end
.endc
.end
