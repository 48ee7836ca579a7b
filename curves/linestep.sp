line step of the whole macro, VIN up 0.6 V from vdd in 1 us and back, 1.2 V
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
* VIN steps from vdd up by 0.6 V. make curves sets vdd to 3.0 V at every corner, so the step spans
* the whole VIN range. The rising edge runs from 10 to 11 us and the falling edge from 110 to 111 us.
vsupply supply 0 pwl(0 {vdd} 10u {vdd} 11u {vdd+0.6} 110u {vdd+0.6} 111u {vdd})

* CONTROL PINS
vsel sel_drive supply 0
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include ../benches/fixture.inc

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vin) v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
op
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
tran 10n 210u 0 20n
if $?regulating
  meas tran low_v avg v(vout) from=9u to=10u
  meas tran high_v avg v(vout) from=109u to=110u
  meas tran rise_max_v max v(vout) from=10u to=110u
  meas tran fall_min_v min v(vout) from=110u to=210u
  let rise_peak_mv = (rise_max_v - low_v)*1e3
  let fall_peak_mv = (high_v - fall_min_v)*1e3
  print rise_peak_mv fall_peak_mv
  set wr_singlescale
  wrdata linestep.txt v(vin) v(vout)
end
.endc
.end
